import dataclasses

from .. import devices, limits, tech
from ..geometry import Box, bounding_box, snap, snap_up
from ..netlist import Subcircuit
from ..primitive import Primitive, generator
from ..route import Drawer
from .guard_ring import KINDS as RING_KINDS, around, minimum_width

PORTS = ["p", "n", "g", "b"]
DEVICE_GAP = 0.4
TAP_GAP = 0.5
TAP_SIZE = 0.8


def _gate_contact(drawer, switch, upward):
    """A poly pad and contact at one end of a single-finger switch's gate; returns the Metal1 pad."""
    active = bounding_box(switch.boxes("Activ.drawing"))
    gate = switch.boxes("GatPoly.drawing")[0]
    size, enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_d")
    # the centre of an odd gate length is off the grid, which would shrink the contact by one step
    x = snap(gate.center[0])
    space = tech.rule("Cnt_e") + 0.01
    if upward:
        cut = Box(x - size / 2, active.top + space, x + size / 2, active.top + space + size)
        poly = Box(gate.left, active.top, gate.right, cut.top + enclosure)
    else:
        cut = Box(x - size / 2, active.bottom - space - size, x + size / 2, active.bottom - space)
        poly = Box(gate.left, cut.bottom - enclosure, gate.right, active.bottom)
    drawer.rect("GatPoly.drawing", poly)
    drawer.rect("Cont.drawing", cut)
    return drawer.rect("Metal1.drawing", cut.grown(tech.rule("M1_c1")))


def _reach(column):
    """How far a column must grow to reach the kit's least Metal1 area, rounded up to the grid."""
    return max(0.0, snap_up(tech.rule("M1_d") / column.width - column.height + tech.grid() / 2))


def _columns(placed):
    """Source and drain Metal1 columns of a single-finger device, left to right."""
    columns = [box for box in placed.boxes("Metal1.drawing") if box.height > 0.3 or box.width < 0.3]
    return sorted(columns, key=lambda box: box.left)[:2]


def check(res_w, res_l, switch_w, switch_l):
    limits.size("res_w", res_w, limits.device_minimum("rhigh", "Wmin"))
    limits.size("res_l", res_l, limits.device_minimum("rhigh", "Lmin"))
    limits.size("switch_w", switch_w, limits.device_minimum("nmosHV", "Wmin"))
    limits.size("switch_l", switch_l, limits.device_minimum("nmosHV", "Lmin"))


@dataclasses.dataclass
class Segment:
    """The drawn parts of one segment that its callers wire up, in the parent's coordinates."""

    lower: object
    upper: object
    resistor: object
    lower_pad: Box
    upper_pad: Box
    lower_outer: Box
    lower_inner: Box
    upper_outer: Box
    upper_inner: Box
    low_head: Box
    high_head: Box
    wire: Box


def draw_segment(drawer, res_w, res_l, switch_w, switch_l, x=0.0, y=0.0):
    """The two switches, the resistor and their joins of one segment, with the lower switch's origin at (x, y)."""
    layout, cell = drawer.layout, drawer.cell

    # switch at the p end
    lower = devices.nmos_hv(layout, cell, switch_w, switch_l, x, y)
    lower_pad = _gate_contact(drawer, lower, upward=True)
    lower_outer, lower_inner = _columns(lower)
    lower_top = lower.bbox.top

    # resistor above it, its lower head over the inner column
    resistor_x = lower_inner.left - 0.02
    resistor_y = lower_top + DEVICE_GAP + (tech.rule("Rhi_c") + 0.43)
    resistor = devices.rhigh(layout, cell, res_w, res_l, resistor_x, resistor_y)
    heads = sorted(resistor.boxes("Metal1.drawing"), key=lambda box: box.bottom)
    low_head, high_head = heads[0], heads[-1]
    drawer.rect("Metal1.drawing", Box(lower_inner.left, lower_inner.top - 0.1, lower_inner.right, low_head.top))

    # switch at the n end, mirrored so that its gate faces the resistor
    upper_bottom = resistor.bbox.top + DEVICE_GAP + (lower_top - bounding_box(lower.boxes("Activ.drawing")).top)
    upper = devices.nmos_hv(layout, cell, switch_w, switch_l, x, upper_bottom + switch_w, mirror=True)
    upper_pad = _gate_contact(drawer, upper, upward=False)
    upper_outer, upper_inner = _columns(upper)
    drawer.rect("Metal1.drawing", Box(upper_inner.left, high_head.bottom, upper_inner.right, upper_inner.bottom + 0.1))

    # gate wire between the two pads
    wire = drawer.rect("Metal1.drawing", Box(lower_pad.left, lower_pad.bottom, lower_pad.right, upper_pad.top))
    return Segment(lower, upper, resistor, lower_pad, upper_pad, lower_outer, lower_inner, upper_outer, upper_inner,
                   low_head, high_head, wire)


def segment_devices(subcircuit, p, n, g, b, res_w, res_l, switch_w, switch_l, low="lo", high="hi"):
    """The segment's three devices, p-side switch, resistor and n-side switch."""
    subcircuit.mos("sg13_hv_nmos", p, g, low, b, switch_w, switch_l)
    subcircuit.resistor("rhigh", low, high, b, res_w, res_l)
    subcircuit.mos("sg13_hv_nmos", n, g, high, b, switch_w, switch_l)


@generator
def switch_resistor(layout, name, res_w, res_l, switch_w, switch_l, ring=None, ring_width=None, ring_inner=None):
    """An rhigh resistor between two triode sg13_hv_nmos switches, with ports p n g b."""
    check(res_w, res_l, switch_w, switch_l)
    if ring is not None:
        limits.choice("ring", ring, RING_KINDS)
    ports = list(PORTS) + (["ring"] if ring == "n" else [])
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)
    segment = draw_segment(drawer, res_w, res_l, switch_w, switch_l)
    lower, lower_outer, upper_outer, wire = segment.lower, segment.lower_outer, segment.upper_outer, segment.wire

    # ports, on outer columns grown away from the resistor to the kit's least Metal1 area
    lower_reach, upper_reach = _reach(lower_outer), _reach(upper_outer)
    drawer.pin("Metal1", Box(lower_outer.left, lower_outer.bottom - lower_reach, lower_outer.right, lower_outer.top), "p")
    drawer.pin("Metal1", Box(upper_outer.left, upper_outer.bottom, upper_outer.right, upper_outer.top + upper_reach), "n")
    x, y = wire.center
    drawer.pin("Metal1", Box(wire.left, y - 0.2, wire.right, y + 0.2), "g")

    # ThickGateOx only from the switches' own PCells, because the kit's KLayout LVS extracts no
    # poly resistor under it
    contents = Box.of(cell.dbbox())
    if ring == "p":
        around(drawer, contents, "p", ring_width or minimum_width(), ring_inner, "b")
    else:
        tap = _substrate_tap(drawer, bounding_box(lower.boxes("Activ.drawing")))
        if ring == "n":
            around(drawer, contents.joined(tap), "n", ring_width or minimum_width(), ring_inner, "ring")

    subcircuit = Subcircuit(name, ports)
    segment_devices(subcircuit, "p", "n", "g", "b", res_w, res_l, switch_w, switch_l)
    return Primitive(cell, subcircuit.text(), ports, subcircuit.cdl())


def _substrate_tap(drawer, active):
    """A p+ substrate tie left of the lower switch, labelled b."""
    right = active.left - TAP_GAP - 0.27
    tap = devices.substrate_tie(drawer.layout, drawer.cell, TAP_SIZE, TAP_SIZE, right - TAP_SIZE, active.bottom)
    metal = max(tap.boxes("Metal1.drawing"), key=lambda box: box.width * box.height)
    drawer.pin("Metal1", metal, "b")
    return tap.bbox.joined(tap.boxes("pSD.drawing")[0])
