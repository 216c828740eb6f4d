import os
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
from ganlay import tech


def test_readme_example_under_klayout(tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, GANLAY_ROOT=str(ROOT),
                       KLAYOUT_PATH=str(tech.klayout_tech()))
    out = tmp_path / "segment"
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "examples" / "segment.py"), "-rd", f"out={out}"],
                         env=environment, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr

    layout = db.Layout()
    layout.read(str(out) + ".gds")
    top = layout.cell("segment")
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == {"p", "n", "g", "b"}
    spice = (tmp_path / "segment.spice").read_text()
    assert spice.startswith(".subckt segment p n g b")
