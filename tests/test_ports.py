import klayout.db as db

from ganlay import build, tech
from ganlay.primitives import switch_resistor

SEGMENT = dict(res_w=1.0, res_l=6.0, switch_w=0.5, switch_l=0.45)


def labels(cell, layout):
    index = layout.find_layer(*tech.layer("Metal1.pin"))
    found = {}
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(shape.text.trans.disp.to_dtype(layout.dbu))
    return found


def ring_region(cell, layout):
    index = layout.find_layer(*tech.layer("Activ.drawing"))
    loops = [polygon for polygon in db.Region(cell.shapes(index)).merged().each() if polygon.holes() == 1]
    assert len(loops) == 1
    return db.Region(loops[0])


def test_p_ring_shares_the_bulk_port():
    layout = build.new_layout()
    made = switch_resistor(layout, "pring", **SEGMENT, ring="p")
    assert made.ports == ["p", "n", "g", "b"]
    assert ".subckt pring p n g b\n" in made.spice
    found = labels(made.cell, layout)
    assert "ring" not in found and len(found["b"]) == 1
    (where,) = found["b"]
    assert ring_region(made.cell, layout).interacting(db.Region(db.Box(db.DBox(where, where).enlarged(0.01, 0.01).to_itype(layout.dbu)))).count() == 1


def test_n_ring_keeps_its_own_port():
    layout = build.new_layout()
    made = switch_resistor(layout, "nring", **SEGMENT, ring="n")
    assert made.ports == ["p", "n", "g", "b", "ring"]
    found = labels(made.cell, layout)
    assert len(found["ring"]) == 1 and len(found["b"]) == 1


def test_unringed_segment_has_one_bulk_label():
    layout = build.new_layout()
    made = switch_resistor(layout, "bare", **SEGMENT)
    assert made.ports == ["p", "n", "g", "b"]
    assert sorted(labels(made.cell, layout)) == ["b", "g", "n", "p"]


def test_bare_rings_carry_one_port_on_the_loop(catalogue):
    # stands in for lvs of the bare rings, which signoff can't judge (see signoff/pending)
    for entry in catalogue.CATALOG:
        if entry.primitive != "guard_ring":
            continue
        layout, made = build.build(entry)
        assert made.ports == ["ring"]
        assert ".subckt " + entry.name + " ring\n" in made.spice
        found = labels(made.cell, layout)
        assert list(found) == ["ring"] and len(found["ring"]) == 1
        (where,) = found["ring"]
        probe = db.Region(db.Box(db.DBox(where, where).enlarged(0.01, 0.01).to_itype(layout.dbu)))
        assert ring_region(made.cell, layout).interacting(probe).count() == 1
