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
MOS_KINDS = ("nmos", "pmos")
RESISTOR_KINDS = ("rhigh", "rppd")
LEAST_ROW = 3
LABEL_LAYERS = {
    "Metal1": ("Metal1.pin", "Metal1.drawing", "Metal1.text"),
    "Metal2": ("Metal2.pin", "Metal2.drawing", "Metal2.text"),
}


class Unreadable(Exception):
    """The cell cannot be checked: its file, its cell or a layer the check needs is missing."""


class Cell:
    """The merged shapes of one cell of a GDS file, flattened through its hierarchy.

    With top, the cell is read where top places it: its rails are the nets of top's labels, which a block
    gives while its placed cells carry no text of their own.
    """

    def __init__(self, path, name, top=None):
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

        # the cell whose labels name the rails, and the placement into it
        self.outer, self.placement = self.cell, db.ICplxTrans()
        if top is not None:
            outer = self.layout.cell(top)
            if outer is None:
                raise Unreadable(f"{path} holds no cell {top}")
            placed = [instance for instance in outer.each_inst() if instance.cell_index == self.cell.cell_index()]
            count = sum(instance.size() for instance in placed)
            if count != 1:
                raise Unreadable(f"{top} places {name} {count} times in {path}, not once")
            self.outer, self.placement = outer, placed[0].cplx_trans

    def region(self, name, outer=False):
        layer, datatype = tech.layer(name)
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region((self.outer if outer else self.cell).begin_shapes_rec(index))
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


class Device:
    """One gate or resistor body, its W and L in database units and its terminals."""

    def __init__(self, kind, body, terminals, shared=False):
        self.kind = kind
        self.box = body.bbox()
        self.terminals = terminals  # (name, conductor, region or None where none is drawn)
        self.shared = shared  # another gate on its Activ island, or another body on one of its heads
        if kind in MOS_KINDS:
            self.w, self.l = self.box.height(), self.box.width()
        else:
            self.w, self.l = self.box.width(), self.box.height()


class Connectivity:
    """Nets of the flattened cell, or of the cell that places it, over poly, diffusion, contacts and three metals."""

    def __init__(self, cell):
        self.cell = cell
        poly = cell.region("GatPoly.drawing", outer=True)
        self.layers = {
            "poly": poly - cell.region("PolyRes.drawing", outer=True),
            "diffusion": cell.region("Activ.drawing", outer=True) - poly,
            "contact": cell.region("Cont.drawing", outer=True),
            "Metal1": cell.region("Metal1.drawing", outer=True),
            "via": cell.region("Via1.drawing", outer=True),
            "Metal2": cell.region("Metal2.drawing", outer=True),
            "via2": cell.region("Via2.drawing", outer=True),
            "Metal3": cell.region("Metal3.drawing", outer=True),
        }
        self.extractor = db.LayoutToNetlist(cell.outer.name, cell.layout.dbu)
        for name, region in self.layers.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for lower, upper in (("poly", "contact"), ("diffusion", "contact"), ("contact", "Metal1"),
                             ("Metal1", "via"), ("via", "Metal2"), ("Metal2", "via2"), ("via2", "Metal3")):
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()
        self.rails = {}

    def rail(self, name):
        """The shapes of every net under a label of that name in the top cell, and any problem with them."""
        if name in self.rails:
            return self.rails[name]
        nets, problems = {}, []
        layout = self.cell.layout
        for metal, layer_names in LABEL_LAYERS.items():
            for layer_name in layer_names:
                index = layout.find_layer(*tech.layer(layer_name))
                if index is None:
                    continue
                for shape in self.cell.outer.shapes(index).each(db.Shapes.STexts):
                    if shape.text_string != name:
                        continue
                    point = shape.text.trans.disp.to_p()
                    net = self.extractor.probe_net(self.layers[metal], point)
                    if net is None:
                        problems.append(f"label {name} at {self.cell.microns(db.Box(point, point))} is not on {metal}")
                    else:
                        nets[net.cluster_id] = net
        if not nets and not problems:
            raise Unreadable(f"{self.cell.path} has no label {name} on Metal1 or Metal2 in {self.cell.outer.name}")
        if len(nets) > 1:
            problems.append(f"the labels {name} sit on {len(nets)} separate nets")
        shapes = {conductor: db.Region() for conductor in self.layers}
        for net in nets.values():
            for conductor, region in self.layers.items():
                shapes[conductor] += self.extractor.shapes_of_net(net, region, True)
        self.rails[name] = (shapes, problems)
        return self.rails[name]

    def loose(self, device, rail):
        """Names of the device's terminals that are not on the rail's net."""
        shapes, _ = self.rail(rail)
        placement = self.cell.placement
        return [name for name, conductor, region in device.terminals
                if region is None or not (region.transformed(placement) - shapes[conductor]).is_empty()]


def either(region):
    return None if region.is_empty() else region


def split(pieces, center, axis):
    """Pieces below and above a centre line, along x (axis 0) or y (axis 1)."""
    low, high = db.Region(), db.Region()
    for piece in pieces.each():
        middle = piece.bbox().center()
        if (middle.x, middle.y)[axis] < center:
            low.insert(piece)
        else:
            high.insert(piece)
    return either(low), either(high)


def mos_devices(cell):
    poly = cell.region("GatPoly.drawing")
    active = cell.region("Activ.drawing")
    well = cell.region("NWell.drawing")
    gates = poly & active
    diffusion = active - poly
    found = []
    for polygon in gates.each():
        gate = db.Region(polygon)
        kind = "nmos" if gate.overlapping(well).is_empty() else "pmos"
        left, right = split(diffusion.interacting(gate.sized(1, 0)), polygon.bbox().center().x, 0)
        terminals = [("gate", "poly", gate), ("left source/drain", "diffusion", left),
                     ("right source/drain", "diffusion", right)]
        shared = gates.interacting(active.interacting(gate)).count() > 1
        found.append(Device(kind, gate, terminals, shared))
    return found


def resistor_devices(cell):
    bodies = cell.region("PolyRes.drawing")
    heads = cell.region("GatPoly.drawing") - bodies
    high_implant = cell.region("nSD.drawing")
    low_implant = cell.region("pSD.drawing")
    found = []
    for polygon in bodies.each():
        body = db.Region(polygon)
        # the kit's rhigh draws nSD over its body besides pSD, rppd draws pSD alone
        if not body.overlapping(high_implant).is_empty():
            kind = "rhigh"
        elif not body.overlapping(low_implant).is_empty():
            kind = "rppd"
        else:
            continue
        ends = heads.interacting(body.sized(0, 1))
        bottom, top = split(ends, polygon.bbox().center().y, 1)
        shared = bodies.sized(0, 1).interacting(ends).count() > 1
        found.append(Device(kind, body, [("bottom head", "poly", bottom), ("top head", "poly", top)], shared))
    return found


def counted(number, noun, plural):
    return f"{number} {noun if number == 1 else plural}"


def rows_of(devices):
    """Devices grouped where their y ranges overlap, rows bottom to top, each left to right."""
    rows, top = [], None
    for device in sorted(devices, key=lambda device: (device.box.bottom, device.box.left)):
        if rows and device.box.bottom < top:
            rows[-1].append(device)
            top = max(top, device.box.top)
        else:
            rows.append([device])
            top = device.box.top
    return [sorted(row, key=lambda device: device.box.left) for row in rows]


def stated_rows(entry):
    problems = []
    for row in entry.dummies:
        kind, count, rail = (getattr(row, field, None) for field in ("kind", "count", "rail"))
        if kind not in MOS_KINDS + RESISTOR_KINDS:
            problems.append(f"catalogue dummy row {row!r}: kind must be one of {', '.join(MOS_KINDS + RESISTOR_KINDS)}")
        elif isinstance(count, bool) or not isinstance(count, int) or count < LEAST_ROW:
            problems.append(f"catalogue {kind} row: count {count!r} must be a whole number of at least {LEAST_ROW}")
        elif not isinstance(rail, str) or not rail:
            problems.append(f"catalogue {kind} row: rail {rail!r} must name a port")
    return problems


def sizes(name, noun, devices, dbu):
    """Every step along the row where W or L changes, named by the side for the two dummies."""
    problems = []
    last = len(devices) - 1
    for index in range(1, len(devices)):
        for size in ("W", "L"):
            left, right = (getattr(device, size.lower()) * dbu for device in devices[index - 1:index + 1])
            if left == right:
                continue
            if index == 1:
                problems.append(f"{name} left: dummy {size} {left:g} differs from its neighbour's {right:g}")
            elif index == last:
                problems.append(f"{name} right: dummy {size} {right:g} differs from its neighbour's {left:g}")
            else:
                problems.append(f"{name}: {noun} {index + 1} {size} {right:g} differs from {noun} {index}'s {left:g}")
    return problems


def ends(name, noun, devices, rail, nets, cell):
    problems = []
    for side, device in (("left", devices[0]), ("right", devices[-1])):
        where = f"{noun} at {cell.microns(device.box)}"
        loose = nets.loose(device, rail)
        if len(loose) == len(device.terminals):
            problems.append(f"{name} {side}: missing dummy, the outermost {where} has no terminal tied to {rail}")
            continue
        if loose:
            problems.append(f"{name} {side}: the {' and '.join(loose)} of the dummy {where} not tied to {rail}")
        if device.shared:
            other = "its Activ with another gate" if noun == "gate" else "a head with another body"
            problems.append(f"{name} {side}: the dummy {where} shares {other}")
    return problems


def dummies(entry, cell):
    if not entry.dummies:
        return []
    problems = stated_rows(entry)
    if problems:
        return problems

    # devices and nets
    kinds = {row.kind for row in entry.dummies}
    cell.needed("Cont.drawing")
    cell.needed("Metal1.drawing")
    found = []
    if kinds & set(MOS_KINDS):
        found += mos_devices(cell)
    if kinds & set(RESISTOR_KINDS):
        found += resistor_devices(cell)
    nets = Connectivity(cell)
    for rail in sorted({row.rail for row in entry.dummies}):
        problems += nets.rail(rail)[1]

    # stated rows against found rows, bottom to top
    for kind in MOS_KINDS + RESISTOR_KINDS:
        stated = [row for row in entry.dummies if row.kind == kind]
        if not stated:
            continue
        rows = rows_of([device for device in found if device.kind == kind])
        if len(rows) != len(stated):
            problems.append(f"{kind}: {counted(len(rows), 'row', 'rows')} found, {len(stated)} stated")
            continue
        noun, plural = ("gate", "gates") if kind in MOS_KINDS else ("body", "bodies")
        for number, (row, devices) in enumerate(zip(stated, rows), start=1):
            name = f"{kind} row {number}"
            if len(devices) != row.count:
                problems.append(f"{name}: {counted(len(devices), noun, plural)} found, {row.count} stated")
            problems += sizes(name, noun, devices, cell.layout.dbu)
            if len(devices) > 1:
                problems += ends(name, noun, devices, row.rail, nets, cell)
    return problems


def check(entry, gds, top=None):
    """The problems of one built cell against its catalogue entry; an empty list is a pass."""
    try:
        cell = Cell(gds, entry.name, top)
        return ring(entry, cell) + dummies(entry, cell)
    except (Unreadable, KitError) as error:
        return [str(error)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ganlay.layout_check",
                                     description="Check built catalogue cells for their stated guard rings and dummy rows.")
    parser.add_argument("--gds-dir", default="build/gds", type=Path)
    parser.add_argument("--catalog", default="cells/catalog.py", type=Path)
    parser.add_argument("--gds", type=Path, help="one file that holds every cell, in place of one file per cell")
    parser.add_argument("--top", help="the cell of --gds that places each checked cell once; its labels name the rails")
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
                gds = arguments.gds if arguments.gds is not None else arguments.gds_dir / f"{name}.gds"
                problems = check(entries[name], gds, arguments.top)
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
