from .. import devices, limits, tech
from ..geometry import Box, bounding_box, snap, snap_up
from ..netlist import Subcircuit
from ..primitive import Primitive, generator
from ..route import Drawer
from .guard_ring import IMPLANT_MARGIN, around, check_options, bulk_label, minimum_gap, minimum_width, thick_oxide

PORTS = ["da", "db", "ga", "gb", "sa", "sb", "b"]
KINDS = {
    "n": ("nmosHV", "sg13_hv_nmos", devices.nmos_hv, devices.substrate_tie),
    "p": ("pmosHV", "sg13_hv_pmos", devices.pmos_hv, devices.well_tie),
}
FINGERS = (2, 4, 8)
DEVICE_GAP = 0.4
TAP_HEIGHT = 1.0
RAIL_WIDTH = 0.4
RAIL_SPACE = 0.3
STUB_WIDTH = 0.2


def order(fingers):
    """Device of each finger, left to right."""
    return ["a", "b", "b", "a"] * (fingers // 2)


def check(kind, w, l, fingers, ring, ring_width, ring_inner):
    limits.choice("kind", kind, tuple(KINDS))
    pcell = KINDS[kind][0]
    limits.size("w", w, limits.device_minimum(pcell, "Wmin"))
    limits.size("l", l, limits.device_minimum(pcell, "Lmin"))
    limits.count("fingers", fingers, FINGERS)
    check_options(ring, ring_width, ring_inner, refuse_without_ring=False)


def _gate_pad(drawer, placed):
    """Poly pad and contact above the active of a single-finger device; returns its Metal1."""
    active = bounding_box(placed.boxes("Activ.drawing"))
    gate = placed.boxes("GatPoly.drawing")[0]
    size, enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_d")
    x, _ = gate.center
    left, bottom = snap(x - size / 2), active.top + tech.rule("Cnt_e") + 0.01
    cut = Box(left, bottom, left + size, bottom + size)
    drawer.rect("GatPoly.drawing", Box(gate.left, active.top, gate.right, cut.top + enclosure))
    drawer.rect("Cont.drawing", cut)
    return drawer.rect("Metal1.drawing", cut.grown(tech.rule("M1_c1")))


def _via(drawer, x, y):
    """One Via1 centred on (x, y); its corner is snapped first so that a half-grid centre keeps the cut whole."""
    size = tech.rule("V1_a")
    left, bottom = snap(x - size / 2), snap(y - size / 2)
    drawer.via1(Box(left, bottom, left + size, bottom + size))


def _drop(drawer, x, top, rail, width):
    """A Metal1 wire from top down or up to the centre of a Metal2 rail, with Via1 there."""
    _, y = rail.center
    left = snap(x - width / 2)
    drawer.rect("Metal1.drawing", Box(left, min(top, y), left + width, max(top, y)))
    _via(drawer, x, y)


def _rail(left, right, bottom):
    return Box(left, bottom, right, bottom + RAIL_WIDTH)


@generator
def common_centroid_pair(layout, name, kind, w, l, fingers, ring=None, ring_width=None, ring_inner=None):
    """Two matched MOS devices a and b interleaved about one centroid, sources apart; w and l per finger."""
    check(kind, w, l, fingers, ring, ring_width, ring_inner)
    shared = bulk_label(kind, ring) == "b"
    ports = list(PORTS) + (["ring"] if ring is not None and not shared else [])
    _, model, place, tap = KINDS[kind]
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)

    # row of single-finger islands
    roles = ["dummy"] + order(fingers) + ["dummy"]
    row = []
    x = 0.0
    for role in roles:
        placed = place(layout, cell, w, l, x, 0.0)
        row.append((role, placed))
        x = bounding_box(placed.boxes("Activ.drawing")).right + DEVICE_GAP
    actives = [bounding_box(placed.boxes("Activ.drawing")) for _, placed in row]
    pads = [_gate_pad(drawer, placed) for _, placed in row]

    left, right = actives[0].left, actives[-1].right

    # gate rails above the row
    pitch = RAIL_WIDTH + RAIL_SPACE
    first = max(pad.top for pad in pads) + RAIL_SPACE
    rails = {net: _rail(left, right, first + index * pitch) for index, net in enumerate(["ga", "gb"])}

    # bulk rail above them, over a tap strip along the whole row unless the ring takes its place
    bottom = rails["gb"].top + RAIL_SPACE
    rails["b"] = _rail(left, right, bottom + (TAP_HEIGHT - RAIL_WIDTH) / 2)
    strip = None
    if not shared:
        strip = tap(layout, cell, right - left, TAP_HEIGHT, left, bottom)
        metal = max(strip.boxes("Metal1.drawing"), key=lambda box: box.width * box.height)
        _, y = rails["b"].center
        half = tech.rule("V1_a") / 2
        drawer.via1(Box(metal.left + tech.rule("V1_c1"), y - half, metal.right - tech.rule("V1_c1"), y + half))

    # drain and source rails below the row
    first = -RAIL_SPACE - RAIL_WIDTH
    for index, net in enumerate(["da", "db", "sa", "sb"]):
        rails[net] = _rail(left, right, first - index * pitch)

    # fingers of a and b; the right half is mirrored, source on the right
    for index, ((role, placed), pad) in enumerate(zip(row[1:-1], pads[1:-1])):
        gate_x, _ = pad.center
        _drop(drawer, gate_x, pad.top, rails["g" + role], STUB_WIDTH)
        outer, inner = devices.columns(placed)
        source, drain = (outer, inner) if index < fingers else (inner, outer)
        for net, column in (("s" + role, source), ("d" + role, drain)):
            column_x, _ = column.center
            _drop(drawer, column_x, column.bottom, rails[net], column.width)

    # dummies: source, drain and gate joined over the gate and taken to the tap or the bulk rail
    for (_, placed), pad in ((row[0], pads[0]), (row[-1], pads[-1])):
        first_column, second_column = devices.columns(placed)
        drawer.rect("Metal1.drawing", Box(first_column.left, pad.bottom, second_column.right, pad.top))
        for column in (first_column, second_column):
            drawer.rect("Metal1.drawing", Box(column.left, column.top - 0.1, column.right, pad.top))
        gate_x, _ = pad.center
        if strip is None:
            _drop(drawer, gate_x, pad.top, rails["b"], STUB_WIDTH)
        else:
            stub = snap(gate_x - STUB_WIDTH / 2)
            drawer.rect("Metal1.drawing", Box(stub, pad.top, stub + STUB_WIDTH, rails["b"].center[1]))

    # implant and well over the whole row, so that no gaps are left between islands
    if kind == "p":
        implant = [placed.boxes("pSD.drawing")[0] for _, placed in row]
        covered = implant[0]
        for box in implant[1:]:
            covered = covered.joined(box)
        drawer.rect("pSD.drawing", covered)
        well = actives[0]
        for active in actives[1:] + ([] if strip is None else [bounding_box(strip.boxes("Activ.drawing"))]):
            well = well.joined(active)
        drawer.rect("NWell.drawing", well.grown(tech.rule("NW_c1")))

    # ports on the rails
    for net in ["da", "db", "ga", "gb", "sa", "sb"]:
        drawer.pin("Metal2", rails[net], net)
    if shared:
        drawer.rect("Metal2.drawing", rails["b"])
    else:
        drawer.pin("Metal2", rails["b"], "b")

    contents = Box.of(cell.dbbox())
    if ring is None:
        extent = contents
    else:
        width = minimum_width() if ring_width is None else ring_width
        if kind == "p" and ring == "p":
            # a p+ substrate ring must clear the well by NW.f1, which is more than the ring's own least gap
            contents = contents.grown(max(0.0, snap_up(tech.rule("NW_f1") - minimum_gap("p"))))
        extent = around(drawer, contents, ring, width, ring_inner, "b" if shared else "ring")
        if shared:
            _bulk_to_ring(drawer, rails["b"], extent, ring, width)
    thick_oxide(drawer, extent)

    subcircuit = Subcircuit(name, ports)
    for role, _ in row:
        if role == "dummy":
            subcircuit.mos(model, "b", "b", "b", "b", w, l)
        else:
            subcircuit.mos(model, "d" + role, "g" + role, "s" + role, "b", w, l)
    return Primitive(cell, subcircuit.text(), ports, subcircuit.cdl())


def _bulk_to_ring(drawer, rail, extent, kind, width):
    """The bulk rail carried out to the left and right sides of a ring on the same net."""
    margin = IMPLANT_MARGIN if kind == "p" else tech.rule("NW_e1")
    outer = extent.grown(-margin)
    _, y = rail.center
    centres = (outer.left + width / 2, outer.right - width / 2)
    for x in centres:
        _via(drawer, x, y)
    drawer.rect("Metal2.drawing", Box(centres[0], rail.bottom, centres[1], rail.top))
    if kind == "n":
        # the ring's own well is filled in, so the ring taps the well of the devices
        drawer.rect("NWell.drawing", extent)
