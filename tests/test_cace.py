import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "pga"))

from ganlay import tech  # noqa: E402

import cace_benches  # noqa: E402
import cace_grid  # noqa: E402
import figures  # noqa: E402

TEMPLATES = ROOT / "blocks" / "pga" / "cace" / "templates"
DATASHEET = ROOT / "blocks" / "pga" / "cace" / "pga.yaml"
LIMITS = ROOT / "signoff" / "pga.limits.toml"
XSCHEMRC = tech.kit_root() / "libs.tech" / "xschem" / "xschemrc"
ELEMENT = re.compile(r"^[VIEGCX]\S*\s", re.I)


# testbench schematics
def test_committed_templates_are_the_generated_ones():
    written = cace_benches.written()
    assert sorted(written) == sorted(path.name for path in TEMPLATES.glob("*.sch"))
    for name, text in written.items():
        assert (TEMPLATES / name).read_text() == text, f"{name} is stale: run python3 scripts/cace_benches.py"


def netlisted(template, folder):
    """The template netlisted by xschem as cace does it: the block's symbol made a primitive beside it."""
    shutil.copyfile(template, folder / template.name)
    symbol = (ROOT / "blocks" / "pga" / "pga.sym").read_text().replace("type=subcircuit", "type=primitive")
    (folder / "pga.sym").write_text(symbol)
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set undo_type memory",
                             "-o", str(folder), "-N", "bench.spice", template.name],
                            cwd=folder, capture_output=True, text=True, timeout=60, env=os.environ | {"PDK": "ihp-sg13g2"})
    path = folder / "bench.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path.read_text()


def deck_elements(text):
    elements, _ = cace_benches.split_deck(text)
    return [" ".join(words) for words in elements]


@pytest.mark.parametrize("bench, name", [(bench, bench) for bench in cace_benches.BENCHES]
                         + [(bench, f"{bench}_mismatch") for bench in cace_benches.MISMATCH])
def test_testbench_netlists_to_the_elements_of_its_deck(bench, name, tmp_path):
    netlist = netlisted(TEMPLATES / f"{name}.sch", tmp_path)
    drawn = netlist.split("**** begin user architecture code")[0]
    lines = [re.sub(r" m=1$", "", line.strip()) for line in drawn.splitlines() if ELEMENT.match(line)]
    assert lines == deck_elements((ROOT / "benches" / "pga" / f"{bench}.sp").read_text())
    assert "CACE{DUT_path}" in netlist or (bench == "stability" and "CACE{broken_netlist}" in netlist)
    assert "Xdut vdd 0 inp inn outp outn g0 g1 g2 pd ibias pga" in lines


@pytest.mark.parametrize("bench", ["ac", "op"])
def test_mismatch_testbench_reads_the_mismatch_sections(bench, tmp_path):
    netlist = netlisted(TEMPLATES / f"{bench}_mismatch.sch", tmp_path)
    sections = re.findall(r"^\.lib \S+ (\S+)$", netlist, re.M)
    assert sections == ["mos_CACE{mos}_mismatch", "mos_CACE{mos}_mismatch", "res_CACE{res}_mismatch", "cap_CACE{res}_mismatch"]
    assert ".option seed=CACE{seed}" in netlist


def test_plain_testbench_reads_no_mismatch_section(tmp_path):
    netlist = netlisted(TEMPLATES / "op.sch", tmp_path)
    sections = re.findall(r"^\.lib \S+ (\S+)$", netlist, re.M)
    assert sections == ["mos_CACE{mos}", "mos_CACE{mos}", "res_CACE{res}", "cap_CACE{res}"]


def test_deck_without_title_or_with_a_stray_line_fails():
    with pytest.raises(cace_benches.BenchError, match="title"):
        cace_benches.split_deck(".param a = 1\nV1 a 0 1\n.end\n")
    with pytest.raises(cace_benches.BenchError, match="line 3"):
        cace_benches.split_deck("pga x: title\nV1 a 0 1\nQ1 c b e npn\n.end\n")
    with pytest.raises(cace_benches.BenchError, match="no .endc"):
        cace_benches.split_deck("pga x: title\nV1 a 0 1\n.control\nop\n.end\n")


def test_instance_of_another_cell_or_width_fails():
    pins = cace_benches.symbol_pins()
    with pytest.raises(cace_benches.BenchError, match="instance of pga"):
        cace_benches.components([["Xdut", "vdd", "0", "pga"]], pins)
    with pytest.raises(cace_benches.BenchError, match="instance of pga"):
        cace_benches.components([["Xdut"] + ["n"] * 11 + ["other"]], pins)
    with pytest.raises(cace_benches.BenchError, match="backslash"):
        cace_benches.escaped("echo a\\b")


def test_quotes_and_braces_survive_netlisting(tmp_path):
    text = 'pga q: quotes\nVdd vdd 0 {vdd}\n.control\necho "x = {$y}"\n.endc\n.end\n'
    (tmp_path / "decks").mkdir()
    template = cace_benches.template("q", text, cace_benches.symbol_pins())
    (tmp_path / "q.sch").write_text(template)
    netlist = netlisted(tmp_path / "q.sch", tmp_path / "decks")
    assert 'echo "x = {$y}"' in netlist and "Vdd vdd 0 {vdd}" in netlist


# the datasheet against the specification
def test_datasheet_limits_are_the_specification():
    sheet = yaml.safe_load(DATASHEET.read_text())
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    checked = 0
    for row in rows:
        bench, figure = row["figure"].split(".")
        bench += "_mismatch" if row.get("samples") else ""
        if bench not in sheet["parameters"]:
            continue
        spec = sheet["parameters"][bench]["spec"][figure]
        for key, name in (("min", "minimum"), ("max", "maximum")):
            if key in row and not row.get("stretch"):
                assert spec[name]["value"] == row[key], row["name"]
                assert spec[name].get("fail", True), row["name"]
                checked += 1
    assert checked == 9


def test_grid_conditions_are_the_specification_grid():
    sheet = yaml.safe_load(DATASHEET.read_text())
    for name in cace_grid.GRID:
        conditions = sheet["parameters"][name]["conditions"]
        assert conditions["mos"]["enumerate"] == ["tt", "ss", "ff", "sf", "fs"]
        assert conditions["res"]["enumerate"] == ["typ", "bcs", "wcs"]
        assert conditions["vdd"]["enumerate"] == [3.0, 3.3, 3.6]
        assert conditions["temperature"]["enumerate"] == [-40, 27, 125]


# chunks
@pytest.fixture
def sheet():
    return yaml.safe_load(DATASHEET.read_text())


def test_chunk_of_one_mos_corner(sheet, tmp_path):
    chunk = cace_grid.chunk_datasheet(sheet, "sf", tmp_path, tmp_path / "broken.spice")
    assert list(chunk["parameters"]) == list(cace_grid.GRID)
    assert cace_grid.expected_runs(chunk) == {name: 27 for name in cace_grid.GRID}
    assert all(parameter["conditions"]["mos"] == {"enumerate": ["sf"]} for parameter in chunk["parameters"].values())
    assert Path(chunk["paths"]["templates"]).is_absolute() and chunk["paths"]["runs"] == str(tmp_path / "runs")
    assert sheet["parameters"]["ac"]["conditions"]["mos"]["enumerate"] == ["tt", "ss", "ff", "sf", "fs"]


def test_mismatch_and_point_chunks(sheet, tmp_path):
    mismatch = cace_grid.chunk_datasheet(sheet, "mismatch", tmp_path, tmp_path / "broken.spice")
    assert cace_grid.expected_runs(mismatch) == {"ac_mismatch": 30, "op_mismatch": 30}
    seeds = [mismatch["parameters"][name]["conditions"]["seed"]["enumerate"] for name in ("ac_mismatch", "op_mismatch")]
    assert seeds[0] == seeds[1] == list(range(1, 31))
    point = cace_grid.chunk_datasheet(sheet, "point", tmp_path, tmp_path / "broken.spice")
    assert cace_grid.expected_runs(point) == {name: 1 for name in cace_grid.GRID}
    with pytest.raises(cace_grid.GridError, match="nokit"):
        cace_grid.chunk_datasheet(sheet, "nokit", tmp_path, tmp_path / "broken.spice")


def fake_run(folder, bench, conditions, rows=None):
    folder.mkdir(parents=True)
    (folder / "conditions.yaml").write_text(yaml.safe_dump(conditions))
    if rows is not None:
        (folder / "figures.json").write_text(json.dumps({"bench": bench, "rows": rows}))


def test_collect_marks_a_run_that_left_no_figures(sheet, tmp_path):
    chunk = cace_grid.chunk_datasheet(sheet, "point", tmp_path, tmp_path / "broken.spice")
    chunk["parameters"] = {"noise": chunk["parameters"]["noise"], "op": chunk["parameters"]["op"]}
    parameters = tmp_path / "runs" / "RUN_1" / "parameters"
    conditions = {"mos": "tt", "res": "typ", "vdd": 3.3, "temperature": 27, "seed": 1}
    fake_run(parameters / "noise" / "run_0", "noise", conditions, [["vn_nv", "000", 42.5, "ok", ""]])
    fake_run(parameters / "op" / "run_0", "op", conditions)
    rows = cace_grid.collect(tmp_path, chunk, seeded=False)
    assert rows[0] == ["noise", "vn_nv", "000", "tt", "typ", "3.3", "27", 0, "42.5", "ok", ""]
    missing = [row for row in rows if row[0] == "op"]
    assert len(missing) == 20 and all(row[8] == "" and "no figures" in row[9] for row in missing)


def test_collect_refuses_a_missing_run_folder(sheet, tmp_path):
    chunk = cace_grid.chunk_datasheet(sheet, "sf", tmp_path, tmp_path / "broken.spice")
    chunk["parameters"] = {"noise": chunk["parameters"]["noise"]}
    fake_run(tmp_path / "runs" / "RUN_1" / "parameters" / "noise" / "run_00", "noise",
             {"mos": "sf", "res": "typ", "vdd": 3.3, "temperature": 27, "seed": 1}, [["vn_nv", "000", 42.5, "ok", ""]])
    with pytest.raises(cace_grid.GridError, match="1 run folders, not 27"):
        cace_grid.collect(tmp_path, chunk, seeded=False)


# figures of one run
def run_folder(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    return tmp_path


AC_LOG = "".join(f"gain_db = {gain}\n" + f"gain_re = {real}\n" + f"bw_mhz = {bw}\n" + (f"step_db = {step}\n" if step else "")
                 + f"rout_kohm = {rout}\n"
                 for gain, real, bw, step, rout in ((0.234, -1.027, 160.5, None, 5.533), (6.236, -2.049, 139.9, 6.002, 5.532),
                                                    (12.24, -4.093, 135.5, 6.004, 5.534), (18.24, -8.150, 128.3, 5.999, 5.531)))


def test_ac_figures_by_code(tmp_path):
    rows = figures.rows("ac", run_folder(tmp_path, AC_LOG))
    assert [(row.figure, row.item, row.value) for row in rows] == [
        ("gain_db", "000", 0.234), ("gain_db", "001", 6.236), ("gain_db", "011", 12.24), ("gain_db", "111", 18.24),
        ("bw_mhz", "000", 160.5), ("bw_mhz", "001", 139.9), ("bw_mhz", "011", 135.5), ("bw_mhz", "111", 128.3),
        ("step_db", "000-001", 6.002), ("step_db", "001-011", 6.004), ("step_db", "011-111", 5.999),
        ("rout_kohm", "000", 5.533), ("rout_kohm", "001", 5.532), ("rout_kohm", "011", 5.534), ("rout_kohm", "111", 5.531),
        ("gain_re", "000", -1.027), ("gain_re", "001", -2.049), ("gain_re", "011", -4.093), ("gain_re", "111", -8.150)]
    assert all(row.status == "ok" for row in rows)


@pytest.mark.parametrize("log, reason", [
    (AC_LOG.replace("bw_mhz = 128.3\n", ""), "3 values of bw_mhz"),
    (AC_LOG.replace("160.5", "nan"), "printed as"),
    (AC_LOG + "Warning: Dynamic gmin stepping completed\n", "fallback"),
    (AC_LOG + "Error: no such vector bw\n", "ngspice"),
    (AC_LOG.replace("gain_re = -8.15\n", ""), "3 values of gain_re"),
    (AC_LOG.replace("gain_re = -1.027", "gain_re = -1.027,"), "printed as"),
])
def test_ac_run_that_cannot_give_figures_gives_none(tmp_path, log, reason):
    rows = figures.rows("ac", run_folder(tmp_path, log))
    assert len(rows) == 19 and all(row.value is None and reason in row.status for row in rows)


def test_missing_log_and_unknown_bench(tmp_path):
    rows = figures.rows("noise", tmp_path)
    assert len(rows) == 1 and rows[0].value is None and "not found" in rows[0].status
    with pytest.raises(figures.measure.MeasureError, match="nokit"):
        figures.rows("nokit", tmp_path)


# one condition through cace against signoff
def signoff_values(folder):
    """Values of each specification row at tt, in the order signoff printed them."""
    found = {}
    with open(folder / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["where"] == "tt":
                found.setdefault(row["row"], []).append(float(row["value"]))
    return found


# row of signoff, bench and figure, and the tolerance of each value
MATCHED = [
    ("gain_step", "ac", "step_db", 0.005),
    ("bandwidth", "ac", "bw_mhz", 0.5),
    ("thd", "thd", "thd_db", 0.05),
    ("supply_current", "op", "idd_ua", 0.5),
    ("powerdown_current", "op", "ipd_na", 0.001),
    ("noise", "noise", "vn_nv", 0.05),
    ("wake", "wake", "settle_ns", 2.0),
    ("phase_margin", "stability", "pm_deg", 0.1),
]


def test_one_cace_condition_matches_signoff_at_tt(signoff_tt, tmp_path):
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    grid = subprocess.run([sys.executable, "scripts/cace_grid.py", "--netlist", "extracted", "--chunk", "point", "--jobs", "2",
                           "--work", str(tmp_path / "cace"),
                           "--results", str(tmp_path / "results")], cwd=ROOT, capture_output=True, text=True, timeout=900, env=environment)
    assert grid.returncode == 0, grid.stdout + grid.stderr + (tmp_path / "cace" / "cace.log").read_text()[-3000:]

    reference = signoff_values(signoff_tt)
    table = [line for line in (tmp_path / "cace" / "results.csv").read_text().splitlines() if not line.startswith("#")]
    measured = {}
    for row in csv.DictReader(table):
        assert row["status"] == "ok", row
        measured.setdefault((row["bench"], row["figure"]), []).append(float(row["value"]))
    for name, bench, figure, tolerance in MATCHED:
        # signoff lists a row's equal values once, so each side must find every value of the other
        expected, found = reference[name], measured[(bench, figure)]
        assert len(found) == len(figures.ITEMS[bench][figure]), (name, found)
        if len(found) == len(expected):
            assert all(math.isclose(value, wanted, abs_tol=tolerance) for value, wanted in zip(found, expected)), (name, found, expected)
        for first, second in ((found, expected), (expected, found)):
            assert all(any(math.isclose(value, other, abs_tol=tolerance) for other in second) for value in first), (name, found, expected)


def test_extracted_netlist_missing_or_older_than_the_layout_fails(tmp_path, monkeypatch):
    layout, netlist = tmp_path / "pga.gds", tmp_path / "pga.spice"
    layout.write_text("gds")
    monkeypatch.setattr(cace_grid, "LAYOUT", layout)
    monkeypatch.setattr(cace_grid, "EXTRACTED", netlist)
    with pytest.raises(cace_grid.GridError, match="missing"):
        cace_grid.place_netlists("extracted", tmp_path / "work")
    netlist.write_text("* pga\n")
    os.utime(netlist, (1, 1))
    with pytest.raises(cace_grid.GridError, match="older"):
        cace_grid.place_netlists("extracted", tmp_path / "work")



def test_netlist_with_one_device_changed_differs(tmp_path):
    first = ROOT / "tests" / "cases" / "stability_extracted.spice"
    copy = tmp_path / "copy.spice"
    copy.write_text("* another comment\n" + first.read_text() + "\n")
    assert cace_grid.same_devices(first, copy)
    changed = tmp_path / "changed.spice"
    changed.write_text(re.sub(r"w=(\S+)", r"w=9\1", first.read_text(), count=1))
    assert not cace_grid.same_devices(first, changed)
