import dataclasses
import hashlib
import shutil

import klayout.db as db
import pytest

from ganlay import ParameterError, build, layout_check, tech
from ganlay.geometry import Box
from ganlay.primitives import segment_bank
from ganlay.primitives.segment_bank import RAIL_SPACE, Measured, least_pitch, pack, spacing

PGA = dict(res_w=2.0, res_l=6.38, switch_w=0.84, switch_l=0.45)
PGA_GATES = ["k2", "k1", "k2", "k0", "vdd", "k2", "k1", "k2"]
SMALL = dict(res_w=1.0, res_l=4.0, switch_w=0.48, switch_l=0.45)
CELLS = ("sb_small", "sb_medium", "sb_large")


@pytest.fixture
def layout():
    return build.new_layout()


@pytest.fixture(scope="module")
def built(tmp_path_factory, catalogue):
    out = tmp_path_factory.mktemp("banks")
    return {name: build.write(catalogue.entry(name), out)[0] for name in CELLS}


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def pins(layout, cell):
    """Metal2 pin boxes by label, in um."""
    index = layout.find_layer(*tech.layer("Metal2.pin"))
    shapes = list(cell.shapes(index).each())
    boxes = [shape.dbbox() for shape in shapes if not shape.is_text()]
    found = {}
    for shape in shapes:
        if shape.is_text():
            point = shape.text.trans.disp.to_dtype(layout.dbu)
            (box,) = [box for box in boxes if box.contains(point)]
            found.setdefault(shape.text.string, []).append(box)
    return found


# ports and netlist
def test_ports_are_p_n_gates_in_order_then_b(layout):
    made = segment_bank(layout, "bank", **PGA, gates=PGA_GATES)
    assert made.ports == ["p", "n", "k2", "k1", "k0", "vdd", "b"]
    assert made.spice.startswith(".subckt bank p n k2 k1 k0 vdd b\n")
    assert made.cdl.startswith(".subckt bank p n k2 k1 k0 vdd b\n")


def test_netlist_holds_three_devices_a_unit_and_two_dummy_units(layout):
    made = segment_bank(layout, "bank", **PGA, gates=PGA_GATES)
    lines = device_lines(made.spice)
    assert len(lines) == 3 * (len(PGA_GATES) + 2)
    dummies = [words for words in lines if set(words[1:-4]) == {"b"}]
    assert dummies == lines[:3] + lines[-3:]
    assert [words[-4] for words in dummies] == ["sg13_hv_nmos", "rhigh", "sg13_hv_nmos"] * 2
    assert lines[3:6] == [["XM3", "p", "k2", "lo1", "b", "sg13_hv_nmos", "w=0.84u", "l=0.45u", "ng=1"],
                          ["XR2", "lo1", "hi1", "b", "rhigh", "w=2u", "l=6.38u", "b=0"],
                          ["XM4", "n", "k2", "hi1", "b", "sg13_hv_nmos", "w=0.84u", "l=0.45u", "ng=1"]]
    assert [words[2] for words in lines[3:-3:3]] == PGA_GATES
    assert len([line for line in made.cdl.splitlines() if line[:1] in "MR"]) == 3 * len(PGA_GATES)


# parameters
def refused(layout, parameter, words, **params):
    with pytest.raises(ParameterError) as raised:
        segment_bank(layout, "bank", **params)
    assert raised.value.parameter == parameter
    assert words in str(raised.value)
    assert not list(layout.each_cell()), "a refused call left a cell behind"


@pytest.mark.parametrize("gates", [[], ["ga"], "gagb", None])
def test_too_few_gates_are_refused(layout, gates):
    refused(layout, "gates", "at least 2", **SMALL, gates=gates)


def test_two_gates_are_drawn(layout):
    assert segment_bank(layout, "bank", **SMALL, gates=["ga", "ga"]).ports == ["p", "n", "ga", "b"]


@pytest.mark.parametrize("name", ["p", "n", "b", "B", "lo1", "hi2"])
def test_gate_on_a_name_of_the_bank_is_refused(layout, name):
    refused(layout, "gates", "which the bank uses itself", **SMALL, gates=["ga", name])


@pytest.mark.parametrize("name", ["", "g a", "0", 7, "k-1"])
def test_garbled_gate_name_is_refused(layout, name):
    refused(layout, "gates", "letters, digits and _", **SMALL, gates=["ga", name])


def test_gates_differing_in_case_alone_are_refused(layout):
    refused(layout, "gates", "in case alone", **SMALL, gates=["ga", "GA"])


@pytest.mark.parametrize("parameter, value, minimum", [
    ("res_w", 0.495, "0.5"),
    ("res_l", 0.955, "0.96"),
    ("switch_w", 0.295, "0.3"),
    ("switch_l", 0.445, "0.45"),
])
def test_under_kit_minimum_is_refused(layout, parameter, value, minimum):
    refused(layout, parameter, f"kit minimum is {minimum} um", **{**SMALL, parameter: value}, gates=["ga", "gb"])


def test_narrow_ring_is_refused(layout):
    refused(layout, "ring_width", "kit minimum is 0.3 um", **SMALL, gates=["ga", "gb"], ring_width=0.295)


# switch sizes per unit
def drawn_switches(layout, made, tmp_path):
    """(W, L) of every switch gate, the lower row then the upper row, each left to right."""
    gds = tmp_path / f"{made.name}.gds"
    layout.write(str(gds))
    cell = layout_check.Cell(gds, made.name)
    rows = layout_check.rows_of(layout_check.mos_devices(cell))
    return [[(round(device.w * cell.layout.dbu, 3), round(device.l * cell.layout.dbu, 3)) for device in row]
            for row in rows]


def netlisted_switches(made):
    return [(float(words[6][2:-1]), float(words[7][2:-1])) for words in device_lines(made.spice)
            if words[5] == "sg13_hv_nmos"]


def switch_origins(layout, made):
    found = {round(instance.dcplx_trans.disp.x, 3) for instance in made.cell.each_inst()
             if layout.cell(instance.cell_index).name.startswith("nmosHV")}
    return sorted(found)


@pytest.mark.parametrize("lengths", [[0.45, 0.9], [0.9, 0.45]])
def test_each_unit_is_drawn_and_netlisted_at_its_own_switch_length(layout, tmp_path, lengths):
    made = segment_bank(layout, "bank", **{**SMALL, "switch_l": lengths}, gates=["ga", "gb"])
    row = [(SMALL["switch_w"], length) for length in (lengths[0], *lengths, lengths[-1])]
    assert drawn_switches(layout, made, tmp_path) == [row, row]
    assert netlisted_switches(made) == [size for size in row for _ in range(2)]
    assert len(layout.top_cells()) == 1, "the units measured for the pitch were left behind"


@pytest.mark.parametrize("widths", [[0.48, 0.96], [0.96, 0.48]])
def test_each_unit_is_drawn_and_netlisted_at_its_own_switch_width(layout, tmp_path, widths):
    made = segment_bank(layout, "bank", **{**SMALL, "switch_w": widths}, gates=["ga", "gb"])
    row = [(width, SMALL["switch_l"]) for width in (widths[0], *widths, widths[-1])]
    assert drawn_switches(layout, made, tmp_path) == [row, row]
    assert netlisted_switches(made) == [size for size in row for _ in range(2)]


@pytest.mark.parametrize("sizes", [dict(switch_l=[0.45, 0.9, 0.45]), dict(switch_l=[0.9, 0.45, 0.45]),
                                   dict(switch_w=[0.96, 0.48, 0.48])])
def test_units_of_unequal_switches_are_wired_to_their_own_gate_p_and_n(layout, tmp_path, sizes):
    gates = ["ga", "gb", "ga"]
    made = segment_bank(layout, "bank", **{**SMALL, **sizes}, gates=gates)
    gds = tmp_path / "bank.gds"
    layout.write(str(gds))
    cell = layout_check.Cell(gds, "bank")
    nets = layout_check.Connectivity(cell)
    lower, upper = layout_check.rows_of(layout_check.mos_devices(cell))
    for row, end in ((lower, "p"), (upper, "n")):
        assert len(row) == len(gates) + 2
        for device, gate in zip(row[1:-1], gates):
            assert nets.loose(device, gate) == ["left source/drain", "right source/drain"]
            assert nets.loose(device, end) == ["gate", "right source/drain"]
        for dummy in (row[0], row[-1]):
            assert nets.loose(dummy, "b") == []


@pytest.mark.parametrize("lengths", [[0.45, 0.9], [0.9, 0.45]])
def test_the_longest_unit_sets_one_pitch_for_the_row(layout, lengths):
    mixed = segment_bank(layout, "mixed", **{**SMALL, "switch_l": lengths}, gates=["ga", "gb"])
    long = segment_bank(layout, "long", **{**SMALL, "switch_l": 0.9}, gates=["ga", "gb"])
    short = segment_bank(layout, "short", **SMALL, gates=["ga", "gb"])
    pitches = {}
    for name, made in (("mixed", mixed), ("long", long), ("short", short)):
        origins = switch_origins(layout, made)
        assert len(origins) == 4
        (pitches[name],) = {round(right - left, 3) for left, right in zip(origins, origins[1:])}
    assert pitches["mixed"] == pitches["long"] > pitches["short"]


def test_least_pitch_takes_the_wider_side_of_each_pair_in_both_orders():
    space = spacing()["Metal1.drawing"]
    narrow = Measured({"Metal1.drawing": Box(0.0, 0.0, 2.0, 1.0), "Activ.drawing": Box(0.0, 0.0, 1.0, 1.0)},
                      0.0, 2.0, 1.0)
    wide = Measured({"Metal1.drawing": Box(-0.5, 0.0, 3.0, 1.0)}, 0.0, 3.0, 1.0)
    measured = {"narrow": narrow, "wide": wide}
    assert least_pitch(["narrow", "wide"], measured) == pytest.approx(2.5 + space)
    assert least_pitch(["wide", "narrow"], measured) == pytest.approx(3.0 + space)
    assert least_pitch(["narrow", "narrow"], measured) == pytest.approx(max(2.0 + space, 1.0 + spacing()["Activ.drawing"]))


@pytest.mark.parametrize("parameter", ["switch_w", "switch_l"])
@pytest.mark.parametrize("count", [0, 1, 3])
def test_a_switch_list_not_one_for_each_gate_is_refused(layout, parameter, count):
    refused(layout, parameter, "a list of 2, one for each gate", **{**SMALL, parameter: [SMALL[parameter]] * count},
            gates=["ga", "gb"])


@pytest.mark.parametrize("parameter, sizes, words", [
    ("switch_l", [0.45, 0.445], "kit minimum is 0.45 um (unit 2)"),
    ("switch_l", [0.445, 0.45], "kit minimum is 0.45 um (unit 1)"),
    ("switch_w", [0.48, 0.295], "kit minimum is 0.3 um (unit 2)"),
    ("switch_l", [0.45, 0.452], "grid (unit 2)"),
    ("switch_l", [0.45, -0.9], "greater than zero (unit 2)"),
    ("switch_w", ["0.48", 0.48], "must be a number in um (unit 1)"),
    ("switch_w", [0.48, None], "must be a number in um (unit 2)"),
    ("switch_l", [0.45, True], "must be a number in um (unit 2)"),
])
def test_a_bad_size_in_a_switch_list_is_refused(layout, parameter, sizes, words):
    refused(layout, parameter, words, **{**SMALL, parameter: sizes}, gates=["ga", "gb"])


# rails
def test_rails_follow_their_units(layout):
    made = segment_bank(layout, "bank", **PGA, gates=PGA_GATES)
    found = pins(layout, made.cell)
    assert sorted(found) == ["b", "k0", "k1", "k2", "n", "p", "vdd"]
    (p,), (n,), (bulk,) = found["p"], found["n"], found["b"]
    assert min(round(box.height(), 3) for box in (p, n, bulk)) >= 0.4
    assert (p.left, p.right) == (n.left, n.right) and p.top < n.bottom < bulk.bottom
    gates = {net: box for net, (box,) in found.items() if net in PGA_GATES}
    for box in gates.values():
        assert round(box.width(), 3) >= 1.2 and round(box.height(), 3) >= 0.4 and box.top < p.bottom
        assert p.left <= box.left and box.right <= p.right
    assert gates["k2"].width() > gates["k1"].width() > gates["k0"].width()
    assert gates["k0"].top == gates["vdd"].top and round(gates["vdd"].left - gates["k0"].right, 3) >= RAIL_SPACE
    assert len({box.top for box in gates.values()}) == 3


def test_rails_just_apart_share_a_track():
    assert pack({"a": (0.0, 1.2), "b": (1.5, 2.7)}) == [{"a": (0.0, 1.2), "b": (1.5, 2.7)}]
    assert pack({"a": (1.5, 2.7), "b": (0.0, 1.2)}) == [{"a": (1.5, 2.7), "b": (0.0, 1.2)}]


def test_rails_too_close_take_two_tracks():
    assert pack({"a": (0.0, 1.2), "b": (1.495, 2.7)}) == [{"a": (0.0, 1.2)}, {"b": (1.495, 2.7)}]
    assert pack({"a": (1.495, 2.7), "b": (0.0, 1.2)}) == [{"a": (1.495, 2.7)}, {"b": (0.0, 1.2)}]
    assert pack({"a": (0.0, 9.0), "b": (3.0, 4.2), "c": (5.0, 6.2)}) == [{"a": (0.0, 9.0)},
                                                                      {"b": (3.0, 4.2), "c": (5.0, 6.2)}]


# layout check
@pytest.mark.parametrize("name", CELLS)
def test_layout_check_passes(catalogue, built, name):
    assert layout_check.check(catalogue.entry(name), built[name]) == []


def test_each_unit_is_wired_to_its_own_gate_p_and_n(catalogue, built):
    entry = catalogue.entry("sb_large")
    cell = layout_check.Cell(built["sb_large"], "sb_large")
    nets = layout_check.Connectivity(cell)
    lower, upper = layout_check.rows_of(layout_check.mos_devices(cell))
    for row, end in ((lower, "p"), (upper, "n")):
        assert len(row) == len(entry.params["gates"]) + 2
        for device, gate in zip(row[1:-1], entry.params["gates"]):
            assert nets.loose(device, gate) == ["left source/drain", "right source/drain"]
            assert nets.loose(device, end) == ["gate", "right source/drain"]


def without_unit(gds, name, side):
    """Deletes the two switches and the resistor of the unit at one end of the row."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)

    def placed(prefix):
        found = [instance for instance in cell.each_inst() if layout.cell(instance.cell_index).name.startswith(prefix)]
        return sorted(found, key=lambda instance: instance.bbox().center().x)

    switches, resistors = placed("nmosHV"), placed("rhigh")
    unit = switches[:2] + resistors[:1] if side == "left" else switches[-2:] + resistors[-1:]
    assert len({instance.bbox().center().x for instance in unit[:2]}) == 1
    for instance in unit:
        instance.delete()
    layout.write(str(gds))


@pytest.mark.parametrize("side", ["left", "right"])
def test_layout_check_fails_without_a_dummy_unit(catalogue, built, tmp_path, side):
    gds = tmp_path / "sb_medium.gds"
    shutil.copyfile(built["sb_medium"], gds)
    without_unit(gds, "sb_medium", side)
    found = layout_check.check(catalogue.entry("sb_medium"), gds)
    for kind, noun, number in (("nmos", "gates", 1), ("rhigh", "bodies", 1), ("nmos", "gates", 2)):
        assert f"{kind} row {number}: 5 {noun} found, 6 stated" in found
        assert any(problem.startswith(f"{kind} row {number} {side}: missing dummy") for problem in found)
    assert len(found) == 6


def test_layout_check_fails_on_a_stated_row_too_many(catalogue, built):
    entry = catalogue.entry("sb_small")
    stated = dataclasses.replace(entry, dummies=entry.dummies + (catalogue.Row("nmos", 4),))
    assert layout_check.check(stated, built["sb_small"]) == ["nmos: 2 rows found, 3 stated"]


# pull-downs
HELD = dict(**SMALL, gates=["ga", "gb", "ga"], holds=["za", None, "zb"])

# the catalogue banks as drawn before pull-downs were added, every layer merged, labels included
DRAWN = {
    "sb_small": "6c0dbb4ccc31adeee5a77f9e0844536b6499743e306c6224e98925b5637473e9",
    "sb_medium": "7bfe318db10e092ed7dd4fef4d207e755ac6327c476fb06787c9fd748d237e69",
    "sb_large": "2d14ffb86abb3ea1958ee0c066630834d783ed6c9d1d583f4ff299b0b3ce38dc",
}


def drawing(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    digest = hashlib.sha256()
    for info in sorted(layout.layer_infos(), key=lambda info: (info.layer, info.datatype)):
        index = layout.find_layer(info)
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        texts = sorted(f"{text.string}@{text.x},{text.y}" for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if region.is_empty() and not texts:
            continue
        polygons = sorted(str(polygon) for polygon in region.each())
        digest.update(f"{info.layer}/{info.datatype} {' '.join(polygons)} {' '.join(texts)};".encode())
    return digest.hexdigest()


@pytest.mark.parametrize("name", CELLS)
def test_a_bank_without_holds_is_drawn_as_before(built, name):
    assert drawing(built[name], name) == DRAWN[name]


def test_hold_nets_follow_the_gates_as_ports(layout):
    made = segment_bank(layout, "bank", **HELD)
    assert made.ports == ["p", "n", "ga", "gb", "za", "zb", "b"]
    assert made.spice.startswith(".subckt bank p n ga gb za zb b\n")


def test_netlist_holds_a_pull_down_for_each_held_unit_between_two_dummies(layout):
    lines = device_lines(segment_bank(layout, "bank", **HELD).spice)
    assert len(lines) == 3 * 5 + 4
    holds = [words[1:6] for words in lines[-4:]]
    assert holds == [["b", "b", "b", "b", "sg13_hv_nmos"], ["lo1", "za", "b", "b", "sg13_hv_nmos"],
                     ["lo3", "zb", "b", "b", "sg13_hv_nmos"], ["b", "b", "b", "b", "sg13_hv_nmos"]]
    assert {tuple(words[6:8]) for words in lines[-4:]} == {("w=0.3u", "l=0.45u")}


def probe(nets, device, terminal):
    (conductor, region), = [(conductor, region) for name, conductor, region in device.terminals if name == terminal]
    return nets.extractor.probe_net(nets.layers[conductor], region.bbox().center()).cluster_id


def test_each_pull_down_holds_its_own_unit_to_b(layout, tmp_path):
    segment_bank(layout, "bank", **HELD)
    gds = tmp_path / "bank.gds"
    layout.write(str(gds))
    cell = layout_check.Cell(gds, "bank")
    nets = layout_check.Connectivity(cell)
    holds, lower, upper = layout_check.rows_of(layout_check.mos_devices(cell))
    assert [len(row) for row in (holds, lower, upper)] == [4, 5, 5]
    for device, net, unit in zip(holds[1:-1], ["za", "zb"], (lower[1], lower[3])):
        assert nets.loose(device, net) == ["left source/drain", "right source/drain"]
        assert nets.loose(device, "b") == ["gate", "right source/drain"]
        assert probe(nets, device, "right source/drain") == probe(nets, unit, "right source/drain")
    assert probe(nets, holds[1], "right source/drain") != probe(nets, holds[2], "right source/drain")
    for dummy in (holds[0], holds[-1]):
        assert nets.loose(dummy, "b") == []
    assert sorted(pins(layout, layout.cell("bank"))) == ["b", "ga", "gb", "n", "p", "za", "zb"]


@pytest.mark.parametrize("holds", [["za"], ["za", None], ["za", None, "zb", None], "zab", ("za",) * 4])
def test_a_hold_list_not_one_for_each_unit_is_refused(layout, holds):
    refused(layout, "holds", "must list 3 entries", **{**HELD, "holds": holds})


@pytest.mark.parametrize("name, words", [
    ("ga", "which the bank uses already"), ("b", "which the bank uses already"), ("lo2", "which the bank uses already"),
    ("z-a", "letters, digits and _"), (3, "letters, digits and _"), ("ZA", "in case alone"),
])
def test_a_bad_hold_net_is_refused(layout, name, words):
    refused(layout, "holds", words, **{**HELD, "holds": ["za", None, name]})


def test_a_hold_list_of_none_alone_is_refused(layout):
    refused(layout, "holds", "names no hold net", **{**HELD, "holds": [None, None, None]})


@pytest.mark.parametrize("parameter, value, minimum", [("hold_w", 0.295, "0.3"), ("hold_l", 0.445, "0.45")])
def test_a_pull_down_under_kit_minimum_is_refused(layout, parameter, value, minimum):
    refused(layout, parameter, f"kit minimum is {minimum} um", **HELD, **{parameter: value})
