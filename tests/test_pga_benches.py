import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ganlay import measure, tech

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "pga"
NETLIST = ROOT / "build" / "pga" / "pga.spice"
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "measure_standin_pga.spice"
MODELS = tech.kit_root() / "libs.tech" / "ngspice"
PORTS = "vdd 0 inp inn outp outn g0 g1 g2 pd ibias"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
NODESET = re.compile(r"^\.nodeset .*$", re.M)
GUESS = re.compile(r"\bguess_(\w+) = (\S+)")
GUESS_INCLUDE = BENCHES / "nodeset_xdut.inc"
GUESS_LINE = re.compile(r"^\.include \$ROOT/benches/pga/nodeset_xdut\.inc\n", re.M)
DECKS = ["ac", "thd", "op", "noise", "wake", "stability"]
CONFIG = ROOT / "signoff" / "pga.toml"
PLANTED = "Note: Starting dynamic gmin stepping\n"

sys.path.insert(0, str(BENCHES))
import stability  # noqa: E402


def header():
    """The kit's models at tt, as signoff writes them ahead of a deck."""
    sections = [("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", "dio_tt")]
    return [f".lib {MODELS}/models/corner{name}.lib {section}" for name, section in sections] + [
        f".include {MODELS}/models/sg13g2_bondpad.lib", ".option seed=1", ".temp 27", ".param vdd=3.3"]


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        found.setdefault(name, []).append(number)
    return found


def configured(path=CONFIG):
    return {bench["name"]: bench for bench in tomllib.loads(path.read_text())["bench"]}


def post_script(bench):
    """The script that signoff/pga.toml runs after each run of the bench's deck."""
    words = configured()[bench]["post"].split()
    assert words[0] == "python3" and len(words) == 2, words
    return ROOT / words[1]


def post(bench, folder, environment=None):
    if environment is None:
        environment = os.environ | {"SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, str(post_script(bench))], cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)


def simulate(bench, cells, folder, text=None):
    """Runs a bench, or text in its place, at tt in folder, with the models and parameters that signoff puts around it, and returns the log."""
    # the kit's start-up file leaves ngspice on every core
    (folder / ".spiceinit").write_text((MODELS / ".spiceinit").read_text() + "\nset num_threads=1\n")
    body = (text or (BENCHES / f"{bench}.sp").read_text()).split("\n", 1)[1]
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip(), flags=re.M)
    (folder / "run.sp").write_text("\n".join([f"* {bench} at tt", *header(), f".include {cells}", body, ".param vdd=3.3", ".end", ""]))
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, timeout=1800, env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "ROOT": str(ROOT)})
    (folder / "run.log").write_text(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:]
    assert not re.search(r"^\s*(error|fatal)\b|timestep too small", result.stdout, re.I | re.M), result.stdout[-2000:]
    return result.stdout


def command(folder):
    """Runs the stability command at tt on the schematic netlist in folder, as signoff runs it, and returns what it printed."""
    assert NETLIST.is_file(), "the PGA netlist is not built (make netlist)"
    (folder / ".spiceinit").write_text((MODELS / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "header.spice").write_text("\n".join(["* tt", *header(), ""]))
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "SIGNOFF_DIR": str(folder),
                                "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(NETLIST)}
    result = subprocess.run([sys.executable, str(BENCHES / "stability.py")], cwd=ROOT, capture_output=True, text=True, timeout=1800,
                            env=environment)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Runs a bench on the schematic netlist, or on the stand-in until that exists, once, and keeps its folder."""
    cells = NETLIST if NETLIST.is_file() else STANDIN
    done = {}

    def simulated(bench):
        if bench not in done:
            folder = tmp_path_factory.mktemp(bench)
            done[bench] = folder, command(folder) if bench == "stability" else simulate(bench, cells, folder)
        return done[bench]

    return simulated


@pytest.fixture
def copy(run, tmp_path):
    """A copy of a bench's run folder that a test may spoil, without ngspice's fallback notes."""

    def copied(bench):
        folder = tmp_path / bench
        shutil.copytree(run(bench)[0], folder)
        log = folder / "run.log"
        log.write_text(measure.FALLBACK.sub("", log.read_text()))
        return folder

    return copied


def numbers(values, count):
    return len(values) == count and all(math.isfinite(value) for value in values)


def plant_fallback(folder):
    """Puts a gmin stepping note ahead of the last operating point of the run's log."""
    path = folder / "run.log"
    head, solver, tail = path.read_text().rpartition("Using SPARSE 1.3 as Direct Linear Solver\n")
    assert solver, f"{path} names no solver"
    path.write_text(head + solver + PLANTED + tail)


def command_figures(folder, monkeypatch, capsys):
    """The exit message and output of the stability command on a folder that it has already run."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(stability, "simulate", lambda folder: ("XMFP", "xp"))
    try:
        stability.main()
        message = None
    except SystemExit as stop:
        message = str(stop.code)
    return message, capsys.readouterr().out


# decks
@pytest.mark.parametrize("bench", ["ac", "thd", "op", "noise", "wake"])
def test_deck_form(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    title = text.split("\n", 1)[0]
    assert title.startswith(f"pga {bench}:"), title
    assert len(re.findall(r"^\.param vcm = [\d.]+$", text, re.M)) == 1
    assert re.findall(r"^Xdut (.*) pga$", text, re.M) == [PORTS]
    assert re.search(r"^Iref vdd ibias \{iref\}$", text, re.M) and re.search(r"^Gref ibias vdd pd 0 \{iref / vdd\}$", text, re.M)
    assert text.rstrip().endswith(".end")


def sizing():
    path = ROOT / "blocks" / "pga" / "sizing.json"
    assert path.is_file(), f"{path} is not written yet, so the decks' vcm and voffset_mv are placeholders"
    return json.loads(path.read_text())


@pytest.mark.parametrize("bench", ["ac", "thd", "op", "noise", "wake"])
def test_input_common_mode_is_the_sizing_one(bench):
    stated = re.search(r"^\.param vcm = (\S+)$", (BENCHES / f"{bench}.sp").read_text(), re.M)
    assert float(stated.group(1)) == pytest.approx(sizing()["vcm_in"], abs=1e-3)


# control text and starting guess of the operating points
def without_guess(bench):
    """The deck's text without the include of its starting guesses."""
    text, count = GUESS_LINE.subn("", (BENCHES / f"{bench}.sp").read_text())
    assert count == 1, bench
    return text


@pytest.mark.parametrize("bench", DECKS)
def test_deck_includes_its_control_and_the_guesses(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    wanted = [f"$ROOT/benches/pga/control/{bench}.inc", "$ROOT/benches/pga/nodeset_xdut.inc"]
    wanted += ["$ROOT/benches/pga/thd_offset.inc"] if bench == "thd" else []
    assert sorted(re.findall(r"^\.include (.*)$", text, re.M | re.I)) == sorted(wanted)
    assert not re.search(r"^\s*\.(control|endc|nodeset)\b", text, re.M | re.I) and not GUESS.search(text)
    control = (BENCHES / "control" / f"{bench}.inc").read_text()
    # ngspice skips an include's first line when it looks for .control, and then strips each $word of the block as a comment
    assert not control.lower().startswith(".control")
    assert re.findall(r"^\.(control|endc)$", control, re.M) == ["control", "endc"] and control.endswith(".endc\n")
    assert not re.search(r"^\s*\.(include|nodeset|end)\s*$", control, re.M | re.I)


def guesses():
    return {name: float(value) for name, value in GUESS.findall(GUESS_INCLUDE.read_text())}


def test_guess_include_sets_every_main_net():
    text = GUESS_INCLUDE.read_text()
    assert len(NODESET.findall(text)) == 7 and len(guesses()) == 9
    nets = re.findall(r"v\((\S+?)\)=", text)
    assert nets[0] == "ibias" and nets[-2:] == ["outp", "outn"]
    assert all(net.startswith("xdut.") for net in nets[1:-2]) and len(nets) == 14


@pytest.fixture(scope="module")
def estimate():
    """The sizing module, and the guesses that the sizing's characterisation at tt gives, worked out here."""
    sys.path.insert(0, str(ROOT / "blocks" / "pga"))
    import sizing as hand_sizing

    result = sizing()
    typical = next(corner for corner in hand_sizing.corners() if corner["name"] == "tt")
    table = {name: (size["w"], size["l"], size["ng"]) for name, size in result["instances"].items()}
    load = result["corners"]["tt"]["load_ohm"]
    data = hand_sizing.characterise(typical, table, load)
    sources = [entry["vs"] for entry in result["corners"].values()]
    expected = {"ibias": data["vnb"], "pb": typical["vdd"] - data["vpb"], "vc": data["vc"], "vk": data["vk"], "x": data["x"],
                "d": data["d1"], "s": sum(sources) / 8, "g": data["vg2"],
                "load": hand_sizing.OUTPUT_RATIO * hand_sizing.I1_UNITS * hand_sizing.UNIT * load}
    assert len(sources) == 8
    return hand_sizing, expected, hand_sizing.guesses(typical, data, load, sources)


def test_guess_is_the_sizing_estimate_at_tt(estimate):
    assert guesses() == pytest.approx(estimate[1], abs=2e-3)


def test_committed_guess_include_is_the_generated_one(estimate):
    hand_sizing, expected, generated = estimate
    assert generated == expected
    assert GUESS_INCLUDE.read_text() == hand_sizing.nodeset_include(expected, "xdut")


def test_op_without_its_starting_guess_falls_back_and_prints_no_figure(tmp_path):
    assert NETLIST.is_file(), "the PGA netlist is not built (make netlist)"
    log = simulate("op", NETLIST, tmp_path, without_guess("op"))
    assert any("gmin stepping" in note for note in measure.fallbacks(log)), log[-2000:]
    result = post("op", tmp_path)
    assert result.returncode != 0 and "gmin stepping" in result.stderr
    assert "converged" not in result.stdout


# figures of each bench
def test_ac_prints_every_code_and_step(run):
    found = figures(run("ac")[1])
    assert numbers(found.get("bw_mhz", []), 4), found
    assert numbers(found.get("step_db", []), 3), found


def test_op_prints_every_code(run):
    folder, log = run("op")
    found = figures(log)
    assert numbers(found.get("idd_ua", []), 4) and min(found["idd_ua"]) > 0, found
    assert numbers(found.get("ipd_na", []), 4), found
    result = post("op", folder)
    assert result.returncode == 0, result.stdout + result.stderr


def test_op_prints_the_output_offset_of_every_code(run):
    found = figures(run("op")[1])
    assert numbers(found.get("vod_mv", []), 4), found
    assert max(abs(value) for value in found["vod_mv"]) < 5, found


def test_noise_prints_one_density(run):
    found = figures(run("noise")[1])
    assert numbers(found.get("vn_nv", []), 1) and found["vn_nv"][0] > 0, found


def test_thd_prints_both_cases_of_every_code(run):
    result = post("thd", run("thd")[0])
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert numbers(found.get("thd_db", []), 8) and max(found["thd_db"]) < 0, found


def seeded(folder, seed):
    return os.environ | {"SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1", "SIGNOFF_SEED": seed}


def test_thd_nominal_run_judges_the_offset_cases(run):
    folder = run("thd")[0]
    unset = post("thd", folder, {name: value for name, value in seeded(folder, "").items() if name != "SIGNOFF_SEED"})
    empty = post("thd", folder, seeded(folder, ""))
    assert unset.returncode == 0 and empty.returncode == 0, unset.stderr + empty.stderr
    assert len(figures(empty.stdout)["thd_db"]) == 8 and figures(empty.stdout) == figures(unset.stdout)


def test_thd_sample_judges_the_centred_codes_only(run):
    folder = run("thd")[0]
    nominal = figures(post("thd", folder, seeded(folder, "")).stdout)["thd_db"]
    result = post("thd", folder, seeded(folder, "17"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["thd_db"] == nominal[:4]
    assert len(re.findall(r"^not judged in mismatch sample 17: ", result.stdout, re.M)) == 4


@pytest.mark.parametrize("seed", ["x", "0", "-3", "2.5", " 4", "07"])
def test_thd_with_a_garbled_seed_fails(run, seed):
    folder = run("thd")[0]
    result = post("thd", folder, seeded(folder, seed))
    assert result.returncode != 0 and "SIGNOFF_SEED" in result.stderr, result.stdout + result.stderr
    assert "thd_db" not in result.stdout


def test_thd_output_is_a_fifth_of_a_volt_peak_to_peak(run):
    folder, log = run("thd")
    records = re.findall(r"^fft (\S+) frequency (\S+) periods (\d+) points (\d+) ", log, re.M)
    assert len(records) == 8
    for name, frequency, periods, points in records:
        columns = measure.read_columns(folder / name, ["time", "v(outp)", "v(outn)"])
        samples = measure.coherent_record(columns["time"], columns["v(outp)"] - columns["v(outn)"], float(frequency), int(periods), int(points))
        assert measure.harmonics(samples, int(periods))[0] == pytest.approx(0.1, rel=0.02), name


def test_thd_floor_of_a_linear_block(tmp_path):
    # the linear stand-in has none of the nets that the nodesets name
    simulate("thd", CASES / "measure_linear_pga.spice", tmp_path, without_guess("thd"))
    result = post("thd", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)["thd_db"]
    assert len(found) == 8 and max(found) < -120, found


def test_thd_offset_case_holds_the_offset(run):
    # code 111 has gain above one, so the output shift exceeds the input offset
    folder = run("thd")[0]
    offset = float(re.search(r"^\.param voffset_mv = (\S+)$", (BENCHES / "thd_offset.inc").read_text(), re.M).group(1)) / 1000
    plain = measure.read_columns(folder / "thd_plain_4.txt", ["time", "v(outp)", "v(outn)"])
    shifted = measure.read_columns(folder / "thd_offset_4.txt", ["time", "v(outp)", "v(outn)"])
    shift = np.mean(shifted["v(outp)"] - shifted["v(outn)"]) - np.mean(plain["v(outp)"] - plain["v(outn)"])
    assert abs(shift) > offset


def test_wake_prints_every_code(run):
    folder = run("wake")[0]
    result = post("wake", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert numbers(found.get("settle_ns", []), 4) and min(found["settle_ns"]) >= 0, found
    for index in range(1, 5):
        times = measure.read_columns(folder / f"wake_{index}.txt", ["time"])["time"]
        assert times[0] == 0 and times[-1] >= 3e-6


def test_wake_starts_powered_down(run):
    folder, log = run("wake")
    records = re.findall(r"^settle (\S+) final_diff \S+ final_cm (\S+) down_diff (\S+) down_cm (\S+)$", log, re.M)
    assert len(records) == 4
    for name, final_cm, down_diff, down_cm in records:
        columns = measure.read_columns(folder / name, ["time", "v(outp)", "v(outn)"])
        outp, outn = columns["v(outp)"][0], columns["v(outn)"][0]
        assert float(down_cm) == pytest.approx(3.3, abs=1e-3) and float(down_diff) == pytest.approx(0, abs=1e-3)
        assert (outp + outn) / 2 == pytest.approx(float(down_cm), abs=1e-3) and outp - outn == pytest.approx(float(down_diff), abs=1e-3)
        assert float(final_cm) < float(down_cm) - 0.1, name


# spoilt runs
def test_wake_that_starts_enabled_fails(copy):
    folder = copy("wake")
    log = (folder / "run.log").read_text()
    final_diff, final_cm = map(float, re.search(r"^settle wake_2\.txt final_diff (\S+) final_cm (\S+) ", log, re.M).groups())
    path = folder / "wake_2.txt"
    columns = measure.read_columns(path, ["time", "v(outp)", "v(outn)"])
    outp, outn = columns["v(outp)"].copy(), columns["v(outn)"].copy()
    outp[0], outn[0] = final_cm + final_diff / 2, final_cm - final_diff / 2
    np.savetxt(path, np.column_stack([columns["time"], outp, outn]), header="time v(outp) v(outn)", comments=" ")
    result = post("wake", folder)
    assert result.returncode != 0 and "does not start powered down" in result.stderr
    assert "settle_ns" not in result.stdout


def test_wake_with_a_garbled_powered_down_value_fails(copy):
    folder = copy("wake")
    log = folder / "run.log"
    log.write_text(re.sub(r"^(settle wake_3\.txt .* down_cm )\S+", r"\g<1>3.3x", log.read_text(), flags=re.M))
    result = post("wake", folder)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_thd_with_a_garbled_sample_fails(copy):
    folder = copy("thd")
    path = folder / "thd_offset_3.txt"
    lines = path.read_text().split("\n")
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    result = post("thd", folder)
    assert result.returncode != 0 and "not numbers" in result.stderr
    assert "thd_db" not in result.stdout


def test_thd_with_a_missing_record_fails(copy):
    folder = copy("thd")
    (folder / "thd_plain_2.txt").unlink()
    result = post("thd", folder)
    assert result.returncode != 0 and "not found" in result.stderr


def test_thd_with_a_short_record_fails(copy):
    folder = copy("thd")
    path = folder / "thd_plain_4.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:len(lines) // 2]))
    result = post("thd", folder)
    assert result.returncode != 0 and "fewer than" in result.stderr


def test_thd_with_an_unannounced_record_fails(copy):
    folder = copy("thd")
    log = folder / "run.log"
    log.write_text(re.sub(r"^fft thd_offset_4\.txt .*\n", "", log.read_text(), flags=re.M))
    result = post("thd", folder)
    assert result.returncode != 0 and "announces" in result.stderr


def test_thd_with_a_garbled_frequency_fails(copy):
    folder = copy("thd")
    log = folder / "run.log"
    log.write_text(re.sub(r"^(fft thd_plain_1\.txt frequency )\S+", r"\g<1>l0meg", log.read_text(), flags=re.M))
    result = post("thd", folder)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_wake_with_a_garbled_final_value_fails(copy):
    folder = copy("wake")
    log = folder / "run.log"
    log.write_text(re.sub(r"^(settle wake_2\.txt final_diff )\S+", r"\g<1>0.0l2", log.read_text(), flags=re.M))
    result = post("wake", folder)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_wake_with_an_unsettled_tail_prints_no_figure_for_it(copy):
    folder = copy("wake")
    path = folder / "wake_3.txt"
    columns = measure.read_columns(path, ["time", "v(outp)", "v(outn)"])
    late = columns["time"] > 2.8e-6
    outp = np.where(late, columns["v(outp)"] + 0.02, columns["v(outp)"])
    np.savetxt(path, np.column_stack([columns["time"], outp, columns["v(outn)"]]), header="time v(outp) v(outn)", comments=" ")
    result = post("wake", folder)
    assert result.returncode == 0, result.stderr
    assert re.findall(r"^settle_ns = (\S+)$", result.stdout, re.M)[2] == "unsettled"
    assert not numbers(figures(result.stdout)["settle_ns"], 4)


# fallbacks from plain Newton iteration
def test_every_deck_has_a_post_that_refuses_a_fallback():
    checked = {f"python3 benches/pga/{name}.py" for name in ("newton", "thd", "wake")}
    for path in (CONFIG, ROOT / "signoff" / "pga-study.toml"):
        for name, bench in configured(path).items():
            assert bench.get("command") == "python3 benches/pga/stability.py" or bench.get("post") in checked, f"{path.name}: {name}"


@pytest.mark.parametrize("bench", ["ac", "thd", "op", "noise", "wake"])
def test_fallback_to_gmin_stepping_fails(copy, bench):
    folder = copy(bench)
    plant_fallback(folder)
    result = post(bench, folder)
    assert result.returncode != 0 and "gmin stepping" in result.stderr
    assert not FIGURE.search(result.stdout) and "converged" not in result.stdout


def test_stability_fallback_to_gmin_stepping_fails(copy, monkeypatch, capsys):
    folder = copy("stability")
    plant_fallback(folder)
    with pytest.raises(measure.MeasureError, match="gmin stepping"):
        stability.figures(folder)
    message, printed = command_figures(folder, monkeypatch, capsys)
    assert message and "gmin stepping" in message
    assert not FIGURE.search(printed)


@pytest.mark.parametrize("bench", ["ac", "noise"])
def test_newton_post_passes_a_run_without_fallback(run, bench):
    result = post(bench, run(bench)[0])
    assert result.returncode == 0 and "plain Newton iteration" in result.stdout, result.stdout + result.stderr


def test_stability_prints_every_code(run, monkeypatch, capsys):
    folder, printed = run("stability")
    assert not measure.fallbacks((folder / "run.log").read_text())
    assert numbers(figures(printed).get("pm_deg", []), 4), printed
    message, again = command_figures(folder, monkeypatch, capsys)
    assert message is None and figures(again) == figures(printed)


@pytest.mark.parametrize("bench", ["ac", "op", "noise", "thd", "wake"])
def test_post_without_its_run_fails(bench, tmp_path):
    result = post(bench, tmp_path)
    assert result.returncode != 0 and "not found" in result.stderr
    result = post(bench, tmp_path, {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_stability_without_its_log_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(measure.MeasureError, match="not found"):
        stability.figures(tmp_path)
    message, printed = command_figures(tmp_path, monkeypatch, capsys)
    assert message and "not found" in message and not FIGURE.search(printed)
