from .. import devices, limits, tech
from ..errors import ParameterError
from ..geometry import Box, bounding_box, snap, snap_up
from ..netlist import Subcircuit
from ..primitive import Primitive, generator
from ..route import Drawer
from .common_centroid_pair import DEVICE_GAP, KINDS, RAIL_SPACE, RAIL_WIDTH, TAP_HEIGHT, _bulk_to_ring, _gate_pad
from .guard_ring import around, check_options, bulk_label, minimum_gap, minimum_width, thick_oxide

LEAST_RAIL = 1.2
TRACK_GAP = 0.3


def _net_name(value):
    return isinstance(value, str) and bool(value) and not any(character.isspace() for character in value)


def check(kind, w, l, fingers, bulk, ring, ring_width, ring_inner):
    limits.choice("kind", kind, tuple(KINDS))
    pcell = KINDS[kind][0]
    limits.size("w", w, limits.device_minimum(pcell, "Wmin"))
    limits.size("l", l, limits.device_minimum(pcell, "Lmin"))
    if not isinstance(fingers, (list, tuple)) or not fingers:
        raise ParameterError("fingers", fingers, "must be a non-empty list of (drain, gate, source) tuples")
    for finger in fingers:
        if not isinstance(finger, (tuple, list)) or len(finger) != 3 or not all(map(_net_name, finger)):
            raise ParameterError("fingers", finger, "each finger must be (drain, gate, source), three net names without spaces")
    if not _net_name(bulk):
        raise ParameterError("bulk", bulk, "must be a net name without spaces")
    check_options(ring, ring_width, ring_inner)
    if ring is not None and bulk_label(kind, ring) == "ring":
        if bulk == "ring":
            raise ParameterError("bulk", bulk, "ring is the port of a ring on its own net")
        if any("ring" in finger for finger in fingers):
            raise ParameterError("fingers", "ring", "ring is the port of a ring on its own net")


def port_names(fingers, bulk, ring_port):
    """Nets in order of first appearance, drain, gate, source of each finger left to right; then bulk and ring."""
    names = []
    for finger in fingers:
        for net in finger:
            if net != bulk and net not in names:
                names.append(net)
    return names + [bulk] + (["ring"] if ring_port else [])


def span(xs):
    """x range of a rail over its vias, stretched evenly to the least rail length."""
    half = tech.rule("V1_a") / 2 + tech.rule("Mn_c1")
    left, right = min(xs) - half, max(xs) + half
    extra = snap_up(max(0.0, LEAST_RAIL - (right - left)) / 2)
    return snap(left - extra), snap(right + extra)


def _free(taken, low, high):
    return all(low >= right_end + TRACK_GAP - 1e-6 or high <= left_end - TRACK_GAP + 1e-6
               for left_end, right_end in taken)


def tracks(spans, centre):
    """Track of each rail, nearest the row first, so that a mirrored finger list gets mirrored rails.

    Rails are taken in order of their centre's distance from the row's centre, ties by net name,
    and each gets the lowest track on which both its span and the span's mirror image are free.
    """
    def distance(net):
        left, right = spans[net]
        return round(abs((left + right) / 2 - centre), 6), net

    taken, found = [], {}
    for net in sorted(spans, key=distance):
        left, right = spans[net]
        mirrored = (2 * centre - right, 2 * centre - left)
        track = 0
        while track < len(taken) and not (_free(taken[track], left, right) and _free(taken[track], *mirrored)):
            track += 1
        if track == len(taken):
            taken.append([])
        taken[track].append((left, right))
        found[net] = track
    return found


def _wire(drawer, x, width, low, high):
    left = snap(x - width / 2)
    return drawer.rect("Metal1.drawing", Box(left, min(low, high), left + width, max(low, high)))


def _via(drawer, x, y):
    """One Via1 on a vertical Metal1 wire.

    Its Metal1 passes the cut by V1.c at the sides and by the endcap only above and below,
    because an endcap on all four sides would bring a column's via within M1.b of the gate
    drop beside it at the least l.
    """
    size = tech.rule("V1_a")
    side, end = tech.rule("V1_c"), tech.rule("V1_c1")
    left, bottom = snap(x - size / 2), snap(y - size / 2)
    drawer.rect("Via1.drawing", Box(left, bottom, left + size, bottom + size))
    drawer.rect("Metal1.drawing", Box(left - side, bottom - end, left + size + side, bottom + size + end))


def stub_width():
    return tech.rule("V1_a") + 2 * tech.rule("V1_c")


@generator
def mos_row(layout, name, kind, w, l, fingers, bulk="b", ring=None, ring_width=None, ring_inner=None):
    """A row of single-finger MOS islands, one per (drain, gate, source) of fingers, a dummy at each end; w and l per finger.

    Gate nets get Metal2 rails above the row and source and drain nets rails below it. A net
    that is both has one rail below. Its gate is strapped in Metal1 to a column of the same net
    on its own island, and a gate without one reaches the net through a plain rail above.
    Terminals on bulk are tied to the tap strip, or to the bulk rail under a ring on the bulk.
    """
    check(kind, w, l, fingers, bulk, ring, ring_width, ring_inner)
    fingers = [tuple(finger) for finger in fingers]
    shared = ring is not None and bulk_label(kind, ring) == "b"
    ports = port_names(fingers, bulk, ring is not None and not shared)
    _, model, place, tap = KINDS[kind]
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)

    # islands, a dummy at each end
    row = []
    x = 0.0
    for finger in [None] + fingers + [None]:
        placed = place(layout, cell, w, l, x, 0.0)
        row.append((finger, placed))
        x = bounding_box(placed.boxes("Activ.drawing")).right + DEVICE_GAP
    actives = [bounding_box(placed.boxes("Activ.drawing")) for _, placed in row]
    pads = [_gate_pad(drawer, placed) for _, placed in row]
    left, right = actives[0].left, actives[-1].right
    centre = (left + right) / 2

    # terminals of each island; the source column faces the row's nearer end
    islands = []
    for (finger, placed), active, pad in zip(row[1:-1], actives[1:-1], pads[1:-1]):
        drain, gate, source = finger
        island_x, _ = active.center
        nets = (source, drain) if island_x <= centre + 1e-6 else (drain, source)
        islands.append((gate, pad, list(zip(nets, devices.columns(placed)))))
    gate_nets = {gate for gate, _, _ in islands if gate != bulk}
    column_nets = {net for _, _, pairs in islands for net, _ in pairs if net != bulk}
    diodes = gate_nets & column_nets

    # a diode gate beside a column of its own net is strapped to it; the others need a rail above
    strapped = {gate for gate, _, pairs in islands if gate in diodes and gate in dict(pairs)}
    remote = {gate for gate, _, pairs in islands if gate in diodes and gate not in dict(pairs)}
    above = {}
    for net in gate_nets - (diodes - remote):
        xs = [pad.center[0] for gate, pad, _ in islands if gate == net]
        if net not in strapped:
            xs += [column.center[0] for _, _, pairs in islands for each, column in pairs if each == net]
        above[net] = span(xs)
    below = {net: span([column.center[0] for _, _, pairs in islands for each, column in pairs if each == net])
             for net in column_nets}
    pitch = RAIL_WIDTH + RAIL_SPACE
    first = max(pad.top for pad in pads) + RAIL_SPACE
    rails = {}
    for net, track in tracks(above, centre).items():
        low, high = above[net]
        rails[("above", net)] = Box(low, first + track * pitch, high, first + track * pitch + RAIL_WIDTH)
    for net, track in tracks(below, centre).items():
        top = -RAIL_SPACE - track * pitch
        rails[("below", net)] = Box(below[net][0], top - RAIL_WIDTH, below[net][1], top)

    # tap strip and bulk rail above the gate rails
    bottom = max([first - RAIL_SPACE] + [rail.top for (side, _), rail in rails.items() if side == "above"]) + RAIL_SPACE
    bulk_rail = Box(left, bottom + (TAP_HEIGHT - RAIL_WIDTH) / 2, right, bottom + (TAP_HEIGHT + RAIL_WIDTH) / 2)
    _, bulk_y = bulk_rail.center
    strip = None
    if not shared:
        strip = tap(layout, cell, right - left, TAP_HEIGHT, left, bottom)
        metal = max(strip.boxes("Metal1.drawing"), key=lambda box: box.width * box.height)
        half = tech.rule("V1_a") / 2
        drawer.via1(Box(metal.left + tech.rule("V1_c1"), bulk_y - half, metal.right - tech.rule("V1_c1"), bulk_y + half))

    def to_bulk(x, width, low):
        _wire(drawer, x, width, low, bulk_y)
        if strip is None:
            _via(drawer, x, bulk_y)

    def to_rail(x, width, start, rail):
        _, y = rail.center
        _wire(drawer, x, width, start, y)
        _via(drawer, x, y)

    stub = stub_width()
    for gate, pad, pairs in islands:
        # gate up to its rail or to the bulk
        gate_x, _ = pad.center
        if gate == bulk:
            to_bulk(gate_x, stub, pad.bottom)
        elif ("above", gate) in rails:
            to_rail(gate_x, stub, pad.bottom, rails[("above", gate)])

        # columns on the gate's net strapped to it, the others down to their rails or up to the bulk
        for net, column in pairs:
            x, _ = column.center
            if net == gate:
                drawer.rect("Metal1.drawing", Box(column.left, column.top - 0.1, column.right, pad.top))
                drawer.rect("Metal1.drawing", Box(min(column.left, pad.left), pad.bottom,
                                                  max(column.right, pad.right), pad.top))
            if net == bulk:
                if net != gate:
                    to_bulk(x, column.width, column.top - 0.1)
                continue
            to_rail(x, column.width, column.bottom + 0.1, rails[("below", net)])
            if net in remote and net not in strapped:
                to_rail(x, column.width, column.top - 0.1, rails[("above", net)])

    # dummies: source, drain and gate joined over the gate and taken to the bulk
    for (_, placed), pad in ((row[0], pads[0]), (row[-1], pads[-1])):
        first_column, second_column = devices.columns(placed)
        drawer.rect("Metal1.drawing", Box(first_column.left, pad.bottom, second_column.right, pad.top))
        for column in (first_column, second_column):
            drawer.rect("Metal1.drawing", Box(column.left, column.top - 0.1, column.right, pad.top))
        to_bulk(pad.center[0], stub, pad.bottom)

    # implant and well over the whole row, so that no gaps are left between islands
    if kind == "p":
        drawer.rect("pSD.drawing", bounding_box(box for _, placed in row for box in placed.boxes("pSD.drawing")))
        covered = actives + ([] if strip is None else [bounding_box(strip.boxes("Activ.drawing"))])
        drawer.rect("NWell.drawing", bounding_box(covered).grown(tech.rule("NW_c1")))

    # rails: pins, but a diode net's rail above is plain metal
    for (side, net), rail in rails.items():
        if side == "above" and net in diodes:
            drawer.rect("Metal2.drawing", rail)
        else:
            drawer.pin("Metal2", rail, net)
    if shared:
        drawer.rect("Metal2.drawing", bulk_rail)
    else:
        drawer.pin("Metal2", bulk_rail, bulk)

    # ring, with the extra gap that keeps a p ring's diffusion clear of the PMOS well
    contents = Box.of(cell.dbbox())
    extent = contents
    if ring is not None:
        width = minimum_width() if ring_width is None else ring_width
        if (kind, ring) == ("p", "p"):
            contents = contents.grown(max(0.0, snap_up(tech.rule("NW_f1") - minimum_gap("p"))))
        extent = around(drawer, contents, ring, width, ring_inner, bulk if shared else "ring")
        if shared:
            _bulk_to_ring(drawer, bulk_rail, extent, ring, width)
    thick_oxide(drawer, extent)

    subcircuit = Subcircuit(name, ports)
    for finger, _ in row:
        drain, gate, source = finger or (bulk, bulk, bulk)
        subcircuit.mos(model, drain, gate, source, bulk, w, l)
    return Primitive(cell, subcircuit.text(), ports, subcircuit.cdl())
