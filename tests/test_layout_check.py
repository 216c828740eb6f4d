import dataclasses
import random
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from ganlay import build, layout_check, tech

ROOT = build.ROOT
CELLS = ("gr_p_small", "sr_medium_pring", "sr_medium_nring", "sr_small")


@pytest.fixture(scope="module")
def built(tmp_path_factory, catalogue):
    out = tmp_path_factory.mktemp("built")
    return {name: build.write(catalogue.entry(name), out)[0] for name in CELLS}


@pytest.fixture
def copy(built, tmp_path):
    def copied(name):
        target = tmp_path / "gds" / f"{name}.gds"
        target.parent.mkdir(exist_ok=True)
        shutil.copyfile(built[name], target)
        return target
    return copied


def problems(catalogue, name, gds, **changes):
    entry = dataclasses.replace(catalogue.entry(name), **changes)
    return layout_check.check(entry, gds)


def edit(gds, name, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.cell(name))
    layout.write(str(gds))


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*tech.layer(name)))


def ring_sides(layout, cell):
    """The four Activ boxes the ring generator draws in the top cell, by side."""
    boxes = [shape.box for shape in shapes(layout, cell, "Activ.drawing").each()]
    assert len(boxes) == 4
    bottom = min(boxes, key=lambda box: box.bottom)
    top = max(boxes, key=lambda box: box.top)
    left, right = sorted((box for box in boxes if box not in (bottom, top)), key=lambda box: box.left)
    return {"bottom": bottom, "top": top, "left": left, "right": right}


def erase(side, layers):
    def change(layout, cell):
        box = ring_sides(layout, cell)[side]
        for name in layers:
            found = shapes(layout, cell, name)
            for shape in [shape for shape in found.each() if shape.bbox().inside(box)]:
                found.erase(shape)
    return change


# closed rings
@pytest.mark.parametrize("name", ["gr_p_small", "sr_medium_pring", "sr_medium_nring"])
def test_closed_ring_passes(catalogue, built, name):
    assert problems(catalogue, name, built[name]) == []


def test_unringed_cell_passes(catalogue, built):
    assert problems(catalogue, "sr_small", built["sr_small"]) == []


# open rings
@pytest.mark.parametrize("name", ["gr_p_small", "sr_medium_nring"])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_deleted_side_fails(catalogue, copy, name, side):
    gds = copy(name)
    edit(gds, name, erase(side, ["Activ.drawing", "Metal1.drawing", "Cont.drawing"]))
    diffusion = layout_check.RING_DIFFUSION[catalogue.entry(name).ring]
    found = problems(catalogue, name, gds)
    assert found == [f"ring is not closed: the {diffusion} has a gap on the {side} side"]


def test_missing_ring_fails(catalogue, built):
    found = problems(catalogue, "sr_small", built["sr_small"], ring="p")
    assert len(found) == 1 and found[0].startswith("stated ring p is missing")


def test_wrong_ring_kind_fails(catalogue, built):
    found = problems(catalogue, "sr_medium_pring", built["sr_medium_pring"], ring="n")
    assert len(found) == 1 and "no NWell.drawing shapes" in found[0]


def test_device_outside_ring_fails(catalogue, copy):
    gds = copy("sr_medium_pring")

    def moved(layout, cell):
        switch = layout.cell("nmosHV").cell_index()
        cell.insert(db.CellInstArray(switch, db.Trans(db.Vector(cell.bbox().right + 2000, 0))))

    edit(gds, "sr_medium_pring", moved)
    found = problems(catalogue, "sr_medium_pring", gds)
    assert len(found) == 1 and found[0].endswith("reaches outside the ring opening")


def test_resistor_outside_ring_fails(catalogue, copy):
    gds = copy("sr_medium_nring")

    def moved(layout, cell):
        resistor = next(instance for instance in cell.each_inst() if layout.cell(instance.cell_index).name.startswith("rhigh"))
        resistor.transform(db.Trans(db.Vector(-cell.bbox().width(), 0)))

    edit(gds, "sr_medium_nring", moved)
    found = problems(catalogue, "sr_medium_nring", gds)
    assert len(found) == 1 and found[0].startswith("resistor body at")
    assert found[0].endswith("reaches outside the ring opening")


def test_side_without_contacts_fails(catalogue, copy):
    gds = copy("gr_p_small")
    edit(gds, "gr_p_small", erase("left", ["Cont.drawing"]))
    found = problems(catalogue, "gr_p_small", gds)
    assert found == ["the left side of the ring has no contacts between diffusion and Metal1"]


def test_open_metal1_fails(catalogue, copy):
    gds = copy("gr_p_small")
    edit(gds, "gr_p_small", erase("top", ["Metal1.drawing"]))
    found = problems(catalogue, "gr_p_small", gds)
    assert found == ["Metal1 over the ring is open (gap on the top side)",
                     "the top side of the ring has no contacts between diffusion and Metal1"]


# unreadable inputs
def test_missing_gds_fails(catalogue, tmp_path):
    found = problems(catalogue, "gr_p_small", tmp_path / "gr_p_small.gds")
    assert len(found) == 1 and found[0].startswith("no layout file")


def test_garbled_gds_fails(catalogue, tmp_path):
    gds = tmp_path / "gr_p_small.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    found = problems(catalogue, "gr_p_small", gds)
    assert len(found) == 1 and "is not a readable GDS file" in found[0]


def test_truncated_gds_fails(catalogue, built, tmp_path):
    gds = tmp_path / "gr_p_small.gds"
    whole = built["gr_p_small"].read_bytes()
    gds.write_bytes(whole[:len(whole) // 2])
    found = problems(catalogue, "gr_p_small", gds)
    assert len(found) == 1 and "is not a readable GDS file" in found[0]


def test_gds_without_the_cell_fails(catalogue, built):
    found = problems(catalogue, "gr_p_small", built["sr_medium_pring"])
    assert len(found) == 1 and "holds no cell gr_p_small" in found[0]


def test_unringed_gds_without_the_cell_fails(catalogue, built):
    found = problems(catalogue, "sr_small", built["gr_p_small"])
    assert len(found) == 1 and "holds no cell sr_small" in found[0]


def test_gds_without_diffusion_fails(catalogue, copy):
    gds = copy("gr_p_small")
    edit(gds, "gr_p_small", lambda layout, cell: shapes(layout, cell, "Activ.drawing").clear())
    found = problems(catalogue, "gr_p_small", gds)
    assert len(found) == 1 and "no Activ.drawing shapes" in found[0]


# command line
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "ganlay.layout_check", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_line_exit_codes(built, copy):
    folder = built["gr_p_small"].parent
    passed = run("--gds-dir", folder, "gr_p_small", "sr_medium_nring")
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines() == ["pass gr_p_small", "pass sr_medium_nring"]

    gds = copy("gr_p_small")
    edit(gds, "gr_p_small", erase("right", ["Activ.drawing", "Metal1.drawing", "Cont.drawing"]))
    shutil.copyfile(built["sr_medium_nring"], gds.parent / "sr_medium_nring.gds")
    failed = run("--gds-dir", gds.parent, "sr_medium_nring", "gr_p_small", "no_such_cell")
    assert failed.returncode == 1
    lines = failed.stdout.splitlines()
    assert lines[0] == "pass sr_medium_nring"
    assert lines[1].startswith("fail gr_p_small: ring is not closed")
    assert lines[2] == "fail no_such_cell: not in the catalogue"


# a block's placed cells, read where the block places them
BLOCK = ROOT / "build" / "gds" / "pga.gds"
BLOCK_CHECKS = ROOT / "blocks" / "pga" / "checks.py"


def block_copy(tmp_path, change=None):
    assert BLOCK.is_file(), "build/gds/pga.gds is not built (make layout)"
    layout = db.Layout()
    layout.read(str(BLOCK))
    if change is not None:
        change(layout, layout.cell("pga"))
    path = tmp_path / "pga.gds"
    layout.write(str(path))
    return path


def relabel(names):
    def change(layout, top):
        index = layout.find_layer(*tech.layer("Metal2.text"))
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            if shape.text_string in names:
                text = shape.text
                text.string = names[shape.text_string]
                shape.text = text
    return change


def test_the_built_block_passes_where_it_places_its_cells():
    done = run("--catalog", BLOCK_CHECKS, "--gds", BLOCK, "--top", "pga")
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(done.stdout.splitlines()) == 15


def test_the_placed_cells_alone_have_no_rail_to_check():
    done = run("--catalog", BLOCK_CHECKS, "--gds", BLOCK, "pga_stack")
    assert done.returncode == 1
    assert "has no label vss on Metal1 or Metal2 in pga_stack" in done.stdout


def test_dummies_on_the_other_rail_of_the_block_fail(tmp_path):
    gds = block_copy(tmp_path, relabel({"vss": "vdd", "vdd": "vss"}))
    done = run("--catalog", BLOCK_CHECKS, "--gds", gds, "--top", "pga", "pga_stack", "pga_logic_p")
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[0].startswith("fail pga_stack: nmos row 1 left: missing dummy"), lines
    assert lines[1].startswith("fail pga_logic_p: pmos row 1 left: missing dummy"), lines


def test_a_rail_the_block_does_not_label_fails(tmp_path):
    gds = block_copy(tmp_path, relabel({"vss": "ground"}))
    done = run("--catalog", BLOCK_CHECKS, "--gds", gds, "--top", "pga", "pga_stack")
    assert done.returncode == 1
    assert "has no label vss on Metal1 or Metal2 in pga" in done.stdout


def test_a_cell_placed_twice_fails(tmp_path):
    def twice(layout, top):
        placed = next(instance for instance in top.each_inst() if instance.cell.name == "pga_stack")
        top.insert(db.CellInstArray(placed.cell_index, db.Trans(db.Vector(0, -400000))))
    gds = block_copy(tmp_path, twice)
    done = run("--catalog", BLOCK_CHECKS, "--gds", gds, "--top", "pga", "pga_stack")
    assert done.returncode == 1
    assert "pga places pga_stack 2 times" in done.stdout


def test_a_missing_top_cell_fails():
    done = run("--catalog", BLOCK_CHECKS, "--gds", BLOCK, "--top", "nocell", "pga_stack")
    assert done.returncode == 1
    assert "holds no cell nocell" in done.stdout
