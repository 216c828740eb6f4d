import os
import re
import shutil
import subprocess
import sys

import pytest

from ganlay import build, tech

ROOT = build.ROOT
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_rows  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCHES = {"mirror": "current_mirror", "string": "resistor_string", "pair": "common_centroid_pair"}
PREFIXES = {"mirror": "cm_", "string": "rs_", "pair": "cc_"}


def entries(catalogue, bench):
    return [entry for entry in catalogue.CATALOG if entry.primitive == BENCHES[bench]]


@pytest.fixture(scope="module")
def run(tmp_path_factory, catalogue):
    """Runs a bench with ngspice on the generators' netlists at tt, plain or as one mismatch sample."""
    folder = tmp_path_factory.mktemp("benches")
    netlists = [build.write(entry, folder)[1] for bench in BENCHES for entry in entries(catalogue, bench)]
    models = tech.kit_root() / "libs.tech" / "ngspice"
    shutil.copyfile(models / ".spiceinit", folder / ".spiceinit")
    done = {}

    def simulate(bench, seed=None):
        if (bench, seed) in done:
            return done[bench, seed]
        suffix = "_mismatch" if seed else ""
        deck = folder / f"{bench}_{seed or 'plain'}.sp"
        deck.write_text("\n".join([
            f"{bench} bench at tt",
            f".lib {models}/models/cornerMOShv.lib mos_tt{suffix}",
            f".lib {models}/models/cornerRES.lib res_typ{suffix}",
            f".option seed={seed or 1}",
            ".temp 27",
            ".param vdd=3.3",
            *(f".include {path}" for path in netlists),
            (ROOT / "benches" / "primitives" / f"{bench}.sp").read_text().split("\n", 1)[1]]))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                                env=os.environ | {"PDK": "ihp-sg13g2"})
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        assert not re.search(r"^(error|warning)\b", result.stdout, re.I | re.M), result.stdout[-2000:]
        figures = {}
        for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
            figures.setdefault(name, []).append(float(value))
        done[bench, seed] = figures
        return figures

    return simulate


# without mismatch
def test_every_catalogue_cell_is_measured(catalogue, run):
    for bench, prefix in PREFIXES.items():
        cells = entries(catalogue, bench)
        assert cells, f"the catalogue has no {BENCHES[bench]}"
        for entry in cells:
            size = entry.name.removeprefix(prefix)
            wanted = {"mirror": [f"ratio_{size}"], "string": [f"tap_{size}", f"mid_{size}"],
                      "pair": [f"offset_{size}_mv"]}[bench]
            for name in wanted:
                assert name in run(bench), f"{bench} prints no {name} for {entry.name}"


def test_mirror_ratios_are_one_without_mismatch(run):
    for name, values in run("mirror").items():
        assert values == pytest.approx([1.0] * len(values), abs=1e-4), name


def test_string_taps_are_nominal_without_mismatch(catalogue, run):
    figures = run("string")
    for entry in entries(catalogue, "string"):
        size = entry.name.removeprefix("rs_")
        assert len(figures[f"tap_{size}"]) == entry.params["segments"] - 1
        assert figures[f"tap_{size}"] + figures[f"mid_{size}"] == pytest.approx([1.0] * entry.params["segments"], abs=1e-4)


def test_pair_offsets_are_zero_without_mismatch(run):
    for name, values in run("pair").items():
        if name.startswith("offset_"):
            assert values == pytest.approx([0.0], abs=0.01), name


def test_deck_ratios_follow_the_netlists(catalogue):
    deck = (ROOT / "benches" / "primitives" / "mirror.sp").read_text()
    for entry in entries(catalogue, "mirror"):
        size = entry.name.removeprefix("cm_")
        _, _, _, reference, output = mismatch_rows.mirror_devices(entry.name, build.build(entry)[1].spice)
        stated = re.search(rf"^\.csparam\s+nominal_{size}\s*=\s*(\S+)", deck, re.M)
        assert stated, f"mirror.sp states no nominal ratio for {entry.name}"
        assert float(stated.group(1)) == output / reference


# one mismatch sample
def test_a_sample_repeats_and_moves_every_figure(run):
    for bench in BENCHES:
        plain, first, second = run(bench), run(bench, 1), run(bench, 2)
        assert first == run(bench, 1)
        for name in plain:
            if name.startswith("cross_"):
                continue
            assert first[name] != plain[name] and first[name] != second[name], f"{bench}.{name} did not move"


# rows
def test_committed_rows_match_a_fresh_derivation():
    result = subprocess.run([sys.executable, "scripts/mismatch_rows.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_stale_rows_are_found(tmp_path):
    stale = tmp_path / "mismatch.rows.toml"
    text = (ROOT / "signoff" / "mismatch.rows.toml").read_text()
    stale.write_text(re.sub(r"^max = (\S+)", lambda match: f"max = {float(match.group(1)) * 2}", text, count=1, flags=re.M))
    result = subprocess.run([sys.executable, "scripts/mismatch_rows.py", "--check", "--out", str(stale)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "differs" in result.stdout


@pytest.mark.parametrize("word, value", [("10u", 10e-6), ("40U", 40e-6), ("1.5", 1.5), ("2meg", 2e6), ("-3e-3", -3e-3)])
def test_numbers_with_suffixes(word, value):
    assert mismatch_rows.number(word, "test") == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(SystemExit, match="not a number"):
        mismatch_rows.number("ten", "test")


def test_garbled_device_line_fails():
    spice = (CASES / "mismatch_garbled_mirror.spice").read_text()
    with pytest.raises(SystemExit, match="not a number"):
        mismatch_rows.mirror_devices("cm_bad", spice)


def test_missing_subcircuit_fails():
    with pytest.raises(SystemExit, match="no subcircuit"):
        mismatch_rows.mirror_devices("cm_absent", (CASES / "mismatch_garbled_mirror.spice").read_text())


def test_unequal_mirror_fingers_fail():
    with pytest.raises(SystemExit, match="differ"):
        mismatch_rows.mirror_devices("cm_uneven", (CASES / "mismatch_uneven_mirror.spice").read_text())


def test_unequal_pair_sides_fail():
    with pytest.raises(SystemExit, match="equal finger counts"):
        mismatch_rows.pair_devices("cc_uneven", (CASES / "mismatch_uneven_pair.spice").read_text())


def test_broken_string_fails():
    with pytest.raises(SystemExit, match="t0 to t3"):
        mismatch_rows.string_devices("rs_broken", (CASES / "mismatch_broken_string.spice").read_text())


def test_deck_without_its_current_fails():
    parameters = mismatch_rows.deck_parameters(CASES / "mismatch_no_iref.sp")
    with pytest.raises(SystemExit, match="sets no .param iref"):
        mismatch_rows.parameter(parameters, "iref", "mismatch_no_iref.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        mismatch_rows.deck_parameters(tmp_path / "mirror.sp")


def test_missing_sigma_cell_fails():
    with pytest.raises(SystemExit, match="no cm_small"):
        mismatch_rows.rows({}, mismatch_rows.corners())
