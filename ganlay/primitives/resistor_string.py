import klayout.db as db

from .. import devices, limits, tech
from ..geometry import Box, snap
from ..netlist import Subcircuit
from ..primitive import Primitive, generator
from ..route import Drawer
from .guard_ring import IMPLANT_MARGIN, KINDS as RING_KINDS, around, minimum_width

MODELS = {"rhigh": devices.rhigh, "rppd": devices.rppd}
SEGMENTS = (2, 4, 8)
STRAP_WIDTH = 0.3
METAL_GAP = 0.3
TAP_SIZE = 0.8
TAP_CLEARANCE = 0.05


def body_gap():
    """Space between neighbouring bodies.

    The kit draws pSD (and nSD on rhigh) 0.18 um past each body, and SalBlock and EXTBlock up to
    0.2 um, so at twice 0.18 um these layers merge across the row. A wider gap leaves slots in them
    that break their spacing rules until the bodies are about 0.82 um apart.
    """
    return 2 * max(tech.rule("Rhi_c"), tech.rule("Rppd_b"))


def check(model, w, l, segments, ring, ring_width):
    limits.choice("model", model, tuple(MODELS))
    limits.size("w", w, limits.device_minimum(model, "Wmin"))
    limits.size("l", l, limits.device_minimum(model, "Lmin"))
    limits.count("segments", segments, SEGMENTS)
    if ring is not None:
        limits.choice("ring", ring, RING_KINDS)
        if ring_width is not None:
            limits.size("ring_width", ring_width, minimum_width())


@generator
def resistor_string(layout, name, model, w, l, segments, ring=None, ring_width=None, ring_inner=None):
    """Equal rhigh or rppd segments in series, with ports t0 ... tN b and a dummy body at each end."""
    check(model, w, l, segments, ring, ring_width)
    ports = [f"t{index}" for index in range(segments + 1)] + ["b"] + (["ring"] if ring == "n" else [])
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)

    # one row: dummy, segments, dummy
    pitch = w + body_gap()
    bodies = [MODELS[model](layout, cell, w, l, column * pitch, 0) for column in range(segments + 2)]
    heads = [sorted(body.boxes("Metal1.drawing"), key=lambda box: box.bottom) for body in bodies]
    bottom = [pair[0] for pair in heads]
    top = [pair[-1] for pair in heads]

    # series joins, top and bottom in turn; an even count puts both ends on bottom heads
    drawer.pin("Metal1", bottom[1], "t0")
    for tap in range(1, segments):
        row = top if tap % 2 else bottom
        drawer.pin("Metal1", row[tap].joined(row[tap + 1]), f"t{tap}")
    drawer.pin("Metal1", bottom[segments], f"t{segments}")

    # dummy heads strapped on the outside and joined by a rail under the row
    rail_top = bottom[0].bottom - METAL_GAP
    rail_bottom = rail_top - STRAP_WIDTH
    left_strap = Box(bottom[0].left - METAL_GAP - STRAP_WIDTH, rail_bottom, bottom[0].left - METAL_GAP, top[0].top)
    right_strap = Box(bottom[-1].right + METAL_GAP, rail_bottom, bottom[-1].right + METAL_GAP + STRAP_WIDTH, top[-1].top)
    for head in (bottom[0], top[0]):
        drawer.rect("Metal1.drawing", Box(left_strap.left, head.bottom, head.right, head.top))
    for head in (bottom[-1], top[-1]):
        drawer.rect("Metal1.drawing", Box(head.left, head.bottom, right_strap.right, head.top))
    drawer.rect("Metal1.drawing", left_strap)
    drawer.rect("Metal1.drawing", right_strap)
    rail = drawer.rect("Metal1.drawing", Box(left_strap.left, rail_bottom, right_strap.right, rail_top))

    # no ThickGateOx: the kit's KLayout LVS extracts no poly resistor under it
    contents = Box.of(cell.dbbox())
    middle = snap(rail.center[0])
    if ring == "p":
        extent = around(drawer, contents, "p", ring_width or minimum_width(), ring_inner, "b")
        ring_edge = extent.bottom + IMPLANT_MARGIN
        drawer.rect("Metal1.drawing", Box(middle - STRAP_WIDTH / 2, ring_edge, middle + STRAP_WIDTH / 2, rail.top))
    else:
        blocks = [box for body in bodies for box in body.boxes("EXTBlock.drawing")]
        below = min(box.bottom for box in blocks) - tech.rule("EXTB_c") - TAP_CLEARANCE
        tap = _substrate_tap(drawer, middle, below, rail)
        if ring == "n":
            around(drawer, contents.joined(tap), "n", ring_width or minimum_width(), ring_inner, "ring")

    subcircuit = Subcircuit(name, ports)
    subcircuit.resistor(model, "b", "b", "b", w, l)
    for index in range(segments):
        subcircuit.resistor(model, f"t{index}", f"t{index + 1}", "b", w, l)
    subcircuit.resistor(model, "b", "b", "b", w, l)
    return Primitive(cell, subcircuit.text(), ports, subcircuit.cdl())


def _substrate_tap(drawer, middle, below, rail):
    """A p+ substrate tie centred on middle whose pSD stays under the height below, joined to the rail and labelled b."""
    tap = devices.substrate_tie(drawer.layout, drawer.cell, TAP_SIZE, TAP_SIZE)
    implant = tap.boxes("pSD.drawing")[0]
    shift = db.DVector(snap(middle - TAP_SIZE / 2), snap(below - implant.top))
    tap.instance.transform(db.DTrans(shift))
    metal = max(tap.boxes("Metal1.drawing"), key=lambda box: box.width * box.height)
    drawer.rect("Metal1.drawing", Box(metal.left, metal.top - 0.1, metal.right, rail.top))
    drawer.pin("Metal1", metal, "b")
    return tap.bbox.joined(tap.boxes("pSD.drawing")[0])
