import dataclasses


@dataclasses.dataclass
class Primitive:
    """A drawn cell, its SPICE subcircuit and its ports in netlist order."""

    cell: object
    spice: str
    ports: list

    @property
    def name(self):
        return self.cell.name
