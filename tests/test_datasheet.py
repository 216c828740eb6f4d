import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "grid"
LIMITS = ROOT / "signoff" / "pga.limits.toml"
CONFIG = ROOT / "signoff" / "pga.toml"

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
sheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(sheet)

HEADER = ",".join(sheet.HEADER)
TYPICAL = ("tt", "typ", 3.3, 27)
HOT = ("tt", "wcs", 3.0, 125)
THD_ITEMS = sheet.FIGURES[("thd", "thd_db")]
NOMINAL = {("ac", "step_db"): 6.0, ("ac", "bw_mhz"): 120.0, ("thd", "thd_db"): -70.0, ("op", "idd_ua"): 350.0,
           ("op", "ipd_na"): 20.0, ("noise", "vn_nv"): 50.0, ("wake", "settle_ns"): 500.0,
           ("stability", "pm_deg"): 65.0, ("stability", "fc_mhz"): 30.0}
SPECTRUM = "0.1 2e-5 3e-5 1e-6 1e-6 1e-7 1e-7 1e-8 1e-8"


def line(bench, figure, item, condition, value, status="ok", seed=0):
    mos, res, vdd, temp = condition
    detail = SPECTRUM if figure == "thd_db" and status == "ok" else ""
    return f"{bench},{figure},{item},{mos},{res},{vdd},{temp},{seed},{'' if value is None else value},{status},{detail}"


def write(folder, name, lines, commit="0123abc"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("\n".join([f"# commit {commit}", HEADER] + lines) + "\n")
    return path


def full_grid(folder, netlist="schematic", changes=None, leave_out=()):
    """every condition and sample at its nominal value; changes maps (figure, condition, item) to (value, status)"""
    changes = changes or {}
    for chunk in sheet.MOS:
        if chunk in leave_out:
            continue
        lines = []
        for condition in (condition for condition in sheet.CONDITIONS if condition[0] == chunk):
            for (bench, figure), items in sheet.FIGURES.items():
                for item in items:
                    value, status = changes.get((figure, condition, item), (NOMINAL[(bench, figure)], "ok"))
                    lines.append(line(bench, figure, item, condition, value, status))
        write(folder, f"{netlist}-{chunk}.csv", lines)
    if sheet.MISMATCH not in leave_out:
        lines = [line("ac", "step_db", item, TYPICAL, 6.0, seed=seed)
                 for seed in range(1, 31) for item in sheet.STEPS]
        write(folder, f"{netlist}-mismatch.csv", lines)
    return folder


def summaries(folder, netlist="schematic"):
    chunks = sheet.read_netlist(folder, netlist)
    return {limit.name: sheet.summarize(limit, chunks)
            for limit in sheet.limits(LIMITS, CONFIG) if sheet.judged(limit)}


def missed(summary):
    return {(row.condition, row.seed, row.item) for row in summary.misses}


# limits, just inside and just past
def test_values_just_past_every_binding_limit_miss_and_just_inside_do_not():
    found = summaries(CASES / "edges")
    codes = sheet.CODES
    expected = {
        "gain_step": {(HOT, 0, "000-001"), (HOT, 0, "011-111")},
        "gain_step_mismatch": {(TYPICAL, 2, "000-001"), (TYPICAL, 3, "011-111")},
        "bandwidth": {(HOT, 0, code) for code in codes},
        "thd": {(HOT, 0, item) for item in THD_ITEMS},
        "supply_current": {(HOT, 0, code) for code in codes},
        "noise": {(HOT, 0, "000")},
        "wake": {(HOT, 0, code) for code in codes},
        "phase_margin": {(HOT, 0, code) for code in codes},
    }
    binding = {name for name, summary in found.items() if sheet.binding(summary.limit)}
    assert binding == set(expected)
    for name, keys in expected.items():
        assert missed(found[name]) == keys, name


def test_the_gain_step_is_judged_on_both_sides():
    found = summaries(CASES / "edges")["gain_step"]
    values = {row.item: row.value for row in found.misses}
    assert values == {"000-001": 5.499, "011-111": 6.501}
    assert found.typical == 5.501


# worst value and its condition
@pytest.mark.parametrize("name, figure, typical, hot, worst, value", [
    ("bandwidth", "bw_mhz", 90.0, 85.0, HOT, 85.0),
    ("bandwidth", "bw_mhz", 85.0, 90.0, TYPICAL, 85.0),
    ("supply_current", "idd_ua", 350.0, 380.0, HOT, 380.0),
    ("supply_current", "idd_ua", 380.0, 350.0, TYPICAL, 380.0),
    ("gain_step", "step_db", 5.9, 6.3, HOT, 6.3),
    ("gain_step", "step_db", 6.3, 5.9, TYPICAL, 6.3),
])
def test_worst_value_and_condition_in_either_order(tmp_path, name, figure, typical, hot, worst, value):
    bench = next(bench for bench, known in sheet.FIGURES if known == figure)
    item = sheet.FIGURES[(bench, figure)][0]
    write(tmp_path, "schematic-tt.csv", [line(bench, figure, item, TYPICAL, typical),
                                         line(bench, figure, item, HOT, hot)])
    found = summaries(tmp_path)[name]
    assert found.worst.condition == worst and found.worst.value == value
    assert sheet.where_text(found.worst) == f"{sheet.condition_text(worst)}, {item}"
    assert (found.low, found.high) == (min(typical, hot), max(typical, hot))


def test_worst_figures_and_margins_against_a_hand_calculation(tmp_path):
    changes = {
        ("bw_mhz", ("ss", "wcs", 3.0, 125), "111"): (81.2, "ok"),
        ("bw_mhz", ("ff", "bcs", 3.6, -40), "000"): (81.5, "ok"),
        ("step_db", ("sf", "typ", 3.6, 27), "011-111"): (6.41, "ok"),
        ("step_db", ("fs", "wcs", 3.0, -40), "000-001"): (5.62, "ok"),
    }
    found = summaries(full_grid(tmp_path, changes=changes))

    # bandwidth: 81.2 - 80 = 1.2 MHz
    assert found["bandwidth"].worst.value == 81.2
    assert found["bandwidth"].margin == pytest.approx(1.2)
    assert found["bandwidth"].worst.condition == ("ss", "wcs", 3.0, 125)

    # gain step: 6.5 - 6.41 = 0.09 dB above, 5.62 - 5.5 = 0.12 dB below, so the upper one is worst
    assert found["gain_step"].worst.value == 6.41
    assert found["gain_step"].margin == pytest.approx(0.09)
    assert sheet.where_text(found["gain_step"].worst) == "sf typ 3.6 V 27 C, 011-111"
    assert found["gain_step"].values == found["gain_step"].expected == 135 * 3


def test_the_monte_carlo_row_takes_the_mean_as_typical():
    found = summaries(CASES / "edges")["gain_step_mismatch"]

    # (5.501 + 6.0 + 6.499) + (5.499 + 6.0 + 6.0) + (6.0 + 6.0 + 6.501) = 54.0 over 9 steps
    assert found.typical == pytest.approx(6.0)
    assert (found.low, found.high) == (5.499, 6.501)
    assert found.expected == 90 and found.values == 9 and len(found.absent) == 81


# a complete grid, a failed run and a missing chunk
def test_a_complete_grid_inside_every_limit_leaves_no_row_open(tmp_path):
    full_grid(tmp_path)
    assert sheet.unmet("schematic", tmp_path, LIMITS, CONFIG) == []


def test_a_run_without_a_value_is_a_miss(tmp_path):
    failed = ("ss", "bcs", 3.0, -40)
    full_grid(tmp_path, changes={("bw_mhz", failed, "011"): (None, "unsettled")})
    open_rows = sheet.unmet("schematic", tmp_path, LIMITS, CONFIG)
    assert [summary.limit.name for summary in open_rows] == ["bandwidth"]
    assert [(row.condition, row.item, row.status) for row in open_rows[0].failed] == [(failed, "011", "unsettled")]
    assert open_rows[0].margin > 0 and not open_rows[0].misses

    chunks = sheet.read_netlist(tmp_path, "schematic")
    lines = sheet.miss_lines(chunks, open_rows)
    assert lines == ["- bandwidth (ac.bw_mhz, >= 80 MHz): ss bcs 3.0 V -40 C, 011: no value, unsettled"]


def test_a_missing_chunk_file_leaves_every_grid_row_open(tmp_path):
    full_grid(tmp_path, leave_out=("sf",))
    open_rows = {summary.limit.name: summary for summary in sheet.unmet("schematic", tmp_path, LIMITS, CONFIG)}
    assert set(open_rows) == {"gain_step", "bandwidth", "thd", "supply_current", "noise", "wake", "phase_margin"}
    assert len(open_rows["thd"].absent) == 27 * 8
    assert all(condition[0] == "sf" for condition, _, _ in open_rows["thd"].absent)


def test_the_document_names_its_source_a_missing_chunk_and_its_plots(tmp_path):
    full_grid(tmp_path / "results", leave_out=("sf",), changes={("pm_deg", HOT, "111"): (59.5, "ok")})
    out = tmp_path / "docs" / "pga-grid.md"
    open_rows = sheet.document(tmp_path / "results", LIMITS, CONFIG, out, tmp_path / "docs" / "grid")
    text = out.read_text()
    head = "\n".join(text.splitlines()[:12])

    assert "`scripts/datasheet.py`" in head and "`blocks/pga/cace/results/`" in head and "`make datasheet`" in head
    assert "Every chunk comes from commit `0123abc`." in head
    assert "These results files are missing: `schematic-sf.csv`." in text
    assert "- phase_margin (stability.pm_deg, >= 60 deg): tt wcs 3.0 V 125 C, 111: 59.5 deg" in text
    assert "The area row (pga.area_um2)" in text
    assert "| stability.fc_mhz | 000 | 30 | 30 | 30 | 108 of 135 |" in text
    assert "phase_margin" in [summary.limit.name for summary in open_rows["schematic"]]

    plots = sorted(path.name for path in (tmp_path / "docs" / "grid").iterdir())
    assert plots == ["schematic-bandwidth.png", "schematic-mismatch.png", "schematic-steps.png", "schematic-thd.png"]
    assert all(path.stat().st_size < 60_000 for path in (tmp_path / "docs" / "grid").iterdir())
    assert "![schematic, gain steps](grid/schematic-steps.png)" in text
    assert ("No plot of the gain steps, bandwidth, spectrum of the worst THD, Monte Carlo steps, "
            "because no value was read.") in text
    assert "no value from chunks tt, ss, ff, sf, fs, mismatch, because `extracted-tt.csv`" in text


def test_failed_runs_new_figures_and_commits_of_a_sample_grid():
    chunks = sheet.read_netlist(CASES / "sample", "schematic")
    table, gaps = sheet.coverage_lines(chunks)
    assert "| thd | thd_db | 4 of 135 | 8 | 1040 |" in table
    assert ("- ss wcs 3.0 V 125 C, thd.thd_db (000, 000 offset, 001, 001 offset, 011, 011 offset, 111, 111 offset): "
            "ngspice exited 1") in gaps
    assert "- ss typ 3.3 V 27 C, wake.settle_ns (000, 001, 011, 111): unsettled" in gaps
    assert [line.split(" |")[0] for line in sheet.free_table(chunks, set(sheet.FIGURES) - {("stability", "fc_mhz")})
            if line.startswith("| ac.gain_db")] == ["| ac.gain_db"] * 4

    every = {netlist: sheet.read_netlist(CASES / "sample", netlist) for netlist in sheet.NETLISTS}
    text = "\n".join(sheet.provenance(every))
    assert "The chunks come from different commits:" in text
    assert "- `0f0e0d0c0b0a09080706050403020100f0e0d0c0`: `schematic-ss.csv`" in text.splitlines()


# garbled input
@pytest.mark.parametrize("text, reason", [
    ("ac,step_db,011-111,tt,typ,3.3,27,0,6.499,ok", "10 columns, not 11"),
    ("ac,step_db,011-111,tt,typ,3.3,27,0,6.499,ok,,", "12 columns, not 11"),
    ("ac,step_db,011-111,tt,typ,3.3,27,0,6.4g9,ok,", "value '6.4g9' is not a number"),
    ("ac,step_db,011-111,tt,typ,3.3,27,0,nan,ok,", "value 'nan' is not a finite number"),
    ("ac,stpe db,011-111,tt,typ,3.3,27,0,6.499,ok,", "unknown figure 'stpe db'"),
    ("ac,thd_db,000,tt,typ,3.3,27,0,5.501,ok,", "unknown figure 'thd_db' of bench ac"),
    ("ac,step_db,011-111,tt,typ,3.3,27,0,,ok,", "status ok without a value"),
    ("ac,step_db,011-111,tt,typ,3.3,27,0,6.499,unsettled,", "a value with status 'unsettled'"),
    ("ac,step_db,011-111,ss,typ,3.3,27,0,6.499,ok,", "a row of chunk tt must be at mos tt with seed 0"),
    ("ac,step_db,011-111,tt,typ,3.45,27,0,6.499,ok,", "vdd 3.45 is not one of"),
    ("ac,step_db,001-011,tt,typ,3.3,27,0,6.0,ok,", "the same figure, item, condition and seed as line 7"),
])
def test_a_garbled_line_stops_with_its_file_and_line(tmp_path, text, reason):
    lines = (CASES / "edges" / "schematic-tt.csv").read_text().splitlines()
    assert lines[7].startswith("ac,step_db,011-111,tt,typ,3.3,27,0,")
    lines[7] = text
    path = tmp_path / "schematic-tt.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sheet.GridError, match=re.escape(f"{path}:8: {reason}")):
        sheet.read_netlist(tmp_path, "schematic")


def test_a_garbled_line_stops_the_command_with_status_2(tmp_path, monkeypatch, capsys):
    write(tmp_path, "schematic-tt.csv", ["ac,bw_mhz,000,tt,typ,3.3,27,0,twelve,ok,"])
    monkeypatch.setattr(sys, "argv", ["datasheet.py", "--results", str(tmp_path), "--out", str(tmp_path / "grid.md"),
                                      "--plots", str(tmp_path / "grid")])
    assert sheet.main() == 2
    assert f"{tmp_path / 'schematic-tt.csv'}:3: value 'twelve' is not a number" in capsys.readouterr().err
    assert not (tmp_path / "grid.md").exists()


def test_thd_rows_need_nine_harmonics(tmp_path):
    write(tmp_path, "schematic-tt.csv", ["thd,thd_db,000,tt,typ,3.3,27,0,-70,ok,0.1 1e-5"])
    with pytest.raises(sheet.GridError, match=":3: 2 harmonics in the detail, not 9"):
        sheet.read_netlist(tmp_path, "schematic")


def test_a_point_run_beside_the_grid_is_no_chunk_of_it(tmp_path):
    full_grid(tmp_path)
    write(tmp_path, "schematic-point.csv", [line("ac", "gain_db", "000", TYPICAL, 0.2)])
    assert set(sheet.read_netlist(tmp_path, "schematic")) == set(sheet.CHUNKS)
    assert sheet.unmet("schematic", tmp_path, LIMITS, CONFIG) == []


def test_a_file_of_no_known_chunk_stops(tmp_path):
    write(tmp_path, "schematic-xx.csv", [])
    with pytest.raises(sheet.GridError, match="schematic-xx.csv: not a results file"):
        sheet.read_netlist(tmp_path, "schematic")


# limits
def test_a_missing_limits_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(sheet.GridError, match="limits file not found"):
        sheet.limits(tmp_path / "pga.limits.toml", CONFIG)
    full_grid(tmp_path / "results")
    monkeypatch.setattr(sys, "argv", ["datasheet.py", "--results", str(tmp_path / "results"),
                                      "--limits", str(tmp_path / "pga.limits.toml"),
                                      "--out", str(tmp_path / "grid.md"), "--plots", str(tmp_path / "grid")])
    assert sheet.main() == 2
    assert "limits file not found" in capsys.readouterr().err


def test_rows_come_from_the_specification_and_the_configuration():
    rows = {limit.name: limit for limit in sheet.limits(LIMITS, CONFIG)}
    assert rows["phase_margin"].own and not rows["gain_step"].own
    assert rows["gain_step_mismatch"].samples == 30
    assert not sheet.simulated(rows["area"])
    assert [name for name, limit in rows.items() if sheet.binding(limit)] == [
        "gain_step", "gain_step_mismatch", "bandwidth", "thd", "thd_mismatch", "supply_current", "noise", "wake",
        "phase_margin"]


# sampled rows and their corners
CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "fast_hot_high"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"

[[corner]]
name = "tt_high"
process = "tt"
vdd = 3.6
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "tt_cap_bcs"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "bcs"
"""


def limits_file(folder, row, corners=CORNERS):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pga.limits.toml"
    path.write_text(corners + "\n[[spec]]\nname = \"sampled\"\nunit = \"dB\"\nsamples = 30\n" + row + "\n")
    return path


@pytest.mark.parametrize("row, judged", [
    ('figure = "ac.step_db"\nmin = 5.5\nmax = 6.5', True),
    ('figure = "ac.step_db"\nmin = 5.5\nmax = 6.5\ncorners = ["tt"]', True),
    ('figure = "ac.step_db"\nmin = 5.5\nmax = 6.5\ncorners = ["fast_hot_high"]', False),
    ('figure = "ac.step_db"\nmin = 5.5\nmax = 6.5\ncorners = ["tt", "fast_hot_high"]', False),
    ('figure = "ac.step_db"\nmin = 5.5\nmax = 6.5\ncorners = ["fast_hot_high", "tt"]', False),
    ('figure = "ac.step_db"\nmin = 5.5\nmax = 6.5\ncorners = ["tt_high"]', False),
    ('figure = "ac.step_db"\nmin = 5.5\nmax = 6.5\ncorners = ["tt_cap_bcs"]', False),
    ('figure = "thd.thd_db"\nmax = -60\ncorners = ["tt"]', False),
    ('figure = "thd.thd_db"\nmax = -60', False),
])
def test_a_sampled_row_is_judged_only_where_the_monte_carlo_chunk_runs(tmp_path, row, judged):
    limit = next(limit for limit in sheet.limits(limits_file(tmp_path, row), CONFIG) if limit.name == "sampled")
    assert sheet.judged(limit) == judged
    chunks = sheet.read_netlist(full_grid(tmp_path / "results"), "schematic")
    if judged:
        found = sheet.summarize(limit, chunks)
        assert sheet.met(found) and found.values == found.expected == 90
    else:
        with pytest.raises(sheet.GridError, match="the grid does not run row sampled"):
            sheet.summarize(limit, chunks)


def test_a_sampled_row_at_tt_on_the_ac_bench_is_judged_as_before(tmp_path):
    row = 'figure = "ac.step_db"\nmin = 5.5\nmax = 6.5\ncorners = ["tt"]'
    limits_path = limits_file(tmp_path, row)
    found = {summary.limit.name: summary for summary in sheet.unmet("schematic", CASES / "edges", limits_path, CONFIG)}
    assert missed(found["sampled"]) == {(TYPICAL, 2, "000-001"), (TYPICAL, 3, "011-111")}
    assert found["sampled"][1:] == summaries(CASES / "edges")["gain_step_mismatch"][1:]


@pytest.mark.parametrize("corners, judged", [("", True), ('\ncorners = ["tt"]', True), ('\ncorners = ["fast_hot_high"]', False)])
def test_a_sampled_row_of_the_op_bench_is_judged_at_the_typical_corner_alone(tmp_path, corners, judged):
    limits_path = limits_file(tmp_path, 'figure = "op.idd_ua"\nmax = 400' + corners)
    limit = next(limit for limit in sheet.limits(limits_path, CONFIG) if limit.name == "sampled")
    assert sheet.judged(limit) == judged


def test_the_row_at_fast_hot_high_is_listed_as_not_run_by_the_grid(tmp_path):
    thd_mismatch = next(limit for limit in sheet.limits(LIMITS, CONFIG) if limit.name == "thd_mismatch")
    assert [corner.name for corner in thd_mismatch.corners] == ["fast_hot_high"]
    assert not sheet.judged(thd_mismatch)

    full_grid(tmp_path / "results")
    full_grid(tmp_path / "results", netlist="extracted")
    assert sheet.unmet("schematic", tmp_path / "results", LIMITS, CONFIG) == []
    out = tmp_path / "docs" / "pga-grid.md"
    open_rows = sheet.document(tmp_path / "results", LIMITS, CONFIG, out, tmp_path / "docs" / "grid")
    assert open_rows == {"schematic": [], "extracted": []}
    lines = out.read_text().splitlines()
    assert lines.count("The thd_mismatch row is judged by `signoff run signoff/pga.toml` over 30 samples at "
                       "fast_hot_high, and the grid does not run it.") == 1
    assert lines.count("Every binding row of the specification except thd_mismatch, which the grid does not run, "
                       "is met over the grid.") == 2
    assert not [line for line in lines if line.startswith("| thd_mismatch |")]
    assert [line for line in lines if "The Monte Carlo samples run the ac and op benches at tt, typ, 3.3 V and 27 C" in line]


def test_a_sampled_row_away_from_the_grid_is_still_listed_when_other_rows_miss(tmp_path):
    full_grid(tmp_path / "results", changes={("bw_mhz", HOT, "000"): (79.0, "ok")})
    out = tmp_path / "pga-grid.md"
    sheet.document(tmp_path / "results", LIMITS, CONFIG, out, tmp_path / "grid")
    text = out.read_text()
    assert "Binding rows not met over the grid: bandwidth." in text
    assert "The thd_mismatch row is judged by `signoff run signoff/pga.toml`" in text


@pytest.mark.parametrize("row, reason", [
    ('figure = "thd.thd_db"\nmax = -60\ncorners = ["fast_hot_hihg"]',
     "corner fast_hot_hihg is not a corner of the limits file"),
    ('figure = "thd.thd_db"\nmax = -60\ncorners = "fast_hot_high"', "corners is not a list of corner names"),
    ('figure = "thd.thd_db"\nmax = -60\ncorners = []', "corners is not a list of corner names"),
    ('figure = "thd.thd_db"\nmax = -60\ncorners = [3]', "corners is not a list of corner names"),
])
def test_a_row_naming_no_corner_of_the_limits_file_stops(tmp_path, row, reason):
    with pytest.raises(sheet.GridError, match=re.escape(f"spec sampled: {reason}")):
        sheet.limits(limits_file(tmp_path, row), CONFIG)


def test_a_corner_of_the_configuration_alone_does_not_serve_the_limits_file(tmp_path):
    row = 'figure = "ac.step_db"\nmin = 5.5\nmax = 6.5\ncorners = ["typical_low_cold"]'
    with pytest.raises(sheet.GridError, match="corner typical_low_cold is not a corner of the limits file"):
        sheet.limits(limits_file(tmp_path, row), CONFIG)


@pytest.mark.parametrize("old, new, reason", [
    ('vdd = 3.6\ntemp = 125', 'temp = 125', "corner fast_hot_high: vdd is missing or not a number"),
    ('vdd = 3.6\ntemp = 125', 'vdd = "3.6"\ntemp = 125', "corner fast_hot_high: vdd is missing or not a number"),
    ('process = "ff"', '', "corner fast_hot_high: process is missing or not a word"),
    ('name = "tt_high"', 'name = "tt"', "corner tt: a second corner of that name"),
])
def test_a_garbled_corner_stops(tmp_path, old, new, reason):
    assert old in CORNERS
    path = limits_file(tmp_path, 'figure = "ac.step_db"\nmin = 5.5', CORNERS.replace(old, new, 1))
    with pytest.raises(sheet.GridError, match=re.escape(reason)):
        sheet.limits(path, CONFIG)


def test_an_unknown_corner_stops_the_command_with_status_2(tmp_path, monkeypatch, capsys):
    limits_path = limits_file(tmp_path, 'figure = "thd.thd_db"\nmax = -60\ncorners = ["fast_hot_hihg"]')
    full_grid(tmp_path / "results")
    monkeypatch.setattr(sys, "argv", ["datasheet.py", "--results", str(tmp_path / "results"),
                                      "--limits", str(limits_path), "--out", str(tmp_path / "grid.md"),
                                      "--plots", str(tmp_path / "grid")])
    assert sheet.main() == 2
    assert "corner fast_hot_hihg is not a corner of the limits file" in capsys.readouterr().err
    assert not (tmp_path / "grid.md").exists()


def test_a_row_of_the_configuration_may_name_its_own_corner(tmp_path):
    config = tmp_path / "pga.toml"
    config.write_text(CONFIG.read_text() + '\n[[spec]]\nname = "cold_step"\nfigure = "ac.step_db"\nmin = 5.5\n'
                      'samples = 30\ncorners = ["typical_low_cold"]\n')
    rows = {limit.name: limit for limit in sheet.limits(LIMITS, config)}
    assert rows["cold_step"].own and not sheet.judged(rows["cold_step"])
    assert [corner.vdd for corner in rows["cold_step"].corners] == [3.0]

    config.write_text(config.read_text().replace('corners = ["typical_low_cold"]', 'corners = ["typical_low_hot"]'))
    with pytest.raises(sheet.GridError, match="spec cold_step: corner typical_low_hot is not a corner"):
        sheet.limits(LIMITS, config)
