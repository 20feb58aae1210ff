"""Liberty lookup tables: interpolation, grid points, range and garbled input."""

import math

import pytest

from wotau.table import OutsideIndex, Table, TableError


def _table():
    # The last cell (index_1 1..3, index_2 10..20) has corners 1, 2, 4 and 8
    return Table((0.0, 1.0, 3.0), ((0.0, 0.0, 0.0), (0.0, 1.0, 2.0), (0.0, 4.0, 8.0)),
                 (0.0, 10.0, 20.0))


def test_off_grid_in_the_last_interval():
    table = _table()
    # By hand at (2.5, 12): s = 0.75, t = 0.2; rows 1.2 and 4.8; 1.2 + 0.75 * 3.6
    value = table.at(2.5, 12.0)
    print(f"  (2.5, 12) gives {value:.6f}, by hand 3.9")
    assert value == pytest.approx(3.9, abs=1e-12)
    assert table.at(2.0, 15.0) == pytest.approx(3.75, abs=1e-12)


def test_grid_points_return_their_entry():
    table = Table((0.01, 0.5, 1.5), ((0.1, 0.2, 0.3), (0.7, 1 / 3, 0.9), (1.1, 1.3, 2.9)),
                  (0.0005, 0.0618331, 0.162058))
    for (x, y), value in table.points():
        assert table.at(x, y) == value, f"({x}, {y})"
    print(f"  all {len(table.points())} grid points exact, the last corners included")


@pytest.mark.parametrize("point, axis", [((3.0 + 1e-9, 10.0), "index_1"),
                                         ((-1e-9, 10.0), "index_1"),
                                         ((1.0, 20.0 + 1e-9), "index_2"),
                                         ((1.0, -1e-9), "index_2")])
def test_point_just_outside_fails(point, axis):
    with pytest.raises(OutsideIndex, match=rf"{axis} = .* outside .*\[0, "):
        _table().at(*point)


def test_one_dimension():
    table = Table((0.0, 2.0, 3.0), (1.0, 5.0, -1.0))
    assert table.at(0.5) == pytest.approx(2.0)
    assert table.at(2.75) == pytest.approx(0.5)
    assert table.at(3.0) == -1.0
    with pytest.raises(TableError, match="coordinate"):
        table.at(1.0, 1.0)


@pytest.mark.parametrize("index_1, values, index_2, message", [
    ((0.0, 1.0), ((1.0, 2.0), (3.0,)), (0.0, 1.0), "row 2 has 1 values"),
    ((0.0, 1.0), ((1.0, 2.0),), (0.0, 1.0), "1 rows"),
    ((0.0, 1.0), ((1.0, "x"), (3.0, 4.0)), (0.0, 1.0), "not a list of numbers"),
    ((0.0, 1.0), ((1.0, math.nan), (3.0, 4.0)), (0.0, 1.0), "not finite"),
    ((0.0, 0.0), ((1.0, 2.0), (3.0, 4.0)), (0.0, 1.0), "strictly increasing"),
    ((), (), None, "empty"),
])
def test_garbled_table_fails(index_1, values, index_2, message):
    with pytest.raises(TableError, match=message):
        Table(index_1, values, index_2)
