"""Checks built catalogue cells against what their catalogue entries state."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import build, tech
from .errors import KitError

RING_DIFFUSION = {
    "p": "p+ diffusion (Activ under pSD, outside NWell)",
    "n": "n+ diffusion (Activ in NWell, no pSD)",
}
SIDES = ("bottom", "top", "left", "right")


class Unreadable(Exception):
    """The cell cannot be checked: its file, its cell or a layer the check needs is missing."""


class Cell:
    """The merged shapes of one cell of a GDS file, flattened through its hierarchy."""

    def __init__(self, path, name):
        path = Path(path)
        if not path.is_file():
            raise Unreadable(f"no layout file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except Exception as error:
            reason = str(error).split(" in Layout.read")[0]
            raise Unreadable(f"{path} is not a readable GDS file ({reason})") from None
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise Unreadable(f"{path} holds no cell {name}")
        self.path = path

    def region(self, name):
        layer, datatype = tech.layer(name)
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def needed(self, name):
        region = self.region(name)
        if region.is_empty():
            raise Unreadable(f"{self.path} has no {name} shapes in {self.cell.name}")
        return region

    def microns(self, box):
        x, y = box.center().x * self.layout.dbu, box.center().y * self.layout.dbu
        return f"({x:.3f}, {y:.3f})"

    def devices(self):
        """Every MOS gate and resistor body as (description, region), in layout order."""
        gates = self.region("GatPoly.drawing") & self.region("Activ.drawing")
        found = []
        # the kit draws an rhigh or rppd body on PolyRes alone, with GatPoly only at its heads
        for label, region in (("gate", gates), ("resistor body", self.region("PolyRes.drawing"))):
            for polygon in region.each_merged():
                found.append((f"{label} at {self.microns(polygon.bbox())}", db.Region(polygon)))
        return found


def hole_regions(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(number)))) for number in range(polygon.holes())]


def strips(outer, inner):
    """The four sides of a rectangular loop between its outer and inner bounding boxes."""
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def open_edges(polygon):
    """Edges of a polygon's bounding box that its own area does not run the full length of."""
    box = polygon.bbox()
    edges = {
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + 1),
        "top": db.Box(box.left, box.top - 1, box.right, box.top),
        "left": db.Box(box.left, box.bottom, box.left + 1, box.top),
        "right": db.Box(box.right - 1, box.bottom, box.right, box.top),
    }
    shape = db.Region(polygon)
    return [side for side in SIDES if not (db.Region(edges[side]) - shape).is_empty()]


def outside(devices, opening):
    return [name for name, region in devices if not (region - opening).is_empty()]


def ring(entry, cell):
    if entry.ring is None:
        return []
    if entry.ring not in RING_DIFFUSION:
        return [f"unknown ring kind {entry.ring!r} in the catalogue"]
    described = RING_DIFFUSION[entry.ring]

    # diffusion of the stated kind
    active = cell.needed("Activ.drawing")
    contacts = cell.needed("Cont.drawing")
    metal = cell.needed("Metal1.drawing")
    if entry.ring == "p":
        diffusion = (active & cell.needed("pSD.drawing")) - cell.region("NWell.drawing")
    else:
        diffusion = (active & cell.needed("NWell.drawing")) - cell.region("pSD.drawing")
    diffusion.merge()
    if diffusion.is_empty():
        return [f"stated ring {entry.ring} is missing: the cell has no {described}"]
    devices = cell.devices()
    everything = db.Region()
    for _, region in devices:
        everything += region

    # the loop whose opening holds the most devices
    best = None
    for polygon in diffusion.each():
        for opening in hole_regions(polygon):
            left_out = outside(devices, opening)
            rank = (len(left_out), -opening.area())
            if best is None or rank < best[0]:
                best = (rank, polygon, opening, left_out)
    if best is None:
        enclosing = [polygon for polygon in diffusion.each()
                     if not polygon.is_box() and (everything - db.Region(polygon.bbox())).is_empty()]
        if not enclosing:
            return [f"stated ring {entry.ring} is missing: no loop of {described} around the devices"]
        widest = max(enclosing, key=lambda polygon: polygon.bbox().area())
        gaps = open_edges(widest)
        where = f"a gap on the {' and '.join(gaps)} side" if gaps else "no opening"
        return [f"ring is not closed: the {described} has {where}"]
    _, polygon, opening, left_out = best

    problems = []
    if left_out:
        more = f" and {len(left_out) - 1} more" if len(left_out) > 1 else ""
        problems.append(f"{left_out[0]}{more} reaches outside the ring opening")

    # metal1 loop over the diffusion loop
    loop = db.Region(polygon)
    covered = loop & metal
    covered.merge()
    closed = any((opening - hole).is_empty() for piece in covered.each() for hole in hole_regions(piece))
    sides = strips(polygon.bbox(), opening.bbox())
    if not closed:
        bare = loop - metal
        gaps = [side for side in SIDES if not (bare & db.Region(sides[side])).is_empty()]
        where = f" (gap on the {' and '.join(gaps)} side)" if gaps else ""
        problems.append(f"Metal1 over the ring is open{where}")

    # contacts joining diffusion and metal1 on every side
    joined = contacts.inside(covered)
    for side in SIDES:
        if not any(sides[side].contains(contact.bbox().center()) for contact in joined.each()):
            problems.append(f"the {side} side of the ring has no contacts between diffusion and Metal1")
    return problems


def dummies(entry, cell):
    # a stated dummy row fails until its check is written, so that it never passes unchecked
    if entry.dummies:
        return ["the catalogue states dummies, which this check cannot verify yet"]
    return []


def check(entry, gds):
    """The problems of one built cell against its catalogue entry; an empty list is a pass."""
    try:
        cell = Cell(gds, entry.name)
        return ring(entry, cell) + dummies(entry, cell)
    except (Unreadable, KitError) as error:
        return [str(error)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ganlay.layout_check",
                                     description="Check built catalogue cells for closed, contacted guard rings.")
    parser.add_argument("--gds-dir", default="build/gds", type=Path)
    parser.add_argument("--catalog", default="cells/catalog.py", type=Path)
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)

    try:
        catalogue = build.catalogue(arguments.catalog).CATALOG
    except Exception as error:
        print(f"fail catalogue: {arguments.catalog} could not be loaded ({error})")
        return 1
    entries = {entry.name: entry for entry in catalogue}
    names = arguments.cells or list(entries)
    if not names:
        print(f"fail catalogue: {arguments.catalog} lists no cells")
        return 1

    failed = 0
    for name in names:
        if name not in entries:
            problems = ["not in the catalogue"]
        else:
            try:
                problems = check(entries[name], arguments.gds_dir / f"{name}.gds")
            except Exception as error:
                problems = [f"the check crashed: {type(error).__name__}: {error}"]
        if problems:
            failed += 1
            print(f"fail {name}: {'; '.join(problems)}")
        else:
            print(f"pass {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
