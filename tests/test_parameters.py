import pytest

from ganlay import ParameterError, build
from ganlay.primitives import guard_ring, switch_resistor

SEGMENT = dict(res_w=1.0, res_l=6.0, switch_w=0.5, switch_l=0.45)
RING = dict(kind="p", inner_width=4.0, inner_height=4.0)


def refused(function, layout, parameter, limit_words, **params):
    with pytest.raises(ParameterError) as raised:
        function(layout, "dut", **params)
    assert raised.value.parameter == parameter
    assert limit_words in str(raised.value)
    assert not list(layout.each_cell()), "a refused call left a cell behind"


@pytest.fixture
def layout():
    return build.new_layout()


def test_a_legal_segment_and_ring_are_drawn(layout):
    made = switch_resistor(layout, "segment", **SEGMENT)
    assert made.ports == ["p", "n", "g", "b"]
    assert guard_ring(layout, "ring", **RING).ports == ["ring"]


# under the kit minimum
@pytest.mark.parametrize("parameter, value, minimum", [
    ("res_w", 0.495, "0.5"),
    ("res_l", 0.955, "0.96"),
    ("switch_w", 0.295, "0.3"),
    ("switch_l", 0.445, "0.45"),
])
def test_segment_under_kit_minimum(layout, parameter, value, minimum):
    refused(switch_resistor, layout, parameter, f"kit minimum is {minimum} um", **{**SEGMENT, parameter: value})


def test_ring_width_under_minimum(layout):
    refused(guard_ring, layout, "ring_width", "kit minimum is 0.3 um", **RING, ring_width=0.295)


# off the grid
@pytest.mark.parametrize("parameter", ["res_w", "res_l", "switch_w", "switch_l"])
def test_segment_off_grid(layout, parameter):
    refused(switch_resistor, layout, parameter, "5 nm grid", **{**SEGMENT, parameter: SEGMENT[parameter] + 0.002})


@pytest.mark.parametrize("parameter", ["inner_width", "inner_height", "ring_width"])
def test_ring_off_grid(layout, parameter):
    params = {**RING, "ring_width": 0.4}
    params[parameter] += 0.0025
    refused(guard_ring, layout, parameter, "5 nm grid", **params)


# zero or negative
@pytest.mark.parametrize("value", [0, -1.0])
@pytest.mark.parametrize("parameter", ["res_w", "res_l", "switch_w", "switch_l"])
def test_segment_zero_or_negative(layout, parameter, value):
    refused(switch_resistor, layout, parameter, "greater than zero", **{**SEGMENT, parameter: value})


@pytest.mark.parametrize("value", [0, -2.0])
@pytest.mark.parametrize("parameter", ["inner_width", "inner_height"])
def test_ring_zero_or_negative(layout, parameter, value):
    refused(guard_ring, layout, parameter, "greater than zero", **{**RING, parameter: value})


# unknown ring kind
def test_ring_unknown_kind(layout):
    refused(guard_ring, layout, "kind", "must be one of p, n", **{**RING, "kind": "nokind"})


def test_segment_unknown_ring_kind(layout):
    refused(switch_resistor, layout, "ring", "must be one of p, n", **SEGMENT, ring="deep_n")


# ring too small for its contents
@pytest.mark.parametrize("kind", ["p", "n"])
def test_segment_ring_too_small(layout, kind):
    refused(switch_resistor, layout, "ring_inner_width", "ring too small for its contents",
            **SEGMENT, ring=kind, ring_inner=(1.0, 40.0))


def test_segment_ring_too_short(layout):
    refused(switch_resistor, layout, "ring_inner_height", "ring too small for its contents",
            **SEGMENT, ring="p", ring_inner=(20.0, 5.0))


def test_bare_ring_opening_under_minimum(layout):
    refused(guard_ring, layout, "inner_width", "kit minimum", **{**RING, "inner_width": 0.2})


def test_refused_entry_writes_no_files(tmp_path):
    entry = build.catalogue().Entry("bad", "switch_resistor", {**SEGMENT, "switch_l": 0.3})
    with pytest.raises(ParameterError):
        build.write(entry, tmp_path)
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.spice"))
