import re

import klayout.db as db
import pytest

from ganlay import ParameterError, build, tech
from ganlay.primitives import mos_row
from ganlay.primitives.mos_row import tracks

LOGIC = [("y", "a", "vss"), ("y", "c", "vss"), ("k", "y", "vss")]
ROW = dict(kind="n", w=0.3, l=0.45, fingers=LOGIC, bulk="vss")
CONDUCTORS = ["GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing"]

# a diode net, a bulk source and a gate shared by both halves, mirrored below
UNEVEN = [("o1", "ref", "vss"), ("ref", "ref", "vss"), ("o2", "g", "vss"), ("o1", "g", "s"), ("s", "h", "o2"), ("o3", "ref", "s")]


@pytest.fixture
def layout():
    return build.new_layout()


def refused(layout, parameter, limit_words, **params):
    with pytest.raises(ParameterError) as raised:
        mos_row(layout, "dut", **params)
    assert raised.value.parameter == parameter
    assert limit_words in str(raised.value)
    assert not list(layout.each_cell()), "a refused call left a cell behind"


def labels(layout, cell):
    """{text: [(metal, point)]} of the pin labels in the top cell."""
    found = {}
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(*tech.layer(f"{metal}.pin"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp.to_dtype(layout.dbu)))
    return found


def pin_boxes(layout, cell):
    """{label: box} of the Metal2 pins of the top cell."""
    index = layout.find_layer(*tech.layer("Metal2.pin"))
    boxes = [shape.dbbox() for shape in cell.shapes(index).each() if shape.is_box()]
    found = {}
    for name, places in labels(layout, cell).items():
        for metal, point in places:
            if metal == "Metal2":
                (found[name],) = [box for box in boxes if box.contains(point)]
    return found


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def gates(layout, cell):
    """Centres of every gate (poly over diffusion), left to right."""
    found = region(layout, cell, "GatPoly.drawing") & region(layout, cell, "Activ.drawing")
    return sorted((polygon.bbox().center().to_dtype(layout.dbu) for polygon in found.each()), key=lambda point: point.x)


class Nets:
    """Connectivity of poly, contacts, Metal1, Via1 and Metal2, flattened from the top cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {name: self.l2n.make_layer(layout.layer(*tech.layer(name)), name) for name in CONDUCTORS}
        for name in CONDUCTORS:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()

    def at(self, layer, point):
        net = self.l2n.probe_net(self.regions[layer], point)
        assert net is not None, f"nothing on {layer} at {point}"
        return net.cluster_id

    def port(self, cell, name):
        ((metal, point),) = labels(self.layout, cell)[name]
        return self.at(f"{metal}.drawing", point)


# ports
def test_ports_in_order_of_first_appearance(layout):
    made = mos_row(layout, "row", **ROW)
    assert made.ports == ["y", "a", "c", "k", "vss"]
    assert made.spice.startswith(".subckt row y a c k vss\n")
    found = labels(layout, made.cell)
    assert sorted(found) == sorted(made.ports)
    assert all(len(places) == 1 and places[0][0] == "Metal2" for places in found.values())


def test_drain_gate_source_order_within_a_finger(layout):
    made = mos_row(layout, "row", kind="p", w=0.6, l=0.4, fingers=[("d", "g", "s"), ("s", "h", "e")], bulk="vdd")
    assert made.ports == ["d", "g", "s", "h", "e", "vdd"]


@pytest.mark.parametrize("kind, ring", [("n", "p"), ("p", "n")])
def test_ring_on_the_bulk_shares_the_bulk_label(layout, kind, ring):
    made = mos_row(layout, "row", **{**ROW, "kind": kind, "w": 0.6, "l": 0.45}, ring=ring)
    assert made.ports == ["y", "a", "c", "k", "vss"]
    found = labels(layout, made.cell)
    assert [metal for metal, _ in found["vss"]] == ["Metal1"]
    nets = Nets(layout, made.cell)
    centres = gates(layout, made.cell)
    assert nets.at("GatPoly.drawing", centres[0]) == nets.at("GatPoly.drawing", centres[-1]) == nets.port(made.cell, "vss")


@pytest.mark.parametrize("kind, ring", [("n", "n"), ("p", "p")])
def test_ring_on_another_net_keeps_its_own_port(layout, kind, ring):
    made = mos_row(layout, "row", **{**ROW, "kind": kind, "w": 0.6, "l": 0.45}, ring=ring)
    assert made.ports == ["y", "a", "c", "k", "vss", "ring"]
    nets = Nets(layout, made.cell)
    assert nets.port(made.cell, "ring") != nets.port(made.cell, "vss")


# terminals on the bulk and diode nets
def test_bulk_terminals_get_no_rail_and_reach_the_bulk(layout):
    made = mos_row(layout, "cap", kind="n", w=5.0, l=4.5, fingers=[("vss", "ga", "vss"), ("vss", "gb", "vss")], bulk="vss")
    assert made.ports == ["ga", "gb", "vss"]
    assert sorted(pin_boxes(layout, made.cell)) == ["ga", "gb", "vss"]
    nets = Nets(layout, made.cell)
    bulk = nets.port(made.cell, "vss")
    diffusion = region(layout, made.cell, "Activ.drawing") - region(layout, made.cell, "GatPoly.drawing")
    for contact in region(layout, made.cell, "Cont.drawing").interacting(diffusion).each():
        assert nets.at("Cont.drawing", contact.bbox().center().to_dtype(layout.dbu)) == bulk
    centres = gates(layout, made.cell)
    assert [nets.at("GatPoly.drawing", centre) for centre in centres[1:3]] == [nets.port(made.cell, name) for name in ("ga", "gb")]


def test_a_diode_has_one_rail_below_and_its_gates_on_it(layout):
    made = mos_row(layout, "row", **ROW)
    boxes = pin_boxes(layout, made.cell)
    centres = gates(layout, made.cell)
    assert boxes["y"].top < centres[0].y < boxes["a"].bottom
    nets = Nets(layout, made.cell)
    assert nets.at("GatPoly.drawing", centres[3]) == nets.port(made.cell, "y")
    assert len({nets.port(made.cell, name) for name in made.ports}) == len(made.ports)


def test_a_diode_in_one_finger_is_strapped(layout):
    made = mos_row(layout, "row", kind="n", w=0.3, l=0.45, fingers=[("ibias", "ibias", "vss")], bulk="vss")
    assert made.ports == ["ibias", "vss"]
    nets = Nets(layout, made.cell)
    assert nets.at("GatPoly.drawing", gates(layout, made.cell)[1]) == nets.port(made.cell, "ibias")


# rails
def test_rails_are_wide_long_and_apart(layout):
    made = mos_row(layout, "row", kind="p", w=0.6, l=0.4, fingers=[(f"d{k}", f"g{k % 3}", "s") for k in range(7)], bulk="vdd")
    boxes = pin_boxes(layout, made.cell)
    assert all(box.height() >= 0.4 - 1e-9 and box.width() >= 1.2 - 1e-9 for box in boxes.values())
    for first, box in boxes.items():
        for second, other in boxes.items():
            if first < second and box.overlaps(other):
                raise AssertionError(f"rails {first} and {second} overlap")
            if first < second and abs(box.bottom - other.bottom) < 1e-6:
                assert max(box.left, other.left) - min(box.right, other.right) >= 0.3 - 1e-9


@pytest.mark.parametrize("fingers", [UNEVEN, UNEVEN[:3] + [("x", "ref", "x")] + UNEVEN[3:]], ids=["even", "odd"])
@pytest.mark.parametrize("kind, ring", [("n", None), ("p", "n")])
def test_a_mirrored_finger_list_gives_a_mirrored_row(layout, fingers, kind, ring):
    bulk = "vss" if kind == "n" else "vdd"
    fingers = [tuple(bulk if net == "vss" else net for net in finger) for finger in fingers]
    first = mos_row(layout, "first", kind=kind, w=1.0, l=0.5, fingers=fingers, bulk=bulk, ring=ring)
    second = mos_row(layout, "second", kind=kind, w=1.0, l=0.5, fingers=fingers[::-1], bulk=bulk, ring=ring)
    centres = gates(layout, first.cell)
    assert centres == gates(layout, second.cell)
    twice = round((centres[0].x + centres[-1].x) / layout.dbu)

    # metal2 pins, box by box
    boxes, mirrored = pin_boxes(layout, first.cell), pin_boxes(layout, second.cell)
    assert sorted(boxes) == sorted(mirrored)
    for name, box in boxes.items():
        box, other = box.to_itype(layout.dbu), mirrored[name].to_itype(layout.dbu)
        assert (twice - box.right, box.bottom, twice - box.left, box.top) == (other.left, other.bottom, other.right, other.top), name

    # every conductor
    trans = db.Trans(db.Trans.M90, db.Vector(twice, 0))
    for name in CONDUCTORS + ["Activ.drawing"]:
        difference = region(layout, first.cell, name).transformed(trans) ^ region(layout, second.cell, name)
        assert difference.is_empty(), f"{name} is not mirrored"


def test_tracks_nearest_the_centre_first():
    assert tracks({"far": (0.0, 1.2), "near": (4.0, 5.2)}, 5.0) == {"near": 0, "far": 0}
    assert tracks({"near": (1.0, 6.0), "far": (-4.0, 8.0)}, 3.0) == {"near": 0, "far": 1}
    assert tracks({"far": (-4.0, 8.0), "near": (1.0, 6.0)}, 3.0) == {"near": 0, "far": 1}


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_tracks_ties_by_name_and_mirror_images_apart(names):
    left, right = names
    found = tracks({left: (0.0, 2.0), right: (8.0, 10.0)}, 5.0)
    assert found == {"a": 0, "b": 1}


@pytest.mark.parametrize("gap, track", [(0.3, 0), (0.295, 1)])
def test_tracks_keep_spans_apart(gap, track):
    found = tracks({"near": (1.2 + gap, 2.4 + gap), "far": (0.0, 1.2)}, 10.0)
    assert found == {"near": 0, "far": track}


# netlist
@pytest.mark.parametrize("kind, model", [("n", "sg13_hv_nmos"), ("p", "sg13_hv_pmos")])
def test_netlist_has_one_line_per_island(layout, kind, model):
    made = mos_row(layout, "row", **{**ROW, "kind": kind, "w": 0.6})
    devices = [line.split() for line in made.spice.splitlines() if line.startswith("XM")]
    assert [device[1:5] for device in devices] == [["vss"] * 4, ["y", "a", "vss", "vss"], ["y", "c", "vss", "vss"],
                                                   ["k", "y", "vss", "vss"], ["vss"] * 4]
    assert all(device[5] == model and device[6:] == ["w=0.6u", "l=0.45u", "ng=1"] for device in devices)
    assert not re.search(r"\bm=", made.spice)
    assert len(gates(layout, made.cell)) == len(devices)
    cdl = [line.split() for line in made.cdl.splitlines() if line.startswith("M")]
    assert [device[1:5] for device in cdl] == [device[1:5] for device in devices[1:-1]]


# parameters
@pytest.mark.parametrize("kind, parameter, value, minimum", [
    ("n", "w", 0.295, "0.3"),
    ("n", "l", 0.445, "0.45"),
    ("p", "w", 0.295, "0.3"),
    ("p", "l", 0.395, "0.4"),
])
def test_under_kit_minimum(layout, kind, parameter, value, minimum):
    refused(layout, parameter, f"kit minimum is {minimum} um", **{**ROW, "kind": kind, "l": 0.45, parameter: value})


@pytest.mark.parametrize("kind", ["q", "nmos", None])
def test_unknown_kind(layout, kind):
    refused(layout, "kind", "must be one of n, p", **{**ROW, "kind": kind})


@pytest.mark.parametrize("fingers", [[], (), None, "y a vss"])
def test_no_fingers(layout, fingers):
    refused(layout, "fingers", "non-empty list", **{**ROW, "fingers": fingers})


@pytest.mark.parametrize("finger", [("y", "a"), ("y", "a", "vss", "vss"), ("y", "", "vss"), ("y", 1, "vss"), ("y", "a b", "vss"),
                                    "yav", None])
def test_garbled_finger(layout, finger):
    refused(layout, "fingers", "(drain, gate, source)", **{**ROW, "fingers": LOGIC[:1] + [finger]})


@pytest.mark.parametrize("bulk", ["", None, "v ss"])
def test_garbled_bulk(layout, bulk):
    refused(layout, "bulk", "net name", **{**ROW, "bulk": bulk})


def test_unknown_ring_kind(layout):
    refused(layout, "ring", "must be one of p, n", **ROW, ring="deep_n")


def test_ring_width_without_a_ring(layout):
    refused(layout, "ring_width", "needs a ring", **ROW, ring_width=0.4)


def test_ring_width_under_minimum(layout):
    refused(layout, "ring_width", "kit minimum is 0.3 um", **ROW, ring="p", ring_width=0.295)


def test_garbled_ring_opening(layout):
    refused(layout, "ring_inner", "(width, height)", **ROW, ring="p", ring_inner="wide")


def test_ring_too_small(layout):
    refused(layout, "ring_inner_width", "ring too small for its contents", **ROW, ring="p", ring_inner=(2.0, 40.0))


def test_a_net_named_ring_beside_a_ring_port(layout):
    refused(layout, "fingers", "port of a ring", **{**ROW, "fingers": [("ring", "a", "vss")]}, ring="n")


# catalogue
def test_catalogue_rows_count_both_dummies(catalogue):
    rows = [entry for entry in catalogue.CATALOG if entry.primitive == "mos_row"]
    assert {"mr_n_small", "mr_n_medium", "mr_p_large", "mc_n_medium"} <= {entry.name for entry in rows}
    for entry in rows:
        kind = {"n": "nmos", "p": "pmos"}[entry.params["kind"]]
        assert entry.dummies == (catalogue.Row(kind, len(entry.params["fingers"]) + 2, rail=entry.params["bulk"]),)
        assert entry.ring == entry.params.get("ring")
