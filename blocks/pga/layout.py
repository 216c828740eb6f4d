# klayout -zz -r blocks/pga/layout.py [-rd out=build]
import json
import os
import sys
from pathlib import Path

HERE = Path(os.path.abspath(__file__ if "__file__" in globals() else "blocks/pga/layout.py")).parent
ROOT = Path(os.environ.get("GANLAY_ROOT", HERE.parent.parent))
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from ganlay import build, primitives, tech  # noqa: E402
from ganlay.geometry import Box, snap  # noqa: E402
from ganlay.grid_route import SPACE, Grid, RouteError, Terminal  # noqa: E402
from ganlay.route import Drawer  # noqa: E402

SIZING = HERE / "sizing.json"
ROW_GAP = 2.0
MARGIN = 3.0
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "g0", "g1", "g2", "pd", "ibias"]


class LayoutError(Exception):
    pass


# rows of islands: (instance, drain, gate, source), taking all ng fingers of the instance, or (..., count) for part of them
CURRENT_SOURCES = [("MI1P", "xp", "pb", "vdd", 7), ("MP0", "pb", "pb", "vdd"), ("MI1N", "xn", "pb", "vdd", 7)]
CURRENT_SOURCES_LOWER = [("MI1P", "xp", "pb", "vdd", 7), ("MP2", "vc", "pb", "vdd"), ("MI1N", "xn", "pb", "vdd", 7)]
CASCODES = [("MLP", "outn", "vk", "op"), ("MKP", "sp", "vk", "ep"), ("MCP", "xp", "vc", "dp"),
            ("MCN", "xn", "vc", "dn"), ("MKN", "sn", "vk", "en"), ("MLN", "outp", "vk", "on")]
MIRRORS = [("MFP", "vdd", "xp", "gp"), ("MFN", "vdd", "xn", "gn")]
# each half's feedback device beside its output copy, whose fingers are longer than the followers'
FEEDBACK = [("M3P", "op", "gp", "vss"), ("M2P", "ep", "gp", "vss"), ("M2N", "en", "gn", "vss"), ("M3N", "on", "gn", "vss")]
BIAS = [("MIFP", "gp", "ibias", "vss", 2), ("MB0", "ibias", "ibias", "vss", 1), ("MD2", "vk", "vk", "vss"),
        ("MIFN", "gn", "ibias", "vss", 2)]
BIAS_LOWER = [("MIFP", "gp", "ibias", "vss", 2), ("MB0", "ibias", "ibias", "vss", 1), ("MB1", "pb", "ibias", "vss"),
              ("MIFN", "gn", "ibias", "vss", 2)]
COMPENSATION = [("MPDXP", "xp", "pd", "vss"), ("MCCP", "vss", "xp", "vss"), ("MCK1P", "k1", "xp", "k1"),
                ("MCK2P", "k2", "xp", "k2"), ("MCK2N", "k2", "xn", "k2"), ("MCK1N", "k1", "xn", "k1"),
                ("MCCN", "vss", "xn", "vss"), ("MPDXN", "xn", "pd", "vss")]
STACK = [("MD1", "vc", "vc", "vk")]
LOGIC_P = [("MNP0A", "m0", "g0", "vdd"), ("MNP0B", "z0", "pd", "m0"), ("MBP0", "k0", "z0", "vdd"),
           ("MNP1A", "m1", "g1", "vdd"), ("MNP1B", "z1", "pd", "m1"), ("MBP1", "k1", "z1", "vdd"),
           ("MPDIP", "pdb", "pd", "vdd"), ("MPDPB", "pb", "pdb", "vdd"),
           ("MNP2A", "m2", "g2", "vdd"), ("MNP2B", "z2", "pd", "m2"), ("MBP2", "k2", "z2", "vdd")]
PULL_DOWNS = [("MPDOP", "op", "pd", "vss"), ("MPDEP", "ep", "pd", "vss"), ("MPDGP", "gp", "pd", "vss"),
              ("MPDSP", "sp", "pd", "vss"), ("MPDSN", "sn", "pd", "vss"), ("MPDGN", "gn", "pd", "vss"),
              ("MPDEN", "en", "pd", "vss"), ("MPDON", "on", "pd", "vss")]
LOGIC_N = [("MNN0A", "z0", "g0", "vss"), ("MNN0B", "z0", "pd", "vss"), ("MBN0", "k0", "z0", "vss"),
           ("MNN1A", "z1", "g1", "vss"), ("MNN1B", "z1", "pd", "vss"), ("MBN1", "k1", "z1", "vss"),
           ("MPDIN", "pdb", "pd", "vss"), ("MPDB", "ibias", "pd", "vss"),
           ("MPDC", "vc", "pd", "vss"), ("MPDK", "vk", "pd", "vss"),
           ("MNN2A", "z2", "g2", "vss"), ("MNN2B", "z2", "pd", "vss"), ("MBN2", "k2", "z2", "vss")]

# the bank's units left to right, by the gate that turns each on; RU0 is R0, on from vdd
UNITS = [("RU4", "k2"), ("RU2", "k1"), ("RU5", "k2"), ("RU1", "k0"), ("RU0", "vdd"),
         ("RU6", "k2"), ("RU3", "k1"), ("RU7", "k2")]
# each switched unit is held at vss by a pull-down on while its NOR output is high
HOLDS = {"k0": "z0", "k1": "z1", "k2": "z2"}

# nets routed as mirror images, the left one first
MIRRORED = [("xp", "xn"), ("gp", "gn"), ("ep", "en"), ("op", "on"), ("outn", "outp")]
# nets kept to their own half
SIDED = {"sp": "left", "dp": "left", "inp": "left", "sn": "right", "dn": "right", "inn": "right"}


def read_sizing(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no sizing file {path}")
    try:
        data = json.loads(path.read_text())
        table = data["instances"]
        sizes = {name: (float(entry["w"]), float(entry["l"]), int(entry["ng"])) for name, entry in table.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise LayoutError(f"{path} is garbled: {type(error).__name__}: {error}") from None
    for name, (w, l, ng) in sizes.items():
        if w <= 0 or l <= 0 or ng < 1:
            raise LayoutError(f"{path}: instance {name} has w={w}, l={l}, ng={ng}")
    return sizes


def size_of(sizes, instance):
    if instance not in sizes:
        raise LayoutError(f"instance {instance} of the floorplan is not in the sizing")
    return sizes[instance]


def fingers(sizes, row, islands_placed):
    """Islands of a mos_row and their common finger W and L; an entry may name how many of its instance's fingers it takes."""
    islands, size = [], None
    for entry in row:
        instance, drain, gate, source = entry[:4]
        w, l, ng = size_of(sizes, instance)
        count = entry[4] if len(entry) > 4 else ng
        finger = (snap(w / ng), l)
        if size is None:
            size = finger
        elif finger != size:
            raise LayoutError(f"instance {instance}: finger {finger[0]:g}/{finger[1]:g} in a row of "
                              f"{size[0]:g}/{size[1]:g}")
        islands += [(drain, gate, source)] * count
        islands_placed[instance] = islands_placed.get(instance, 0) + count
    return islands, size


class Block:
    def __init__(self, sizes):
        self.sizes = sizes
        self.layout = build.new_layout()
        self.top = self.layout.create_cell("pga")
        self.drawer = Drawer(self.layout, self.top)
        self.placed = set()
        self.islands = {}
        self.rows = []

    def size(self, instance):
        return size_of(self.sizes, instance)

    def mos(self, name, kind, row, bulk, ring=None):
        islands, (w, l) = fingers(self.sizes, row, self.islands)
        made = primitives.mos_row(self.layout, name, kind, w, l, islands, bulk=bulk, ring=ring)
        self.rows.append((made, {port: port for port in made.ports}))

    def pair(self):
        w, l, ng = self.size("M1P")
        if self.size("M1N") != (w, l, ng):
            raise LayoutError("M1P and M1N differ in the sizing")
        made = primitives.common_centroid_pair(self.layout, "pga_input_pair", "n", snap(w / ng), l, ng)
        self.placed.update({"M1P", "M1N"})
        self.rows.append((made, dict(da="dp", db="dn", ga="inp", gb="inn", sa="sp", sb="sn", b="vss")))

    def switch(self, unit):
        """The one (w, l) of both switches of a bank unit; each unit may have its own."""
        number = unit[2:]
        lower, upper = self.size(f"MSA{number}"), self.size(f"MSB{number}")
        if lower != upper:
            raise LayoutError(f"MSA{number} and MSB{number} of {unit} differ in the sizing")
        w, l, ng = lower
        if ng != 1:
            raise LayoutError(f"MSA{number} and MSB{number} of {unit} have ng={ng}, a bank switch has one finger")
        return w, l

    def bank(self):
        units = [self.size(unit) for unit, _ in UNITS]
        if len(set(units)) != 1:
            raise LayoutError("the bank's units differ in the sizing")
        res_w, res_l, ng = units[0]
        if ng != 1:
            raise LayoutError(f"the bank's units have ng={ng}, a unit has one resistor body")
        switches = [self.switch(unit) for unit, _ in UNITS]
        held = [f"MHU{unit[2:]}" for unit, gate in UNITS if gate in HOLDS]
        holds = {self.size(name) for name in held}
        if len(holds) != 1:
            raise LayoutError(f"the bank's pull-downs {', '.join(held)} differ in the sizing")
        hold_w, hold_l, ng = holds.pop()
        if ng != 1:
            raise LayoutError(f"the bank's pull-downs have ng={ng}, a pull-down has one finger")
        made = primitives.segment_bank(self.layout, "pga_bank", res_w, res_l, [w for w, _ in switches],
                                       [l for _, l in switches], [gate for _, gate in UNITS],
                                       holds=[HOLDS.get(gate) for _, gate in UNITS], hold_w=hold_w, hold_l=hold_l)
        self.placed.update(unit for unit, _ in UNITS)
        self.placed.update(held)
        self.placed.update(f"MS{side}{unit[2:]}" for unit, _ in UNITS for side in "AB")
        ports = {port: port for port in made.ports}
        ports.update(p="sp", n="sn", b="vss")
        self.rows.append((made, ports))

    def loads(self):
        if self.size("RLP") != self.size("RLN"):
            raise LayoutError("RLP and RLN differ in the sizing")
        w, l, _ = self.size("RLP")
        made = primitives.resistor_string(self.layout, "pga_loads", "rhigh", w, l, 2)
        self.placed.update({"RLP", "RLN"})
        self.rows.append((made, dict(t0="outn", t1="vdd", t2="outp", b="vss")))

    def floorplan(self):
        self.mos("pga_current_sources", "p", CURRENT_SOURCES, "vdd", ring="n")
        self.mos("pga_current_sources_lower", "p", CURRENT_SOURCES_LOWER, "vdd", ring="n")
        self.mos("pga_compensation", "n", COMPENSATION, "vss")
        self.mos("pga_mirrors", "n", MIRRORS, "vss")
        self.mos("pga_feedback", "n", FEEDBACK, "vss")
        self.mos("pga_bias", "n", BIAS, "vss")
        self.mos("pga_bias_lower", "n", BIAS_LOWER, "vss")
        self.mos("pga_pull_downs", "n", PULL_DOWNS, "vss")
        self.loads()
        self.mos("pga_cascodes", "n", CASCODES, "vss")
        self.pair()
        self.bank()
        self.mos("pga_stack", "n", STACK, "vss")
        self.mos("pga_logic_p", "p", LOGIC_P, "vdd")
        self.mos("pga_logic_n", "n", LOGIC_N, "vss")
        for instance, count in self.islands.items():
            if count != self.sizes[instance][2]:
                raise LayoutError(f"instance {instance}: {count} fingers placed, the sizing has {self.sizes[instance][2]}")
        self.placed.update(self.islands)
        missing = sorted(set(self.sizes) - self.placed)
        if missing:
            raise LayoutError(f"the layout places no {', '.join(missing)} of the sizing")

    def stack(self):
        """Rows top to bottom, each centred on the block's axis at x = 0."""
        y = 0.0
        self.instances = []
        for made, ports in self.rows:
            box = Box.of(made.cell.dbbox())
            x0, _ = box.center
            shift = db.DVector(snap(-x0), snap(y - box.top))
            instance = self.top.insert(db.DCellInstArray(made.cell.cell_index(), db.DTrans(shift)))
            self.instances.append((made, ports, instance))
            y = snap(y - box.height - ROW_GAP)

    def pins(self, made, instance):
        """The labelled pin boxes of a placed cell, as (port, metal, box) in the top cell's coordinates."""
        found = []
        trans = instance.dcplx_trans
        for metal in ("Metal1", "Metal2"):
            index = self.layout.find_layer(*tech.layer(f"{metal}.pin"))
            if index is None:
                continue
            shapes = made.cell.shapes(index)
            boxes = [Box.of(shape.dbbox()) for shape in shapes.each() if not shape.is_text()]
            for shape in shapes.each(db.Shapes.STexts):
                point = shape.dtext.trans.disp
                holding = [box for box in boxes if box.left <= point.x <= box.right and box.bottom <= point.y <= box.top]
                if not holding:
                    raise LayoutError(f"{made.name}: label {shape.text_string} is on no {metal} pin")
                found.append((shape.text_string, metal, Box.of(holding[0].dbox().transformed(trans))))
        return found

    def lift(self, box):
        """Via1 and a Metal2 pad over a Metal1 pin, so that the router reaches it from Metal3."""
        size, space = tech.rule("V1_a"), tech.rule("V1_b")
        end, side = tech.rule("V1_c1"), tech.rule("V1_c")
        if box.width >= box.height:
            inner = Box(box.left + end, box.bottom + side, box.right - end, box.top - side)
        else:
            inner = Box(box.left + side, box.bottom + end, box.right - side, box.top - end)
        if inner.width < size or inner.height < size:
            raise LayoutError(f"a Metal1 pin at {box} is too small for Via1")
        self.drawer.array("Via1.drawing", inner, size, space)
        x, y = box.center
        least = 0.4
        pad = Box(box.left, min(box.bottom, y - least / 2), box.right, max(box.top, y + least / 2))
        if pad.width < least:
            pad = Box(x - least / 2, pad.bottom, x + least / 2, pad.top)
        return self.drawer.rect("Metal2.drawing", pad)

    def terminals(self):
        nets = {}
        for made, ports, instance in self.instances:
            for port, metal, box in self.pins(made, instance):
                net = ports.get(port)
                if net is None:
                    raise LayoutError(f"{made.name}: port {port} has no net in the block")
                if metal == "Metal1":
                    box = self.lift(box)
                nets.setdefault(net, []).append((f"{made.name}:{port}", box))
        return nets

    def obstacles(self, grid):
        index = self.layout.find_layer(*tech.layer("Metal2.drawing"))
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        for polygon in region.each():
            for piece in db.Region(polygon).decompose_convex():
                grid.block(0, Box.of(piece.bbox().to_dtype(self.layout.dbu)), SPACE)

    def route(self):
        nets = self.terminals()
        extent = Box.of(self.top.dbbox()).grown(MARGIN)
        grid = Grid(extent, 0.0)
        self.obstacles(grid)
        centre = (grid.nx - 1) // 2
        left = set(range(0, centre))
        right = set(range(centre + 1, grid.nx))

        # port pins on the block's edges
        pins = {}
        bottom = ["ibias", "g0", "g1", "g2", "pd", "vss"]
        for index, net in enumerate(bottom):
            i = centre + (index - len(bottom) // 2) * 8
            pins[net] = (i, 0)
        pins["vdd"] = (centre, grid.ny - 1)
        for net, side in (("inp", 0), ("inn", grid.nx - 1)):
            pins[net] = (side, self.row_level(grid, "pga_input_pair"))
        for net, side in (("outn", 0), ("outp", grid.nx - 1)):
            pins[net] = (side, self.row_level(grid, "pga_loads"))

        ids = {name: number for number, name in enumerate(sorted(nets), start=1)}
        columns = {net: {"left": left, "right": right}.get(SIDED.get(net)) for net in nets}
        terminals = {}
        for net, found in nets.items():
            listed = [Terminal(name, grid.rail_accesses(box, columns[net])) for name, box in found]
            if net in pins:
                listed.append(Terminal(f"pin {net}", grid.pin_access(*pins[net])))
            terminals[net] = listed

        grid.names = {number: name for name, number in ids.items()}
        for net, (i, j) in pins.items():
            grid.owner[1][grid.index(i, j)] = ids[net]
        for net in sorted(terminals):
            grid.reserve(ids[net], terminals[net])

        done = set()
        for first, second in MIRRORED:
            grid.route(ids[first], terminals[first], left)
            if not grid.mirror_net(ids[first], ids[second], terminals[second]):
                grid.route(ids[second], terminals[second], right)
            done.update({first, second})
        order = sorted((net for net in terminals if net not in done and len(terminals[net]) > 1),
                       key=lambda net: (net in ("vdd", "vss"), net not in SIDED, net))
        for net in order:
            grid.route(ids[net], terminals[net], columns[net])
        grid.draw(self.layout, self.top)

        # labels: every net on its first pin, and the ports on their edge pins
        for net, found in nets.items():
            x, y = found[0][1].center
            text = db.DText(net, db.DTrans(db.DVector(x, y)))
            self.top.shapes(self.drawer.index("Metal2.text")).insert(text)
        # each pin runs half a pitch out past the grid's edge, for the least Metal3 area
        size, reach = 0.145, 0.5
        for net, (i, j) in pins.items():
            x, y = grid.x(i), grid.y(j)
            box = Box(x - size, y - size, x + size, y + size)
            if j == 0:
                box = Box(box.left, box.bottom - reach, box.right, box.top)
            elif j == grid.ny - 1:
                box = Box(box.left, box.bottom, box.right, box.top + reach)
            elif i == 0:
                box = Box(box.left - reach, box.bottom, box.right, box.top)
            else:
                box = Box(box.left, box.bottom, box.right + reach, box.top)
            self.drawer.pin("Metal3", box, net)

    def unlabel(self):
        """Every text of the placed primitives removed, so that each net is named by the top cell's label alone."""
        # the kit's deck joins a child's port text with the top cell's label (b|vss), and fails its port check
        for cell in self.layout.each_cell():
            if cell.cell_index() == self.top.cell_index() or cell.is_proxy():
                continue
            for index in self.layout.layer_indexes():
                texts = list(cell.shapes(index).each(db.Shapes.STexts))
                for shape in texts:
                    cell.shapes(index).erase(shape)

    def row_level(self, grid, name):
        for made, _, instance in self.instances:
            if made.name == name:
                _, y = Box.of(instance.dbbox()).center
                return max(0, min(grid.ny - 1, round((y - grid.y0) / grid.pitch)))
        raise LayoutError(f"no row {name}")


def make(sizing=SIZING):
    block = Block(read_sizing(sizing))
    block.floorplan()
    block.stack()
    try:
        block.route()
    except RouteError as error:
        raise LayoutError(f"routing failed: {error}") from None
    block.unlabel()
    return block


def main(out):
    gds = Path(out) / "gds" / "pga.gds"
    try:
        block = make(Path(globals().get("sizing", SIZING)))
    except LayoutError as error:
        print(f"error: {error}")
        if gds.exists():
            gds.unlink()
        return 1
    gds.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(gds))
    box = Box.of(block.top.dbbox())
    print(f"wrote {gds}: {box.width:.2f} x {box.height:.2f} um")
    return 0


if __name__ == "__main__" or "out" in globals():
    sys.exit(main(globals().get("out", "build")))
