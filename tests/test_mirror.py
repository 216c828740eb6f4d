import re

import klayout.db as db
import pytest

from ganlay import ParameterError, build, tech
from ganlay.primitives import current_mirror
from ganlay.primitives.guard_ring import minimum_gap

MIRROR = dict(kind="n", w=2.0, l=1.0, ratio=2)
DEVICE = re.compile(r"^XM\d+ (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) w=([\d.]+)u l=([\d.]+)u ng=1$")


@pytest.fixture
def layout():
    return build.new_layout()


def refused(layout, parameter, limit_words, **params):
    with pytest.raises(ParameterError) as raised:
        current_mirror(layout, "dut", **params)
    assert raised.value.parameter == parameter
    assert limit_words in str(raised.value)
    assert not list(layout.each_cell()), "a refused call left a cell behind"


def labels(made, layout):
    """Port labels of the top cell, each with the pin shapes of its layer that hold it."""
    found = {}
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(*tech.layer(f"{metal}.pin"))
        if index is None:
            continue
        shapes = list(made.cell.shapes(index).each())
        boxes = [shape.dbbox() for shape in shapes if not shape.is_text()]
        for shape in shapes:
            if shape.is_text():
                where = shape.text.trans.disp.to_dtype(layout.dbu)
                assert any(box.contains(where) for box in boxes), f"{shape.text.string} is on no pin shape"
                found.setdefault(shape.text.string, []).append(metal)
    return found


def devices(spice):
    lines = [line for line in spice.splitlines() if line.startswith("X")]
    parsed = [DEVICE.match(line) for line in lines]
    assert all(parsed), f"unexpected device line in {spice}"
    return [match.groups() for match in parsed]


def gate_region(made, layout):
    poly = db.Region(made.cell.begin_shapes_rec(layout.find_layer(*tech.layer("GatPoly.drawing"))))
    active = db.Region(made.cell.begin_shapes_rec(layout.find_layer(*tech.layer("Activ.drawing"))))
    return poly & active


def gates(made, layout):
    return gate_region(made, layout).merged().count()


def gate_nets(made, layout):
    """The labelled net of each gate, left to right, through poly, contacts, Metal1, Via1 and Metal2."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, made.cell, []))

    def layer(name):
        return netlist.make_layer(layout.layer(*tech.layer(name)), name)

    conductors = [layer(name) for name in ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing")]
    for conductor in conductors:
        netlist.connect(conductor)
    for lower, upper in zip(conductors, conductors[1:]):
        netlist.connect(lower, upper)
    for metal, conductor in (("Metal1", conductors[2]), ("Metal2", conductors[4])):
        netlist.connect(conductor, netlist.make_text_layer(layout.layer(*tech.layer(f"{metal}.pin")), metal))
    netlist.extract_netlist()
    found = []
    for polygon in sorted(gate_region(made, layout).each_merged(), key=lambda polygon: polygon.bbox().left):
        net = netlist.probe_net(conductors[0], polygon.bbox().center())
        found.append(net.expanded_name() if net else None)
    return found


# under the kit minimum
@pytest.mark.parametrize("kind, parameter, value, minimum", [
    ("n", "w", 0.295, "0.3"),
    ("n", "l", 0.445, "0.45"),
    ("p", "w", 0.295, "0.3"),
    ("p", "l", 0.395, "0.4"),
])
def test_under_kit_minimum(layout, kind, parameter, value, minimum):
    refused(layout, parameter, f"kit minimum is {minimum} um", **{**MIRROR, "kind": kind, parameter: value})


@pytest.mark.parametrize("kind, l", [("n", 0.45), ("p", 0.4)])
def test_kit_minimum_itself_is_drawn(layout, kind, l):
    made = current_mirror(layout, "least", kind, 0.3, l, 1)
    assert len(devices(made.spice)) == 6 == gates(made, layout)


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_off_grid(layout, parameter):
    refused(layout, parameter, "5 nm grid", **{**MIRROR, parameter: MIRROR[parameter] + 0.002})


@pytest.mark.parametrize("value", [0, -2.0])
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_zero_or_negative(layout, parameter, value):
    refused(layout, parameter, "greater than zero", **{**MIRROR, parameter: value})


@pytest.mark.parametrize("value", [0, 3, 8, 2.0, True, "2"])
def test_ratio_not_1_2_or_4(layout, value):
    refused(layout, "ratio", "must be one of [1, 2, 4]", **{**MIRROR, "ratio": value})


@pytest.mark.parametrize("value", ["nmos", "N", None])
def test_unknown_kind(layout, value):
    refused(layout, "kind", "must be one of n, p", **{**MIRROR, "kind": value})


def test_diode_not_a_flag(layout):
    refused(layout, "diode", "True or False", **MIRROR, diode=1)


def test_unknown_ring_kind(layout):
    refused(layout, "ring", "must be one of p, n", **MIRROR, ring="deep_n")


def test_ring_width_under_minimum(layout):
    refused(layout, "ring_width", "kit minimum is 0.3 um", **MIRROR, ring="p", ring_width=0.295)


@pytest.mark.parametrize("parameter", ["ring_width", "ring_inner"])
def test_ring_sizes_without_a_ring(layout, parameter):
    value = 0.4 if parameter == "ring_width" else (30.0, 20.0)
    refused(layout, parameter, "needs a ring", **MIRROR, **{parameter: value})


@pytest.mark.parametrize("value", [30.0, (30.0,), "30 x 20"])
def test_garbled_ring_opening(layout, value):
    refused(layout, "ring_inner", "(width, height)", **MIRROR, ring="p", ring_inner=value)


@pytest.mark.parametrize("kind, ring", [("n", "p"), ("n", "n"), ("p", "p"), ("p", "n")])
def test_ring_too_narrow(layout, kind, ring):
    refused(layout, "ring_inner_width", "ring too small for its contents",
            **{**MIRROR, "kind": kind}, ring=ring, ring_inner=(5.0, 40.0))


def test_ring_too_low(layout):
    refused(layout, "ring_inner_height", "ring too small for its contents", **MIRROR, ring="p", ring_inner=(40.0, 3.0))


def test_ring_opening_at_and_just_under_the_least(layout):
    # the bare cell's outline is its contents grown by the thick-oxide cover
    other = build.new_layout()
    bare = current_mirror(other, "bare", **MIRROR).cell.dbbox()
    least = round(bare.width() - 2 * tech.rule("TGO_a") + 2 * minimum_gap("p"), 3)
    height = round(bare.height() + 4.0, 3)
    refused(layout, "ring_inner_width", "ring too small for its contents",
            **MIRROR, ring="p", ring_inner=(round(least - 0.005, 3), height))
    made = current_mirror(layout, "fits", **MIRROR, ring="p", ring_inner=(least, height))
    assert made.ports == ["ref", "out", "s", "b"]


def test_refused_entry_writes_no_files(tmp_path):
    entry = build.catalogue().Entry("bad", "current_mirror", {**MIRROR, "ratio": 3})
    with pytest.raises(ParameterError):
        build.write(entry, tmp_path)
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.spice"))


# ports and labels
@pytest.mark.parametrize("diode, ports", [(True, ["ref", "out", "s", "b"]), (False, ["ref", "out", "g", "s", "b"])])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_unringed_ports(layout, kind, diode, ports):
    made = current_mirror(layout, "bare", **{**MIRROR, "kind": kind}, diode=diode)
    assert made.ports == ports
    assert f".subckt bare {' '.join(ports)}\n" in made.spice
    found = labels(made, layout)
    assert sorted(found) == sorted(ports)
    assert all(len(places) == 1 for places in found.values())


@pytest.mark.parametrize("kind, ring, extra, bulk_labels", [
    ("n", "p", [], 2),
    ("n", "n", ["ring"], 1),
    ("p", "n", [], 2),
    ("p", "p", ["ring"], 1),
])
@pytest.mark.parametrize("diode", [True, False])
def test_ringed_ports(layout, kind, ring, extra, bulk_labels, diode):
    made = current_mirror(layout, "ringed", **{**MIRROR, "kind": kind}, diode=diode, ring=ring)
    ports = (["ref", "out", "s", "b"] if diode else ["ref", "out", "g", "s", "b"]) + extra
    assert made.ports == ports
    assert f".subckt ringed {' '.join(ports)}\n" in made.spice
    found = labels(made, layout)
    assert sorted(found) == sorted(ports)
    assert len(found["b"]) == bulk_labels
    assert all(len(places) == 1 for name, places in found.items() if name != "b")


def test_diode_ties_the_reference_drains_to_the_gate(layout):
    made = current_mirror(layout, "diode", **MIRROR)
    reference = [device for device in devices(made.spice) if device[0] == "ref"]
    assert reference and all(gate == "ref" for _, gate, _, _, *_ in reference)
    assert all(device[1] == "ref" for device in devices(made.spice) if device[0] == "out")


@pytest.mark.parametrize("ring", [None, "p", "n"])
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("diode", [True, False])
def test_drawn_gates_match_the_netlist(layout, kind, diode, ring):
    made = current_mirror(layout, "mirror", **{**MIRROR, "kind": kind}, diode=diode, ring=ring)
    assert gate_nets(made, layout) == [device[1] for device in devices(made.spice)]


def test_no_diode_keeps_the_gate_apart(layout):
    made = current_mirror(layout, "plain", **MIRROR, diode=False)
    assert all(device[1] == "g" for device in devices(made.spice) if device[0] in ("ref", "out"))


# netlist
@pytest.mark.parametrize("ratio", [1, 2, 4])
@pytest.mark.parametrize("kind, model", [("n", "sg13_hv_nmos"), ("p", "sg13_hv_pmos")])
def test_device_count_and_ratio(layout, kind, model, ratio):
    made = current_mirror(layout, "mirror", kind, 3.0, 1.5, ratio)
    found = devices(made.spice)
    assert len(found) == 2 + 2 * ratio + 2 == gates(made, layout)
    assert " m=" not in made.spice
    assert all(device[4] == model and device[5:] == ("3", "1.5") for device in found)
    width = {drain: sum(float(device[5]) for device in found if device[0] == drain) for drain in ("ref", "out")}
    assert width["out"] == pytest.approx(ratio * width["ref"])
    assert width["ref"] == pytest.approx(6.0)


def test_dummies_at_both_ends_tied_to_bulk(layout):
    found = devices(current_mirror(layout, "mirror", **MIRROR).spice)
    assert [device[:4] for device in (found[0], found[-1])] == [("b", "b", "b", "b")] * 2
    assert all("b" not in device[:3] for device in found[1:-1])


def test_reference_sits_in_the_middle(layout):
    roles = [device[0] for device in devices(current_mirror(layout, "mirror", **{**MIRROR, "ratio": 4}).spice)]
    assert roles == ["b"] + ["out"] * 4 + ["ref"] * 2 + ["out"] * 4 + ["b"]


def test_catalogue_rows_count_every_finger(catalogue):
    mirrors = [entry for entry in catalogue.CATALOG if entry.primitive == "current_mirror"]
    assert {entry.name for entry in mirrors} >= {"cm_small", "cm_medium", "cm_large", "cm_medium_pring"}
    for entry in mirrors:
        layout, made = build.build(entry)
        (row,) = entry.dummies
        assert row.kind == {"n": "nmos", "p": "pmos"}[entry.params["kind"]]
        assert row.count == len(devices(made.spice)) == gates(made, layout)
        assert entry.ring == entry.params.get("ring")
