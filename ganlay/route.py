import math

import klayout.db as db

from . import tech
from .geometry import Box, snap


class Drawer:
    """Draws shapes, contacts, vias and pins into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        layer, datatype = tech.layer(name)
        return self.layout.layer(layer, datatype)

    def rect(self, name, box):
        self.cell.shapes(self.index(name)).insert(box.dbox())
        return box

    def wire(self, name, x1, y1, x2, y2, width):
        """A straight Manhattan wire of the given width between two centre points."""
        half = width / 2
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise ValueError("a wire runs along one axis")
        return self.rect(name, Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))

    def array(self, name, box, size, space):
        """Squares of one size, as many as fit in box at the given spacing, centred; returns their count."""
        pitch = size + space
        across = max(0, math.floor((box.width - size) / pitch + 1e-6) + 1)
        up = max(0, math.floor((box.height - size) / pitch + 1e-6) + 1)
        if not across or not up:
            raise ValueError(f"{name} does not fit in {box}")
        x0 = snap(box.left + (box.width - (across - 1) * pitch - size) / 2)
        y0 = snap(box.bottom + (box.height - (up - 1) * pitch - size) / 2)
        for i in range(across):
            for j in range(up):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(name, Box(x, y, x + size, y + size))
        return across * up

    def contacts(self, box):
        """Cont squares in box, which is the area that diffusion or poly encloses by the kit's margin already."""
        return self.array("Cont.drawing", box, tech.rule("Cnt_a"), tech.rule("Cnt_b1"))

    def via1(self, box):
        """Via1 squares in box, with Metal1 and Metal2 drawn around them by their end-of-line enclosure."""
        count = self.array("Via1.drawing", box, tech.rule("V1_a"), tech.rule("V1_b1"))
        self.rect("Metal1.drawing", box.grown(tech.rule("V1_c1")))
        self.rect("Metal2.drawing", box.grown(tech.rule("Mn_c1")))
        return count

    def pin(self, metal, box, name):
        """A pin shape and its label on a metal of the top cell."""
        self.rect(f"{metal}.drawing", box)
        self.rect(f"{metal}.pin", box)
        x, y = box.center
        text = db.DText(name, db.DTrans(db.DVector(x, y)))
        self.cell.shapes(self.index(f"{metal}.pin")).insert(text)
        self.cell.shapes(self.index(f"{metal}.text")).insert(text)
        return box
