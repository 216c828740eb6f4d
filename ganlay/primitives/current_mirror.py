import klayout.db as db

from .. import devices, limits, tech
from ..errors import ParameterError
from ..geometry import Box, bounding_box, snap, snap_up
from ..netlist import Subcircuit
from ..primitive import Primitive, generator
from ..route import Drawer
from .guard_ring import IMPLANT_MARGIN, around, check_options, bulk_label, minimum_gap, minimum_width, thick_oxide

KINDS = ("n", "p")
RATIOS = (1, 2, 4)
REFERENCE_FINGERS = 2
FINGER_GAP = 0.3
GATE_GAP = 0.25
RAIL_WIDTH = 0.3
RAIL_SPACE = 0.25
FIRST_RAIL = 0.5
TAP_LENGTH = {"n": 0.8, "p": 1.0}

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
PCELLS = {"n": "nmosHV", "p": "pmosHV"}
PLACERS = {"n": devices.nmos_hv, "p": devices.pmos_hv}
TAPS = {"n": devices.substrate_tie, "p": devices.well_tie}

# the rail order below the row, nearest first
RAILS = ("s", "out", "ref")


def check(kind, w, l, ratio, diode, ring, ring_width, ring_inner):
    limits.choice("kind", kind, KINDS)
    limits.size("w", w, limits.device_minimum(PCELLS[kind], "Wmin"))
    limits.size("l", l, limits.device_minimum(PCELLS[kind], "Lmin"))
    limits.count("ratio", ratio, RATIOS)
    if not isinstance(diode, bool):
        raise ParameterError("diode", diode, "must be True or False")
    check_options(ring, ring_width, ring_inner)


def order(ratio):
    """Finger roles left to right: the reference pair in the middle of the output fingers, a dummy at each end."""
    half = ["out"] * ratio
    return ["dummy"] + half + ["ref"] * REFERENCE_FINGERS + half + ["dummy"]


def port_names(diode, label):
    """ref out g s b, less g when the gate is tied to ref inside the cell, plus ring for a ring on its own net.

    The sign-off LVS refuses two ports on one net, and no element may join them in the netlist, so a
    diode-connected mirror exposes its gate as ref alone.
    """
    names = ["ref", "out", "s", "b"] if diode else ["ref", "out", "g", "s", "b"]
    return names + (["ring"] if label == "ring" else [])


def _gate_contact(drawer, placed, band):
    """Poly from the top of the finger's diffusion up to a contact in the gate band; returns the Metal1 pad."""
    active = bounding_box(placed.boxes("Activ.drawing"))
    gate = placed.boxes("GatPoly.drawing")[0]
    size = tech.rule("Cnt_a")
    # an odd l puts the gate's centre between grid points, and rounding both edges there can draw a bar
    x, _ = gate.center
    _, y = band.center
    left, bottom = snap(x - size / 2), snap(y - size / 2)
    cut = Box(left, bottom, left + size, bottom + size)
    drawer.rect("GatPoly.drawing", Box(gate.left, active.top, gate.right, cut.top + tech.rule("Cnt_d")))
    drawer.rect("Cont.drawing", cut)
    return drawer.rect("Metal1.drawing", Box(cut.left - tech.rule("M1_c1"), band.bottom, cut.right + tech.rule("M1_c1"), band.top))


def _rail_y(net):
    return -(FIRST_RAIL + RAILS.index(net) * (RAIL_WIDTH + RAIL_SPACE))


def _drop(drawer, column, net):
    """A column carried down to its Metal2 rail and joined to it by one via; returns the via's x."""
    y = _rail_y(net)
    x, _ = column.center
    half = tech.rule("V1_a") / 2
    drawer.rect("Metal1.drawing", Box(column.left, y, column.right, column.bottom + 0.1))
    drawer.via1(Box(x - half, y - half, x + half, y + half))
    return x


def _ring_bottom(extent, kind, width):
    """The bottom side of the ring that around() drew inside extent."""
    margin = IMPLANT_MARGIN if kind == "p" else tech.rule("NW_e1")
    bottom = extent.bottom + margin
    return Box(extent.left + margin, bottom, extent.right - margin, bottom + width)


def _move(placed, dx, dy):
    placed.instance.transform(db.DTrans(db.DVector(dx, dy)))


@generator
def current_mirror(layout, name, kind, w, l, ratio, diode=True, ring=None, ring_width=None, ring_inner=None):
    """A single-row sg13_hv_nmos or sg13_hv_pmos mirror with ports ref out g s b (ref out s b with diode).

    w and l are those of one finger. The reference is two fingers and the output 2 x ratio
    fingers, so the output carries ratio times the reference current. With diode=True the
    reference drains are tied to the gate rail in the cell and the gate is reached through ref.
    """
    check(kind, w, l, ratio, diode, ring, ring_width, ring_inner)
    label = None if ring is None else bulk_label(kind, ring)
    ports = port_names(diode, label)
    gate = "ref" if diode else "g"
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)
    roles = order(ratio)

    # fingers, each on its own diffusion island
    fingers = [PLACERS[kind](layout, cell, w, l)]
    active = bounding_box(fingers[0].boxes("Activ.drawing"))
    pitch = active.width + FINGER_GAP
    for index in range(1, len(roles)):
        fingers.append(PLACERS[kind](layout, cell, w, l, snap(index * pitch), 0))
    actives = [bounding_box(finger.boxes("Activ.drawing")) for finger in fingers]
    top = actives[0].top
    band = Box(actives[0].left, top + GATE_GAP, actives[-1].right, top + GATE_GAP + RAIL_WIDTH)

    # source and drain of each finger; the right half is mirrored so the row is symmetric
    middle = len(roles) / 2
    nets = []
    for index, (role, finger) in enumerate(zip(roles, fingers)):
        left, right = devices.columns(finger)
        if role == "dummy":
            nets.append(None)
        elif index < middle:
            nets.append([(left, "s"), (right, role)])
        else:
            nets.append([(left, role), (right, "s")])

    # gates and their rail
    pads = [_gate_contact(drawer, finger, band) for finger in fingers]
    pads = [pad for role, pad in zip(roles, pads) if role != "dummy"]
    gate_rail = drawer.rect("Metal1.drawing", Box(pads[0].left, band.bottom, pads[-1].right, band.top))

    # sources and drains down to their Metal2 rails
    reach = {net: [] for net in RAILS}
    for pair in nets:
        for column, net in pair or []:
            reach[net].append(_drop(drawer, column, net))
            if diode and net == "ref":
                drawer.rect("Metal1.drawing", Box(column.left, column.top - 0.1, column.right, band.top))
    half_pad = tech.rule("V1_a") / 2 + tech.rule("Mn_c1")
    rails = {}
    for net in RAILS:
        y = _rail_y(net)
        rails[net] = drawer.rect("Metal2.drawing", Box(min(reach[net]) - half_pad, y - RAIL_WIDTH / 2,
                                                       max(reach[net]) + half_pad, y + RAIL_WIDTH / 2))

    # bulk tap along the bottom of the row
    tap_top = _rail_y(RAILS[-1]) - half_pad - RAIL_SPACE
    tap = TAPS[kind](layout, cell, actives[-1].right - actives[0].left, TAP_LENGTH[kind], actives[0].left, 0)
    tap_metal = bounding_box(tap.boxes("Metal1.drawing"))
    _move(tap, 0, tap_top - tap_metal.top)
    tap_metal = bounding_box(tap.boxes("Metal1.drawing"))
    bulk_rail = Box(actives[0].left, tap_metal.bottom, actives[-1].right, tap_metal.top)

    # dummies: gate and both columns strapped over the top, the outer column down to the bulk rail
    for index, (role, finger) in enumerate(zip(roles, fingers)):
        if role != "dummy":
            continue
        left, right = devices.columns(finger)
        drawer.rect("Metal1.drawing", Box(left.left, band.bottom, right.right, band.top))
        for column in (left, right):
            drawer.rect("Metal1.drawing", Box(column.left, column.top - 0.1, column.right, band.top))
        outer = left if index == 0 else right
        drawer.rect("Metal1.drawing", Box(outer.left, bulk_rail.top - 0.1, outer.right, outer.bottom + 0.1))

    # wells and implants of the PMOS row
    if kind == "p":
        implant = [box for finger in fingers for box in finger.boxes("pSD.drawing")]
        drawer.rect("pSD.drawing", bounding_box(implant))
        wells = [box for finger in fingers for box in finger.boxes("NWell.drawing")]
        tap_active = bounding_box(tap.boxes("Activ.drawing"))
        drawer.rect("NWell.drawing", bounding_box(wells).joined(tap_active.grown(tech.rule("NW_e1"))))

    # ports
    if not diode:
        x, _ = gate_rail.center
        drawer.pin("Metal1", Box(x - 0.2, band.bottom, x + 0.2, band.top), "g")
    for net in RAILS:
        rail = rails[net]
        x, _ = rail.center
        half = min(rail.width / 2, 0.4)
        drawer.pin("Metal2", Box(x - half, rail.bottom, x + half, rail.top), net)
    drawer.pin("Metal1", bulk_rail, "b")

    # ring, with the extra gap that keeps a p ring's diffusion clear of the PMOS well
    contents = Box.of(cell.dbbox())
    extent = contents
    if ring is not None:
        if (kind, ring) == ("p", "p"):
            contents = contents.grown(snap_up(max(0.0, tech.rule("NW_f1") - minimum_gap("p"))))
        width = ring_width or minimum_width()
        extent = around(drawer, contents, ring, width, ring_inner, label)
        if (kind, ring) == ("p", "n"):
            drawer.rect("NWell.drawing", extent)

        # a ring on the bulk is strapped to the bulk rail so that both b labels share metal, not only the substrate
        if label == "b":
            x, _ = bulk_rail.center
            side = _ring_bottom(extent, ring, width)
            drawer.rect("Metal1.drawing", Box(snap(x - 0.25), side.bottom, snap(x - 0.25) + 0.5, bulk_rail.top))
    thick_oxide(drawer, extent)

    # netlist, one line per drawn finger in row order
    subcircuit = Subcircuit(name, ports)
    model = MODELS[kind]
    for role, pair in zip(roles, nets):
        if pair is None:
            subcircuit.mos(model, "b", "b", "b", "b", w, l)
            continue
        subcircuit.mos(model, role, gate, "s", "b", w, l)
    return Primitive(cell, subcircuit.text(), ports, subcircuit.cdl())
