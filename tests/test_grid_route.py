import klayout.db as db
import pytest

from ganlay import build, tech
from ganlay.geometry import Box
from ganlay.grid_route import BLOCKED, FREE, Grid, RouteError, Terminal


def rail(x1, x2, y):
    return Box(x1, y - 0.2, x2, y + 0.2)


def grid():
    return Grid(Box(-10, 0, 10, 10), 0.0)


def owned(grid, net):
    return {(layer, i, j) for layer, owner in enumerate(grid.owner)
            for j in range(grid.ny) for i in range(grid.nx) if owner[grid.index(i, j)] == net}


def test_grid_is_a_mirror_image_about_the_centre():
    found = grid()
    assert found.nx % 2 == 1
    assert found.x((found.nx - 1) // 2) == 0.0
    assert found.x(0) == -found.x(found.nx - 1)


def test_two_rails_are_joined():
    found = grid()
    terminals = [Terminal("a", found.rail_accesses(rail(-8, -6, 2.1))), Terminal("b", found.rail_accesses(rail(6, 8, 7.3)))]
    found.route(1, terminals)
    assert len(found.vias[1]) >= 2
    vias = {y for _, y in found.vias[1]}
    assert 2.1 in vias and 7.3 in vias


def test_an_off_grid_rail_takes_both_rows_beside_it():
    found = grid()
    (access, *_) = found.rail_accesses(rail(-1, 1, 2.1))
    assert [j for _, j in access.nodes] == [4, 5]
    (access, *_) = found.rail_accesses(rail(-1, 1, 2.0))
    assert [j for _, j in access.nodes] == [4]


def test_a_narrow_rail_is_refused():
    with pytest.raises(RouteError, match="too narrow"):
        grid().rail_accesses(Box(-1, 1.0, 1, 1.2))


def test_a_single_terminal_is_refused():
    found = grid()
    with pytest.raises(RouteError, match="1 terminal"):
        found.route(1, [Terminal("a", found.rail_accesses(rail(-8, -6, 2.1)))])


def test_a_wall_stops_the_route():
    found = grid()
    for layer in (0, 1):
        found.block(layer, Box(-0.1, -1, 0.1, 11), 0.25)
    terminals = [Terminal("a", found.rail_accesses(rail(-8, -6, 2.1))), Terminal("b", found.rail_accesses(rail(6, 8, 7.3)))]
    with pytest.raises(RouteError, match="no path"):
        found.route(1, terminals)


def test_another_net_is_never_crossed():
    found = grid()
    first = [Terminal("a", found.rail_accesses(rail(-2, 2, 1.0))), Terminal("b", found.rail_accesses(rail(-2, 2, 9.0)))]
    found.route(1, first)
    second = [Terminal("c", found.rail_accesses(rail(-9, -7, 5.0))), Terminal("d", found.rail_accesses(rail(7, 9, 5.0)))]
    found.route(2, second)
    assert not owned(found, 1) & owned(found, 2)


def test_columns_keep_a_net_to_its_half():
    found = grid()
    centre = (found.nx - 1) // 2
    left = set(range(centre))
    terminals = [Terminal("a", found.rail_accesses(rail(-8, 8, 2.0), left)),
                 Terminal("b", found.rail_accesses(rail(-8, 8, 8.0), left))]
    found.route(1, terminals, left)
    assert all(i < centre for _, i, _ in owned(found, 1))


def test_a_route_is_mirrored_onto_the_other_half():
    found = grid()
    centre = (found.nx - 1) // 2
    left = set(range(centre))
    first = [Terminal("a", found.rail_accesses(rail(-8, -6, 2.1))), Terminal("b", found.rail_accesses(rail(-4, -2, 7.3)))]
    second = [Terminal("c", found.rail_accesses(rail(6, 8, 2.1))), Terminal("d", found.rail_accesses(rail(2, 4, 7.3)))]
    found.route(1, first, left)
    assert found.mirror_net(1, 2, second)
    assert {(layer, found.mirror(i), j) for layer, i, j in owned(found, 1)} == owned(found, 2)


def test_a_mirror_that_is_taken_or_misses_a_terminal_is_refused():
    found = grid()
    centre = (found.nx - 1) // 2
    left = set(range(centre))
    first = [Terminal("a", found.rail_accesses(rail(-8, -6, 2.1))), Terminal("b", found.rail_accesses(rail(-4, -2, 7.3)))]
    found.route(1, first, left)
    elsewhere = [Terminal("c", found.rail_accesses(rail(6, 8, 3.1))), Terminal("d", found.rail_accesses(rail(2, 4, 7.3)))]
    assert not found.mirror_net(1, 2, elsewhere)
    layer, i, j = sorted(owned(found, 1))[0]
    found.owner[layer][found.index(found.mirror(i), j)] = BLOCKED
    second = [Terminal("c", found.rail_accesses(rail(6, 8, 2.1))), Terminal("d", found.rail_accesses(rail(2, 4, 7.3)))]
    assert not found.mirror_net(1, 2, second)
    assert not owned(found, 2)


def test_drawn_routes_keep_the_metal_spacing():
    found = grid()
    rails = [rail(-8, -6, 2.1), rail(6, 8, 7.3), rail(-8, -6, 3.1), rail(6, 8, 8.3)]
    for box in rails:
        found.block(0, box, 0.25)
    found.route(1, [Terminal("a", found.rail_accesses(rails[0])), Terminal("b", found.rail_accesses(rails[1]))])
    found.route(2, [Terminal("c", found.rail_accesses(rails[2])), Terminal("d", found.rail_accesses(rails[3]))])
    layout = build.new_layout()
    cell = layout.create_cell("routes")
    drawer = found.draw(layout, cell)
    for box in rails:
        drawer.rect("Metal2.drawing", box)
    for metal in ("Metal2", "Metal3"):
        region = db.Region(cell.shapes(layout.find_layer(*tech.layer(f"{metal}.drawing")))).merged()
        assert region.count() >= 2
        assert region.space_check(round(tech.rule("Mn_b") / layout.dbu)).count() == 0
        assert region.width_check(round(tech.rule("Mn_a") / layout.dbu)).count() == 0
