import re

import klayout.db as db
import pytest

from ganlay import ParameterError, build, tech
from ganlay.primitives import common_centroid_pair

PORTS = ["da", "db", "ga", "gb", "sa", "sb", "b"]
PAIR = dict(kind="n", w=2.0, l=0.5, fingers=2)
CONDUCTORS = ["GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing"]


def refused(layout, parameter, limit_words, **params):
    with pytest.raises(ParameterError) as raised:
        common_centroid_pair(layout, "dut", **params)
    assert raised.value.parameter == parameter
    assert limit_words in str(raised.value)
    assert not list(layout.each_cell()), "a refused call left a cell behind"


@pytest.fixture
def layout():
    return build.new_layout()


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


class Nets:
    """Connectivity of poly, contacts, Metal1, Via1 and Metal2, flattened from the top cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for name in CONDUCTORS:
            self.regions[name] = self.l2n.make_layer(layout.layer(*tech.layer(name)), name)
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


def gates(layout, cell):
    """Centres of every gate (poly over diffusion), left to right."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
    found = (region("GatPoly.drawing") & region("Activ.drawing")).merged()
    centres = [polygon.bbox().center().to_dtype(layout.dbu) for polygon in found.each()]
    return sorted(centres, key=lambda point: point.x)


def test_a_legal_pair_is_drawn(layout):
    made = common_centroid_pair(layout, "pair", **PAIR)
    assert made.ports == PORTS
    assert made.name == "pair"


@pytest.mark.parametrize("kind, w, l", [("n", 0.3, 0.45), ("p", 0.3, 0.4)])
def test_kit_minimum_is_drawn(layout, kind, w, l):
    made = common_centroid_pair(layout, "least", kind=kind, w=w, l=l, fingers=2)
    assert "w=0.3u" in made.spice and f"l={l:g}u" in made.spice


# under the kit minimum
@pytest.mark.parametrize("kind, parameter, value, minimum", [
    ("n", "w", 0.295, "0.3"),
    ("n", "l", 0.445, "0.45"),
    ("p", "w", 0.295, "0.3"),
    ("p", "l", 0.395, "0.4"),
])
def test_under_kit_minimum(layout, kind, parameter, value, minimum):
    refused(layout, parameter, f"kit minimum is {minimum} um", **{**PAIR, "kind": kind, parameter: value})


def test_ring_width_under_minimum(layout):
    refused(layout, "ring_width", "kit minimum is 0.3 um", **PAIR, ring="p", ring_width=0.295)


# off the grid
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_off_grid(layout, parameter):
    refused(layout, parameter, "5 nm grid", **{**PAIR, parameter: PAIR[parameter] + 0.002})


def test_ring_width_off_grid(layout):
    refused(layout, "ring_width", "5 nm grid", **PAIR, ring="n", ring_width=0.4025)


# zero or negative
@pytest.mark.parametrize("value", [0, -1.0])
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_zero_or_negative(layout, parameter, value):
    refused(layout, parameter, "greater than zero", **{**PAIR, parameter: value})


@pytest.mark.parametrize("value", [0, -2.0])
def test_ring_opening_zero_or_negative(layout, value):
    refused(layout, "ring_inner_height", "greater than zero", **PAIR, ring="p", ring_inner=(40.0, value))


# fingers
@pytest.mark.parametrize("fingers", [0, 1, 3, 6, 16, -2, 2.0, True, "4"])
def test_fingers_not_two_four_or_eight(layout, fingers):
    refused(layout, "fingers", "must be one of [2, 4, 8]", **{**PAIR, "fingers": fingers})


# unknown kinds
@pytest.mark.parametrize("kind", ["nmos", "N", None])
def test_unknown_kind(layout, kind):
    refused(layout, "kind", "must be one of n, p", **{**PAIR, "kind": kind})


def test_unknown_ring_kind(layout):
    refused(layout, "ring", "must be one of p, n", **PAIR, ring="deep_n")


def test_garbled_ring_opening(layout):
    refused(layout, "ring_inner", "(width, height)", **PAIR, ring="p", ring_inner="wide")


# ring too small for its contents
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("ring", ["p", "n"])
def test_ring_too_narrow(layout, kind, ring):
    refused(layout, "ring_inner_width", "ring too small for its contents",
            **{**PAIR, "kind": kind}, ring=ring, ring_inner=(2.0, 40.0))


def test_ring_too_short(layout):
    refused(layout, "ring_inner_height", "ring too small for its contents", **PAIR, ring="p", ring_inner=(60.0, 2.0))


# ports and labels
@pytest.mark.parametrize("kind", ["n", "p"])
def test_unringed_ports_are_labelled_on_their_rails(layout, kind):
    made = common_centroid_pair(layout, "pair", **{**PAIR, "kind": kind})
    assert made.ports == PORTS
    assert made.spice.startswith(".subckt pair da db ga gb sa sb b\n")
    found = labels(layout, made.cell)
    assert sorted(found) == sorted(PORTS)
    assert all(len(places) == 1 and places[0][0] == "Metal2" for places in found.values())


@pytest.mark.parametrize("kind, ring", [("n", "p"), ("p", "n")])
def test_ring_on_the_bulk_shares_port_b(layout, kind, ring):
    made = common_centroid_pair(layout, "pair", **{**PAIR, "kind": kind}, ring=ring)
    assert made.ports == PORTS
    found = labels(layout, made.cell)
    assert sorted(found) == sorted(PORTS)
    assert [metal for metal, _ in found["b"]] == ["Metal1"]

    # the ring carries the label and every dummy gate reaches it
    nets = Nets(layout, made.cell)
    bulk = nets.port(made.cell, "b")
    centres = gates(layout, made.cell)
    assert nets.at("GatPoly.drawing", centres[0]) == bulk
    assert nets.at("GatPoly.drawing", centres[-1]) == bulk


@pytest.mark.parametrize("kind, ring", [("n", "n"), ("p", "p")])
def test_ring_on_another_net_keeps_its_own_port(layout, kind, ring):
    made = common_centroid_pair(layout, "pair", **{**PAIR, "kind": kind}, ring=ring)
    assert made.ports == PORTS + ["ring"]
    assert made.spice.startswith(".subckt pair da db ga gb sa sb b ring\n")
    found = labels(layout, made.cell)
    assert sorted(found) == sorted(PORTS + ["ring"])
    assert [metal for metal, _ in found["ring"]] == ["Metal1"]
    assert [metal for metal, _ in found["b"]] == ["Metal2"]
    nets = Nets(layout, made.cell)
    assert nets.port(made.cell, "ring") != nets.port(made.cell, "b")


# netlist
@pytest.mark.parametrize("kind, model", [("n", "sg13_hv_nmos"), ("p", "sg13_hv_pmos")])
@pytest.mark.parametrize("fingers", [2, 4, 8])
def test_netlist_has_one_line_per_drawn_finger(layout, kind, model, fingers):
    made = common_centroid_pair(layout, "pair", kind=kind, w=3.0, l=0.5, fingers=fingers)
    devices = [line.split() for line in made.spice.splitlines() if line.startswith("XM")]
    assert len(devices) == 2 * fingers + 2
    assert all(device[5] == model and device[6:] == ["w=3u", "l=0.5u", "ng=1"] for device in devices)
    terminals = [tuple(device[1:5]) for device in devices]
    assert terminals[0] == terminals[-1] == ("b", "b", "b", "b")
    assert terminals.count(("da", "ga", "sa", "b")) == fingers
    assert terminals.count(("db", "gb", "sb", "b")) == fingers
    assert not re.search(r"\bm=", made.spice)
    assert len(gates(layout, made.cell)) == 2 * fingers + 2


# common centroid
@pytest.mark.parametrize("kind, fingers, ring", [("n", 2, None), ("p", 4, None), ("n", 8, None), ("p", 4, "n"),
                                                 ("n", 4, "p")])
def test_gates_of_a_and_b_share_one_centroid(layout, kind, fingers, ring):
    made = common_centroid_pair(layout, "pair", kind=kind, w=3.0, l=0.5, fingers=fingers, ring=ring)
    nets = Nets(layout, made.cell)
    gate_a, gate_b, bulk = (nets.port(made.cell, name) for name in ("ga", "gb", "b"))
    assert len({gate_a, gate_b, bulk}) == 3

    centres = {gate_a: [], gate_b: [], bulk: []}
    row = gates(layout, made.cell)
    for centre in row:
        centres[nets.at("GatPoly.drawing", centre)].append(centre)
    assert len(centres[gate_a]) == len(centres[gate_b]) == fingers
    assert centres[bulk] == [row[0], row[-1]]

    def centroid(points):
        return sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points)

    (ax, ay), (bx, by) = centroid(centres[gate_a]), centroid(centres[gate_b])
    assert abs(ax - bx) <= 0.005 and abs(ay - by) <= 0.005


# catalogue
def test_catalogue_rows_match_the_fingers(catalogue):
    pairs = [entry for entry in catalogue.CATALOG if entry.primitive == "common_centroid_pair"]
    assert sorted(entry.name for entry in pairs) == ["cc_large", "cc_medium", "cc_medium_nring", "cc_small"]
    for entry in pairs:
        kind = {"n": "nmos", "p": "pmos"}[entry.params["kind"]]
        assert entry.dummies == (catalogue.Row(kind, 2 * entry.params["fingers"] + 2),)
        assert entry.ring == entry.params.get("ring")
