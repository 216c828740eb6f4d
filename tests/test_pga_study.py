import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "pga.limits.toml"
CONFIG = ROOT / "signoff" / "pga.toml"
GMIN = "Note: Starting dynamic gmin stepping"
MISS = re.compile(r"^miss: (\S+) (\S+): (.*?)(?:, margin (\S+))?$", re.M)

loader = importlib.util.spec_from_file_location("pga_study", ROOT / "scripts" / "pga_study.py")
study = importlib.util.module_from_spec(loader)
loader.loader.exec_module(study)


def run(out, monkeypatch, capsys):
    """the printed table and its misses, keyed by corner and row"""
    monkeypatch.setattr(sys, "argv", ["pga_study.py", str(out), "--limits", str(LIMITS), "--config", str(CONFIG)])
    study.main()
    text = capsys.readouterr().out
    misses = {(corner, name): (what, float(span) if span else None) for corner, name, what, span in MISS.findall(text)}
    return text, misses


def codes(out, monkeypatch, capsys):
    """the cells of the --codes table by corner, its exit status and its gaps"""
    monkeypatch.setattr(sys, "argv", ["pga_study.py", str(out), "--codes", "--config", str(CONFIG)])
    status = study.main()
    text = capsys.readouterr().out
    cells = {}
    for line in text.splitlines()[2:]:
        if not line.startswith("| "):
            break
        words = [word.strip() for word in line.strip("|").split("|")]
        cells[words[0]] = dict(zip((group.name for group in study.GROUPS), words[1:]))
    gaps = {(corner, name): what for corner, name, what, _ in MISS.findall(text)}
    return cells, status, gaps


def row(name):
    return next(row for row in study.binding_rows(LIMITS) + study.configuration(CONFIG)[0] if row["name"] == name)


# binding rows
def test_binding_rows_leave_out_stretch_and_samples():
    names = [row["name"] for row in study.binding_rows(LIMITS)]
    assert names == ["gain_step", "bandwidth", "thd", "supply_current", "noise", "wake"]


def test_configuration_adds_the_phase_margin_row_and_its_command_bench():
    rows, commands = study.configuration(CONFIG)
    assert [(row["name"], row["figure"], row["min"]) for row in rows] == [("phase_margin", "stability.pm_deg", 60)]
    assert commands == {"stability"}


# limits, just inside and just past
def test_values_just_inside_every_limit_pass(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASES / "study_edges", tmp_path / "out", ignore=shutil.ignore_patterns("past_*"))
    text, misses = run(tmp_path / "out", monkeypatch, capsys)
    assert misses == {} and "no miss" in text


def test_values_just_past_every_limit_miss(monkeypatch, capsys):
    text, misses = run(CASES / "study_edges", monkeypatch, capsys)
    expected = {
        ("past_low", "gain_step"): ("worst 5.499", -0.001),
        ("past_low", "bandwidth"): ("worst 79.99", -0.01),
        ("past_high", "gain_step"): ("worst 6.501", -0.001),
        ("past_high", "thd"): ("worst -59.99", -0.01),
        ("past_high", "supply_current"): ("worst 400.1", -0.1),
        ("past_high", "noise"): ("worst 80.01", -0.01),
        ("past_high", "wake"): ("worst 1000.1", -0.1),
        ("past_low", "phase_margin"): ("worst 59.99", -0.01),
    }
    assert set(misses) == set(expected)
    for key, (what, span) in expected.items():
        assert misses[key][0] == what
        assert misses[key][1] == pytest.approx(span, abs=1e-6)
    assert "no miss" not in text


# worst of the codes and of the corners
@pytest.mark.parametrize("corner, name, what, span", [
    ("bw_low_first", "bandwidth", "worst 79.9", -0.1),
    ("bw_low_last", "bandwidth", "worst 79.9", -0.1),
    ("step_low_first", "gain_step", "worst 5.45", -0.05),
    ("step_low_last", "gain_step", "worst 5.45", -0.05),
    ("idd_high_first", "supply_current", "worst 401.0", -1.0),
    ("idd_high_last", "supply_current", "worst 401.0", -1.0),
    ("pm_low_first", "phase_margin", "worst 59.9", -0.1),
    ("pm_low_last", "phase_margin", "worst 59.9", -0.1),
])
def test_worst_code_misses_in_either_order(monkeypatch, capsys, corner, name, what, span):
    _, misses = run(CASES / "study_order", monkeypatch, capsys)
    assert misses[corner, name][0] == what
    assert misses[corner, name][1] == pytest.approx(span, abs=1e-6)


@pytest.mark.parametrize("case, failing, passing", [("study_corners_a", "fast", "slow"), ("study_corners_b", "slow", "fast")])
def test_worst_corner_misses_in_either_order(monkeypatch, capsys, case, failing, passing):
    _, misses = run(CASES / case, monkeypatch, capsys)
    assert misses[failing, "wake"][1] == pytest.approx(-0.5, abs=1e-6)
    assert (passing, "wake") not in misses


@pytest.mark.parametrize("values, worst, span", [
    ([5.4, 6.0, 6.2], 5.4, -0.1),
    ([6.2, 6.0, 5.4], 5.4, -0.1),
    ([5.8, 6.6], 6.6, -0.1),
    ([6.6, 5.8], 6.6, -0.1),
    ([5.4, 6.7], 6.7, -0.2),
    ([6.7, 5.4], 6.7, -0.2),
    ([5.6, 6.45], 6.45, 0.05),
    ([6.45, 5.6], 6.45, 0.05),
])
def test_band_picks_the_nearer_edge_in_either_order(values, worst, span):
    assert study.margin(row("gain_step"), values) == pytest.approx(span, abs=1e-9)
    assert study.worst(row("gain_step"), values) == worst


# missing and garbled input
@pytest.mark.parametrize("corner, name, what", [
    ("no_log", "gain_step", "no value"),
    ("no_log", "bandwidth", "no value"),
    ("word", "bandwidth", "worst unreadable"),
    ("gmin", "supply_current", "Note: Starting dynamic gmin stepping"),
    ("gmin", "wake", "no value"),
    ("unsettled", "wake", "worst unreadable"),
    ("no_command_log", "phase_margin", "no value"),
    ("gmin", "phase_margin", GMIN),
    ("gmin", "gain_step", GMIN),
    ("gmin", "bandwidth", GMIN),
    ("gmin", "thd", GMIN),
    ("gmin", "noise", GMIN),
])
def test_missing_or_garbled_input_misses(monkeypatch, capsys, corner, name, what):
    _, misses = run(CASES / "study_garbled", monkeypatch, capsys)
    assert misses[corner, name][0] == what


# the thd case holds the figures that its post printed before it checked the log, so the study must refuse them itself
def test_fallback_prints_no_figure(monkeypatch, capsys):
    text, misses = run(CASES / "study_garbled", monkeypatch, capsys)
    line = next(line for line in text.splitlines() if line.startswith("| gmin |"))
    assert {cell.strip() for cell in line.strip("|").split("|")[1:]} == {"fallback", "no value"}
    assert all(span is None for (corner, _), (_, span) in misses.items() if corner == "gmin")


def test_nan_value_misses(monkeypatch, capsys):
    _, misses = run(CASES / "study_garbled", monkeypatch, capsys)
    assert ("nan", "bandwidth") in misses


def test_empty_folder_is_not_a_pass(tmp_path, monkeypatch, capsys):
    (tmp_path / "spec").mkdir()
    text, misses = run(tmp_path, monkeypatch, capsys)
    assert misses and "no miss" not in text


# wake figures come only from the post script, which checks the start and the record count
def test_wake_without_post_figures_misses(monkeypatch, capsys):
    text, misses = run(CASES / "study_wake", monkeypatch, capsys)
    assert misses["settled", "wake"][0] == "no value"
    assert misses["no_data", "wake"][0] == "no value"


def test_wake_with_one_record_of_four_misses(monkeypatch, capsys):
    _, misses = run(CASES / "study_wake", monkeypatch, capsys)
    assert ("one_record", "wake") in misses


def test_wake_without_wake_up_misses(monkeypatch, capsys):
    _, misses = run(CASES / "study_wake", monkeypatch, capsys)
    assert ("no_wake_up", "wake") in misses


# stability figures come from the command's output, never from its ngspice log
def test_margin_just_past_60_degrees_misses_and_just_inside_passes(monkeypatch, capsys):
    text, misses = run(CASES / "study_edges", monkeypatch, capsys)
    assert misses["past_low", "phase_margin"] == ("worst 59.99", pytest.approx(-0.01, abs=1e-6))
    assert ("inside", "phase_margin") not in misses
    assert "| 60.01 / 75 / 70 / 65 |" in text


def test_missing_command_log_is_no_value_and_not_skipped(monkeypatch, capsys):
    text, misses = run(CASES / "study_garbled", monkeypatch, capsys)
    assert misses["no_command_log", "phase_margin"] == ("no value", None)
    line = next(line for line in text.splitlines() if line.startswith("| no_command_log |"))
    assert line.endswith("| no value |")


# one row of every code at each corner
def test_codes_row_holds_every_figure(monkeypatch, capsys):
    cells, _, gaps = codes(CASES / "study_codes", monkeypatch, capsys)
    assert cells["full"] == {
        "steps": "6.010 / 5.990 / 6.020",
        "bandwidth": "190.0 / 150.0 / 140.0 / 120.0",
        "thd_centred": "-70.00 / -71.00 / -72.00 / -73.00",
        "thd_offset": "-69.00 / -68.00 / -67.00 / -61.00",
        "noise": "45.50",
        "supply": "356.2",
        "wake": "187.1",
        "phase_margin": "70.50 / 75.25 / 76.00 / 61.50",
    }
    assert not [key for key in gaps if key[0] == "full"]


@pytest.mark.parametrize("corner", ["largest_first", "largest_last"])
def test_codes_picks_the_largest_supply_and_wake_in_either_order(monkeypatch, capsys, corner):
    cells, _, _ = codes(CASES / "study_codes", monkeypatch, capsys)
    assert cells[corner]["supply"] == "401.0"
    assert cells[corner]["wake"] == "990.0"


@pytest.mark.parametrize("corner, name, cell, gap", [
    ("no_command_log", "phase_margin", "no value", "no value"),
    ("short_thd", "thd_centred", "no value", "7 values of thd_db, not 8"),
    ("short_thd", "thd_offset", "no value", "7 values of thd_db, not 8"),
    ("unsettled", "wake", "unreadable", "unreadable"),
])
def test_codes_missing_or_garbled_input_is_a_gap(monkeypatch, capsys, corner, name, cell, gap):
    cells, status, gaps = codes(CASES / "study_codes", monkeypatch, capsys)
    assert cells[corner][name] == cell
    assert gaps[corner, name] == gap
    assert status == 1


def test_codes_refuse_a_fallback_in_every_group(monkeypatch, capsys):
    cells, status, gaps = codes(CASES / "study_codes", monkeypatch, capsys)
    assert cells["gmin"] == {group.name: "fallback" for group in study.GROUPS}
    assert {name: what for (corner, name), what in gaps.items() if corner == "gmin"} == {group.name: GMIN for group in study.GROUPS}
    assert status == 1


def test_codes_of_an_empty_folder_is_not_a_pass(tmp_path, monkeypatch, capsys):
    (tmp_path / "spec").mkdir()
    _, status, _ = codes(tmp_path, monkeypatch, capsys)
    assert status == 1


# sample folders beside the corners
def samples_beside(case, corner, out, failing=None):
    """the corner's runs of a case, with two sample folders of the ac bench as signoff writes them"""
    for folder in (CASES / case / "spec").glob(f"*/{corner}"):
        shutil.copytree(folder, out / "spec" / folder.parent.name / corner)
    shutil.copytree(CASES / case / "spec" / "ac" / corner, out / "spec" / "ac" / f"{corner}_sample_1")
    shutil.copytree(CASES / case / "spec" / "ac" / (failing or corner), out / "spec" / "ac" / f"{corner}_sample_12")


def test_corners_leave_out_only_numbered_sample_folders(tmp_path):
    for name in ("tt", "tt_sample_1", "tt_sample_30", "tt_sample", "sample_2_tt", "fast_hot_high_sample_7"):
        (tmp_path / name).mkdir()
    (tmp_path / "loose_sample_3").write_text("")
    assert study.corners(tmp_path.glob("*")) == (["sample_2_tt", "tt", "tt_sample"], 3)


def test_sample_folders_are_not_rows_of_the_corner_table(tmp_path, monkeypatch, capsys):
    samples_beside("study_edges", "inside", tmp_path, failing="past_low")
    text, misses = run(tmp_path, monkeypatch, capsys)
    assert [line.split("|")[1].strip() for line in text.splitlines()[2:] if line.startswith("| ")] == ["inside"]
    assert misses == {} and "no miss" in text
    assert "note: 2 Monte Carlo samples left out" in text


def test_sample_folders_are_not_rows_of_the_codes_table(tmp_path, monkeypatch, capsys):
    samples_beside("study_codes", "full", tmp_path)
    monkeypatch.setattr(sys, "argv", ["pga_study.py", str(tmp_path), "--codes", "--config", str(CONFIG)])
    assert study.main() == 0
    text = capsys.readouterr().out
    assert [line.split("|")[1].strip() for line in text.splitlines()[2:] if line.startswith("| ")] == ["full"]
    assert "note: 2 Monte Carlo samples left out" in text and "no gap" in text


def test_sample_folders_are_not_rows_of_the_drive_table(tmp_path, monkeypatch, capsys):
    samples_beside("study_drive", "clean", tmp_path)
    shutil.copytree(CASES / "study_drive" / "spec" / "ac_drive" / "gmin", tmp_path / "spec" / "ac_drive" / "clean_sample_3")
    status, text = drive(tmp_path, monkeypatch, capsys)
    assert status == 0 and "no miss" in text
    assert [line.split("|")[1].strip() for line in text.splitlines()[2:] if line.startswith("| ")] == ["clean"]
    assert "note: 1 Monte Carlo sample left out" in text


@pytest.mark.parametrize("mode", [[], ["--codes"], ["--drive"]])
def test_sample_folders_alone_are_not_a_pass(tmp_path, monkeypatch, capsys, mode):
    for bench in ("ac", "ac_drive"):
        shutil.copytree(CASES / "study_drive" / "spec" / bench / "clean", tmp_path / "spec" / bench / "tt_sample_1")
    monkeypatch.setattr(sys, "argv", ["pga_study.py", str(tmp_path), "--config", str(CONFIG), *mode])
    assert study.main() == 1
    assert "miss: every corner:" in capsys.readouterr().out


# the drive table beside the ac bench
def drive(out, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["pga_study.py", str(out), "--drive"])
    status = study.main()
    return status, capsys.readouterr().out


def test_drive_table_refuses_a_fallback(monkeypatch, capsys):
    status, text = drive(CASES / "study_drive", monkeypatch, capsys)
    assert status == 1
    assert "| gmin | fallback | fallback | fallback | fallback | fallback | fallback |" in text
    assert MISS.findall(text) == [("gmin", "drive", GMIN, "")]


def test_drive_table_of_clean_runs_passes(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASES / "study_drive", tmp_path / "out", ignore=shutil.ignore_patterns("gmin"))
    status, text = drive(tmp_path / "out", monkeypatch, capsys)
    assert status == 0 and "no miss" in text
    assert "| clean | 6.0100 / 5.9900 / 6.0200 | 6.0110 / 5.9900 / 6.0200 |" in text


def test_drive_table_without_a_log_fails(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASES / "study_drive", tmp_path / "out", ignore=shutil.ignore_patterns("gmin"))
    (tmp_path / "out" / "spec" / "ac" / "clean" / "run.log").unlink()
    with pytest.raises(study.measure.MeasureError, match="not found"):
        drive(tmp_path / "out", monkeypatch, capsys)


def test_drive_table_of_an_empty_folder_is_not_a_pass(tmp_path, monkeypatch, capsys):
    (tmp_path / "spec").mkdir()
    status, _ = drive(tmp_path, monkeypatch, capsys)
    assert status == 1
