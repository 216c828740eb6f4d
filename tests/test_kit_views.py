import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ganlay import build, tech
from ganlay.netlist import Subcircuit
from ganlay.primitives import resistor_string, switch_resistor


def device_lines(text, prefixes):
    return [line.split() for line in text.splitlines() if line[:1] in prefixes]


def region(cell, layout, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(cell, layout):
    found = []
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                found.append(shapes.shape().text.string)
            shapes.next()
    return found


# cdl writer
def test_dummy_on_one_net_is_left_out():
    subcircuit = Subcircuit("cell", ["a", "b"])
    subcircuit.mos("sg13_hv_nmos", "b", "b", "b", "b", 1.0, 0.5)
    subcircuit.resistor("rhigh", "b", "b", "b", 1.0, 4.0)
    assert subcircuit.cdl() == ".subckt cell a b\n.ends cell\n"
    assert len(device_lines(subcircuit.text(), "X")) == 2


def test_device_on_two_nets_is_kept():
    subcircuit = Subcircuit("cell", ["a", "b"])
    subcircuit.mos("sg13_hv_nmos", "a", "a", "b", "b", 1.0, 0.5)
    subcircuit.resistor("rhigh", "a", "b", "b", 1.0, 4.0)
    assert subcircuit.cdl() == (".subckt cell a b\n"
                                "M1 a a b b sg13_hv_nmos w=1u l=0.5u ng=1\n"
                                "R1 a b b rhigh w=1u l=4u b=0\n"
                                ".ends cell\n")


def test_subcircuit_instance_stays_an_instance():
    subcircuit = Subcircuit("top", ["x", "y"])
    subcircuit.instance("unit", ["x", "y"])
    assert "XI1 x y unit\n" in subcircuit.cdl() and "XI1 x y unit\n" in subcircuit.text()


def test_catalogue_cdl_is_the_netlist_less_its_dummies(catalogue):
    for entry in catalogue.CATALOG:
        _, made = build.build(entry)
        spice, cdl = made.spice.splitlines(), made.cdl.splitlines()
        assert cdl[0] == spice[0] and cdl[-1] == spice[-1], entry.name
        kept = [[words[0][1:], *words[1:]] for words in device_lines(made.spice, "X")
                if len(set(words[1:-4])) > 1]
        assert device_lines(made.cdl, "MR") == kept, entry.name
        stated = sum(2 for row in entry.dummies)
        assert len(device_lines(made.spice, "X")) - len(kept) == stated, entry.name


def test_cdl_view_is_written_beside_the_netlist(catalogue, tmp_path):
    entry = catalogue.entry("rs_small")
    _, spice = build.write(entry, tmp_path)
    cdl = tmp_path / "cdl" / "rs_small.cdl"
    assert cdl.is_file() and spice.is_file()
    assert cdl.read_text().endswith(build.build(entry)[1].cdl)


# ties and thick oxide as both LVS flows read them
def test_no_cell_carries_the_kit_tap_marks(catalogue):
    for entry in catalogue.CATALOG:
        layout, made = build.build(entry)
        marks = [text for text in texts(made.cell, layout) if text.lower() in ("sub!", "well")]
        assert not marks, f"{entry.name} carries the tap texts {marks}"
        assert region(made.cell, layout, "nBuLay.drawing").is_empty(), f"{entry.name} draws nBuLay"


def check_oxide(layout, cell, name):
    bodies = region(cell, layout, "PolyRes.drawing")
    oxide = region(cell, layout, "ThickGateOx.drawing")
    assert (bodies & oxide).is_empty(), f"{name}: ThickGateOx over a resistor body"
    gates = region(cell, layout, "GatPoly.drawing") & region(cell, layout, "Activ.drawing")
    assert (gates - oxide).is_empty(), f"{name}: a gate outside ThickGateOx"


def test_no_resistor_body_under_thick_oxide(catalogue):
    for entry in catalogue.CATALOG:
        layout, made = build.build(entry)
        check_oxide(layout, made.cell, entry.name)


@pytest.mark.parametrize("ring", [None, "p", "n"])
def test_no_resistor_body_under_thick_oxide_at_least_sizes(ring):
    layout = build.new_layout()
    segment = switch_resistor(layout, "segment", res_w=0.5, res_l=0.96, switch_w=0.3, switch_l=0.45, ring=ring)
    check_oxide(layout, segment.cell, "segment")
    string = resistor_string(layout, "string", model="rppd", w=0.5, l=0.5, segments=2, ring=ring)
    check_oxide(layout, string.cell, "string")


# the pga's view, made by the Makefile from xschem's netlist
ROOT = Path(__file__).resolve().parent.parent
XSCHEM_NETLIST = "* written by xschem\n.subckt pga vdd vss a\nXM1 a a vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n" \
    "XR1 vdd a vss rhigh w=1u l=4u m=1 b=0\n.ends\n"


def make_cdl(build, netlist):
    if netlist is not None:
        (build / "pga").mkdir(parents=True)
        (build / "pga" / "pga.spice").write_text(netlist)
        # newer than the schematic, so make takes it as built
        os.utime(build / "pga" / "pga.spice", (4e9, 4e9))
    # xschem is never run, so a missing netlist stays missing
    return subprocess.run(["make", "-C", str(ROOT), f"BUILD={build}", f"{build}/cdl/pga.cdl", "XSCHEM=false"],
                          capture_output=True, text=True)


def test_pga_cdl_writes_the_kit_devices_as_devices(tmp_path):
    done = make_cdl(tmp_path, XSCHEM_NETLIST)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "cdl" / "pga.cdl").read_text()
    assert device_lines(text, "MRX") == [["M1", "a", "a", "vss", "vss", "sg13_hv_nmos", "w=1u", "l=1u", "ng=1", "m=1"],
                                         ["R1", "vdd", "a", "vss", "rhigh", "w=1u", "l=4u", "m=1", "b=0"]]
    assert ".subckt pga vdd vss a" in text.splitlines()


def test_pga_cdl_with_a_subcircuit_call_left_fails(tmp_path):
    done = make_cdl(tmp_path, XSCHEM_NETLIST.replace(".ends", "XU1 a vss inverter\n.ends"))
    assert done.returncode != 0
    assert not (tmp_path / "cdl" / "pga.cdl").exists()


def test_pga_cdl_without_the_netlist_fails(tmp_path):
    done = make_cdl(tmp_path, None)
    assert done.returncode != 0
    assert not (tmp_path / "cdl" / "pga.cdl").exists()


def test_built_pga_cdl_holds_every_device_of_the_schematic():
    netlist, view = ROOT / "build" / "pga" / "pga.spice", ROOT / "build" / "cdl" / "pga.cdl"
    assert netlist.is_file() and view.is_file(), "the pga netlist is not built (make netlist)"
    called = [line[1:] for line in netlist.read_text().splitlines() if line.startswith("X")]
    assert called and [line for line in view.read_text().splitlines() if line[:1] in "MR"] == called
