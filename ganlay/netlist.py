def value(microns):
    return f"{microns:.4f}".rstrip("0").rstrip(".") + "u"


class Subcircuit:
    """A SPICE subcircuit written from a primitive's parameters."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.counts = {}

    def _name(self, prefix):
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        return f"X{prefix}{self.counts[prefix]}"

    def mos(self, model, drain, gate, source, bulk, w, l, ng=1):
        name = self._name("M")
        self.lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={value(w)} l={value(l)} ng={ng}")
        return name

    def resistor(self, model, plus, minus, bulk, w, l):
        name = self._name("R")
        self.lines.append(f"{name} {plus} {minus} {bulk} {model} w={value(w)} l={value(l)} b=0")
        return name

    def instance(self, subcircuit, nets):
        name = self._name("I")
        self.lines.append(f"{name} {' '.join(nets)} {subcircuit}")
        return name

    def text(self):
        body = "\n".join(self.lines)
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}\n.ends {self.name}\n".replace("\n\n", "\n")
