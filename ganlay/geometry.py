import math

import klayout.db as db

from . import tech


def snap(value):
    step = tech.grid()
    return round(round(value / step) * step, 6)


def snap_up(value):
    step = tech.grid()
    return round(math.ceil(value / step - 1e-6) * step, 6)


def on_grid(value):
    step = tech.grid()
    return abs(value / step - round(value / step)) < 1e-6


def bounding_box(boxes):
    """The bounding box of one or more boxes."""
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no box to take the extent of")
    found = boxes[0]
    for box in boxes[1:]:
        found = found.joined(box)
    return found


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom = snap(min(left, right)), snap(min(bottom, top))
        self.right, self.top = snap(max(left, right)), snap(max(bottom, top))

    @classmethod
    def of(cls, dbox):
        return cls(dbox.left, dbox.bottom, dbox.right, dbox.top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def dbox(self):
        return db.DBox(self.left, self.bottom, self.right, self.top)

    def __repr__(self):
        return f"Box({self.left:g}, {self.bottom:g}, {self.right:g}, {self.top:g})"
