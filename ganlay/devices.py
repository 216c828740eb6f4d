import klayout.db as db

from . import tech
from .geometry import Box
from .route import Drawer

LIBRARY = "SG13_dev"


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


class Placed:
    """A PCell instance and the boxes of its layers in the parent's coordinates."""

    def __init__(self, layout, instance):
        self.layout = layout
        self.instance = instance

    def boxes(self, name):
        layer, datatype = tech.layer(name)
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return []
        found = []
        shapes = self.instance.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.append(Box.of(shape.dbbox().transformed(self.instance.dcplx_trans * shapes.dtrans())))
            shapes.next()
        return sorted(found, key=lambda box: (box.left, box.bottom))

    @property
    def bbox(self):
        return Box.of(self.instance.dbbox())


def columns(placed):
    """The two source and drain Metal1 columns of a single-finger MOS device, left to right."""
    found = sorted(placed.boxes("Metal1.drawing"), key=lambda box: box.left)
    if len(found) != 2:
        raise tech.KitError(f"a single-finger MOS PCell drew {len(found)} Metal1 columns, not 2")
    return found


def place(layout, parent, name, params, x=0.0, y=0.0, mirror=False):
    """An SG13_dev PCell placed with its origin at (x, y); mirror flips it about the x axis."""
    tech.load_device_library()
    master = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if master is None:
        raise tech.KitError(f"{LIBRARY} has no PCell {name}")
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    return Placed(layout, parent.insert(db.DCellInstArray(master.cell_index(), trans)))


def nmos_hv(layout, parent, w, l, x=0.0, y=0.0, mirror=False, ng=1):
    """w is the total width over all ng fingers, as the PCell takes it."""
    return place(layout, parent, "nmosHV", {"w": microns(w), "l": microns(l), "ng": str(ng)}, x, y, mirror)


def pmos_hv(layout, parent, w, l, x=0.0, y=0.0, mirror=False, ng=1):
    """w is the total width over all ng fingers, as the PCell takes it."""
    return place(layout, parent, "pmosHV", {"w": microns(w), "l": microns(l), "ng": str(ng)}, x, y, mirror)


def rhigh(layout, parent, w, l, x=0.0, y=0.0):
    return place(layout, parent, "rhigh", {"w": microns(w), "l": microns(l), "b": "0"}, x, y)


def rppd(layout, parent, w, l, x=0.0, y=0.0):
    return place(layout, parent, "rppd", {"w": microns(w), "l": microns(l), "b": "0"}, x, y)


def _tie(layout, parent, kind, w, l, x, y):
    """A contacted p+ (substrate) or n+ (n-well) tie of w x l diffusion, drawn in a subcell of its own.

    The kit's ptap1 and ntap1 carry a sub! or well text that the kit's KLayout LVS turns into a
    two-terminal tap device, while netgen reads the same shapes as a wire. A tie drawn from plain
    layers reads as a wire in both.
    """
    name = f"ganlay_{kind}tie_{microns(w)}_{microns(l)}".replace(".", "p")
    master = layout.cell(name)
    if master is None:
        master = layout.create_cell(name)
        drawer = Drawer(layout, master)
        active = drawer.rect("Activ.drawing", Box(0, 0, w, l))
        drawer.contacts(active.grown(-tech.rule("Cnt_c")))
        drawer.rect("Metal1.drawing", active)
        if kind == "p":
            drawer.rect("pSD.drawing", active.grown(tech.rule("pSD_c1")))
        else:
            drawer.rect("NWell.drawing", active.grown(tech.rule("NW_e")))
    trans = db.DTrans(db.DVector(x, y))
    return Placed(layout, parent.insert(db.DCellInstArray(master.cell_index(), trans)))


def substrate_tie(layout, parent, w=0.8, l=0.8, x=0.0, y=0.0):
    return _tie(layout, parent, "p", w, l, x, y)


def well_tie(layout, parent, w=1.0, l=1.0, x=0.0, y=0.0):
    return _tie(layout, parent, "n", w, l, x, y)
