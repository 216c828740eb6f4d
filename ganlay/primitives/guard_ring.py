from .. import limits, tech
from ..errors import ParameterError
from ..geometry import Box, snap_up
from ..netlist import Subcircuit
from ..primitive import Primitive, generator
from ..route import Drawer

KINDS = ("p", "n")
IMPLANT_MARGIN = 0.1


def minimum_width():
    return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")


def minimum_gap(kind):
    """Space between the ring's inner edge and the n+ diffusion of the cell inside."""
    if kind == "p":
        implant_space = max(tech.rule("pSD_d"), tech.rule("pSD_b"), tech.rule("EXTB_c"))
        return snap_up(IMPLANT_MARGIN + implant_space + 0.1)
    return snap_up(2 * tech.rule("NW_e1"))


def minimum_inner():
    """The smallest opening: contacts at the inner corners stay apart and the enclosed area is legal."""
    return snap_up(max(2 * tech.rule("Cnt_b1"), tech.rule("Act_e") ** 0.5) + 0.1)


def check(kind, inner_width, inner_height, width):
    limits.choice("kind", kind, KINDS)
    limits.size("inner_width", inner_width, minimum_inner())
    limits.size("inner_height", inner_height, minimum_inner())
    limits.size("ring_width", width, minimum_width())


def check_options(ring, ring_width, ring_inner, refuse_without_ring=True):
    """A primitive's ring options; where refuse_without_ring, a width or opening given with no ring is refused."""
    if ring is None and refuse_without_ring:
        for parameter, value in (("ring_width", ring_width), ("ring_inner", ring_inner)):
            if value is not None:
                raise ParameterError(parameter, value, "needs a ring")
    if ring is not None:
        limits.choice("ring", ring, KINDS)
    if ring_width is not None:
        limits.size("ring_width", ring_width, minimum_width())
    if ring_inner is not None:
        if not isinstance(ring_inner, (tuple, list)) or len(ring_inner) != 2:
            raise ParameterError("ring_inner", ring_inner, "must be (width, height) in um")
        limits.size("ring_inner_width", ring_inner[0])
        limits.size("ring_inner_height", ring_inner[1])


def draw(drawer, inner, kind, width, label):
    """Diffusion, contacts, implant or well and Metal1 of a closed ring whose opening is inner."""
    outer = inner.grown(width)
    sides = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    enclosure = tech.rule("Cnt_c")
    clear = tech.rule("Cnt_b1") - enclosure
    for side in sides:
        drawer.rect("Activ.drawing", side)
        drawer.rect("Metal1.drawing", side)
    for side in sides[:2]:
        drawer.contacts(side.grown(-enclosure))
    for side in sides[2:]:
        drawer.contacts(Box(side.left + enclosure, side.bottom + clear, side.right - enclosure, side.top - clear))

    if kind == "p":
        margin = IMPLANT_MARGIN
        layer = "pSD.drawing"
    else:
        margin = tech.rule("NW_e1")
        layer = "NWell.drawing"
    grown = [Box(outer.left - margin, outer.bottom - margin, outer.right + margin, inner.bottom + margin),
             Box(outer.left - margin, inner.top - margin, outer.right + margin, outer.top + margin),
             Box(outer.left - margin, inner.bottom, inner.left + margin, inner.top),
             Box(inner.right - margin, inner.bottom, outer.right + margin, inner.top)]

    # a slot in the well or implant narrower than its spacing rule is filled
    slot = min(inner.width, inner.height) - 2 * margin
    if 0 < slot < _spacing(layer):
        grown = [outer.grown(margin)]
    for box in grown:
        drawer.rect(layer, box)

    x, _ = inner.center
    half = min(inner.width / 2, 1.0)
    drawer.pin("Metal1", Box(x - half, outer.bottom, x + half, inner.bottom), label)
    return outer.grown(margin)


def _spacing(layer):
    return tech.rule("NW_b") if layer == "NWell.drawing" else max(tech.rule("pSD_b"), tech.rule("pSD_d"))


def thick_oxide(drawer, extent):
    """One ThickGateOx cover over a cell of 3.3 V MOS devices; a cell with a poly resistor must not get one."""
    drawer.rect("ThickGateOx.drawing", extent.grown(tech.rule("TGO_a")))


@generator
def guard_ring(layout, name, kind, inner_width, inner_height, ring_width=None):
    """A closed p+ substrate ring or n+ n-well ring with one port, ring."""
    width = minimum_width() if ring_width is None else ring_width
    check(kind, inner_width, inner_height, width)
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)
    extent = draw(drawer, Box(0, 0, inner_width, inner_height), kind, width, "ring")
    thick_oxide(drawer, extent)
    subcircuit = Subcircuit(name, ["ring"])
    return Primitive(cell, subcircuit.text(), ["ring"], subcircuit.cdl())


def bulk_label(device_kind, ring):
    """b where the ring ties the cell's own bulk (a p ring around NMOS, an n ring around PMOS), else ring."""
    return "b" if (device_kind, ring) in (("n", "p"), ("p", "n")) else "ring"


def around(drawer, contents, kind, width, inner, label):
    """A ring drawn around contents; inner is the requested opening (width, height) or None for the least.

    label is "b" where the ring ties the cell's own bulk (a p ring around NMOS, an n ring around
    PMOS in the same well), and "ring" where it is a net of its own.
    """
    limits.choice("ring", kind, KINDS)
    limits.size("ring_width", width, minimum_width())
    gap = minimum_gap(kind)
    least = contents.grown(gap)
    if inner is None:
        opening = least
    else:
        want_width, want_height = inner
        limits.size("ring_inner_width", want_width)
        limits.size("ring_inner_height", want_height)
        if want_width < least.width - 1e-9:
            raise ParameterError("ring_inner_width", want_width,
                                 f"ring too small for its contents: at least {least.width:g} um")
        if want_height < least.height - 1e-9:
            raise ParameterError("ring_inner_height", want_height,
                                 f"ring too small for its contents: at least {least.height:g} um")
        x, y = contents.center
        opening = Box(x - want_width / 2, y - want_height / 2, x + want_width / 2, y + want_height / 2)
    return draw(drawer, opening, kind, width, label)
