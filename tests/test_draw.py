import random

import pytest

from ganlay import draw, geometry, primitives


def test_same_seed_draws_the_same_sizes(catalogue):
    assert draw.entries(5, 2, catalogue) == draw.entries(5, 2, catalogue)


def test_another_seed_draws_other_sizes(catalogue):
    assert draw.entries(5, 2, catalogue) != draw.entries(6, 2, catalogue)


def test_every_primitive_is_drawn(catalogue):
    drawn = {entry.primitive for entry in draw.entries(1, 1, catalogue)}
    assert drawn == set(primitives.__all__)


def test_draw_order_holds_every_primitive_once():
    assert sorted(draw.ORDER) == sorted(draw.SAMPLERS) == sorted(primitives.__all__)
    assert draw.ORDER[-1] == "mos_row"


def test_drawn_rows_count_both_dummies(catalogue):
    rows = [entry for entry in draw.entries(3, 4, catalogue) if entry.primitive == "mos_row"]
    assert len(rows) == 4
    for entry in rows:
        bulk = entry.params["bulk"]
        assert entry.dummies == (catalogue.Row({"n": "nmos", "p": "pmos"}[entry.params["kind"]],
                                                len(entry.params["fingers"]) + 2, rail=bulk),)
        assert any(net != bulk for finger in entry.params["fingers"] for net in finger)


def test_count_below_one_fails(catalogue):
    with pytest.raises(ValueError, match="count"):
        draw.entries(1, 0, catalogue)


def test_grid_values_stay_in_range():
    rng = random.Random(3)
    values = [draw.grid_value(rng, 0.3, 0.32) for _ in range(200)]
    assert set(values) == {0.3, 0.305, 0.31, 0.315, 0.32}
    assert all(geometry.on_grid(value) for value in values)


def test_empty_range_fails():
    draw.grid_value(random.Random(1), 0.3, 0.3)
    with pytest.raises(ValueError, match="no grid value"):
        draw.grid_value(random.Random(1), 0.301, 0.304)


def test_drawn_entries_build(catalogue, tmp_path):
    from ganlay import build
    for entry in draw.entries(2, 1, catalogue):
        gds, spice = build.write(entry, tmp_path)
        assert gds.stat().st_size > 0 and f".subckt {entry.name} " in spice.read_text()


def test_configuration_names_every_cell_and_a_bench(catalogue, tmp_path):
    from ganlay import build
    drawn = draw.entries(4, 1, catalogue)
    ports = {entry.name: draw.subcircuit_ports(build.write(entry, tmp_path)[1].read_text(), entry.name) for entry in drawn}
    text, decks = draw.configuration_text(drawn, "build/draw", ports)
    for entry in drawn:
        assert f'"{entry.name}"' in text and f'figure = "{entry.name}.area_um2"' in text
    assert sorted(decks) == ["mirror.sp", "pair.sp", "segment.sp", "string.sp"]
    assert text.count("[[bench]]") == 4


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt cm_draw_0"):
        draw.subcircuit_ports(".subckt cm_draw_1 ref out s b\n.ends\n", "cm_draw_0")
