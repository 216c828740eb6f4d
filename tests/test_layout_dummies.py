import random
import subprocess
import sys

import klayout.db as db
import pytest

from ganlay import build, devices, layout_check, tech
from ganlay.geometry import Box
from ganlay.route import Drawer

ROOT = build.ROOT
DEVICE_GAP = 1.0
RAIL_GAP = 1.0
MOS = {"nmos": devices.nmos_hv, "pmos": devices.pmos_hv}
RESISTORS = {"rhigh": devices.rhigh, "rppd": devices.rppd}
FOUR = [(1.0, 0.45)] * 4
BODIES = [(0.5, 2.0)] * 4


class Sheet:
    """A test cell holding rows of single-finger devices or resistor bodies, each on its own island."""

    def __init__(self):
        self.layout = build.new_layout()
        self.cell = self.layout.create_cell("row")
        self.drawer = Drawer(self.layout, self.cell)
        self.rails = []
        self.placed = []

    def row(self, kind, sizes, dummies=(0, -1), loose=None, rail="b", y=0.0):
        """Draws one row from y up with a Metal1 rail above it; returns the top of the rail."""
        count = len(sizes)
        dummies = {index % count for index in dummies}
        loose = {index % count: names for index, names in (loose or {}).items()}
        placed, x = [], 0.0
        for w, l in sizes:
            device = (MOS if kind in MOS else RESISTORS)[kind](self.layout, self.cell, w, l, x=x, y=y)
            placed.append((device, w, l))
            x = device.bbox.right + DEVICE_GAP
        top = max(device.bbox.top for device, _, _ in placed)
        strip = Box(-1.0, top + RAIL_GAP, x, top + RAIL_GAP + 0.4)

        # one label per rail name, further rails joined to the first at the left edge
        same = [box for name, box in self.rails if name == rail]
        if same:
            self.drawer.rect("Metal1.drawing", strip)
            self.drawer.rect("Metal1.drawing", Box(-1.0, same[0].bottom, -0.6, strip.top))
        else:
            self.drawer.pin("Metal1", strip, rail)
        self.rails.append((rail, strip))

        for index, (device, w, _) in enumerate(placed):
            if index in dummies and kind in MOS:
                self.tie_mos(strip, device, y + w, loose.get(index, ()))
            elif index in dummies:
                self.tie_resistor(strip, device, "left" if index == 0 else "right", loose.get(index, ()))
        self.placed += placed
        return strip.top

    def up(self, box, rail):
        self.drawer.rect("Metal1.drawing", Box(box.left, box.top - 0.05, box.right, rail.bottom + 0.05))

    def tie_mos(self, rail, device, active_top, loose):
        left, right = sorted(device.boxes("Metal1.drawing"), key=lambda box: box.left)[:2]
        gate = device.boxes("GatPoly.drawing")[0]
        x, _ = gate.center
        cut = Box(x - 0.08, active_top + 0.3, x + 0.08, active_top + 0.46)
        self.drawer.rect("GatPoly.drawing", Box(gate.left, active_top, gate.right, cut.top + 0.07))
        self.drawer.rect("Cont.drawing", cut)
        pad = self.drawer.rect("Metal1.drawing", cut.grown(0.05))
        for name, box in (("gate", pad), ("left", left), ("right", right)):
            if name not in loose:
                self.up(box, rail)

    def tie_resistor(self, rail, device, side, loose):
        bottom, top = sorted(device.boxes("Metal1.drawing"), key=lambda box: box.bottom)
        if "top" not in loose:
            self.up(top, rail)
        if "bottom" not in loose:
            # around the body on the row's outer side
            edge = bottom.left - 0.6 if side == "left" else bottom.right + 0.3
            self.drawer.rect("Metal1.drawing", Box(min(edge, bottom.left), bottom.bottom,
                                                   max(edge + 0.3, bottom.right), bottom.top))
            self.up(Box(edge, bottom.bottom, edge + 0.3, bottom.top), rail)

    def write(self, folder, name="row"):
        self.cell.name = name
        gds = folder / f"{name}.gds"
        self.layout.write(str(gds))
        return gds


def one_row(kind, sizes, dummies=(0, -1), loose=None, rail="b"):
    """A cell of one row, stated by default as one row of four."""
    sheet = Sheet()
    sheet.row(kind, sizes, dummies, loose, rail)
    sheet.stated = ((kind, 4),)
    return sheet


def stated(catalogue, *rows, name="row"):
    return catalogue.Entry(name, "test", {}, dummies=tuple(catalogue.Row(*row) for row in rows))


def check(catalogue, row, tmp_path, *rows):
    entry = stated(catalogue, *(rows or row.stated))
    return layout_check.check(entry, row.write(tmp_path))


# correct rows
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_row_passes(catalogue, tmp_path, kind):
    assert check(catalogue, one_row(kind, FOUR), tmp_path) == []


@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
def test_resistor_row_passes(catalogue, tmp_path, kind):
    assert check(catalogue, one_row(kind, BODIES), tmp_path) == []


@pytest.mark.parametrize("lower, upper", [(4, 6), (6, 4)])
def test_rows_are_taken_bottom_to_top(catalogue, tmp_path, lower, upper):
    sheet = Sheet()
    top = sheet.row("nmos", [(1.0, 0.45)] * lower)
    sheet.row("nmos", [(0.5, 0.9)] * upper, y=top + 1.0)
    assert check(catalogue, sheet, tmp_path, ("nmos", lower), ("nmos", upper)) == []
    found = check(catalogue, sheet, tmp_path, ("nmos", upper), ("nmos", lower))
    assert found == [f"nmos row 1: {lower} gates found, {upper} stated",
                     f"nmos row 2: {upper} gates found, {lower} stated"]


def test_mos_and_resistor_rows_in_one_cell_pass(catalogue, tmp_path):
    sheet = Sheet()
    top = sheet.row("pmos", FOUR)
    top = sheet.row("rppd", BODIES * 2, y=top + 1.5)
    sheet.row("nmos", FOUR[:3], y=top + 1.0)
    found = check(catalogue, sheet, tmp_path, ("pmos", 4), ("rppd", 8), ("nmos", 3))
    assert found == []


# removed dummies
@pytest.mark.parametrize("kind, sizes", [("nmos", FOUR), ("rhigh", BODIES)])
@pytest.mark.parametrize("side, kept", [("left", slice(1, None)), ("right", slice(None, -1))])
def test_removed_dummy_fails(catalogue, tmp_path, kind, sizes, side, kept):
    dummies = (-1,) if side == "left" else (0,)
    found = check(catalogue, one_row(kind, sizes[kept], dummies), tmp_path)
    noun = "gates" if kind == "nmos" else "bodies"
    assert found[0] == f"{kind} row 1: 3 {noun} found, 4 stated"
    assert len(found) == 2 and found[1].startswith(f"{kind} row 1 {side}: missing dummy")


# dummies of another size
@pytest.mark.parametrize("kind, sizes, changed, message", [
    ("nmos", FOUR, (0.8, 0.45), "nmos row 1 left: dummy W 0.8 differs from its neighbour's 1"),
    ("nmos", FOUR, (1.0, 0.5), "nmos row 1 left: dummy L 0.5 differs from its neighbour's 0.45"),
    ("rppd", BODIES, (0.6, 2.0), "rppd row 1 left: dummy W 0.6 differs from its neighbour's 0.5"),
    ("rppd", BODIES, (0.5, 2.5), "rppd row 1 left: dummy L 2.5 differs from its neighbour's 2"),
])
def test_left_dummy_of_another_size_fails(catalogue, tmp_path, kind, sizes, changed, message):
    found = check(catalogue, one_row(kind, [changed] + sizes[1:]), tmp_path)
    assert found == [message]


@pytest.mark.parametrize("kind, sizes, changed, message", [
    ("pmos", FOUR, (1.2, 0.45), "pmos row 1 right: dummy W 1.2 differs from its neighbour's 1"),
    ("pmos", FOUR, (1.0, 0.9), "pmos row 1 right: dummy L 0.9 differs from its neighbour's 0.45"),
    ("rhigh", BODIES, (1.0, 2.0), "rhigh row 1 right: dummy W 1 differs from its neighbour's 0.5"),
    ("rhigh", BODIES, (0.5, 1.5), "rhigh row 1 right: dummy L 1.5 differs from its neighbour's 2"),
])
def test_right_dummy_of_another_size_fails(catalogue, tmp_path, kind, sizes, changed, message):
    found = check(catalogue, one_row(kind, sizes[:-1] + [changed]), tmp_path)
    assert found == [message]


# fingers that differ, in both orders
@pytest.mark.parametrize("first, second", [(1.0, 0.6), (0.6, 1.0)])
def test_fingers_of_two_widths_fail(catalogue, tmp_path, first, second):
    sizes = [(first, 0.45)] * 2 + [(second, 0.45)] * 2
    found = check(catalogue, one_row("nmos", sizes), tmp_path)
    assert found == [f"nmos row 1: gate 3 W {second:g} differs from gate 2's {first:g}"]


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_bodies_of_two_lengths_fail(catalogue, tmp_path, first, second):
    sizes = [(0.5, first)] * 2 + [(0.5, second)] * 2
    found = check(catalogue, one_row("rhigh", sizes), tmp_path)
    assert found == [f"rhigh row 1: body 3 L {second:g} differs from body 2's {first:g}"]


# terminals off the rail
@pytest.mark.parametrize("index, side", [(0, "left"), (-1, "right")])
def test_dummy_gate_off_the_rail_fails(catalogue, tmp_path, index, side):
    row = one_row("nmos", FOUR, loose={index: ("gate",)})
    found = check(catalogue, row, tmp_path)
    assert len(found) == 1
    assert found[0].startswith(f"nmos row 1 {side}: the gate of the dummy gate at")
    assert found[0].endswith("not tied to b")


def test_dummy_diffusion_off_the_rail_fails(catalogue, tmp_path):
    found = check(catalogue, one_row("pmos", FOUR, loose={-1: ("left", "right")}), tmp_path)
    assert len(found) == 1
    assert found[0].startswith("pmos row 1 right: the left source/drain and right source/drain of the dummy")


@pytest.mark.parametrize("index, side, head", [(0, "left", "bottom"), (-1, "right", "top")])
def test_dummy_head_off_the_rail_fails(catalogue, tmp_path, index, side, head):
    found = check(catalogue, one_row("rhigh", BODIES, loose={index: (head,)}), tmp_path)
    assert len(found) == 1
    assert found[0].startswith(f"rhigh row 1 {side}: the {head} head of the dummy body at")


def test_dummy_sharing_its_activ_fails(catalogue, tmp_path):
    row = one_row("nmos", FOUR)
    first, second = (device.boxes("Activ.drawing") for device, _, _ in row.placed[:2])
    bridge = Box(max(box.right for box in first) - 0.1, 0.3, min(box.left for box in second) + 0.1, 0.7)
    row.drawer.rect("Activ.drawing", bridge)
    found = check(catalogue, row, tmp_path)
    assert len(found) == 1
    assert found[0].startswith("nmos row 1 left: the dummy gate at")
    assert found[0].endswith("shares its Activ with another gate")


def test_dummy_sharing_a_head_fails(catalogue, tmp_path):
    row = one_row("rppd", BODIES)
    first, second = (device.boxes("GatPoly.drawing") for device, _, _ in row.placed[-2:])
    head = max(first, key=lambda box: box.top)
    row.drawer.rect("GatPoly.drawing", Box(head.left, head.top - 0.1, max(box.right for box in second), head.top))
    found = check(catalogue, row, tmp_path)
    assert len(found) == 1
    assert found[0].startswith("rppd row 1 right: the dummy body at")
    assert found[0].endswith("shares a head with another body")


def test_other_rail(catalogue, tmp_path):
    row = one_row("nmos", FOUR, rail="vss")
    assert check(catalogue, row, tmp_path, ("nmos", 4, "vss")) == []
    found = check(catalogue, row, tmp_path, ("nmos", 4))
    assert len(found) == 1 and found[0].endswith("has no label b on Metal1 or Metal2 in row")


@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_label_off_the_metal_fails(catalogue, tmp_path, metal):
    row = one_row("nmos", FOUR)
    row.cell.shapes(row.drawer.index(f"{metal}.pin")).insert(db.DText("b", db.DTrans(db.DVector(-5.0, -5.0))))
    found = check(catalogue, row, tmp_path)
    assert found == [f"label b at (-5.000, -5.000) is not on {metal}"]


def test_split_rail_fails(catalogue, tmp_path):
    row = one_row("nmos", FOUR)
    row.drawer.pin("Metal2", Box(-5.0, -5.0, -4.0, -4.0), "b")
    assert check(catalogue, row, tmp_path) == ["the labels b sit on 2 separate nets"]


def test_rail_on_metal2_passes(catalogue, tmp_path):
    sheet = Sheet()
    sheet.row("nmos", FOUR, rail="rail1")
    rail = sheet.rails[0][1]
    sheet.drawer.via1(Box(rail.left + 0.1, rail.bottom + 0.1, rail.left + 0.3, rail.top - 0.1))
    sheet.drawer.pin("Metal2", Box(rail.left - 2.0, rail.bottom, rail.left + 0.3, rail.top), "b")
    assert check(catalogue, sheet, tmp_path, ("nmos", 4)) == []


# rows against the statement
def test_count_one_past_fails(catalogue, tmp_path):
    row = one_row("rppd", BODIES)
    assert check(catalogue, row, tmp_path, ("rppd", 5)) == ["rppd row 1: 4 bodies found, 5 stated"]
    assert check(catalogue, row, tmp_path, ("rppd", 3)) == ["rppd row 1: 4 bodies found, 3 stated"]


def test_absent_row_fails(catalogue, tmp_path):
    row = one_row("nmos", FOUR)
    assert check(catalogue, row, tmp_path, ("nmos", 4), ("nmos", 4)) == ["nmos: 1 row found, 2 stated"]
    assert check(catalogue, row, tmp_path, ("nmos", 4), ("pmos", 4)) == ["pmos: 0 rows found, 1 stated"]


def test_kinds_are_told_apart(catalogue, tmp_path):
    assert check(catalogue, one_row("pmos", FOUR), tmp_path, ("nmos", 4)) == ["nmos: 0 rows found, 1 stated"]
    assert check(catalogue, one_row("nmos", FOUR), tmp_path, ("pmos", 4)) == ["pmos: 0 rows found, 1 stated"]
    found = check(catalogue, one_row("rppd", BODIES), tmp_path, ("rhigh", 4))
    assert found == ["rhigh: 0 rows found, 1 stated"]
    found = check(catalogue, one_row("rhigh", BODIES), tmp_path, ("rppd", 4))
    assert found == ["rppd: 0 rows found, 1 stated"]


@pytest.mark.parametrize("row, words", [
    (("nmos", 2), "count 2 must be a whole number of at least 3"),
    (("nmos", 4.0), "count 4.0 must be a whole number of at least 3"),
    (("mos", 4), "kind must be one of nmos, pmos, rhigh, rppd"),
    (("rhigh", 4, ""), "rail '' must name a port"),
])
def test_garbled_statement_fails(catalogue, tmp_path, row, words):
    found = check(catalogue, one_row("nmos", FOUR), tmp_path, row)
    assert len(found) == 1 and words in found[0]


def test_statement_that_is_not_a_row_fails(catalogue, tmp_path):
    entry = catalogue.Entry("row", "test", {}, dummies=(("nmos", "switch"),))
    found = layout_check.check(entry, one_row("nmos", FOUR).write(tmp_path))
    assert len(found) == 1 and "kind must be one of" in found[0]


# unreadable inputs
def test_missing_gds_fails(catalogue, tmp_path):
    found = layout_check.check(stated(catalogue, ("nmos", 4)), tmp_path / "row.gds")
    assert len(found) == 1 and found[0].startswith("no layout file")


def test_garbled_gds_fails(catalogue, tmp_path):
    gds = tmp_path / "row.gds"
    gds.write_bytes(random.Random(11).randbytes(4096))
    found = layout_check.check(stated(catalogue, ("nmos", 4)), gds)
    assert len(found) == 1 and "is not a readable GDS file" in found[0]


def test_missing_layer_fails(catalogue, tmp_path):
    # flattened first, because reading a GDS in a process that holds SG13_dev redraws its PCells from the library
    row = one_row("rhigh", BODIES)
    row.cell.flatten(True)
    row.cell.shapes(row.drawer.index("Cont.drawing")).clear()
    found = check(catalogue, row, tmp_path)
    assert len(found) == 1 and "has no Cont.drawing shapes" in found[0]


# command line
def test_command_line_fails_a_row_without_its_right_dummy(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    one_row("nmos", FOUR).write(gds, "nmos_row")
    one_row("nmos", FOUR[:-1], dummies=(0,)).write(gds, "nmos_row_short")
    result = subprocess.run([sys.executable, "-m", "ganlay.layout_check", "--gds-dir", str(gds),
                             "--catalog", str(ROOT / "tests" / "cases" / "dummy_rows.py")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "pass nmos_row"
    assert lines[1].startswith("fail nmos_row_short: nmos row 1: 3 gates found, 4 stated; nmos row 1 right: missing dummy")
    assert len(lines) == 2
