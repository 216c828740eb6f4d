import re

import klayout.db as db
import pytest

from ganlay import ParameterError, build, tech
from ganlay.primitives import resistor_string

STRING = dict(model="rhigh", w=1.0, l=4.0, segments=4)


@pytest.fixture
def layout():
    return build.new_layout()


def refused(layout, parameter, limit_words, **params):
    with pytest.raises(ParameterError) as raised:
        resistor_string(layout, "dut", **params)
    assert raised.value.parameter == parameter
    assert limit_words in str(raised.value)
    assert not list(layout.each_cell()), "a refused call left a cell behind"


def labels(cell, layout):
    index = layout.find_layer(*tech.layer("Metal1.pin"))
    found = {}
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(shape.text.trans.disp.to_dtype(layout.dbu))
    return found


def bodies(cell, layout):
    """Resistor bodies of the flattened cell, left to right, as DBoxes."""
    index = layout.find_layer(*tech.layer("PolyRes.drawing"))
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def resistors(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("XR")]


# under the kit minimum
@pytest.mark.parametrize("model, parameter, value, minimum", [
    ("rhigh", "w", 0.495, "0.5"),
    ("rhigh", "l", 0.955, "0.96"),
    ("rppd", "w", 0.495, "0.5"),
    ("rppd", "l", 0.495, "0.5"),
])
def test_under_kit_minimum(layout, model, parameter, value, minimum):
    refused(layout, parameter, f"kit minimum is {minimum} um", **{**STRING, "model": model, parameter: value})


@pytest.mark.parametrize("model, l", [("rhigh", 0.96), ("rppd", 0.5)])
def test_kit_minimum_is_drawn(layout, model, l):
    made = resistor_string(layout, "least", model=model, w=0.5, l=l, segments=2)
    assert len(bodies(made.cell, layout)) == 4


# off the grid
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_off_grid(layout, parameter):
    refused(layout, parameter, "5 nm grid", **{**STRING, parameter: STRING[parameter] + 0.002})


# zero or negative
@pytest.mark.parametrize("value", [0, -1.0])
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_zero_or_negative(layout, parameter, value):
    refused(layout, parameter, "greater than zero", **{**STRING, parameter: value})


def test_size_not_a_number(layout):
    refused(layout, "w", "must be a number", **{**STRING, "w": "1u"})


# segment count
@pytest.mark.parametrize("segments", [0, 1, 3, 6, 16, -2, 4.0, True])
def test_segments_not_allowed(layout, segments):
    refused(layout, "segments", "must be one of [2, 4, 8]", **{**STRING, "segments": segments})


# model
@pytest.mark.parametrize("model", ["rsil", "RHIGH", None])
def test_unknown_model(layout, model):
    refused(layout, "model", "must be one of rhigh, rppd", **{**STRING, "model": model})


# ring
def test_unknown_ring_kind(layout):
    refused(layout, "ring", "must be one of p, n", **STRING, ring="deep_n")


def test_ring_width_under_minimum(layout):
    refused(layout, "ring_width", "kit minimum is 0.3 um", **STRING, ring="p", ring_width=0.295)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_too_narrow(layout, kind):
    refused(layout, "ring_inner_width", "ring too small for its contents", **STRING, ring=kind, ring_inner=(2.0, 40.0))


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_too_short(layout, kind):
    refused(layout, "ring_inner_height", "ring too small for its contents", **STRING, ring=kind, ring_inner=(40.0, 2.0))


def least_opening(kind):
    """The least ring opening, read from the messages of calls with openings far too small."""
    found = []
    for inner in ((0.5, 100.0), (100.0, 0.5)):
        with pytest.raises(ParameterError) as raised:
            resistor_string(build.new_layout(), "probe", **STRING, ring=kind, ring_inner=inner)
        found.append(float(re.search(r"at least ([0-9.]+) um", str(raised.value)).group(1)))
    return tuple(found)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_opening_at_and_just_under_the_least(layout, kind):
    width, height = least_opening(kind)
    refused(layout, "ring_inner_width", "ring too small", **STRING, ring=kind, ring_inner=(round(width - 0.005, 3), height))
    refused(layout, "ring_inner_height", "ring too small", **STRING, ring=kind, ring_inner=(width, round(height - 0.005, 3)))
    assert resistor_string(layout, "least", **STRING, ring=kind, ring_inner=(width, height)).cell is not None


# ports and labels
@pytest.mark.parametrize("segments", [2, 4, 8])
def test_ports_and_labels(layout, segments):
    made = resistor_string(layout, "chain", **{**STRING, "segments": segments})
    taps = [f"t{index}" for index in range(segments + 1)]
    assert made.ports == taps + ["b"]
    assert made.spice.startswith(f".subckt chain {' '.join(taps)} b\n")
    found = labels(made.cell, layout)
    assert sorted(found) == sorted(taps + ["b"])
    assert all(len(places) == 1 for places in found.values())


def test_p_ring_shares_the_bulk_port(layout):
    made = resistor_string(layout, "pring", **STRING, ring="p")
    assert made.ports == ["t0", "t1", "t2", "t3", "t4", "b"]
    found = labels(made.cell, layout)
    assert "ring" not in found and len(found["b"]) == 1
    (where,) = found["b"]
    index = layout.find_layer(*tech.layer("Activ.drawing"))
    loops = [polygon for polygon in db.Region(made.cell.shapes(index)).merged().each() if polygon.holes() == 1]
    assert len(loops) == 1
    probe = db.Region(db.DBox(where, where).enlarged(0.01, 0.01).to_itype(layout.dbu))
    assert db.Region(loops[0]).interacting(probe).count() == 1, "b is not on the ring"


def test_n_ring_adds_its_own_port(layout):
    made = resistor_string(layout, "nring", **STRING, ring="n")
    assert made.ports == ["t0", "t1", "t2", "t3", "t4", "b", "ring"]
    assert ".subckt nring t0 t1 t2 t3 t4 b ring\n" in made.spice
    found = labels(made.cell, layout)
    assert len(found["ring"]) == 1 and len(found["b"]) == 1


# netlist
@pytest.mark.parametrize("model", ["rhigh", "rppd"])
@pytest.mark.parametrize("segments", [2, 4, 8])
def test_one_resistor_per_body(layout, model, segments):
    made = resistor_string(layout, "chain", **{**STRING, "model": model, "segments": segments})
    lines = resistors(made.spice)
    assert len(lines) == segments + 2 == len(bodies(made.cell, layout))
    assert all(line[4] == model and "w=1u" in line and "l=4u" in line for line in lines)
    assert all(line[3] == "b" for line in lines)
    assert lines[0][1:3] == ["b", "b"] and lines[-1][1:3] == ["b", "b"]
    assert not any(part.startswith("m=") for line in lines for part in line)


@pytest.mark.parametrize("segments", [2, 4, 8])
def test_taps_sit_between_their_segments(layout, segments):
    made = resistor_string(layout, "chain", **{**STRING, "segments": segments})
    lines = resistors(made.spice)
    for tap in range(segments + 1):
        net = f"t{tap}"
        holders = [row for row, line in enumerate(lines) if net in line[1:3]]
        # row 0 is the left dummy, so segment k is row k + 1
        expected = [row for row in (tap, tap + 1) if 1 <= row <= segments]
        assert holders == expected, f"{net} is on rows {holders}"
        assert all(lines[row][1:3].count(net) == 1 for row in holders)


@pytest.mark.parametrize("segments", [2, 4, 8])
def test_tap_labels_sit_between_their_bodies(layout, segments):
    made = resistor_string(layout, "chain", **{**STRING, "segments": segments})
    found = labels(made.cell, layout)
    columns = bodies(made.cell, layout)
    for tap in range(1, segments):
        (where,) = found[f"t{tap}"]
        assert columns[tap].right < where.x < columns[tap + 1].left, f"t{tap} is not between bodies {tap} and {tap + 1}"
        top = tap % 2 == 1
        assert (where.y > columns[tap].top) if top else (where.y < columns[tap].bottom)
    (first,) = found["t0"]
    (last,) = found[f"t{segments}"]
    assert columns[1].left < first.x < columns[1].right
    assert columns[segments].left < last.x < columns[segments].right


def test_catalogue_rows_count_every_body(catalogue):
    strings = [entry for entry in catalogue.CATALOG if entry.primitive == "resistor_string"]
    assert {entry.name for entry in strings} == {"rs_small", "rs_medium", "rs_large", "rs_medium_pring"}
    for entry in strings:
        (row,) = entry.dummies
        assert row.kind == entry.params["model"] and row.count == entry.params["segments"] + 2
        assert entry.ring == entry.params.get("ring")
