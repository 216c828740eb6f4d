import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ganlay import netlist, tech

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "linearity"
NETLIST = ROOT / "build" / "pga" / "pga.spice"
MODELS = tech.kit_root() / "libs.tech" / "ngspice"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "pga"))
sys.path.insert(0, str(ROOT / "benches" / "pga" / "study"))

import pga_linearity as linearity  # noqa: E402
import thd_groups  # noqa: E402

FREQUENCY = 1e7
PERIODS = 4
POINTS = 128
START = 4e-7
CORNER = "fast_hot_high"


# synthetic records
def half(fundamental, phase, harmonics, common=3.36):
    """One output: a cosine of the fundamental's amplitude and phase, and harmonics of (ratio, phase against order times the fundamental's)."""
    times = START + np.arange(PERIODS * POINTS + 1) / (FREQUENCY * POINTS)
    angle = 2 * math.pi * FREQUENCY * (times - START) + phase
    values = common + fundamental * np.cos(angle)
    for order, (ratio, offset) in harmonics.items():
        values = values + ratio * fundamental * np.cos(order * angle + offset)
    return times, values


def outputs(hd2p, hd2n, phi, hd3=-66.0, fundamental=0.05, phase=0.3):
    """Records of the two outputs whose second harmonics are hd2p and hd2n dB of their own fundamentals, phi apart."""
    third = 10 ** (hd3 / 20)
    times, outp = half(fundamental, phase, {2: (10 ** (hd2p / 20), phi), 3: (third, 0.0)})
    _, outn = half(fundamental, phase + math.pi, {2: (10 ** (hd2n / 20), 0.0), 3: (third, 0.0)})
    return times, outp, outn


def write_record(path, times, outp, outn):
    lines = [" time              v(outp)           v(outn)          "]
    lines += [f" {time:.10e}  {p:.10e}  {n:.10e} " for time, p, n in zip(times, outp, outn)]
    path.write_text("\n".join(lines) + "\n")


# hd2p, hd2n and phi of each code of the two committed samples
SAMPLES = {
    1: [(-49.0, -48.0, 0.1), (-50.0, -49.0, 0.1), (-52.0, -50.0, 0.1), (-54.0, -51.0, 0.1)],
    2: [(-51.9, -47.2, 0.62), (-53.1, -48.0, 0.74), (-55.5, -49.1, 0.88), (-59.1, -49.8, 1.03)],
}


@pytest.fixture
def runs(tmp_path):
    """The committed run folders with records of known harmonics written into them."""
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "runs", folder)
    for number, codes in SAMPLES.items():
        for index, (hd2p, hd2n, phi) in enumerate(codes, start=1):
            for case in ("plain", "offset"):
                write_record(folder / "spec" / "thd" / f"{CORNER}_sample_{number}" / f"thd_{case}_{index}.txt", *outputs(hd2p, hd2n, phi))
    return folder


def expected_hd2(hd2p, hd2n, phi):
    a, b = 10 ** (hd2p / 20), 10 ** (hd2n / 20)
    return 20 * math.log10(abs(a * np.exp(1j * phi) - b) / 2)


# tables
def test_table_of_known_harmonics(runs):
    samples = linearity.collect(runs, CORNER)
    assert [sample.number for sample in samples] == [1, 2]
    for sample in samples:
        for code, (hd2p, hd2n, phi) in zip(sample.codes, SAMPLES[sample.number]):
            assert linearity.db(abs(code.outp2)) == pytest.approx(hd2p, abs=0.01)
            assert linearity.db(abs(code.outn2)) == pytest.approx(hd2n, abs=0.01)
            assert linearity.db(abs(code.diff2)) == pytest.approx(expected_hd2(hd2p, hd2n, phi), abs=0.05)
            assert linearity.db(abs(code.diff3)) == pytest.approx(-66.0, abs=0.05)
            assert math.degrees(np.angle(code.outp2 / code.outn2)) == pytest.approx(math.degrees(phi), abs=0.2)
    assert samples[0].offsets == (-3.23898, -5.03293, -8.65501, -15.877)

    text = linearity.report(runs, CORNER)
    rows = [line for line in text.splitlines() if re.match(r"\| [12] \| -", line)]
    assert len(rows) == 2 and rows[1].endswith("| 12.500 / 23.436 |")
    summary = linearity.summarise(samples)
    assert (summary.worst_sample, summary.worst_code) == (2, "111")
    assert summary.worst_db == pytest.approx(10 * math.log10(10 ** (expected_hd2(-59.1, -49.8, 1.03) / 10) + 10 ** -6.6), abs=0.05)
    assert summary.missing == (2,) and summary.misses == {"000": 1, "001": 1, "011": 1, "111": 1}
    assert summary.sigma_mv["111"] == pytest.approx(float(np.std([-15.877, 23.436], ddof=1)))
    assert summary.correlation == pytest.approx(1.0)
    assert summary.hd2_offset == pytest.approx({"000": 1.0, "001": 1.0, "011": 1.0, "111": 1.0})


def test_table_of_a_folder_without_op_runs(runs):
    shutil.rmtree(runs / "spec" / "op")
    text = linearity.report(runs, CORNER)
    assert "offset" not in text and "correlation" not in text


def code(thd_db):
    return linearity.Code(thd_db, *([1e-3 + 0j] * 6))


def sample(number, values, offsets=None):
    return linearity.Sample(number, tuple(code(value) for value in values), offsets)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_in_either_order(order):
    found = [sample(3, [-64.0, -63.0, -62.5, -61.0]), sample(8, [-58.0, -57.5, -57.0, -56.7])]
    found = [found[index] for index in order]
    summary = linearity.summarise(found)
    assert (summary.worst_sample, summary.worst_code, summary.worst_db) == (8, "111", -56.7)
    assert summary.median_worst_db == pytest.approx((-61.0 - 56.7) / 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_code_in_either_order(order):
    values = [[-61.0, -59.0], [-59.0, -61.0]][order[0]]
    summary = linearity.summarise([sample(1, [values[0], -70.0, -70.0, values[1]])])
    assert summary.worst_code == ("000" if values[0] > values[1] else "111") and summary.worst_db == -59.0


def test_a_code_just_past_the_limit_misses_and_one_just_inside_does_not():
    summary = linearity.summarise([sample(1, [-59.99, -60.01, -70.0, -70.0]), sample(2, [-60.0, -70.0, -70.0, -70.0])])
    assert summary.missing == (1,) and summary.misses == {"000": 1, "001": 0, "011": 0, "111": 0}


def test_offsets_that_do_not_vary_have_no_correlation():
    with pytest.raises(linearity.LinearityError, match="correlation"):
        linearity.summarise([sample(1, [-70.0] * 4, (1.0, 2.0, 3.0, 4.0)), sample(2, [-70.0] * 4, (1.0, 2.0, 3.0, 5.0))])


def thd_run(runs, number=1):
    return runs / "spec" / "thd" / f"{CORNER}_sample_{number}"


def test_missing_record_fails(runs):
    (thd_run(runs) / "thd_plain_2.txt").unlink()
    with pytest.raises(linearity.LinearityError, match="thd_plain_2.txt"):
        linearity.collect(runs, CORNER)


def test_garbled_record_fails(runs):
    path = thd_run(runs, 2) / "thd_plain_3.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-07", "e-07x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(linearity.LinearityError, match="line 41 is not numbers"):
        linearity.collect(runs, CORNER)


def test_unannounced_record_fails(runs):
    log = thd_run(runs) / "run.log"
    log.write_text(log.read_text().replace("fft thd_plain_4.txt", "fft thd_plain_5.txt"))
    with pytest.raises(linearity.LinearityError, match="announces"):
        linearity.collect(runs, CORNER)


def test_fallback_note_fails(runs):
    log = thd_run(runs, 2) / "run.log"
    log.write_text(log.read_text().replace("No. of Data Rows", "Warning: Dynamic gmin stepping completed\nNo. of Data Rows", 1))
    with pytest.raises(linearity.LinearityError, match="fell back"):
        linearity.collect(runs, CORNER)


def test_op_run_with_a_fallback_a_garbled_or_a_missing_offset_fails(runs):
    log = runs / "spec" / "op" / f"{CORNER}_sample_1" / "run.log"
    text = log.read_text()
    log.write_text(text.replace("No. of Data Rows", "Note: Starting source stepping\nNo. of Data Rows", 1))
    with pytest.raises(linearity.LinearityError, match="fell back"):
        linearity.collect(runs, CORNER)
    log.write_text(text.replace("vod_mv = -5.03293", "vod_mv = nan"))
    with pytest.raises(linearity.LinearityError, match="printed as"):
        linearity.collect(runs, CORNER)
    log.write_text(text.replace("vod_mv = -5.03293\n", ""))
    with pytest.raises(linearity.LinearityError, match="3 values of vod_mv"):
        linearity.collect(runs, CORNER)
    log.write_text(text)
    shutil.rmtree(runs / "spec" / "op" / f"{CORNER}_sample_2")
    with pytest.raises(linearity.LinearityError, match="not the thd samples"):
        linearity.collect(runs, CORNER)


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="no thd runs"):
        linearity.collect(tmp_path, CORNER)
    (tmp_path / "spec" / "thd" / CORNER).mkdir(parents=True)
    with pytest.raises(linearity.LinearityError, match="no sample"):
        linearity.collect(tmp_path, CORNER)


# hand estimate
@pytest.mark.parametrize("hd2p, hd2n, phi", [(-49.0, -48.0, 0.1), (-51.9, -47.2, 0.62), (-47.7, -51.8, -0.4), (-50.0, -50.0, 2.6),
                                             (-46.0, -58.0, 1.5)])
def test_hand_estimate_against_the_fft_of_two_halves(hd2p, hd2n, phi):
    times, outp, outn = outputs(hd2p, hd2n, phi, fundamental=0.04, phase=-1.1)
    found = linearity.distortion(outp[:PERIODS * POINTS], outn[:PERIODS * POINTS], PERIODS)
    measured = linearity.db(abs(found.diff2))
    assert measured == pytest.approx(expected_hd2(hd2p, hd2n, phi), abs=0.05)
    assert linearity.db(linearity.hand(found)) == pytest.approx(measured, abs=0.5)


def test_hand_estimate_takes_the_difference_not_the_sum():
    assert linearity.estimate(1e-3, 1e-3, 0.0) == 0.0
    assert linearity.estimate(1e-3, 1e-3, math.pi) == pytest.approx(1e-3)
    assert linearity.estimate(2e-3, 1e-3, math.pi / 2) == pytest.approx(math.sqrt(5) * 1e-3 / 2)


# device groups
def case_lines(name="groups.spice"):
    return netlist.logical_lines((CASES / name).read_text())


def names(groups):
    return {group: [device.name for device in members] for group, members in groups.items()}


def test_every_group_of_the_case():
    assert names(thd_groups.classify(case_lines())) == {
        "m1": ["X0", "X1"], "mf": ["X2"], "m2": ["X3"], "mk": ["X4"], "mc": ["X5"], "m3": ["X6"], "ml": ["X7"], "rl": ["X8"],
        "sources": ["X9", "X10", "X11"], "bank": ["X12", "X13", "X14"], "comp": ["X15", "X16"], "other": ["X17", "X18", "X19"]}


def test_schematic_groups():
    assert NETLIST.is_file(), "the PGA netlist is not built (make netlist)"
    groups = thd_groups.classify(netlist.logical_lines(NETLIST.read_text()))
    assert {group: len(members) for group, members in groups.items()} == {
        "m1": 2, "mf": 2, "m2": 2, "mk": 2, "mc": 2, "m3": 2, "ml": 2, "rl": 2, "sources": 10, "bank": 31, "comp": 6, "other": 34}
    assert sorted(names(groups)["m2"]) == ["XM2N", "XM2P"] and sorted(names(groups)["m3"]) == ["XM3N", "XM3P"]


def test_empty_group_fails():
    lines = [line for line in case_lines() if not line.startswith("X8 ")]
    with pytest.raises(thd_groups.measure.MeasureError, match="group rl"):
        thd_groups.classify(lines)


def test_device_claimed_twice_fails():
    lines = case_lines() + []
    lines[lines.index(next(line for line in lines if line.startswith("X13 ")))] = "X13 net_8_235_n140_51 inp sp vss sg13_hv_nmos w=0.84u l=0.45u"
    with pytest.raises(thd_groups.measure.MeasureError, match="X13 .* claimed by m1 and bank"):
        thd_groups.classify(lines)


def test_unknown_subcircuit_fails():
    lines = case_lines()
    lines.insert(3, "X99 a b c vss sg13_lv_nmos w=1u l=0.13u")
    with pytest.raises(thd_groups.measure.MeasureError, match="X99"):
        thd_groups.classify(lines)


def test_mismatch_is_off_outside_the_group():
    lines = case_lines()
    groups = thd_groups.classify(lines)
    text = thd_groups.without_mismatch(lines, groups, "m2")
    devices = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "mm_ok" not in devices["X3"]
    assert all(line.count("mm_ok=0") == 1 for name, line in devices.items() if name != "X3")
    assert "mm_ok=1" not in text and "C0 xp vss 44f" in text
    assert all("mm_ok=0" in line for line in thd_groups.without_mismatch(lines, groups, None).splitlines() if line.startswith("X"))


def test_control_keeps_the_centred_cases_alone():
    text = thd_groups.control()
    assert "foreach index 1\n" in text and "foreach index 1 2" not in text


def fake_ngspice(note="", code=0):
    """A stand-in for ngspice that writes the centred records of known harmonics and a log with the note."""

    def run(command, cwd, stdout, **_):
        folder = Path(cwd)
        stdout.write(f"No. of Data Rows : 1\n{note}")
        for index in range(1, 5):
            write_record(folder / f"thd_plain_{index}.txt", *outputs(-50.0, -49.0, 0.3))
            stdout.write(f"fft thd_plain_{index}.txt frequency 1E+07 periods 4 points 128 input 0.1\n")
        return subprocess.CompletedProcess(command, code)

    return run


def test_group_run_gives_the_differential_hd2_of_every_code(tmp_path, monkeypatch):
    monkeypatch.setattr(thd_groups.subprocess, "run", fake_ngspice())
    found = thd_groups.simulate(tmp_path / "m2", "* header", "* cells\n")
    assert len(found) == 4 and all(linearity.db(abs(value)) == pytest.approx(expected_hd2(-50.0, -49.0, 0.3), abs=0.05) for value in found)
    assert ".include cells.spice" in (tmp_path / "m2" / "run.sp").read_text()


@pytest.mark.parametrize("note, code, reason", [
    ("Warning: Dynamic gmin stepping completed\n", 0, "fell back"),
    ("Error: no such vector\n", 0, "ngspice: Error"),
    ("", 1, "exited with 1"),
])
def test_group_run_that_failed_or_fell_back_fails(tmp_path, monkeypatch, note, code, reason):
    monkeypatch.setattr(thd_groups.subprocess, "run", fake_ngspice(note, code))
    with pytest.raises(thd_groups.measure.MeasureError, match=reason):
        thd_groups.simulate(tmp_path / "m2", "* header", "* cells\n")


def group_log(folder, lines):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


GROUP_LOG = ["group m2 devices 2", "group m3 devices 2"] + [
    f"hd2 {name} code {code} re {real:.6e} im {imaginary:.6e}" for name, real, imaginary in
    (("nominal", 1e-5, 0.0), ("m2", 3e-4, 1e-4), ("m3", 1e-5, 1e-4)) for code in linearity.CODES]


def test_group_run_read_and_tabulated(tmp_path):
    group_log(tmp_path / "spec" / "thd_groups" / f"{CORNER}_sample_1", GROUP_LOG)
    counts, runs = linearity.collect_groups(tmp_path, CORNER)
    assert counts == {"m2": 2, "m3": 2} and runs[1]["m2"]["111"] == complex(3e-4, 1e-4)
    diff2 = complex(1e-5 + 2.9e-4 + 0.0, 2e-4)
    found = [linearity.Sample(1, tuple(linearity.Code(-60.0, diff2, 0j, 1e-3, 0j, 1e-3, 0j) for _ in linearity.CODES), None)]
    power, full, own = linearity.group_powers(counts, runs, found)
    assert power["m2"]["000"] == pytest.approx(abs(complex(2.9e-4, 1e-4)) ** 2)
    assert power["m3"]["000"] == pytest.approx(1e-8)
    assert full["000"] == pytest.approx(abs(complex(2.9e-4, 2e-4)) ** 2)
    table = linearity.group_table(counts, runs, found)
    share = 100 * abs(complex(2.9e-4, 1e-4)) ** 2 / (abs(complex(2.9e-4, 1e-4)) ** 2 + 1e-8)
    assert re.search(rf"\| m2 \| 2 \| .* \| {share:.1f} / ", table) and table.index("| m2 |") < table.index("| m3 |")


@pytest.mark.parametrize("change, reason", [
    (lambda lines: lines[:-1], "group m3 has HD2 at codes 000, 001, 011, not"),
    (lambda lines: lines + [lines[-1]], "printed twice"),
    (lambda lines: [line.replace("re 1.000000e-05", "re nan") for line in lines], "not finite"),
    (lambda lines: lines + ["hd2 mx code 000 re 1e-5 im 0"], "not listed"),
    (lambda lines: [line for line in lines if not line.startswith("hd2 nominal")], "group nominal has HD2 at codes none"),
    (lambda lines: ["group m2 devices 0"] + lines[1:], "has '0' devices"),
])
def test_garbled_group_run_fails(tmp_path, change, reason):
    group_log(tmp_path / "spec" / "thd_groups" / f"{CORNER}_sample_1", change(GROUP_LOG))
    with pytest.raises(linearity.LinearityError, match=re.escape(reason)):
        linearity.collect_groups(tmp_path, CORNER)


def test_group_samples_that_differ_from_the_thd_samples_fail(tmp_path):
    group_log(tmp_path / "spec" / "thd_groups" / f"{CORNER}_sample_2", GROUP_LOG)
    counts, runs = linearity.collect_groups(tmp_path, CORNER)
    with pytest.raises(linearity.LinearityError, match="not the thd samples"):
        linearity.group_powers(counts, runs, [sample(1, [-70.0] * 4)])


# one mismatch sample of the schematic
def mismatch_header(seed):
    """The kit's models at fast_hot_high with their mismatch sections, as signoff writes them ahead of a sample."""
    sections = [("MOSlv", "mos_ff_mismatch"), ("MOShv", "mos_ff_mismatch"), ("RES", "res_bcs_mismatch"), ("CAP", "cap_bcs_mismatch"),
                ("HBT", "hbt_typ_mismatch"), ("DIO", "dio_ff")]
    return "\n".join([f".lib {MODELS}/models/corner{name}.lib {section}" for name, section in sections] + [
        f".include {MODELS}/models/sg13g2_bondpad.lib", f".option seed={seed}", ".temp 125", ".param vdd=3.6"])


def test_hand_estimate_of_one_schematic_sample(tmp_path):
    assert NETLIST.is_file(), "the PGA netlist is not built (make netlist)"
    (tmp_path / ".spiceinit").write_text((MODELS / ".spiceinit").read_text() + "\nset num_threads=1\n")
    shutil.copyfile(NETLIST, tmp_path / "cells.spice")
    # the centred cases alone, to keep the test short
    (tmp_path / "run.sp").write_text(thd_groups.deck(mismatch_header(8), "cells.spice"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=300, env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    (tmp_path / "run.log").write_text(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:]
    _, _, outp, outn, periods = thd_groups.thd.halves(tmp_path, ("plain",))[3]
    found = linearity.distortion(outp, outn, periods)
    estimated, measured = linearity.db(linearity.hand(found)), linearity.db(abs(found.diff2))
    assert measured > -90, measured
    assert abs(estimated - measured) <= 3.0, (estimated, measured)


def test_command_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST is not a file"):
        thd_groups.main()


def test_script_writes_the_tables_and_fails_on_a_missing_folder(runs, tmp_path, capsys):
    linearity.main([str(runs), "--output", str(tmp_path / "tables.md")])
    assert "| worst sample | 2, code 111" in (tmp_path / "tables.md").read_text() == capsys.readouterr().out
    with pytest.raises(SystemExit, match="no thd runs"):
        linearity.main([str(tmp_path / "nothing")])
