import importlib.util
import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ganlay import layout_check, tech

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "blocks" / "pga" / "layout.py"
SIZING = ROOT / "blocks" / "pga" / "sizing.json"
BUILT = ROOT / "build" / "gds" / "pga.gds"
BENCHES = ROOT / "benches" / "pga"


def module():
    spec = importlib.util.spec_from_file_location("pga_layout", SCRIPT)
    found = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(found)
    return found


def sizing(tmp_path, change):
    data = json.loads(SIZING.read_text())
    change(data["instances"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def run(tmp_path, path):
    out = tmp_path / "out"
    return subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"out={out}", "-rd", f"sizing={path}"],
                          capture_output=True, text=True, timeout=300), out / "gds" / "pga.gds"


def test_a_missing_sizing_stops_the_script_and_writes_no_layout(tmp_path):
    done, gds = run(tmp_path, tmp_path / "none.json")
    assert done.returncode != 0
    assert "no sizing file" in done.stdout
    assert not gds.exists()


def test_a_garbled_sizing_stops_the_script(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"instances": {"M1P": {"w": 32.0, "l": 0.5}}}')
    done, gds = run(tmp_path, path)
    assert done.returncode != 0 and "garbled" in done.stdout
    assert not gds.exists()
    path.write_text("{ not json")
    done, gds = run(tmp_path, path)
    assert done.returncode != 0 and "garbled" in done.stdout


def test_an_instance_that_is_not_placed_is_named(tmp_path):
    layout = module()
    sizes = layout.read_sizing(sizing(tmp_path, lambda table: table.update(MSPARE={"w": 1.0, "l": 1.0, "ng": 1})))
    with pytest.raises(layout.LayoutError, match="places no MSPARE"):
        layout.Block(sizes).floorplan()


def test_an_instance_missing_from_the_sizing_is_named(tmp_path):
    layout = module()
    sizes = layout.read_sizing(sizing(tmp_path, lambda table: table.pop("MD1")))
    with pytest.raises(layout.LayoutError, match="MD1"):
        layout.Block(sizes).floorplan()


@pytest.mark.parametrize("name", ["M1N", "MSB3", "RLN"])
def test_a_device_of_the_pair_bank_or_loads_missing_from_the_sizing_is_named(tmp_path, name):
    layout = module()
    sizes = layout.read_sizing(sizing(tmp_path, lambda table: table.pop(name)))
    with pytest.raises(layout.LayoutError, match=f"instance {name} of the floorplan is not in the sizing"):
        layout.Block(sizes).floorplan()


def test_a_finger_count_that_does_not_fill_its_places_is_named(tmp_path):
    layout = module()
    sizes = layout.read_sizing(sizing(tmp_path, lambda table: table["MI1P"].update(ng=16, w=32.0)))
    with pytest.raises(layout.LayoutError, match="MI1P: 14 fingers placed, the sizing has 16"):
        layout.Block(sizes).floorplan()


def test_a_finger_of_another_size_in_a_row_is_named(tmp_path):
    layout = module()
    sizes = layout.read_sizing(sizing(tmp_path, lambda table: table["MP2"].update(l=3.0)))
    with pytest.raises(layout.LayoutError, match="MP2"):
        layout.Block(sizes).floorplan()


@pytest.mark.parametrize("longer", ["MSA1", "MSB1"])
def test_switches_of_one_unit_that_differ_are_named(tmp_path, longer):
    layout = module()
    sizes = layout.read_sizing(sizing(tmp_path, lambda table: table[longer].update(l=2 * table[longer]["l"])))
    with pytest.raises(layout.LayoutError, match="MSA1 and MSB1 of RU1 differ in the sizing"):
        layout.Block(sizes).floorplan()


@pytest.mark.parametrize("unit", ["RU4", "RU7"])
def test_bank_units_of_another_resistor_are_refused(tmp_path, unit):
    layout = module()
    sizes = layout.read_sizing(sizing(tmp_path, lambda table: table[unit].update(l=table[unit]["l"] + 1.0)))
    with pytest.raises(layout.LayoutError, match="the bank's units differ in the sizing"):
        layout.Block(sizes).floorplan()


def test_a_bank_switch_of_two_fingers_is_refused(tmp_path):
    def fingered(table):
        for name in ("MSA2", "MSB2"):
            table[name].update(ng=2)

    layout = module()
    with pytest.raises(layout.LayoutError, match="MSA2 and MSB2 of RU2 have ng=2"):
        layout.Block(layout.read_sizing(sizing(tmp_path, fingered))).floorplan()


def test_bank_units_of_two_bodies_are_refused(tmp_path):
    def fingered(table):
        for number in range(8):
            table[f"RU{number}"].update(ng=2)

    layout = module()
    with pytest.raises(layout.LayoutError, match="the bank's units have ng=2"):
        layout.Block(layout.read_sizing(sizing(tmp_path, fingered))).floorplan()


@pytest.mark.parametrize("name", ["MHU1", "MHU7"])
def test_bank_pull_downs_of_unequal_sizes_are_refused(tmp_path, name):
    def widened(table):
        table[name].update(w=2 * table[name]["w"])

    layout = module()
    with pytest.raises(layout.LayoutError, match="the bank's pull-downs .* differ in the sizing"):
        layout.Block(layout.read_sizing(sizing(tmp_path, widened))).floorplan()


def test_bank_pull_downs_of_two_fingers_are_refused(tmp_path):
    def fingered(table):
        for number in range(1, 8):
            table[f"MHU{number}"].update(ng=2)

    layout = module()
    with pytest.raises(layout.LayoutError, match="the bank's pull-downs have ng=2"):
        layout.Block(layout.read_sizing(sizing(tmp_path, fingered))).floorplan()


def test_longer_switches_of_one_unit_are_drawn_in_its_place(tmp_path):
    def doubled(table):
        for name in ("MSA1", "MSB1"):
            table[name].update(l=2 * table[name]["l"])

    done, gds = run(tmp_path, sizing(tmp_path, doubled))
    assert done.returncode == 0, done.stdout + done.stderr
    table = json.loads(SIZING.read_text())["instances"]
    lengths = [2 * table["MSA1"]["l"] if unit == "RU1" else table[f"MSA{unit[2:]}"]["l"] for unit, _ in module().UNITS]
    row = [lengths[0], *lengths, lengths[-1]]
    cell = layout_check.Cell(gds, "pga_bank")
    holds, *rows = layout_check.rows_of(layout_check.mos_devices(cell))
    assert [[round(device.l * cell.layout.dbu, 3) for device in found] for found in rows] == [row, row]
    assert row.count(2 * table["MSA1"]["l"]) == 1
    assert [round(device.l * cell.layout.dbu, 3) for device in holds] == [table["MHU1"]["l"]] * 9


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("pga")
    found = set()
    for metal in ("Metal2", "Metal3"):
        for purpose in ("text", "pin"):
            index = layout.find_layer(*tech.layer(f"{metal}.{purpose}"))
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found.add(shape.text_string)
    return found


# the stability bench makes this net itself, in its copy of the netlist
MADE_BY_A_BENCH = {"xp_break"}


def inlined(deck):
    """The deck's text with each file that it includes from $ROOT in place of the include line."""
    return re.sub(r"^\.include \$ROOT/(\S+)\s*$", lambda match: (ROOT / match.group(1)).read_text(), deck.read_text(),
                  flags=re.IGNORECASE | re.MULTILINE)


def bench_nets():
    names = set()
    for deck in BENCHES.glob("*.sp"):
        names |= set(re.findall(r"xdut\.([a-z_][a-z0-9_]*)", inlined(deck), re.IGNORECASE))
    return {name.lower() for name in names} - MADE_BY_A_BENCH


def test_the_net_made_by_the_stability_bench_is_its_break():
    spec = importlib.util.spec_from_file_location("stability", BENCHES / "stability.py")
    stability = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stability)
    assert MADE_BY_A_BENCH == {stability.BREAK}


def test_the_benches_name_inner_nets():
    assert {"pb", "vc", "vk", "xp", "xn", "sp", "sn"} <= bench_nets()


def test_every_net_a_bench_names_is_labelled_in_the_built_layout():
    assert BUILT.is_file(), "build/gds/pga.gds is not built (make layout)"
    missing = bench_nets() - labels(BUILT)
    assert not missing, f"nets the benches name but the layout does not label: {sorted(missing)}"


def test_every_port_is_a_pin_of_the_built_layout():
    assert BUILT.is_file(), "build/gds/pga.gds is not built (make layout)"
    layout = db.Layout()
    layout.read(str(BUILT))
    index = layout.find_layer(*tech.layer("Metal3.pin"))
    pins = {shape.text_string for shape in layout.cell("pga").shapes(index).each(db.Shapes.STexts)}
    assert pins == set(module().PORTS)


def test_a_label_missing_from_the_layout_is_found(tmp_path):
    layout = db.Layout()
    layout.read(str(BUILT))
    top = layout.cell("pga")
    index = layout.find_layer(*tech.layer("Metal2.text"))
    for shape in list(top.shapes(index).each(db.Shapes.STexts)):
        if shape.text_string == "vk":
            top.shapes(index).erase(shape)
    edited = tmp_path / "pga.gds"
    layout.write(str(edited))
    assert "vk" in bench_nets() - labels(edited)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def child_texts(path):
    """Texts on a metal layer in any cell below the top, as (cell, text)."""
    layout = db.Layout()
    layout.read(str(path))
    numbers = {tech.layer(f"{metal}.drawing")[0] for metal in METALS}
    top = layout.cell("pga")
    found = []
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            if layout.get_info(index).layer in numbers:
                found += [(cell.name, shape.text_string) for shape in cell.shapes(index).each(db.Shapes.STexts)]
    return found


def test_no_primitive_in_the_built_layout_carries_a_text_of_its_own():
    assert BUILT.is_file(), "build/gds/pga.gds is not built (make layout)"
    assert child_texts(BUILT) == []


def test_a_text_left_in_a_primitive_is_found(tmp_path):
    layout = db.Layout()
    layout.read(str(BUILT))
    cell = layout.cell("pga_loads")
    cell.shapes(layout.layer(*tech.layer("Metal1.pin"))).insert(db.DText("b", db.DTrans(db.DVector(0, 0))))
    edited = tmp_path / "pga.gds"
    layout.write(str(edited))
    assert child_texts(edited) == [("pga_loads", "b")]


def test_every_row_of_the_built_layout_is_held_by_the_block_catalogue():
    assert BUILT.is_file(), "build/gds/pga.gds is not built (make layout)"
    layout = db.Layout()
    layout.read(str(BUILT))
    placed = {layout.cell(index).name for index in layout.cell("pga").each_child_cell()}
    spec = importlib.util.spec_from_file_location("pga_checks", ROOT / "blocks" / "pga" / "checks.py")
    checks = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(checks)
    assert placed == {entry.name for entry in checks.CATALOG}
