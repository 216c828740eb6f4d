import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_lvs.sh"
STANDIN = ROOT / "tests" / "cases" / "standin_run_lvs.py"
FIXTURES = ROOT / "tests" / "fixtures"


@pytest.fixture
def kit(tmp_path):
    deck = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
    deck.mkdir(parents=True)
    shutil.copy(STANDIN, deck / "run_lvs.py")
    return tmp_path / "pdk"


def views(build, cells):
    """cells is {cell: 'FILE EXIT'}, the fixture that the stand-in deck prints and its exit code for that cell."""
    for folder in ("gds", "cdl"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    for cell, answer in cells.items():
        (build / "gds" / f"{cell}.gds").write_bytes(b"")
        fixture, code = answer.split()
        path = "none" if fixture == "none" else FIXTURES / fixture
        (build / "cdl" / f"{cell}.cdl").write_text(f"* standin: {path} {code}\n.subckt {cell} a\n.ends {cell}\n")


def run(kit, build, *cells):
    return subprocess.run(["sh", str(SCRIPT), str(build), *cells], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(kit), "PYTHON": shutil.which("python3")})


def test_a_match_passes(kit, tmp_path):
    views(tmp_path / "build", {"one": "kit_lvs_pass.txt 0"})
    done = run(kit, tmp_path / "build")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "match one: Comparison mode: PASS (netlists match)." in done.stdout
    assert "0 of 1 cells differ" in done.stdout


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_one_difference_fails_in_either_order(kit, tmp_path, order):
    views(tmp_path / "build", {"first": "kit_lvs_pass.txt 0", "second": "kit_lvs_fail.txt 0"})
    done = run(kit, tmp_path / "build", *order)
    assert done.returncode == 1
    assert "differ second: Comparison mode: FAIL (netlists do not match)." in done.stdout
    assert "match first" in done.stdout and "1 of 2 cells differ" in done.stdout


@pytest.mark.parametrize("answer, said", [
    ("kit_lvs_pass.txt 3", "differ one: Comparison mode: PASS"),
    ("none 0", "differ one: no outcome (exit 0)"),
    ("README.md 0", "differ one: no outcome (exit 0)"),
])
def test_a_failed_exit_or_a_missing_or_garbled_summary_fails(kit, tmp_path, answer, said):
    views(tmp_path / "build", {"one": answer})
    done = run(kit, tmp_path / "build")
    assert done.returncode == 1 and said in done.stdout


def test_a_missing_layout_fails(kit, tmp_path):
    views(tmp_path / "build", {"one": "kit_lvs_pass.txt 0"})
    (tmp_path / "build" / "gds" / "one.gds").unlink()
    done = run(kit, tmp_path / "build")
    assert done.returncode == 1 and "differ one: no outcome (exit missing)" in done.stdout


def test_a_missing_deck_fails(tmp_path):
    views(tmp_path / "build", {"one": "kit_lvs_pass.txt 0"})
    (tmp_path / "nokit").mkdir()
    done = run(tmp_path / "nokit", tmp_path / "build")
    assert done.returncode == 1 and "missing deck" in done.stderr


def test_no_views_fail(kit, tmp_path):
    (tmp_path / "build").mkdir()
    done = run(kit, tmp_path / "build")
    assert done.returncode == 1 and "no CDL views" in done.stderr
