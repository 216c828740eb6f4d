import os
import re
import shutil
import subprocess
import sys

import pytest

from ganlay import build, hand, tech

ROOT = build.ROOT
DECK = ROOT / "benches" / "primitives" / "segment.sp"
SEGMENTS = ("sr_small", "sr_medium", "sr_large", "sr_medium_pring", "sr_medium_nring")
CORNERS = {"tt": ("mos_tt", "res_typ", 3.3, 27), "slow_hot": ("mos_ss", "res_wcs", 3.0, 125)}


@pytest.fixture(scope="module")
def figures(tmp_path_factory, catalogue):
    """The segment bench run by ngspice on the generators' netlists, {corner: {figure: value}}."""
    folder = tmp_path_factory.mktemp("segment")
    netlists = [build.write(catalogue.entry(name), folder)[1] for name in SEGMENTS]
    models = tech.kit_root() / "libs.tech" / "ngspice"
    shutil.copyfile(models / ".spiceinit", folder / ".spiceinit")
    bench = DECK.read_text().split("\n", 1)[1]
    found = {}
    for corner, (mos, res, vdd, temp) in CORNERS.items():
        deck = folder / f"{corner}.sp"
        deck.write_text("\n".join([
            f"segment bench at {corner}",
            f".lib {models}/models/cornerMOShv.lib {mos}",
            f".lib {models}/models/cornerRES.lib {res}",
            f".temp {temp}",
            f".param vdd={vdd}",
            *(f".include {path}" for path in netlists),
            bench]))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                             env=os.environ | {"PDK": "ihp-sg13g2"})
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
        found[corner] = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
        assert len(found[corner]) == 2 * len(SEGMENTS), run.stdout[-2000:]
    return found


def resistor(catalogue, name, sheet_corner="typ", temp=hand.NOMINAL_TEMP):
    params = catalogue.entry(name).params
    return hand.rhigh_resistance(params["res_w"], params["res_l"], hand.sheet_resistance(sheet_corner), hand.rhigh_model(), temp)


@pytest.mark.parametrize("name", ["sr_small", "sr_medium", "sr_large"])
def test_resistor_part_matches_the_sheet_resistance(catalogue, figures, name):
    size = name.removeprefix("sr_")
    tt = figures["tt"]
    simulated = tt[f"r_{size}_kohm"] * 1000 * (1 - tt[f"share_{size}"])
    assert simulated == pytest.approx(resistor(catalogue, name), rel=0.02)


@pytest.mark.parametrize("name", ["sr_small", "sr_medium", "sr_large"])
def test_segment_is_twice_its_resistor_at_tt(catalogue, figures, name):
    size = name.removeprefix("sr_")
    assert figures["tt"][f"r_{size}_kohm"] * 1000 == pytest.approx(2 * resistor(catalogue, name), rel=0.1)


def test_switch_share_rises_at_the_slow_hot_corner(catalogue, figures):
    # the switches slow down while rhigh falls with temperature, so the share must rise
    tt, slow = figures["tt"], figures["slow_hot"]
    resistor_slow = resistor(catalogue, "sr_medium", "wcs", 125)
    assert slow["r_medium_kohm"] * 1000 * (1 - slow["share_medium"]) == pytest.approx(resistor_slow, rel=0.02)
    assert slow["share_medium"] > tt["share_medium"] + 0.05


def test_ringed_segments_match_the_bare_one(figures):
    tt = figures["tt"]
    for size in ("medium_pring", "medium_nring"):
        assert tt[f"r_{size}_kohm"] == pytest.approx(tt["r_medium_kohm"], rel=1e-6)


def test_committed_rows_match_a_fresh_derivation():
    run = subprocess.run([sys.executable, "scripts/segment_rows.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_stale_rows_are_found(tmp_path):
    stale = tmp_path / "segment.rows.toml"
    stale.write_text((ROOT / "signoff" / "segment.rows.toml").read_text().replace("min = 0.45", "min = 0.4", 1))
    run = subprocess.run([sys.executable, "scripts/segment_rows.py", "--check", "--out", str(stale)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 1 and "differs" in run.stdout
