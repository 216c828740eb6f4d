import dataclasses
import functools


@dataclasses.dataclass
class Primitive:
    """A drawn cell, its SPICE subcircuit, its ports in netlist order and its CDL view."""

    cell: object
    spice: str
    ports: list
    cdl: str

    @property
    def name(self):
        return self.cell.name


def generator(function):
    """Wraps a primitive so that a failed call leaves no new cell in the layout."""

    @functools.wraps(function)
    def wrapped(layout, name, *args, **kwargs):
        before = {cell.cell_index() for cell in layout.each_cell()}
        try:
            return function(layout, name, *args, **kwargs)
        except Exception:
            made = [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before]
            if made:
                layout.delete_cells(made)
            raise

    return wrapped
