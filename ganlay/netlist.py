def logical_lines(text):
    """The lines of a SPICE text with each continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_lines(lines, cell):
    """(index, words) of every line with words inside the .subckt named cell, its own .subckt and .ends lines left out."""
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield index, words


def value(microns):
    return f"{microns:.4f}".rstrip("0").rstrip(".") + "u"


class Subcircuit:
    """A SPICE subcircuit written from a primitive's parameters, with its CDL view for the kit's KLayout LVS."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.devices = []
        self.counts = {}

    def _add(self, prefix, nets, model, params=""):
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        name = f"{prefix}{self.counts[prefix]}"
        self.devices.append((name, list(nets), model, params))
        return "X" + name

    def mos(self, model, drain, gate, source, bulk, w, l, ng=1):
        return self._add("M", [drain, gate, source, bulk], model, f"w={value(w)} l={value(l)} ng={ng}")

    def resistor(self, model, plus, minus, bulk, w, l):
        return self._add("R", [plus, minus, bulk], model, f"w={value(w)} l={value(l)} b=0")

    def instance(self, subcircuit, nets):
        return self._add("I", nets, subcircuit)

    def _lines(self, lines):
        body = "".join(line + "\n" for line in lines)
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}.ends {self.name}\n"

    def text(self):
        """Every device as an instance of the kit's subcircuit models, for ngspice and netgen."""
        return self._lines(" ".join(["X" + name, *nets, model, params]).rstrip()
                           for name, nets, model, params in self.devices)

    def cdl(self):
        """M and R lines as the kit's KLayout LVS reads them.

        That deck drops a device whose terminals all share one net from the layout, so such a
        dummy is left out here too. Instances of other subcircuits stay X lines.
        """
        lines = []
        for name, nets, model, params in self.devices:
            if name.startswith("I"):
                lines.append(" ".join(["X" + name, *nets, model]))
            elif len(set(nets)) > 1:
                lines.append(" ".join([name, *nets, model, params]))
        return self._lines(lines)
