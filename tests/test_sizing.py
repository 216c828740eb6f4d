import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ganlay import hand, mismatch, tech
from ganlay.errors import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BLOCK = ROOT / "blocks" / "pga"

spec = importlib.util.spec_from_file_location("pga_sizing", BLOCK / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

# hand against simulation: a factor of two is 6 dB in gain and 2 in the others
GAIN_TOLERANCE_DB = 2.0
RATIO_TOLERANCE = 1.5
CURRENT_TOLERANCE = 0.15


@pytest.fixture(scope="module")
def result():
    return json.loads((BLOCK / "sizing.json").read_text())


# schematic against the json
def test_json_says_it_is_generated(result):
    assert "sizing.py" in result["generated"]
    assert sizing.MARKER in (BLOCK / "pga.sch").read_text()


def test_schematic_sizes_equal_the_json(result):
    drawn = sizing.schematic_sizes((BLOCK / "pga.sch").read_text())
    written = {name: (entry["w"], entry["l"], entry["ng"]) for name, entry in result["instances"].items()}
    assert set(drawn) == set(written)
    for name, size in written.items():
        assert drawn[name] == pytest.approx(size), name


def test_json_holds_what_the_benches_need(result):
    assert result["vcm_in"] > 0
    assert result["offset_3sigma_mv"] > 0
    assert {corner["name"] for corner in sizing.corners()} == set(result["corners"])
    for entry in result["corners"].values():
        assert set(entry["gain_db"]) == set(sizing.CODES)
        assert len(entry["step_db"]) == 3


# input offset of the thd bench
def test_thd_bench_includes_the_sizing_offset():
    deck = (ROOT / "benches" / "pga" / "thd.sp").read_text()
    assert re.findall(r"^\.include \$ROOT/benches/pga/thd_offset\.inc$", deck, re.M)
    assert not re.search(r"^\.param voffset_mv", deck, re.M)
    assert sizing.check_offset_include() == pytest.approx(json.loads((BLOCK / "sizing.json").read_text())["offset_3sigma_mv"])
    assert "sizing.py" in sizing.OFFSET_INCLUDE.read_text().splitlines()[0]


def offset_files(folder, stated, wanted):
    include, result = folder / "thd_offset.inc", folder / "sizing.json"
    include.write_text(sizing.offset_include(stated))
    result.write_text(json.dumps({"offset_3sigma_mv": wanted}))
    return include, result


@pytest.mark.parametrize("stated, wanted", [(7.889, 7.888), (7.888, 7.889), (3.944, 7.888)])
def test_offset_include_off_the_sizing_fails(tmp_path, stated, wanted):
    with pytest.raises(sizing.SizingError, match="states"):
        sizing.check_offset_include(*offset_files(tmp_path, stated, wanted))


def test_offset_include_equal_to_the_sizing_passes(tmp_path):
    assert sizing.check_offset_include(*offset_files(tmp_path, 7.888, 7.888)) == 7.888


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "0 times"),
    (".param voffset_mv = 7.888\n.param voffset_mv = 7.888\n", "2 times"),
    (".param voffset_mv = seven\n", "not a number"),
    (".param voffset_mv = -7.888\n", "not positive"),
])
def test_garbled_offset_include_fails(tmp_path, text, message):
    include, result = offset_files(tmp_path, 7.888, 7.888)
    include.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_offset_include(include, result)


def test_missing_offset_include_or_sizing_fails(tmp_path):
    include, result = offset_files(tmp_path, 7.888, 7.888)
    result.write_text("{")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.check_offset_include(include, result)
    result.unlink()
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.check_offset_include(include, result)
    result.write_text(json.dumps({"offset_3sigma_mv": 7.888}))
    with pytest.raises(sizing.SizingError, match="offset include not found"):
        sizing.check_offset_include(tmp_path / "none.inc", result)


# attribute reading and writing
def test_sizes_are_read_from_a_schematic():
    sizes = sizing.schematic_sizes((CASES / "sizing_two_devices.sch").read_text())
    assert sizes == {"M1": (2.0, 0.5, 2), "R1": (1.0, 3.0, 1)}


def test_sizes_are_written_into_a_schematic():
    text = sizing.write_sizes((CASES / "sizing_two_devices.sch").read_text(), {"M1": (4.0, 0.45, 4), "R1": (2.0, 6.5, 1)})
    assert sizing.schematic_sizes(text) == {"M1": (4.0, 0.45, 4), "R1": (2.0, 6.5, 1)}
    assert "name=M1" in text and "lab=out" in text


def test_writing_an_instance_that_is_not_drawn_fails():
    with pytest.raises(sizing.SizingError, match="no instance M9"):
        sizing.write_sizes((CASES / "sizing_two_devices.sch").read_text(), {"M9": (1.0, 1.0, 1)})


def test_schematic_without_the_generated_text_fails():
    text = (CASES / "sizing_two_devices.sch").read_text().replace(sizing.MARKER, "sizes")
    with pytest.raises(sizing.SizingError, match="lacks the text"):
        sizing.write_sizes(text, {"M1": (1.0, 1.0, 1)})


def test_instance_named_twice_fails():
    text = (CASES / "sizing_two_devices.sch").read_text().replace("name=R1", "name=M1")
    with pytest.raises(sizing.SizingError, match="named twice"):
        sizing.schematic_sizes(text)


def test_garbled_size_fails():
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.schematic_sizes((CASES / "sizing_garbled.sch").read_text())


def test_instance_with_two_widths_fails():
    text = (CASES / "sizing_two_devices.sch").read_text().replace("w=2u\n", "w=2u\nw=3u\n")
    with pytest.raises(sizing.SizingError, match="2 w attributes"):
        sizing.write_sizes(text, {"M1": (1.0, 1.0, 1)})


# corners and limits
def test_locked_corners_are_read():
    names = [corner["name"] for corner in sizing.corners()]
    assert names[0] == "tt" and len(names) == 7


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.corners(tmp_path / "pga.limits.toml")


def test_file_without_corners_fails():
    with pytest.raises(sizing.SizingError, match="names no corner"):
        sizing.corners(CASES / "sizing_no_corner.toml")


def test_corner_without_supply_fails():
    with pytest.raises(sizing.SizingError, match="lacks vdd"):
        sizing.corners(CASES / "sizing_no_supply.toml")


def test_limits_without_the_noise_row_fail():
    with pytest.raises(sizing.SizingError, match="noise"):
        sizing.spec_limits(CASES / "sizing_no_noise_row.toml")


def test_limits_of_the_locked_specification():
    assert sizing.spec_limits() == {"gain_step": (5.5, 6.5), "bandwidth": 80, "noise": 80, "supply_current": 400}


# ngspice output
def test_values_are_parsed():
    assert sizing.parse_values("vs = 7.5e-01\ngm1 = 1.0e-03\n", {"vs": "", "gm1": ""}) == {"vs": 0.75, "gm1": 1e-3}


def test_missing_value_fails():
    with pytest.raises(KitError, match="no gm1"):
        sizing.parse_values("vs = 7.5e-01\n", {"vs": "", "gm1": ""})


def test_value_that_is_not_a_number_fails():
    with pytest.raises(KitError, match="no vs"):
        sizing.parse_values("vs = nan\n", {"vs": ""})


# worst corner and limits
def entry(step=6.0, sigma=0.01, pole=150.0, noise=40.0, idd=300.0):
    return {"step_db": [step, 6.0, 6.0], "step_sigma_db": [sigma, sigma, sigma], "pole_mhz": pole,
            "noise_nv": noise, "idd_ua": idd}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    report = dict(list({"a": entry(5.9, 0.02, 120.0, 50.0, 320.0), "b": entry(6.1, 0.01, 140.0, 45.0, 330.0)}.items())[::order])
    worst = sizing.worst(report)
    assert worst["step_db"] == (5.9, 6.1)
    assert worst["pole_mhz"] == 120.0
    assert worst["noise_nv"] == 50.0
    assert worst["idd_ua"] == 330.0
    assert worst["step_budget_db"][0] == pytest.approx(3 * 0.02 + 0.1)


LIMITS = {"gain_step": (5.5, 6.5), "bandwidth": 80, "noise": 80, "supply_current": 400}


@pytest.mark.parametrize("changed, passing, failing", [
    ("step", 5.5, 5.499), ("step", 6.5, 6.501), ("pole", 80.0, 79.99), ("noise", 80.0, 80.01), ("idd", 400.0, 400.01)])
def test_limits_just_past(changed, passing, failing):
    assert sizing.misses(sizing.worst({"a": entry(**{changed: passing})}), LIMITS, budget=1.0) == []
    assert len(sizing.misses(sizing.worst({"a": entry(**{changed: failing})}), LIMITS, budget=1.0)) == 1


def test_step_budget_just_past():
    # 3 * 0.1 + 0.05 = 0.35 is the budget itself
    assert sizing.misses(sizing.worst({"a": entry(step=6.05, sigma=0.1)}), LIMITS) == []
    assert "three sigma" in sizing.misses(sizing.worst({"a": entry(step=6.051, sigma=0.1)}), LIMITS)[0]


def test_step_sigmas_of_doubling_units():
    one, two, four = sizing.step_sigmas(0.01)
    assert one == pytest.approx(20 / math.log(10) * 0.01 / math.sqrt(2))
    assert two == pytest.approx(one / math.sqrt(2))
    assert four == pytest.approx(one / 2)


def test_sizes_snap_to_the_grid():
    assert sizing.snap(0.8421) == 0.84
    assert sizing.snap(6.3776) == 6.38


# output pole with the extracted wiring
def test_wiring_capacitance_of_a_net():
    text = (CASES / "sizing_wiring.spice").read_text()
    assert sizing.wiring_capacitance(text, "outp") == pytest.approx(4.0)
    assert sizing.wiring_capacitance(text, "outn") == pytest.approx(3.5)


def test_wiring_of_a_net_without_capacitors_fails():
    with pytest.raises(sizing.SizingError, match="no capacitor"):
        sizing.wiring_capacitance((CASES / "sizing_wiring.spice").read_text(), "vk")


@pytest.mark.parametrize("line", ["Cw9 outp vss 1.2x", "Cw9 outp vss", "Cw9 outp vss fF"])
def test_garbled_wiring_capacitor_fails(line):
    text = (CASES / "sizing_wiring.spice").read_text().replace(".ends\n", line + "\n.ends\n", 2)
    with pytest.raises(sizing.SizingError, match="capacitor"):
        sizing.wiring_capacitance(text, "outp")


def test_output_pole_by_hand():
    # 5 kohm into the 150 fF load is 212.2 MHz, and 50 fF more, of wiring or devices, takes it to three quarters
    assert sizing.output_pole_mhz(5000, 0, 0) == pytest.approx(212.2066, rel=1e-5)
    assert sizing.output_pole_mhz(5000, 50, 0) == pytest.approx(212.2066 * 0.75, rel=1e-5)
    assert sizing.output_pole_mhz(5000, 20, 30) == pytest.approx(212.2066 * 0.75, rel=1e-5)


# hand figures against simulation of the xschem netlist
def netlist(folder):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    rc = tech.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["xschem", "-n", "-s", "-q", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1", "-o", str(folder),
                    "-N", "pga.spice", str(BLOCK / "pga.sch")], check=True, capture_output=True, env=environment,
                   timeout=120)
    text = (folder / "pga.spice").read_text()
    assert re.search(r"^\.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias\s*$", text, re.M)
    return folder / "pga.spice"


def bench(corner, spice, code, body):
    g0, g1, g2 = {"000": (0, 0, 0), "001": (1, 0, 0), "011": (1, 1, 0), "111": (1, 1, 1)}[code]
    models = hand.models()
    return "\n".join([
        f"* pga sizing check {corner['name']} {code}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{corner['res']}",
        f".include {spice}", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g} vcm={sizing.VCM:g}",
        "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vpd pd 0 0", "Iref vdd ibias 10u",
        f"Vg0 g0 0 {{{g0}*vdd}}", f"Vg1 g1 0 {{{g1}*vdd}}", f"Vg2 g2 0 {{{g2}*vdd}}",
        "Vcm cm 0 {vcm}", "Ep inp cm d 0 0.5", "En inn cm d 0 -0.5", "Vd d 0 dc 0 ac 1",
        "Cp outp 0 150f", "Cn outn 0 150f",
        "Xdut vdd vss inp inn outp outn g0 g1 g2 pd ibias pga",
        ".control", "set numdgt=8", *body, ".endc", ".end", ""])


def measure(corner, spice, code, body, wanted):
    return sizing.parse_values(mismatch._ngspice(bench(corner, spice, code, body)), wanted)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, result):
    spice = netlist(tmp_path_factory.mktemp("pga"))
    found = {}
    for corner in sizing.corners():
        if corner["name"] not in ("tt", "slow_hot"):
            continue
        figures = {"gain_db": {}}
        for code in sizing.CODES:
            values = measure(corner, spice, code, [
                "op", "let idd = -i(Vdd)", "print idd", "ac dec 20 1e4 2e9", "let gdb = db(v(outp)-v(outn))",
                "meas ac glow find gdb at=1e5", "let edge = glow - 3", "meas ac bw when gdb=edge fall=1",
                "print glow bw"], {"idd": "", "glow": "", "bw": ""})
            figures["gain_db"][code] = values["glow"]
            if code == "000":
                figures["bw_mhz"] = values["bw"] / 1e6
                figures["idd_ua"] = values["idd"] * 1e6
        noise = measure(corner, spice, "000", [
            "noise v(outp,outn) Vd lin 3 0.99e7 1.01e7", "setplot noise1", "let vn = inoise_spectrum[1]", "print vn"],
            {"vn": ""})
        figures["noise_nv"] = noise["vn"] * 1e9
        found[corner["name"]] = figures
    return found


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_hand_gain_of_each_code(corner, result, simulated):
    for code in sizing.CODES:
        hand = result["corners"][corner]["gain_db"][code]
        assert abs(simulated[corner]["gain_db"][code] - hand) <= GAIN_TOLERANCE_DB, code


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_hand_output_pole_against_the_bandwidth_of_code_000(corner, result, simulated):
    ratio = simulated[corner]["bw_mhz"] / result["corners"][corner]["pole_mhz"]
    assert 1 / RATIO_TOLERANCE <= ratio <= RATIO_TOLERANCE


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_hand_noise(corner, result, simulated):
    ratio = simulated[corner]["noise_nv"] / result["corners"][corner]["noise_nv"]
    assert 1 / RATIO_TOLERANCE <= ratio <= RATIO_TOLERANCE


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_hand_supply_current(corner, result, simulated):
    ratio = simulated[corner]["idd_ua"] / result["corners"][corner]["idd_ua"]
    assert abs(ratio - 1) <= CURRENT_TOLERANCE


# hand output pole against the extracted layout
@pytest.fixture(scope="module")
def extracted():
    """The netlist that signoff extracts from the built layout, written by signoff itself."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "gds" / "pga.gds").is_file():
        pytest.fail("build/gds/pga.gds is not built (make layout)")
    done = subprocess.run(["signoff", "extract", "signoff/pga.toml", "pga"], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    path = ROOT / "build" / "extracted" / "pga.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return path


def test_hand_output_pole_with_the_extracted_wiring_against_the_extracted_bandwidth(result, extracted):
    text = extracted.read_text()
    typical = result["corners"]["tt"]
    wiring = [sizing.wiring_capacitance(text, net) for net in ("outp", "outn")]
    pole = sizing.output_pole_mhz(typical["load_ohm"], max(wiring), typical["output_ff"])
    corner = next(corner for corner in sizing.corners() if corner["name"] == "tt")
    values = measure(corner, extracted, "000", [
        "ac dec 20 1e4 2e9", "let gdb = db(v(outp)-v(outn))", "meas ac glow find gdb at=1e5", "let edge = glow - 3",
        "meas ac bw when gdb=edge fall=1", "print glow bw"], {"glow": "", "bw": ""})
    ratio = values["bw"] / 1e6 / pole
    print(f"wiring {wiring[0]:.1f} and {wiring[1]:.1f} fF, hand pole {pole:.1f} MHz, extracted code 000 "
          f"{values['bw'] / 1e6:.1f} MHz, ratio {ratio:.3f}")
    assert 1 / RATIO_TOLERANCE <= ratio <= RATIO_TOLERANCE
