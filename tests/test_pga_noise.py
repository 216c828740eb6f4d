import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "pga_noise" / "slow_hot"
SCHEMATIC = ROOT / "build" / "pga" / "pga.spice"
EXTRACTED = ROOT / "build" / "extracted" / "pga.spice"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise = load("pga_noise", ROOT / "scripts" / "pga_noise.py")
sizing = load("pga_sizing", ROOT / "blocks" / "pga" / "sizing.py")

# output densities of the case in nV/rtHz and the group of each device; the case's gain is 0.5
CASE_DEVICES = {
    "x1": ("M1", 5.0), "x2": ("M1", 2.0), "x3": ("M2", 13.0), "x4": ("M2", 10.0), "x5": ("M3", 11.0),
    "x6": ("MI1", 7.0), "x7": ("MI1", 7.0), "x8": ("MK/MC/ML", 1.0), "x9": ("MK/MC/ML", 1.0), "x10": ("MK/MC/ML", 1.0),
    "x11": ("MF/MIF", 0.5), "x12": ("MF/MIF", 0.5), "x13": ("bank", 4.0), "x14": ("bank", 4.0), "x15": ("bank", 4.0),
    "x16": ("RL", math.hypot(3.0, 9.0)), "x17": ("others", 0.0), "x18": ("others", 0.2), "x19": ("others", 0.1),
    "x20": ("others", 0.3), "c1": ("others", 0.0), "rfloat0": ("others", 0.0),
}
CASE_GAIN = 0.5


def case_copy(tmp_path):
    folder = tmp_path / "slow_hot"
    shutil.copytree(CASE, folder)
    return folder


def table(corner="slow_hot", **densities):
    """A table whose groups hold the given input densities in nV/rtHz as channel noise, the rest none."""
    groups = {group: dict.fromkeys(noise.KINDS, 0.0) for group in noise.GROUPS}
    for group, density in densities.items():
        groups[group.replace("_", "/")]["channel"] = (density * 1e-9) ** 2
    total = math.sqrt(sum(kinds["channel"] for kinds in groups.values()))
    return noise.Table(corner, groups, total, total)


# grouping
def test_case_devices_fall_in_their_groups():
    found = noise.grouping(noise.devices((CASE / "cells.spice").read_text()))
    assert found == {name: group for name, (group, _) in CASE_DEVICES.items()}


def test_case_table_sums_each_group():
    read = noise.read_run(CASE)
    for group in noise.GROUPS:
        power = sum(value ** 2 for wanted, value in CASE_DEVICES.values() if wanted == group) / CASE_GAIN ** 2
        assert read.density(group) * 1e9 == pytest.approx(math.sqrt(power), rel=1e-9), group
    assert read.total == pytest.approx(read.bench, rel=1e-5)
    assert sum(read.share(group) for group in noise.GROUPS) == pytest.approx(1.0)


def test_case_splits_the_kinds_of_source():
    read = noise.read_run(CASE)
    scale = (1e-9 / CASE_GAIN) ** 2
    # both of PSP's vectors named flicker count
    assert read.groups["M1"]["flicker"] == pytest.approx(16 * scale)
    assert read.groups["M1"]["channel"] == pytest.approx((9 + 4) * scale)
    assert read.groups["M2"]["gate"] == pytest.approx(25 * scale)
    assert read.groups["M2"]["resistive"] == pytest.approx(64 * scale)
    assert read.groups["RL"]["flicker"] == pytest.approx(9 * scale)
    assert read.groups["RL"]["resistive"] == pytest.approx(81 * scale)
    assert read.groups["MK/MC/ML"]["other"] == pytest.approx(1 * scale)


@pytest.mark.parametrize("source, kind", [
    ("idid", "channel"), ("ididedge", "channel"), ("flicker", "flicker"), ("body 1/f noise", "flicker"), ("1overf", "flicker"),
    ("igig", "gate"), ("igs", "gate"), ("rgate", "resistive"), ("body thermal noise", "resistive"),
    ("end 1 resistance thermal noise", "resistive"), ("thermal", "resistive"), ("ibd", "other"), ("end 2 parasitic shot noise", "other"),
])
def test_kind_of_each_source(source, kind):
    assert noise.kind(source) == kind


def test_schematic_instances_fall_in_their_groups():
    assert SCHEMATIC.is_file(), "the PGA netlist is not built (make netlist)"
    found = noise.grouping(noise.devices(SCHEMATIC.read_text()))
    named = {"m1": "M1", "m2": "M2", "m3": "M3", "mi1": "MI1", "mc": "MK/MC/ML", "mk": "MK/MC/ML", "ml": "MK/MC/ML",
             "mf": "MF/MIF", "mif": "MF/MIF", "rl": "RL"}
    for name, group in found.items():
        stem = name.removeprefix("x")
        if re.fullmatch(r"(msa|msb|ru)\d", stem):
            wanted = "bank"
        else:
            wanted = named.get(stem[:-1], "others") if stem[-1] in "pn" else "others"
        assert group == wanted, name


def test_netlist_without_a_group_fails():
    text = re.sub(r"^X3 .*\n|^X4 .*\n", "", (CASE / "cells.spice").read_text(), flags=re.M)
    with pytest.raises(noise.NoiseError, match="no device of M2"):
        noise.grouping(noise.devices(text))


def test_netlist_without_the_cell_fails():
    with pytest.raises(noise.NoiseError, match="no device of cell pga"):
        noise.devices((CASE / "cells.spice").read_text().replace(".subckt pga", ".subckt other"))


def test_netlist_with_a_device_twice_fails():
    text = (CASE / "cells.spice").read_text().replace("X2 sn inn", "X1 sn inn")
    with pytest.raises(noise.NoiseError, match="named twice"):
        noise.devices(text)


# missing and garbled input
@pytest.mark.parametrize("name, message", [("cells.spice", "netlist not found"), ("run.log", "log not found"),
                                           ("noise.raw", "raw file not found")])
def test_missing_file_fails(tmp_path, name, message):
    folder = case_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_run(folder)


def spoil(folder, name, old, new, count=1):
    path = folder / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("old, new, message", [
    ("No. Variables: 54", "No. Variables: 55", "variable line 54 is garbled"),
    ("No. Variables: 54", "No. Variables: 53", "values for 53 variables"),
    ("No. Points: 1", "No. Points: 2", "2 points"),
    ("Plotname: Noise Spectral Density Curves", "Plotname: AC Analysis", "not a real ascii raw"),
    ("Flags: real", "Flags: complex", "not a real ascii raw"),
    ("\t2.000000000000000e-09", "\t2.00000000000000O-09", "not a number"),
    ("\t2.000000000000000e-09", "\tnan", "not finite"),
    ("\t7\tonoise_n.xdut.x2.nsg13_hv_nmos_idid", "\t7 onoise_n.xdut.x2.nsg13_hv_nmos_idid", "variable line 7 is garbled"),
    ("onoise_n.xdut.x5.nsg13_hv_nmos\t", "onoise_n.xdut.x55.nsg13_hv_nmos\t", "device x55 that"),
    ("onoise_n.xdut.x5.nsg13_hv_nmos\t", "onoise_n.xtop.x5.nsg13_hv_nmos\t", "outside xdut"),
    ("\tonoise_spectrum\t", "\tonoise_total\t", "0 vectors onoise_spectrum"),
    (" 0\t1.000000000000000e+07", " 0\t1.100000000000000e+07", "not 1e\\+07 Hz"),
])
def test_garbled_raw_fails(tmp_path, old, new, message):
    folder = case_copy(tmp_path)
    spoil(folder, "noise.raw", old, new)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_run(folder)


def test_device_apart_from_its_sources_fails(tmp_path):
    folder = case_copy(tmp_path)
    # x2's whole vector is 2 nV/rtHz and its one source is raised to 2.1
    raw = (folder / "noise.raw").read_text().split("\n")
    index = next(number for number, line in enumerate(raw) if line.endswith("\tonoise_n.xdut.x2.nsg13_hv_nmos_idid\tvoltage-density"))
    values = raw.index("Values:") + 1 + int(raw[index].split("\t")[1])
    raw[values] = "\t2.100000000000000e-09"
    (folder / "noise.raw").write_text("\n".join(raw))
    with pytest.raises(noise.NoiseError, match="x2.nsg13_hv_nmos differs from the sum of its sources"):
        noise.read_run(folder)


@pytest.mark.parametrize("old, new, message", [
    ("vn_nv = 51.328\n", "", "vn_nv 0 times"),
    ("vn_nv = 51.328\n", "vn_nv = 51.328\nvn_nv = 51.328\n", "vn_nv 2 times"),
    ("vn_nv = 51.328\n", "vn_nv = fifty\n", "not a number"),
    ("vn_nv = 51.328\n", "vn_nv = -51.328\n", "not a positive number"),
    ("No. of Data Rows : 1\n", "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n", "fell back"),
    ("No. of Data Rows : 1\n", "Error: no such vector inoise_spectrum\nNo. of Data Rows : 1\n", "ngspice: Error"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    folder = case_copy(tmp_path)
    spoil(folder, "run.log", old, new)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_run(folder)


# the total against the bench's own vn_nv
@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_total_just_past_two_percent_fails(ratio):
    with pytest.raises(noise.NoiseError, match="more than 2% apart"):
        noise.check_total(ratio * 60e-9, 60e-9)


@pytest.mark.parametrize("ratio", [1.0199, 0.9801, 1.0])
def test_total_within_two_percent_passes(ratio):
    noise.check_total(ratio * 60e-9, 60e-9)


# the case's devices sum to 51.328 nV/rtHz
@pytest.mark.parametrize("stated, fails", [(51.328 / 1.0201, True), (51.328 / 0.9799, True), (51.328 / 1.0199, False),
                                           (51.328 / 0.9801, False)])
def test_run_whose_log_is_off_its_devices(tmp_path, stated, fails):
    folder = case_copy(tmp_path)
    spoil(folder, "run.log", "vn_nv = 51.328\n", f"vn_nv = {stated:.4f}\n")
    if fails:
        with pytest.raises(noise.NoiseError, match="more than 2% apart"):
            noise.read_run(folder)
    else:
        assert noise.read_run(folder).bench == pytest.approx(stated * 1e-9)


def test_reference_log_just_past_two_percent_fails(tmp_path):
    reference = tmp_path / "reference.log"
    reference.write_text(f"vn_nv = {51.328 * 1.021:.4f}\n")
    with pytest.raises(noise.NoiseError, match="more than 2% apart"):
        noise.read_run(CASE, reference=reference)
    reference.write_text(f"vn_nv = {51.328 * 1.019:.4f}\n")
    assert noise.read_run(CASE, reference=reference).corner == "slow_hot"
    with pytest.raises(noise.NoiseError, match="log not found"):
        noise.read_run(CASE, reference=tmp_path / "none.log")


# picking
def test_largest_group_in_both_orders():
    assert noise.largest(table(M2=30.0, M3=29.0)) == "M2"
    assert noise.largest(table(M2=29.0, M3=30.0)) == "M3"
    assert noise.largest(table(bank=1.0, others=2.0)) == "others"


def test_worst_table_in_both_orders():
    low, high = table("tt", M2=40.0), table("slow_hot", M2=40.1)
    assert noise.worst([low, high]).corner == "slow_hot"
    assert noise.worst([high, low]).corner == "slow_hot"
    assert noise.worst([table("a", M2=41.0), table("b", M2=40.9)]).corner == "a"
    with pytest.raises(noise.NoiseError, match="no table"):
        noise.worst([])


# the hand budget beside the simulation
def test_comparison_names_the_low_and_high_groups():
    simulated = table(M2=30.0, M3=20.0, RL=10.0)
    budget = dict.fromkeys(noise.GROUPS, 0.0) | {"M2": (20e-9) ** 2, "M3": (30e-9) ** 2, "RL": (10.001e-9) ** 2}
    rows = {row[0]: row for row in noise.comparison(simulated, budget)}
    assert rows["M2"][4] == "low" and rows["M2"][3] == pytest.approx(2 / 3)
    assert rows["M3"][4] == "high" and rows["M3"][3] == pytest.approx(1.5)
    assert rows["RL"][4] == "high"
    assert rows["MI1"][4] == "not in the budget" and rows["MI1"][3] is None
    assert rows["total"][2] == pytest.approx(math.sqrt(400 + 900 + 10.001 ** 2))


def test_hand_terms_add_up_to_the_committed_noise():
    result = json.loads((ROOT / "blocks" / "pga" / "sizing.json").read_text())
    terms = sizing.committed_noise_terms("slow_hot")
    assert set(terms) == {"bank", "RL", "M1", "M2", "M3", "MI1"}
    assert all(value > 0 for value in terms.values())
    assert math.sqrt(sum(terms.values())) * 1e9 == pytest.approx(result["corners"]["slow_hot"]["noise_nv"], rel=1e-12)


def test_hand_terms_of_a_missing_or_garbled_sizing_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.committed_noise_terms("slow_hot", tmp_path / "none.json")
    (tmp_path / "sizing.json").write_text("{")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.committed_noise_terms("slow_hot", tmp_path / "sizing.json")
    (tmp_path / "sizing.json").write_text(json.dumps({"instances": {}}))
    with pytest.raises(sizing.SizingError, match="no corner nowhere"):
        sizing.committed_noise_terms("nowhere", tmp_path / "sizing.json")


# the deck
def test_deck_keeps_the_bench_and_writes_every_device():
    text = noise.deck("slow_hot")
    assert text.splitlines()[0] == (ROOT / "benches" / "pga" / "noise.sp").read_text().splitlines()[0]
    assert re.findall(r"^noise .*$", text, re.M) == ["noise v(outp, outn) vdiff lin 1 10meg 10meg 1"]
    assert re.search(r"^write noise\.raw\n\.endc$", text, re.M)
    assert re.search(r"cornerMOShv\.lib mos_ss$", text, re.M) and re.search(r"cornerRES\.lib res_wcs$", text, re.M)
    assert ".temp 125" in text and ".param vdd=3" in text.splitlines()
    assert "$ROOT" not in text


def test_deck_of_an_unknown_corner_fails():
    with pytest.raises(noise.NoiseError, match="no corner nowhere"):
        noise.deck("nowhere")


def test_deck_whose_bench_has_no_noise_analysis_fails(tmp_path, monkeypatch):
    bench = tmp_path / "noise.sp"
    bench.write_text((ROOT / "benches" / "pga" / "noise.sp").read_text().replace(
        ".include $ROOT/benches/pga/control/noise.inc", ".control\nop\n.endc"))
    monkeypatch.setattr(noise, "BENCH", bench)
    with pytest.raises(noise.NoiseError, match="0 noise analyses"):
        noise.deck("slow_hot")


def test_run_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="netlist not found"):
        noise.run(tmp_path / "none.spice", "slow_hot", tmp_path / "run")


# the extracted netlist against signoff's bench
@pytest.fixture(scope="module")
def signoff_slow_hot(tmp_path_factory):
    assert (ROOT / "build" / "gds" / "pga.gds").is_file(), "build/gds/pga.gds is not built (make layout)"
    extract = subprocess.run(["signoff", "extract", "signoff/pga.toml", "pga"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    folder = tmp_path_factory.mktemp("signoff_noise")
    result = subprocess.run(["signoff", "sim", "signoff/pga.toml", "noise", "--corner", "slow_hot", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600, env=os.environ | {"PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    logs = list(folder.glob("**/noise/slow_hot/run.log"))
    assert len(logs) == 1, logs
    return logs[0]


def test_extracted_table_meets_signoff(tmp_path, signoff_slow_hot):
    folder = noise.run(EXTRACTED, "slow_hot", tmp_path / "slow_hot")
    read = noise.read_run(folder, reference=signoff_slow_hot)
    assert read.total == pytest.approx(noise.bench_figure(signoff_slow_hot.read_text()), rel=1e-3)
    assert all(read.power(group) > 0 for group in noise.GROUPS[:-1])


def test_extracted_fingers_follow_the_sizing(signoff_slow_hot):
    result = json.loads((ROOT / "blocks" / "pga" / "sizing.json").read_text())["instances"]
    prefixes = {"M1": ["M1"], "M2": ["M2"], "M3": ["M3"], "MI1": ["MI1"], "MK/MC/ML": ["MC", "MK", "ML"],
                "MF/MIF": ["MF", "MIF"], "RL": ["RL"]}
    found = noise.grouping(noise.devices(EXTRACTED.read_text()))
    for group, names in prefixes.items():
        wanted = sum(result[f"{name}{side}"]["ng"] for name in names for side in "PN")
        assert list(found.values()).count(group) == wanted, group
    assert list(found.values()).count("bank") == 3 * 8


# the command
def test_command_prints_the_case(capsys):
    assert noise.main(["--corner", "slow_hot", "--out", str(CASE.parent), "--no-hand"]) == 0
    printed = capsys.readouterr().out
    assert "| M2 | 32.80 | 40.8% |" in printed
    assert "| total | 51.33 | 100.0% |" in printed
    assert "largest: M2" in printed


def test_command_on_a_missing_run_stops(tmp_path):
    with pytest.raises(SystemExit, match="pga_noise: netlist not found"):
        noise.main(["--corner", "slow_hot", "--out", str(tmp_path), "--no-hand"])


def test_hand_budget_fills_its_groups():
    budget = noise.hand_budget("slow_hot")
    assert set(budget) == set(noise.GROUPS)
    assert all(budget[group] > 0 for group in ("bank", "RL", "M1", "M2", "M3", "MI1"))
    assert budget["MK/MC/ML"] == budget["MF/MIF"] == budget["others"] == 0


def test_hand_budget_with_a_term_of_no_group_fails(monkeypatch):
    monkeypatch.setattr(noise.sizing, "committed_noise_terms", lambda corner: {"M2": 1e-16, "M4": 1e-16})
    with pytest.raises(noise.NoiseError, match="terms of no group: M4"):
        noise.hand_budget("slow_hot")


def test_hand_budget_of_an_unknown_corner_fails():
    with pytest.raises(noise.NoiseError, match="has no corner nowhere"):
        noise.hand_budget("nowhere")
