# ----------------------------------------------------------------------------
# test_centroid.py : tests of the common-centroid placer
# ----------------------------------------------------------------------------

from fractions import Fraction

import pytest

from fusedcells import cells, tech
from fusedcells.primitives.centroid import (
    SPARE, PlacementError, centroid_offsets, check_placement, place)

BOUND = Fraction(1, 10)
PUMPS = {"n": cells.N_ARRAY, "p": cells.P_ARRAY}


def unit_counts(spec):
    return {device.name: device.units for device in spec.devices}


@pytest.fixture(scope="module")
def placements():
    return {key: place(unit_counts(spec), spec.rows) for key, spec in PUMPS.items()}


def transpose(grid):
    return tuple(zip(*grid))


# pump arrays

@pytest.mark.parametrize("key", PUMPS)
def test_pump_array_centroids_within_bound(placements, key):
    spec, placement = PUMPS[key], placements[key]
    assert placement.rows == spec.rows
    for name in unit_counts(spec):
        d_row, d_column = centroid_offsets(placement.grid, name)
        assert abs(d_row) <= BOUND, (name, d_row)
        assert abs(d_column) <= BOUND, (name, d_column)


@pytest.mark.parametrize("key", PUMPS)
def test_pump_array_holds_counts(placements, key):
    spec, placement = PUMPS[key], placements[key]
    for name, count in unit_counts(spec).items():
        assert len(placement.cells(name)) == count


@pytest.mark.parametrize("key", PUMPS)
def test_leftover_cells_are_spare(placements, key):
    spec, placement = PUMPS[key], placements[key]
    total = sum(unit_counts(spec).values())
    spares = sum(row.count(SPARE) for row in placement.grid)
    assert spares == placement.rows * placement.columns - total


# bound along the columns

def test_column_offset_past_bound_fails():
    grid = (("A", "A", "A", SPARE, "A", "A", "A", "A", "A"),)
    assert centroid_offsets(grid, "A")[1] == Fraction(1, 8)
    with pytest.raises(PlacementError, match="centroid is off the centre"):
        check_placement(grid, {"A": 8})


def test_column_offset_at_bound_passes():
    grid = (("A", "A", SPARE, "A", "A", "A"),)
    assert centroid_offsets(grid, "A")[1] == BOUND
    check_placement(grid, {"A": 5})


def test_column_offset_zero_passes():
    grid = (("A", "A", "A", "A", SPARE, "A", "A", "A", "A"),)
    assert centroid_offsets(grid, "A")[1] == 0
    check_placement(grid, {"A": 8})


# bound along the rows

def test_row_offset_past_bound_fails():
    grid = transpose((("A", "A", "A", SPARE, "A", "A", "A", "A", "A"),))
    assert centroid_offsets(grid, "A")[0] == Fraction(1, 8)
    with pytest.raises(PlacementError, match="centroid is off the centre"):
        check_placement(grid, {"A": 8})


def test_row_offset_at_bound_passes():
    grid = transpose((("A", "A", SPARE, "A", "A", "A"),))
    assert centroid_offsets(grid, "A")[0] == BOUND
    check_placement(grid, {"A": 5})


# malformed grids

def test_grid_with_wrong_count_fails():
    grid = (("A", "B", "B", "A"),)
    with pytest.raises(PlacementError, match="device B holds 2 cells, expected 3"):
        check_placement(grid, {"A": 2, "B": 3})


def test_grid_with_unknown_device_fails():
    grid = (("A", "C", "A"),)
    with pytest.raises(PlacementError, match="unknown device 'C'"):
        check_placement(grid, {"A": 2})


def test_ragged_grid_fails():
    grid = (("A", SPARE, "A"), ("A", "A"))
    with pytest.raises(PlacementError, match="not rectangular"):
        check_placement(grid, {"A": 4})


# unequal counts in either order

@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 6},
    {"B": 6, "A": 2},
    {"A": 6, "B": 2},
    {"A": 2, "B": 4, "C": 6},
    {"C": 6, "B": 4, "A": 2},
])
@pytest.mark.parametrize("rows", [1, 2])
def test_unequal_counts_place(counts, rows):
    placement = place(counts, rows)
    check_placement(placement.grid, counts)
    for name, count in counts.items():
        assert len(placement.cells(name)) == count


# bad inputs

@pytest.mark.parametrize("counts, message", [
    ({"A": 0}, "unit count 0 is not positive"),
    ({"A": -2}, "unit count -2 is not positive"),
    ({"A": 1.5}, "unit count 1.5 is not an integer"),
    ({"A": 2.0}, "unit count 2.0 is not an integer"),
    ({"A": True}, "unit count True is not an integer"),
    ({}, "non-empty mapping"),
    ([("A", 2)], "non-empty mapping"),
    ({"": 2}, "device name '' is not a non-empty string"),
])
def test_bad_counts_refused(counts, message):
    with pytest.raises(PlacementError, match=message):
        place(counts, 1)


@pytest.mark.parametrize("rows", [0, -1, True])
def test_bad_row_count_refused(rows):
    with pytest.raises(PlacementError, match=f"row count {rows!r} is not a positive integer"):
        place({"A": 2}, rows)


def test_too_few_columns_refused():
    with pytest.raises(PlacementError, match="2 x 3 cells can't hold 8 units"):
        place({"A": 2, "B": 6}, 2, columns=3)


def test_unknown_device_kind_refused():
    with pytest.raises(ValueError, match="unknown device kind 'nokit_fet'.*nfet_01v8"):
        tech.device_kind("nokit_fet")


# a single unit needs a centre cell

def test_single_unit_on_two_rows_refused():
    with pytest.raises(PlacementError, match="no placement"):
        place({"R": 1, "A": 2}, 2)


# determinism

def test_same_counts_same_grid(placements):
    again = place(unit_counts(cells.N_ARRAY), cells.N_ARRAY.rows)
    assert again.grid == placements["n"].grid


# interleaving

def test_reference_not_doubled_in_middle_row(placements):
    grid = placements["n"].grid
    middle = grid[len(grid) // 2]
    for left, right in zip(middle, middle[1:]):
        assert not (left == "REF" and right == "REF")


@pytest.mark.parametrize("name", ["FEED", "DN"])
def test_outputs_spread_over_rows(placements, name):
    rows = {r for r, _ in placements["n"].cells(name)}
    assert len(rows) > 1
