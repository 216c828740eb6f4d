import csv
import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sheet"
RESULTS = ROOT / "blocks" / "pga" / "cace" / "results"
LIMITS = ROOT / "signoff" / "pga.limits.toml"
CONFIG = ROOT / "signoff" / "pga.toml"
SMALL_LEF = CASES / "lef" / "small.lef"

loader = importlib.util.spec_from_file_location("pga_datasheet", ROOT / "scripts" / "pga_datasheet.py")
sheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(sheet)
grid = sheet.grid

TYPICAL = ("tt", "typ", 3.3, 27)
HOT = ("tt", "wcs", 3.0, 125)


def extracted_results(folder):
    """a copy of the committed extracted results, which the cases edit"""
    folder.mkdir(parents=True, exist_ok=True)
    for path in RESULTS.glob("extracted-*.csv"):
        shutil.copyfile(path, folder / path.name)
    return folder


def rows_of(folder, lef=None):
    chunks = grid.read_netlist(folder, sheet.NETLIST)
    macro = sheet.read_lef(lef) if lef else None
    limits = grid.limits(LIMITS, CONFIG)
    rows = sheet.performance(chunks, limits, sheet.spec_rows(LIMITS, CONFIG), macro)
    return {row.limit.name: row for row in rows}


def run_main(monkeypatch, capsys, *arguments):
    monkeypatch.setattr(sys, "argv", ["pga_datasheet.py", *map(str, arguments)])
    code = sheet.main()
    return code, capsys.readouterr().err


# the committed document
def test_the_committed_document_is_the_generators_output():
    document = ROOT / "docs" / "pga-datasheet.md"
    assert document.is_file(), "docs/pga-datasheet.md is not committed"
    assert sheet.render() == document.read_text()


def test_the_document_names_its_generator_sources_and_run_near_its_top(tmp_path):
    text = sheet.render(extracted_results(tmp_path / "results"), lef=SMALL_LEF)
    head = "\n".join(text.splitlines()[:6])
    assert "`scripts/pga_datasheet.py` writes this datasheet from" in head and "never in this one" in head
    for source in ("`blocks/pga/cace/results/`", "`signoff/pga.limits.toml`", "`blocks/pga/sizing.json`",
                   "`blocks/pga/pga.sym`", "`views/pga.lef`"):
        assert source in head
    assert ("CACE ran the grid at commit `16b7b8f` (chunk tt), `4c73d8a` (chunk ss), `fd36db4` (chunk ff), `be62cec` (chunk sf), "
            "`cb218e7` (chunk fs) and `fcb94c3` (chunk mismatch).") in text


# missing and garbled sources
def test_a_missing_results_file_stops_without_a_document(tmp_path, monkeypatch, capsys):
    results = extracted_results(tmp_path / "results")
    (results / "extracted-sf.csv").unlink()
    out = tmp_path / "sheet.md"
    code, error = run_main(monkeypatch, capsys, "--results", results, "--lef", SMALL_LEF, "--out", out)
    assert code == 2
    assert "results files missing: extracted-sf.csv" in error
    assert not out.exists()


def test_a_missing_lef_stops_without_a_document(tmp_path, monkeypatch, capsys):
    out = tmp_path / "sheet.md"
    code, error = run_main(monkeypatch, capsys, "--lef", tmp_path / "pga.lef", "--out", out)
    assert code == 2
    assert f"LEF not found: {tmp_path / 'pga.lef'}" in error
    assert not out.exists()


def test_a_garbled_results_line_stops_with_its_file_and_line(tmp_path, monkeypatch, capsys):
    results = extracted_results(tmp_path / "results")
    path = results / "extracted-ff.csv"
    lines = path.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("ac,step_db,000-001,ff,"))
    words = lines[index].split(",")
    words[8] = "1O7.2"
    lines[index] = ",".join(words)
    path.write_text("\n".join(lines) + "\n")
    out = tmp_path / "sheet.md"
    code, error = run_main(monkeypatch, capsys, "--results", results, "--lef", SMALL_LEF, "--out", out)
    assert code == 2
    assert f"{path}:{index + 1}: value '1O7.2' is not a number" in error
    assert not out.exists()


def test_a_chunk_without_a_commit_line_cannot_name_its_run(tmp_path):
    results = extracted_results(tmp_path / "results")
    path = results / "extracted-ss.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("# commit")))
    with pytest.raises(sheet.SheetError, match="extracted-ss.csv: no '# commit' line"):
        sheet.render(results, lef=SMALL_LEF)


# gain code table
def test_the_code_table_takes_the_gain_of_each_code_from_a_point_run(tmp_path):
    results = extracted_results(tmp_path / "results")
    shutil.copyfile(CASES / "gains" / "extracted-point.csv", results / "extracted-point.csv")
    text = sheet.render(results, lef=SMALL_LEF)
    assert "| code g2 g1 g0 | segments on | units on | nominal gain (dB) | typical gain (dB) |" in text
    for line in ("| 000 | R0 | 1 | 0 | 0.19 |", "| 001 | R0, S1 | 2 | 6 | 6.19 |", "| 011 | R0, S1, S2 | 4 | 12 | 12.19 |",
                 "| 111 | R0, S1, S2, S3 | 8 | 18 | 18.19 |"):
        assert line in text
    assert "at commit `2222222` (`extracted-point.csv`)" in text
    assert "typical step" not in text


def test_the_code_table_gives_the_typical_step_without_gains():
    chunks = grid.read_netlist(CASES / "steps", sheet.NETLIST)
    kind, values, source = sheet.typical_codes(chunks, sheet.read_point(CASES / "steps"))
    assert (kind, source) == ("step", "grid")
    lines = sheet.code_lines(kind, values, source, chunks, None)
    assert "| code g2 g1 g0 | segments on | units on | nominal gain (dB) | typical step from the code below (dB) |" in lines
    assert [line for line in lines if line.startswith("| 0") or line.startswith("| 1")][:4] == [
        "| 000 | R0 | 1 | 0 | lowest code |", "| 001 | R0, S1 | 2 | 6 | 6.011 |",
        "| 011 | R0, S1, S2 | 4 | 12 | 6.007 |", "| 111 | R0, S1, S2, S3 | 8 | 18 | 5.993 |"]
    assert "| 010 | R0, S2 | 3 | 9.5 |" in lines and "| 110 | R0, S2, S3 | 7 | 16.8 |" in lines


def test_without_the_point_run_the_document_takes_the_gains_from_the_grid(tmp_path):
    results = extracted_results(tmp_path / "results")
    (results / "extracted-point.csv").unlink()
    text = sheet.render(results, lef=SMALL_LEF)
    assert "| typical gain (dB) |" in text and "typical step from the code below (dB)" not in text
    assert "on the extracted netlist, in chunk tt of the grid (`extracted-tt.csv`)." in text
    assert "The results hold no point run at the typical condition" in text


def test_the_operating_point_gives_the_range_over_the_codes(tmp_path):
    point = sheet.read_point(CASES / "gains")
    lines = sheet.operating_lines(point)
    assert "| output common mode | 2.901 to 2.904 | V |" in lines
    assert "| output resistance of each side at 1 kHz | 5.51 to 5.54 | kOhm |" in lines
    assert "| voltage of `ibias` at the reference current | 1.251 | V |" in lines


def test_an_operating_point_without_every_code_stops(tmp_path):
    lines = (CASES / "gains" / "extracted-point.csv").read_text().splitlines()
    (tmp_path / "extracted-point.csv").write_text("\n".join(line for line in lines if not line.startswith("op,vocm_v,001")) + "\n")
    with pytest.raises(sheet.SheetError, match="op.vocm_v has not one value for each of the codes"):
        sheet.operating_lines(sheet.read_point(tmp_path))


def test_a_point_run_without_every_code_stops(tmp_path):
    lines = (CASES / "gains" / "extracted-point.csv").read_text().splitlines()
    (tmp_path / "extracted-point.csv").write_text("\n".join(line for line in lines if not line.startswith("ac,gain_db,011")) + "\n")
    chunks = grid.read_netlist(tmp_path, sheet.NETLIST)
    with pytest.raises(sheet.SheetError, match="no gain_db value of code 011"):
        sheet.typical_codes(chunks, sheet.read_point(tmp_path))


def test_a_point_run_away_from_the_typical_condition_stops(tmp_path):
    text = (CASES / "gains" / "extracted-point.csv").read_text().replace("ac,gain_db,111,tt,typ,3.3,27", "ac,gain_db,111,tt,typ,3.6,27")
    (tmp_path / "extracted-point.csv").write_text(text)
    with pytest.raises(sheet.SheetError, match=r"extracted-point.csv:8: a row of the point run must be at tt typ 3.3 V 27 C"):
        sheet.read_point(tmp_path)


# performance table
@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("name, low, high", [
    ("bandwidth", 90.5, 120.25),
    ("supply_current", 350.25, 380.75),
    ("gain_step", 5.61, 6.39),
    ("thd", -70.5, -61.25),
    ("wake", 150.5, 450.5),
])
def test_min_and_max_in_either_order(order, name, low, high):
    rows = rows_of(CASES / order)
    row = rows[name]
    assert (row.low, row.high) == (low, high)

    chunks = grid.read_netlist(CASES / order, sheet.NETLIST)
    table = sheet.performance_lines(list(rows.values()), chunks, sheet.sizing(), "signoff/pga.limits.toml")
    cells = next(line for line in table if line.startswith(f"| `{name}` |")).split(" | ")
    assert (cells[3], cells[5]) == (sheet.number_text(low), sheet.number_text(high))

    # two conditions of 135 are no grid
    assert row.result.startswith("no value at ") and not row.met


def test_the_worst_condition_follows_the_value_not_the_order():
    for order, bandwidth_at, supply_at in (("ascending", TYPICAL, HOT), ("descending", HOT, TYPICAL)):
        rows = rows_of(CASES / order)
        assert rows["bandwidth"].worst == f"{grid.condition_text(bandwidth_at)}, 111"
        assert rows["supply_current"].worst == f"{grid.condition_text(supply_at)}, 000"


def edges():
    with open(CASES / "edges.csv") as table:
        return [row for row in csv.DictReader(line for line in table if not line.startswith("#"))]


@pytest.mark.parametrize("edge", edges(), ids=lambda edge: f"{edge['row']}={edge['value']}")
def test_a_value_just_past_a_limit_is_missed_and_just_inside_is_met(tmp_path, edge):
    results = extracted_results(tmp_path / "results")
    path = results / "extracted-tt.csv"
    key = ",".join(edge[name] for name in ("bench", "figure", "item", "mos", "res", "vdd", "temp")) + ",0,"
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(key)]
    assert len(found) == 1, key
    words = next(csv.reader([lines[found[0]]]))
    words[8] = edge["value"]
    lines[found[0]] = ",".join(words)
    path.write_text("\n".join(lines) + "\n")

    row = rows_of(results)[edge["row"]]
    assert row.result == edge["result"]
    assert row.met == (edge["result"] == "met")
    text = sheet.render(results, lef=SMALL_LEF)
    assert re.search(rf"^\| `{edge['row']}` \|.*\| {re.escape(edge['result'])} \|", text, re.MULTILINE)


def test_the_stretch_rows_that_are_missed_say_so(tmp_path):
    text = sheet.render(extracted_results(tmp_path / "results"), lef=SMALL_LEF)
    # the committed results give no value at ff bcs 3.6 V 27 C, so every grid row carries it
    assert re.search(r"^\| `thd_stretch` \| .* \| stretch \| .* \| missed at \d+ of 1080, no value at 8 of 1080 \|",
                     text, re.MULTILINE)
    assert "The stretch rows `bandwidth_stretch`, `thd_stretch`, `noise_stretch` and `powerdown_current` are missed." in text
    assert ("The binding rows `gain_step`, `bandwidth`, `thd`, `supply_current`, `noise` and `wake` are not met.") in text


@pytest.mark.parametrize("size, result", [("100.000 BY 100.001", "missed"), ("100.000 BY 99.999", "met")])
def test_the_area_row_is_judged_on_the_lef_outline(tmp_path, size, result):
    lef = tmp_path / "pga.lef"
    lef.write_text(SMALL_LEF.read_text().replace("SIZE 20.000 BY 40.000", f"SIZE {size}"))
    row = rows_of(CASES / "ascending", lef)["area"]
    assert row.result == result and row.worst == "LEF outline"


# lef
def test_the_lef_outline_and_pin_edges():
    macro = sheet.read_lef(SMALL_LEF)
    assert (macro.name, macro.width, macro.height) == ("pga", 20.0, 40.0)
    assert macro.obstructions == ["Metal1", "Metal2"]

    # shapes are moved by ORIGIN 1.5 2.0, so the outline's lower-left corner is at (0, 0)
    assert macro.pins["inp"] == [sheet.Shape("Metal3", (0.0, 12.0, 1.0, 13.0))]
    placed = {name: [sheet.placement(shape, macro) for shape in shapes] for name, shapes in macro.pins.items()}
    assert placed["vdd"] == [sheet.Placement("top", 0.0, 6.0, 4.0), sheet.Placement("top", 0.0, 16.0, 4.0)]
    assert placed["vss"] == [sheet.Placement("bottom", 0.0, 3.5, 3.0)]
    assert placed["inp"] == [sheet.Placement("left", 0.0, 12.5, 1.0)]
    assert placed["inn"] == [sheet.Placement("right", 0.0, 12.5, 1.0)]
    assert placed["outp"][0].edge == "left" and placed["outp"][0].inset == pytest.approx(0.2)
    assert macro.pins["ibias"][0].layer == "Metal2"


def test_the_layout_section_lists_every_pin_shape(tmp_path):
    text = sheet.render(extracted_results(tmp_path / "results"), lef=SMALL_LEF)
    assert "The outline of `views/pga.lef` is 20 um wide and 40 um high, 800 um2." in text
    for line in ("| `vdd` | Metal3 | top | 6 | 4 |", "| `vdd` | Metal3 | top | 16 | 4 |",
                 "| `outp` | Metal3 | left, 0.2 um inside | 27.5 | 1 |", "| `ibias` | Metal2 | bottom | 14.5 | 1 |"):
        assert line in text


@pytest.mark.parametrize("old, new, reason", [
    ("SIZE 20.000 BY 40.000 ;", "", "macro pga has no SIZE"),
    ("SIZE 20.000 BY 40.000", "SIZE 20.000 40.000", "SIZE is not 'SIZE width BY height'"),
    ("RECT -1.500 10.000 -0.500 11.000", "RECT -1.500 10.000 -0.5OO 11.000", "'-0.5OO' is not a number"),
    ("RECT 17.500 25.000 18.500 26.000", "RECT 17.500 25.000 18.500", "RECT needs four coordinates, not 3"),
    ("RECT 12.500 -2.000 13.500 -1.000 ;", "POLYGON 12.5 -2 13.5 -2 13.5 -1 ;", "POLYGON is not read, only RECT"),
    ("MACRO pga", "MACRO pga_core", "no MACRO pga"),
    ("  END vdd", "  END vss", "END without vdd"),
])
def test_a_garbled_lef_stops(tmp_path, old, new, reason):
    lef = tmp_path / "pga.lef"
    text = SMALL_LEF.read_text()
    assert old in text
    text = text.replace(old, new)
    if old.startswith("MACRO"):
        text = text.replace("END pga\n", "END pga_core\n")
    lef.write_text(text)
    with pytest.raises(sheet.SheetError, match=re.escape(reason)):
        sheet.read_lef(lef)


def test_a_pin_without_a_shape_stops(tmp_path):
    lef = tmp_path / "pga.lef"
    lef.write_text(re.sub(r"(PIN pd\n.*?PORT\n).*?(    END\n)", r"\1\2", SMALL_LEF.read_text(), flags=re.DOTALL))
    with pytest.raises(sheet.SheetError, match="pin pd has no RECT"):
        sheet.read_lef(lef)


def test_lef_pins_that_differ_from_the_symbol_stop(tmp_path):
    lef = tmp_path / "pga.lef"
    lef.write_text(SMALL_LEF.read_text().replace("PIN ibias", "PIN iref").replace("END ibias", "END iref"))
    with pytest.raises(sheet.SheetError, match="not in the LEF: ibias; not in the symbol: iref"):
        sheet.render(extracted_results(tmp_path / "results"), lef=lef)


def test_a_pin_outside_the_outline_stops(tmp_path):
    lef = tmp_path / "pga.lef"
    lef.write_text(SMALL_LEF.read_text().replace("RECT 17.500 10.000 18.500 11.000", "RECT 17.500 10.000 19.500 11.000"))
    with pytest.raises(sheet.SheetError, match="lies outside the outline"):
        sheet.render(extracted_results(tmp_path / "results"), lef=lef)


# symbol and sizing
def test_the_pins_come_from_the_symbol_in_its_order():
    pins = sheet.symbol_pins()
    assert [name for name, _ in pins] == ["vdd", "vss", "inp", "inn", "outp", "outn", "g0", "g1", "g2", "pd", "ibias"]
    assert dict(pins)["outp"] == "out" and dict(pins)["vdd"] == "inout"


def test_a_missing_sizing_stops(tmp_path):
    with pytest.raises(sheet.SheetError, match="sizing not found"):
        sheet.render(extracted_results(tmp_path / "results"), sizing_path=tmp_path / "sizing.json", lef=SMALL_LEF)


# the row that the grid does not run
def pending_file(folder, items):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pending"
    path.write_text("# open items\n" + "".join(f"{item:<40}a reason\n" for item in items))
    return path


def test_the_row_under_mismatch_at_fast_hot_high_is_open_in_the_sign_off_and_outside_the_grid(tmp_path):
    pending = pending_file(tmp_path / "signoff", ["pga:spec:thd_mismatch"])
    text = sheet.render(extracted_results(tmp_path / "results"), lef=SMALL_LEF, pending=pending)
    assert re.search(r"^\| `thd_mismatch` \| .* \| binding \|  \|  \|  \| <= -60 dB \| open in the sign-off \| "
                     r"not run by the grid \|$", text, re.MULTILINE)
    assert ("The row `thd_mismatch` (thd.thd_db in 30 samples of device mismatch at fast_hot_high) is judged outside "
            "the grid by `signoff run signoff/pga.toml`, because the grid runs its Monte Carlo samples only on the ac and op "
            f"benches at tt, typ, 3.3 V and 27 C. It is open in the sign-off and is listed in `{grid.path_text(pending)}`.") in text
    assert "Each row of the specification (`signoff/pga.limits.toml`) except `thd_mismatch` is judged" in text
    assert "Every binding row of the specification is met over the grid." not in text


@pytest.mark.parametrize("items, result", [
    (["pga:spec:thd_mismatch"], "open in the sign-off"),
    (["pga:spec:thd", "pga:spec:thd_mismatch_extra", "ganlay:pga:stretch:thd_mismatch"], "judged by the sign-off"),
    ([], "judged by the sign-off"),
])
def test_the_row_is_open_only_when_the_pending_list_holds_it(tmp_path, items, result):
    pending = pending_file(tmp_path, items)
    limits = grid.limits(LIMITS, CONFIG)
    chunks = grid.read_netlist(extracted_results(tmp_path / "results"), sheet.NETLIST)
    rows = {row.limit.name: row
            for row in sheet.performance(chunks, limits, sheet.spec_rows(LIMITS, CONFIG), None, pending)}
    row = rows["thd_mismatch"]
    assert (row.result, row.met, row.grid) == (result, False, False)
    assert rows["thd"].grid and rows["thd"].result == "no value at 8 of 1080"

    text = sheet.render(tmp_path / "results", lef=SMALL_LEF, pending=pending)
    assert ("It is open in the sign-off" in text) == (result == "open in the sign-off")
    assert ("This datasheet gives no result of it." in text) == (result != "open in the sign-off")


def test_a_missing_pending_list_stops_without_a_document(tmp_path, monkeypatch, capsys):
    out = tmp_path / "sheet.md"
    code, error = run_main(monkeypatch, capsys, "--results", extracted_results(tmp_path / "results"),
                           "--lef", SMALL_LEF, "--pending", tmp_path / "pending", "--out", out)
    assert code == 2
    assert f"pending list not found: {tmp_path / 'pending'}" in error
    assert not out.exists()


# output offset over the samples
OFFSETS = {"000": (1.0, 2.0, 3.0), "001": (-0.5, 0.5, 0.0), "011": (4.0, -4.0, 0.0), "111": (10.0, 10.0, 10.5)}


def mismatch_chunk(folder, offsets=OFFSETS, change=None):
    """a Monte Carlo chunk of three samples with the given vod_mv of each code; change edits the csv lines"""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# commit 3333333", ",".join(grid.HEADER)]
    for code, values in offsets.items():
        lines += [f"op,vod_mv,{code},tt,typ,3.3,27,{seed},{value},ok," for seed, value in enumerate(values, 1)]
    lines.append("ac,step_db,000-001,tt,typ,3.3,27,1,6.01,ok,")
    if change:
        lines = change(lines)
    path = folder / "extracted-mismatch.csv"
    path.write_text("\n".join(lines) + "\n")
    return grid.read_chunk(path, sheet.NETLIST, grid.MISMATCH)


def test_the_offset_table_gives_the_mean_and_sigma_of_each_code(tmp_path):
    lines = sheet.offset_lines(mismatch_chunk(tmp_path), 3)
    assert lines[:1] == ["### Output offset"]
    assert "in the 3 Monte Carlo samples of device mismatch at tt, typ, 3.3 V and 27 C" in lines[2]
    assert "in chunk mismatch at commit `3333333` (`extracted-mismatch.csv`)" in lines[2]
    # sample standard deviations: 1, 0.5, 4 and 0.2887 mV
    assert lines[-6:-1] == ["|---|---|---|", "| 000 | 2.000 | 1.000 |", "| 001 | 0.000 | 0.500 |", "| 011 | 0.000 | 4.000 |",
                            "| 111 | 10.167 | 0.289 |"]


@pytest.mark.parametrize("change, reason", [
    (lambda lines: [line for line in lines if not line.startswith("op,vod_mv,011,tt,typ,3.3,27,2,")],
     "no op.vod_mv at 1 of 12 samples and codes, the first at seed 2, code 011"),
    (lambda lines: [line for line in lines if not line.startswith("op,")],
     "no op.vod_mv at 12 of 12 samples and codes, the first at seed 1, code 000"),
    (lambda lines: [line.replace(",27,3,0.0,ok,", ",27,3,,no value printed,") for line in lines],
     "op.vod_mv of seed 3, code 001, has no value (no value printed)"),
    (lambda lines: lines + ["op,vod_mv,000,tt,typ,3.3,27,4,1.0,ok,"], "op.vod_mv of seed 4, code 000, is not one of the 3 samples"),
])
def test_an_offset_table_with_a_sample_missing_or_failed_stops(tmp_path, change, reason):
    chunk = mismatch_chunk(tmp_path, change=change)
    with pytest.raises(sheet.SheetError, match=re.escape(reason)):
        sheet.offset_lines(chunk, 3)


def test_a_garbled_offset_stops_with_its_line(tmp_path):
    with pytest.raises(grid.GridError, match=r"extracted-mismatch.csv:4: value '2,O' is not a number"):
        mismatch_chunk(tmp_path, change=lambda lines: [line.replace("27,2,2.0,ok", '27,2,"2,O",ok') for line in lines])


def test_an_offset_sigma_of_one_sample_or_without_the_chunk_stops(tmp_path):
    with pytest.raises(sheet.SheetError, match="two samples or more, not 1"):
        sheet.offset_lines(mismatch_chunk(tmp_path), 1)
    absent = grid.read_chunk(tmp_path / "none" / "extracted-mismatch.csv", sheet.NETLIST, grid.MISMATCH)
    with pytest.raises(sheet.SheetError, match="Monte Carlo results not found"):
        sheet.offset_lines(absent, 3)


def test_the_document_gives_the_offset_of_the_committed_samples(tmp_path):
    text = sheet.render(extracted_results(tmp_path / "results"), lef=SMALL_LEF)
    assert "### Output offset" in text
    assert re.search(r"^\| 111 \| -?\d+\.\d{3} \| \d+\.\d{3} \|$", text, re.MULTILINE)
