import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "pga"))
sys.path.insert(0, str(ROOT / "views"))

import figures  # noqa: E402
import model  # noqa: E402
import pga_model  # noqa: E402

CODES = figures.CODES
CASES = ROOT / "tests" / "cases" / "model"


def values(rows, figure):
    return {row.item: row.value for row in rows if row.figure == figure}


def transistor(folder, bench, corner):
    rows = figures.rows(bench, folder / "spec" / bench / corner)
    failed = [row for row in rows if row.value is None]
    assert not failed, failed[0].status
    return rows


def signoff_ac(tmp_path, corner, at=None):
    command = ["signoff", "sim", "signoff/pga.toml", "ac", "--corner", corner, "--samples", "0", "-j", "1", "--out", str(tmp_path)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600, env=os.environ | {"PDK": "ihp-sg13g2"})
    # signoff exits 1 when a row misses, as the bandwidth row does with 300 fF; the figures are what is compared,
    # and a run that gave none fails below
    assert result.returncode in (0, 1), result.stdout[-3000:] + result.stderr[-3000:]
    runs = sorted((tmp_path / "spec" / "ac").iterdir()) if (tmp_path / "spec" / "ac").is_dir() else []
    assert len(runs) == 1, result.stdout[-3000:] + result.stderr[-3000:]
    rows = figures.rows("ac", runs[0])
    failed = [row for row in rows if row.value is None]
    assert not failed, failed[0].status
    return rows


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model.compile_model(model.SOURCE, tmp_path_factory.mktemp("model") / "pga.osdi")


@pytest.fixture(scope="module")
def model_tt(osdi, tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_tt")
    return {bench: model.run(bench, folder / bench, osdi) for bench in model.BENCHES}


# gain and output pole at every code, against the extracted netlist at tt
@pytest.mark.parametrize("code", CODES)
def test_gain_and_bandwidth_at_tt(signoff_tt, model_tt, code):
    rows = transistor(signoff_tt, "ac", "tt")
    assert abs(values(model_tt["ac"], "gain_db")[code] - values(rows, "gain_db")[code]) <= 0.1
    assert values(model_tt["ac"], "bw_mhz")[code] == pytest.approx(values(rows, "bw_mhz")[code], rel=0.10)


# sign of the differential gain at every code: the block inverts, so a loop closed around the model
# must see the sense that the transistors give
@pytest.mark.parametrize("code", CODES)
def test_signed_gain_at_tt(signoff_tt, model_tt, code):
    found = values(model_tt["ac"], "gain_re")[code]
    wanted = values(transistor(signoff_tt, "ac", "tt"), "gain_re")[code]
    assert found * wanted > 0, f"code {code}: the model's gain is {found:.4g}, the transistors' {wanted:.4g}"
    # 0.1 dB, as the gain magnitude is held above
    assert abs(found) == pytest.approx(abs(wanted), rel=0.0116)


# the signed gain is the real part at 1 kHz; its magnitude is the gain that gain_db reads from the same run
def test_signed_gain_is_the_gain_in_decibels(signoff_tt):
    rows = transistor(signoff_tt, "ac", "tt")
    for code in CODES:
        assert abs(values(rows, "gain_re")[code]) == pytest.approx(10 ** (values(rows, "gain_db")[code] / 20), rel=1e-3), code


def test_output_pole_follows_a_doubled_load(osdi, tmp_path):
    rows = signoff_ac(tmp_path / "signoff", "tt", "cload=300f")
    found = model.run("ac", tmp_path / "model", osdi, params={"cload": "300f"})
    for code in CODES:
        assert abs(values(found, "gain_db")[code] - values(rows, "gain_db")[code]) <= 0.1, code
        assert values(found, "bw_mhz")[code] == pytest.approx(values(rows, "bw_mhz")[code], rel=0.10), code


def test_signoff_run_that_gives_no_figures_fails(tmp_path):
    with pytest.raises(AssertionError):
        signoff_ac(tmp_path / "signoff", "no_such_corner")


# the model is built at tt and has no process corner or temperature, so it is not expected to follow
# slow_cold; the miss is listed in signoff/pending
@pytest.mark.xfail(reason="listed miss ganlay:model:slow_cold: the model, built at tt, does not follow the slow cold corner", strict=False)
def test_gain_and_bandwidth_at_slow_cold(osdi, tmp_path):
    rows = signoff_ac(tmp_path / "signoff", "slow_cold")
    found = model.run("ac", tmp_path / "model", osdi, vdd=3.0, temp=-40)
    for code in CODES:
        assert abs(values(found, "gain_db")[code] - values(rows, "gain_db")[code]) <= 0.1, code
        assert values(found, "bw_mhz")[code] == pytest.approx(values(rows, "bw_mhz")[code], rel=0.10), code


# the other figures of the model, against the same transistor runs
def test_supply_current_common_mode_and_bias_at_tt(signoff_tt, model_tt):
    rows = transistor(signoff_tt, "op", "tt")
    for code in CODES:
        assert values(model_tt["op"], "idd_ua")[code] == pytest.approx(values(rows, "idd_ua")[code], rel=0.01)
        assert abs(values(model_tt["op"], "vocm_v")[code] - values(rows, "vocm_v")[code]) <= 0.01
        assert abs(values(model_tt["op"], "vbias_v")[code] - values(rows, "vbias_v")[code]) <= 0.01
        assert values(model_tt["op"], "ipd_na")[code] == pytest.approx(values(rows, "ipd_na")[code], rel=0.10)


def test_noise_wake_and_thd_at_tt(signoff_tt, model_tt):
    assert values(model_tt["noise"], "vn_nv")["000"] == pytest.approx(
        values(transistor(signoff_tt, "noise", "tt"), "vn_nv")["000"], rel=0.05)
    wake = values(transistor(signoff_tt, "wake", "tt"), "settle_ns")
    thd = values(transistor(signoff_tt, "thd", "tt"), "thd_db")
    for code in CODES:
        assert values(model_tt["wake"], "settle_ns")[code] == pytest.approx(wake[code], rel=0.05), code
        assert abs(values(model_tt["thd"], "thd_db")[code] - thd[code]) <= 0.5, code


# the model has no input offset and no second-order term, so the offset's second harmonic is not in it
@pytest.mark.xfail(reason="listed miss ganlay:model:thd_offset: the model does not carry the second harmonic of the input offset", strict=False)
def test_thd_with_the_offset_at_tt(signoff_tt, model_tt):
    thd = values(transistor(signoff_tt, "thd", "tt"), "thd_db")
    for code in CODES:
        assert abs(values(model_tt["thd"], "thd_db")[f"{code} offset"] - thd[f"{code} offset"]) <= 0.5, code


# compiling
def test_missing_model_fails(tmp_path):
    with pytest.raises(model.ModelRunError, match="not found"):
        model.compile_model(tmp_path / "pga.va", tmp_path / "pga.osdi")


def test_model_that_openvaf_refuses_fails(tmp_path):
    broken = tmp_path / "pga.va"
    broken.write_text(model.SOURCE.read_text().replace("analog begin", "analog begin\n    edge = 1;", 1))
    with pytest.raises(model.ModelRunError, match="openvaf failed"):
        model.compile_model(broken, tmp_path / "pga.osdi")
    assert not (tmp_path / "pga.osdi").exists()


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelRunError, match="openvaf is not on the PATH"):
        model.compile_model(model.SOURCE, tmp_path / "pga.osdi")


# decks
def test_deck_takes_the_model_and_the_empty_guesses():
    text = model.deck("ac", 3.0, -40, {"cload": "300f"})
    lines = text.splitlines()
    assert lines[0].startswith("pga ac:")
    assert f".include {model.WRAPPER}" in lines and ".temp -40" in lines and ".param vdd=3" in lines
    assert "nodeset_xdut" not in text and f"{ROOT}/benches/pga/nodeset_model.inc" in text
    assert lines.index(".param cload=300f") > lines.index(".param cload = 150f")
    assert lines.index(".param cload=300f") < lines.index(".end")


def test_unknown_bench_and_bench_without_guesses_fail(tmp_path, monkeypatch):
    with pytest.raises(model.ModelRunError, match="stability"):
        model.deck("stability", 3.3, 27)
    (tmp_path / "ac.sp").write_text("pga ac\nVdd vdd 0 3.3\n.end\n")
    monkeypatch.setattr(model, "DECKS", tmp_path)
    with pytest.raises(model.ModelRunError, match="guesses"):
        model.deck("ac", 3.3, 27)


def test_bench_that_fails_on_the_model_fails(osdi, tmp_path, monkeypatch):
    deck = (ROOT / "benches" / "pga" / "ac.sp").read_text().replace("Iout outn outp dc 0 ac 0\n", "")
    assert "\nIout" not in deck
    (tmp_path / "decks").mkdir()
    (tmp_path / "decks" / "ac.sp").write_text(deck)
    monkeypatch.setattr(model, "DECKS", tmp_path / "decks")
    with pytest.raises((model.ModelRunError, figures.measure.MeasureError)):
        model.run("ac", tmp_path / "run", osdi)


# generator
def test_committed_model_is_the_generated_one(tmp_path):
    out = tmp_path / "pga.va"
    pga_model.main(["--out", str(out)])
    assert out.read_text() == model.SOURCE.read_text()


@pytest.mark.parametrize("case, reason", [
    ("no_commit.csv", "names no commit"),
    ("missing_figure.csv", "lacks ac.rout_kohm 111"),
    ("garbled_value.csv", "value 'n/a' is not a number"),
    ("failed_run.csv", "has no value"),
    ("other_condition.csv", "not at tt"),
    ("twice.csv", "the same figure, item, condition and seed as line"),
    ("no_signed_gain.csv", "lacks ac.gain_re 000, ac.gain_re 001, ac.gain_re 011, ac.gain_re 111$"),
])
def test_results_that_give_no_model_fail(case, reason):
    with pytest.raises(pga_model.ModelError, match=reason):
        pga_model.read_results(CASES / case)


def test_missing_results_fail(tmp_path):
    with pytest.raises(pga_model.ModelError, match="not found"):
        pga_model.read_results(tmp_path / "extracted-point.csv")


def figures_of(changes=None):
    found = {key: {item: 1.0 for item in items} for key, items in pga_model.WANTED.items()}
    base = {("ac", "gain_db"): 0.0, ("ac", "gain_re"): -1.0, ("ac", "bw_mhz"): 100.0, ("ac", "rout_kohm"): 5.0, ("op", "idd_ua"): 110.0,
            ("op", "vocm_v"): 2.9, ("op", "vbias_v"): 1.2, ("op", "ipd_na"): 1.0, ("noise", "vn_nv"): 40.0,
            ("wake", "settle_ns"): 200.0, ("thd", "thd_db"): -80.0}
    for key, value in (base | (changes or {})).items():
        found[key] = {item: value for item in found[key]}
    return found


def test_parameters_against_a_hand_calculation():
    table = pga_model.parameters(figures_of(), 150e-15, 10e-6)["000"]
    # 1 / (2 pi 5 kohm 100 MHz) = 318.3 fF in all, of which 150 fF is the load
    assert table["cint"] == pytest.approx(168.3e-15, rel=1e-3)
    assert table["drop"] == pytest.approx(0.4) and table["iq"] == pytest.approx(100e-6) and table["rbias"] == pytest.approx(120e3)
    # 40 nV/rtHz at unit gain from two outputs of 5 kohm: 40n / (sqrt 2 * 5k) = 5.657 pA/rtHz on each
    assert table["inoise"] == pytest.approx(5.657e-12, rel=1e-3)
    # -80 dB at 0.1 V out, with 0.9950 of the fundamental and 0.9578 of the third harmonic left by the pole:
    # input 0.1005 V, third harmonic 1e-4 * 0.9950 / 0.9578 = 1.0389e-4, vsat = a / sqrt(12 h3) = 2.846 V
    assert table["vsat"] == pytest.approx(2.846, rel=2e-3)
    assert table["tau_wake"] * math.log(3) < 200e-9 and table["tau_wake"] * math.log(3) > 190e-9


def test_gain_takes_its_sign_from_the_signed_gain():
    assert pga_model.parameters(figures_of(), 150e-15, 10e-6)["000"]["gain"] == pytest.approx(-1.0)
    assert pga_model.parameters(figures_of({("ac", "gain_re"): 1.0}), 150e-15, 10e-6)["000"]["gain"] == pytest.approx(1.0)
    # 6.0206 dB is a gain of 2; the saturation voltage and the noise current take the magnitude
    table = pga_model.parameters(figures_of({("ac", "gain_db"): 6.0206, ("ac", "gain_re"): -2.0}), 150e-15, 10e-6)["000"]
    assert table["gain"] == pytest.approx(-2.0, rel=1e-4)
    assert table["inoise"] == pytest.approx(2 * 5.657e-12, rel=1e-3) and table["vsat"] > 0
    # just inside the agreement of 1 % in either sense
    for signed in (-0.991, -1.009, 0.991, 1.009):
        assert pga_model.parameters(figures_of({("ac", "gain_re"): signed}), 150e-15, 10e-6)["000"]["gain"] == pytest.approx(
            math.copysign(1.0, signed))


@pytest.mark.parametrize("signed", [0.0, -0.989, -1.011, 0.989, 1.011, -2.0])
def test_signed_gain_that_does_not_match_the_gain_fails(signed):
    with pytest.raises(pga_model.ModelError, match="does not match"):
        pga_model.parameters(figures_of({("ac", "gain_re"): signed}), 150e-15, 10e-6)


def test_pole_below_the_load_and_wake_shorter_than_the_output_fail():
    with pytest.raises(pga_model.ModelError, match="no output pole"):
        pga_model.parameters(figures_of({("ac", "bw_mhz"): 400.0}), 150e-15, 10e-6)
    with pytest.raises(pga_model.ModelError, match="wake time"):
        pga_model.parameters(figures_of({("wake", "settle_ns"): 2.0}), 150e-15, 10e-6)


def test_run_without_the_kit_fails(osdi, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(model.ModelRunError, match="not installed"):
        model.run("op", tmp_path / "run", osdi)
