from ganlay import netlist


def test_cell_lines_keep_to_their_own_cell():
    lines = [".subckt other a b", "C1 a b 1f", ".ends", "", ".SUBCKT pga vdd vss", "X1 vdd vss n", "", "C2 vdd vss 2f",
             ".ends pga", "C3 vdd vss 3f"]
    assert list(netlist.cell_lines(lines, "pga")) == [(5, ["X1", "vdd", "vss", "n"]), (7, ["C2", "vdd", "vss", "2f"])]


def test_cell_lines_of_a_missing_cell_are_none():
    assert list(netlist.cell_lines([".subckt other a", "C1 a 0 1f", ".ends"], "pga")) == []
