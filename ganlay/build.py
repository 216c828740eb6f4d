"""Builds catalogue cells into GDS and SPICE; runs under klayout -zz -r or a Python that has klayout."""
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

from . import primitives, tech

ROOT = Path(__file__).resolve().parent.parent


def catalogue(path=None):
    path = Path(path) if path else ROOT / "cells" / "catalog.py"
    spec = importlib.util.spec_from_file_location("ganlay_catalog", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.dbu()
    layout.technology_name = "sg13g2"
    return layout


def build(entry):
    """The Primitive of one catalogue entry, in a layout of its own."""
    function = getattr(primitives, entry.primitive)
    layout = new_layout()
    return layout, function(layout, entry.name, **entry.params)


def write(entry, out):
    layout, made = build(entry)
    gds = Path(out) / "gds" / f"{entry.name}.gds"
    spice = Path(out) / "spice" / f"{entry.name}.spice"
    cdl = Path(out) / "cdl" / f"{entry.name}.cdl"
    for path in (gds, spice, cdl):
        path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds), db.SaveLayoutOptions())
    spice.write_text("* written by ganlay.netlist from the catalogue parameters\n" + made.spice)
    cdl.write_text("* written by ganlay.netlist from the catalogue parameters, for the kit's KLayout LVS\n" + made.cdl)
    return gds, spice


def main(argv):
    out = Path(argv[0]) if argv else ROOT / "build"
    names = set(argv[1:])
    for entry in catalogue().CATALOG:
        if names and entry.name not in names:
            continue
        gds, _ = write(entry, out)
        print(f"built {entry.name}: {gds}")


if __name__ == "__main__":
    main(sys.argv[1:])
