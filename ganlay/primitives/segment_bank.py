import dataclasses
import re

import klayout.db as db

from .. import devices, limits, tech
from ..errors import ParameterError
from ..geometry import Box, bounding_box, snap
from ..netlist import Subcircuit
from ..primitive import Primitive, generator
from ..route import Drawer
from .common_centroid_pair import _bulk_to_ring, _drop
from .guard_ring import IMPLANT_MARGIN, around, minimum_width
from .switch_resistor import _columns, _gate_contact, draw_segment, segment_devices

RESERVED = ("p", "n", "b")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
LEAST_UNITS = 2
END_WIDTH = 0.6
TRACK_WIDTH = 0.4
RAIL_SPACE = 0.3
GATE_LENGTH = 1.2
STUB_WIDTH = 0.2


def spacing():
    """Space kept between the extents of neighbouring units on each layer a unit draws."""
    return {
        "Metal1.drawing": tech.rule("M1_e"),
        "Activ.drawing": tech.rule("Act_b"),
        "GatPoly.drawing": tech.rule("Gat_b"),
        "ThickGateOx.drawing": tech.rule("TGO_e"),
        "pSD.drawing": tech.rule("pSD_b"),
        "nSD.drawing": tech.rule("pSD_b"),
        "SalBlock.drawing": tech.rule("Sal_b"),
        "EXTBlock.drawing": tech.rule("EXTB_b"),
    }


def internal(count):
    return {f"lo{index}" for index in range(1, count + 1)} | {f"hi{index}" for index in range(1, count + 1)}


def distinct(parameter, names, taken, kind, use="uses itself"):
    """The distinct net names in order of first appearance, None entries left out; a reserved name or a case clash raises."""
    seen = {}
    for name in names:
        if name is None:
            continue
        if not isinstance(name, str) or not NAME.match(name):
            raise ParameterError(parameter, name, f"a {kind} net must be a name of letters, digits and _")
        if name.lower() in taken:
            raise ParameterError(parameter, name, f"a {kind} net can't be named {name}, which the bank {use}")
        other = seen.setdefault(name.lower(), name)
        if other != name:
            raise ParameterError(parameter, name, f"differs from the {kind} net {other} in case alone")
    return list(seen.values())


def nets_of(gates):
    """The distinct gate nets in order of first appearance."""
    if not isinstance(gates, (list, tuple)) or len(gates) < LEAST_UNITS or None in gates:
        raise ParameterError("gates", gates, f"must list at least {LEAST_UNITS} gate nets, one for each unit")
    return distinct("gates", gates, {name.lower() for name in RESERVED} | internal(len(gates)), "gate")


def hold_nets(holds, gates):
    """The distinct hold gate nets in order of first appearance, from one net or None for each unit."""
    if holds is None:
        return []
    if not isinstance(holds, (list, tuple)) or len(holds) != len(gates):
        raise ParameterError("holds", holds, f"must list {len(gates)} entries, a gate net or None for each unit")
    taken = {name.lower() for name in RESERVED} | internal(len(gates)) | {gate.lower() for gate in gates}
    found = distinct("holds", holds, taken, "hold", "uses already")
    if not found:
        raise ParameterError("holds", holds, "names no hold net; leave holds out for a bank without pull-downs")
    return found


def per_unit(parameter, value, count, minimum):
    """One switch size for each of count units, from a single size or a list of count sizes."""
    if not isinstance(value, (list, tuple)):
        limits.size(parameter, value, minimum)
        return [value] * count
    if len(value) != count:
        raise ParameterError(parameter, value, f"must be one size or a list of {count}, one for each gate")
    for index, entry in enumerate(value, start=1):
        try:
            limits.size(parameter, entry, minimum)
        except ParameterError as error:
            raise ParameterError(parameter, entry, f"{error.limit} (unit {index})") from None
    return list(value)


def check(res_w, res_l, switch_w, switch_l, gates, ring_width, holds=None, hold_w=None, hold_l=None):
    """The gate nets, the (switch_w, switch_l) of every unit and the hold nets."""
    limits.size("res_w", res_w, limits.device_minimum("rhigh", "Wmin"))
    limits.size("res_l", res_l, limits.device_minimum("rhigh", "Lmin"))
    nets = nets_of(gates)
    widths = per_unit("switch_w", switch_w, len(gates), limits.device_minimum("nmosHV", "Wmin"))
    lengths = per_unit("switch_l", switch_l, len(gates), limits.device_minimum("nmosHV", "Lmin"))
    if ring_width is not None:
        limits.size("ring_width", ring_width, minimum_width())
    held = hold_nets(holds, gates)
    if held:
        limits.size("hold_w", hold_w, limits.device_minimum("nmosHV", "Wmin"))
        limits.size("hold_l", hold_l, limits.device_minimum("nmosHV", "Lmin"))
    return nets, list(zip(widths, lengths)), held


def extents(layout, cell):
    found = {}
    for name in spacing():
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            found[name] = Box.of(region.bbox().to_dtype(layout.dbu))
    return found


@dataclasses.dataclass
class Measured:
    """A unit drawn at the origin: its extent on every spaced layer, gate drop pad included, the drop's x,
    the right edge of its Metal1 and the top of its lower switch's Activ."""

    extents: dict
    drop: float
    metal_right: float
    active_top: float


def measure(layout, res_w, res_l, switch_w, switch_l):
    scratch = layout.create_cell("segment_bank_unit")
    unit = draw_segment(Drawer(layout, scratch), res_w, res_l, switch_w, switch_l)
    found = extents(layout, scratch)
    active_top = bounding_box(unit.lower.boxes("Activ.drawing")).top
    layout.delete_cell(scratch.cell_index())

    pad_half = tech.rule("V1_a") / 2 + tech.rule("V1_c1")
    drop = snap(unit.lower_outer.center[0] - pad_half - tech.rule("M1_e") - STUB_WIDTH / 2)
    metal = found["Metal1.drawing"]
    found["Metal1.drawing"] = metal.joined(Box(drop - pad_half, metal.bottom, drop + pad_half, metal.top))
    return Measured(found, drop, metal.right, active_top)


@dataclasses.dataclass
class Hold:
    """A pull-down drawn at the origin: its top, its drain column and its extent on every spaced layer."""

    top: float
    drain: Box
    extents: dict


def measure_hold(layout, hold_w, hold_l):
    scratch = layout.create_cell("segment_bank_hold")
    placed = devices.nmos_hv(layout, scratch, hold_w, hold_l)
    _gate_contact(Drawer(layout, scratch), placed, upward=False)
    found = extents(layout, scratch)
    top = placed.bbox.top
    _, drain = _columns(placed)
    layout.delete_cell(scratch.cell_index())
    return Hold(top, drain, found)


def least_pitch(row, measured):
    """The least pitch at which every unit of the row clears its right neighbour on every layer."""
    needed = 0.0
    for left, right in zip(row, row[1:]):
        left_extents, right_extents = measured[left].extents, measured[right].extents
        for layer, space in spacing().items():
            if layer in left_extents and layer in right_extents:
                needed = max(needed, left_extents[layer].right - right_extents[layer].left + space)
    return snap(needed + tech.grid() / 2)


def pack(spans):
    """Gate rails onto tracks, first track first, rails of one track at least RAIL_SPACE apart."""
    tracks = []
    for net, (left, right) in spans.items():
        for track in tracks:
            if all(left >= other_right + RAIL_SPACE or right <= other_left - RAIL_SPACE
                   for other_left, other_right in track.values()):
                track[net] = (left, right)
                break
        else:
            tracks.append({net: (left, right)})
    return tracks


@generator
def segment_bank(layout, name, res_w, res_l, switch_w, switch_l, gates, ring_width=None, holds=None,
                 hold_w=0.3, hold_l=0.45):
    """A row of switch-resistor units between the rails p and n, one gate net per unit, in a p+ ring on b.

    switch_w and switch_l are one size for every unit or a list with one size for each gate; each
    dummy copies its neighbour. holds, one gate net or None for each unit, adds a hold_w/hold_l
    pull-down from the node between the unit's p switch and its resistor to b, in a row of its own
    below the gate tracks with a dummy at each end.
    """
    nets, switches, held = check(res_w, res_l, switch_w, switch_l, gates, ring_width, holds, hold_w, hold_l)
    width = minimum_width() if ring_width is None else ring_width
    ports = ["p", "n", *nets, *held, "b"]
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)

    # one pitch for the row, from every pair of neighbours, gate drops and via pads included
    count = len(gates)
    sizes = [switches[0], *switches, switches[-1]]
    measured = {size: measure(layout, res_w, res_l, *size) for size in dict.fromkeys(sizes)}
    pitch = least_pitch(sizes, measured)
    if held:
        hold = measure_hold(layout, hold_w, hold_l)
        pitch = max(pitch, snap(max(box.width + spacing()[layer] for layer, box in hold.extents.items())
                                + tech.grid() / 2))
    drops = [measured[size].drop + index * pitch for index, size in enumerate(sizes)]

    # row: dummy, units, dummy; a narrower switch is raised to the others' Activ top, so that
    # resistors and upper switches of unequal units still line up in rows
    top = max(unit.active_top for unit in measured.values())
    row = [draw_segment(drawer, res_w, res_l, *size, index * pitch, snap(top - measured[size].active_top))
           for index, size in enumerate(sizes)]
    units = row[1:-1]

    # rails p and n beside the row, gate tracks under p
    row_bottom = min(unit.lower.bbox.bottom for unit in row)
    row_top = max(unit.upper.bbox.top for unit in row)
    span_left = drops[1] - GATE_LENGTH / 2
    span_right = measured[sizes[-2]].metal_right + count * pitch
    rail_p = Box(span_left, row_bottom - RAIL_SPACE - END_WIDTH, span_right, row_bottom - RAIL_SPACE)
    rail_n = Box(span_left, row_top + RAIL_SPACE, span_right, row_top + RAIL_SPACE + END_WIDTH)

    spans = {}
    for index, gate in enumerate(gates, start=1):
        x = drops[index]
        left, right = spans.get(gate, (x - GATE_LENGTH / 2, x + GATE_LENGTH / 2))
        spans[gate] = (min(left, x - GATE_LENGTH / 2), max(right, x + GATE_LENGTH / 2))
    rails = {}
    for number, track in enumerate(pack(spans)):
        top = rail_p.bottom - RAIL_SPACE - number * (TRACK_WIDTH + RAIL_SPACE)
        for net, (left, right) in track.items():
            rails[net] = Box(left, top - TRACK_WIDTH, right, top)

    # units onto the rails; the gate leaves its wire above the lower pad and drops past the p column
    for index, (unit, gate) in enumerate(zip(units, gates), start=1):
        lower, upper = unit.lower_outer, unit.upper_outer
        _drop(drawer, lower.center[0], lower.bottom, rail_p, lower.width)
        _drop(drawer, upper.center[0], upper.top, rail_n, upper.width)
        x = drops[index]
        jog = drawer.rect("Metal1.drawing", Box(x - STUB_WIDTH / 2, unit.lower_pad.top, unit.wire.right,
                                                unit.lower_pad.top + STUB_WIDTH))
        _drop(drawer, x, jog.top, rails[gate], STUB_WIDTH)

    # pull-downs under the gate tracks, each drain under its unit's p-side node, dummies at both ends
    if held:
        lowest = min(rail.bottom for rail in rails.values())
        y = snap(lowest - RAIL_SPACE - hold.top)
        pull_downs = []
        for index, (unit, net) in enumerate(zip(row, [None, *holds, None])):
            if net is None and 0 < index < count + 1:
                continue
            x = snap(unit.lower_inner.center[0] - hold.drain.center[0])
            placed = devices.nmos_hv(layout, cell, hold_w, hold_l, x, y)
            pad = _gate_contact(drawer, placed, upward=False)
            source, drain = _columns(placed)
            pull_downs.append((index, net, source, drain, pad))

        hold_spans = {}
        for _, net, _, _, pad in pull_downs:
            if net is not None:
                x, _ = pad.center
                left, right = hold_spans.get(net, (x - GATE_LENGTH / 2, x + GATE_LENGTH / 2))
                hold_spans[net] = (min(left, x - GATE_LENGTH / 2), max(right, x + GATE_LENGTH / 2))
        hold_top = min(pad.bottom for *_, pad in pull_downs) - RAIL_SPACE
        for number, track in enumerate(pack(hold_spans)):
            top = hold_top - number * (TRACK_WIDTH + RAIL_SPACE)
            for net, (left, right) in track.items():
                rails[net] = Box(left, top - TRACK_WIDTH, right, top)

        for index, net, source, drain, pad in pull_downs:
            if net is None:
                joined = min(source.bottom, drain.bottom) + 0.1
                drawer.rect("Metal1.drawing", Box(source.left, pad.bottom, drain.right, joined))
                continue
            inner = row[index].lower_inner
            drawer.rect("Metal1.drawing", Box(drain.left, drain.top - 0.1, drain.right, inner.bottom + 0.1))
            _drop(drawer, pad.center[0], pad.bottom, rails[net], pad.width)

    # dummies: both columns of each switch joined over its gate pad
    for dummy in (row[0], row[-1]):
        lower, upper = dummy.lower_outer, dummy.upper_outer
        drawer.rect("Metal1.drawing", Box(lower.left, lower.top - 0.1, lower.right, dummy.lower_pad.top))
        drawer.rect("Metal1.drawing", Box(upper.left, dummy.upper_pad.bottom, upper.right, upper.bottom + 0.1))
        for pad, outer, inner in ((dummy.lower_pad, lower, dummy.lower_inner),
                                  (dummy.upper_pad, upper, dummy.upper_inner)):
            drawer.rect("Metal1.drawing", Box(outer.left, pad.bottom, inner.right, pad.top))

    # pins; the bulk rail's track above n is held in the ring's contents
    drawer.pin("Metal2", rail_p, "p")
    drawer.pin("Metal2", rail_n, "n")
    for net in [*nets, *held]:
        drawer.pin("Metal2", rails[net], net)
    contents = Box.of(cell.dbbox())
    bulk = Box(contents.left, rail_n.top + RAIL_SPACE, contents.right, rail_n.top + RAIL_SPACE + TRACK_WIDTH)
    contents = contents.joined(bulk)

    # ring on b, the bulk rail carried to its sides and the dummies strapped to it; ThickGateOx
    # only from the switches' own PCells, because the kit's KLayout LVS extracts no poly resistor under it
    extent = around(drawer, contents, "p", width, None, "b")
    _bulk_to_ring(drawer, bulk, extent, "p", width)
    outer = extent.grown(-IMPLANT_MARGIN)
    left_centre, right_centre = outer.left + width / 2, outer.right - width / 2
    drawer.pin("Metal2", Box(left_centre, bulk.bottom, right_centre, bulk.top), "b")
    pad = row[0].lower_pad
    drawer.rect("Metal1.drawing", Box(left_centre, pad.bottom, row[0].lower_outer.right, pad.top))
    head = row[-1].low_head
    drawer.rect("Metal1.drawing", Box(head.left, head.bottom, right_centre, head.top))

    # pull-down sources down to the ring, clear of the gate drops
    if held:
        bottom_centre = outer.bottom + width / 2
        clear = tech.rule("V1_a") / 2 + tech.rule("V1_c1") + tech.rule("M1_e")
        for _, net, source, _, pad in pull_downs:
            right = source.right if net is None else min(source.right, snap(pad.center[0] - clear))
            drawer.rect("Metal1.drawing", Box(right - source.width, bottom_centre, right, source.top))

    # origin at the lower left corner of the cell
    corner = cell.dbbox()
    cell.transform(db.DTrans(db.DVector(-corner.left, -corner.bottom)))

    subcircuit = Subcircuit(name, ports)
    segment_devices(subcircuit, "b", "b", "b", "b", res_w, res_l, *sizes[0], "b", "b")
    for index, (gate, size) in enumerate(zip(gates, switches), start=1):
        segment_devices(subcircuit, "p", "n", gate, "b", res_w, res_l, *size, f"lo{index}", f"hi{index}")
    segment_devices(subcircuit, "b", "b", "b", "b", res_w, res_l, *sizes[-1], "b", "b")
    if held:
        subcircuit.mos("sg13_hv_nmos", "b", "b", "b", "b", hold_w, hold_l)
        for index, hold in enumerate(holds, start=1):
            if hold is not None:
                subcircuit.mos("sg13_hv_nmos", f"lo{index}", hold, "b", "b", hold_w, hold_l)
        subcircuit.mos("sg13_hv_nmos", "b", "b", "b", "b", hold_w, hold_l)
    return Primitive(cell, subcircuit.text(), ports, subcircuit.cdl())
