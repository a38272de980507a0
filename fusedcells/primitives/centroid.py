# ----------------------------------------------------------------------------
# centroid.py : common-centroid placement of unit devices on a grid
# ----------------------------------------------------------------------------
"""Common-centroid placement.

The placer assigns every unit of every device to one cell of a grid of
rows x columns, so that each device's centroid lies within `tolerance` unit
pitches of the grid centre along both axes.  Among such placements it picks
one with the fewest neighbouring cells that hold the same device, which
interleaves the devices.  Cells left over hold dummy units.  The problem is
solved as an integer program by HiGHS through scipy, which is deterministic.
"""

from dataclasses import dataclass
from fractions import Fraction
from numbers import Integral

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp

SPARE = None            # a cell that holds a dummy unit
TOLERANCE = 0.1         # unit pitches
NODE_LIMIT = 20000      # branch-and-bound nodes per grid size


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    grid: tuple[tuple[str | None, ...], ...]
    counts: dict

    @property
    def rows(self) -> int:
        return len(self.grid)

    @property
    def columns(self) -> int:
        return len(self.grid[0])

    def cells(self, device: str) -> list[tuple[int, int]]:
        return [(r, c) for r, row in enumerate(self.grid) for c, name in enumerate(row) if name == device]


def check_counts(counts: dict) -> dict[str, int]:
    """Validate unit counts: names are non-empty strings, counts positive integers."""
    if not isinstance(counts, dict) or not counts:
        raise PlacementError("unit counts must be a non-empty mapping of device name to count")
    checked = {}
    for name, count in counts.items():
        if not isinstance(name, str) or not name:
            raise PlacementError(f"device name {name!r} is not a non-empty string")
        if isinstance(count, bool) or not isinstance(count, Integral):
            raise PlacementError(f"device {name}: unit count {count!r} is not an integer")
        if count <= 0:
            raise PlacementError(f"device {name}: unit count {count} is not positive")
        checked[name] = int(count)
    return checked


def centroid_offsets(grid, device: str) -> tuple[Fraction, Fraction]:
    """Offset of a device's centroid from the grid centre, in unit pitches (row, column)."""
    rows, columns = len(grid), len(grid[0])
    cells = [(r, c) for r, row in enumerate(grid) for c, name in enumerate(row) if name == device]
    if not cells:
        raise PlacementError(f"device {device} has no cell in the grid")
    row_mean = Fraction(sum(r for r, _ in cells), len(cells))
    column_mean = Fraction(sum(c for _, c in cells), len(cells))
    return row_mean - Fraction(rows - 1, 2), column_mean - Fraction(columns - 1, 2)


def check_placement(grid, counts: dict, tolerance: float = TOLERANCE) -> None:
    """Raise PlacementError unless the grid holds the counts with centred devices."""
    counts = check_counts(counts)
    if not grid or not grid[0] or any(len(row) != len(grid[0]) for row in grid):
        raise PlacementError("the grid is empty or not rectangular")
    held: dict = {}
    for row in grid:
        for name in row:
            if name is not SPARE and name not in counts:
                raise PlacementError(f"the grid holds unknown device {name!r}")
            held[name] = held.get(name, 0) + 1
    for name, count in counts.items():
        if held.get(name, 0) != count:
            raise PlacementError(f"device {name} holds {held.get(name, 0)} cells, expected {count}")
    bound = Fraction(tolerance).limit_denominator(1000)
    for name in counts:
        d_row, d_column = centroid_offsets(grid, name)
        if abs(d_row) > bound or abs(d_column) > bound:
            raise PlacementError(
                f"device {name}: centroid is off the centre by {float(d_row):.3f} rows and "
                f"{float(d_column):.3f} columns, more than {tolerance}")


def _solve(counts: dict[str, int], rows: int, columns: int, tolerance: float):
    names = list(counts)
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    n_dev, n_cell = len(names), len(cells)
    centre_r, centre_c = (rows - 1) / 2, (columns - 1) / 2

    def var(d, k):
        return d * n_cell + k

    # neighbour pairs, one variable per device and pair
    pairs = []
    for k, (r, c) in enumerate(cells):
        if c + 1 < columns:
            pairs.append((k, k + 1))
        if r + 1 < rows:
            pairs.append((k, k + columns))
    n_x = n_dev * n_cell
    n_y = n_dev * len(pairs)
    size = n_x + n_y

    a_rows, lower, upper = [], [], []

    def add(coeffs: dict, lo: float, hi: float) -> None:
        row = np.zeros(size)
        for index, value in coeffs.items():
            row[index] += value
        a_rows.append(row)
        lower.append(lo)
        upper.append(hi)

    # one device per cell at most
    for k in range(n_cell):
        add({var(d, k): 1 for d in range(n_dev)}, 0, 1)

    # unit counts and centroids
    slack = tolerance - 1e-9
    for d, name in enumerate(names):
        n = counts[name]
        add({var(d, k): 1 for k in range(n_cell)}, n, n)
        add({var(d, k): cells[k][0] - centre_r for k in range(n_cell)}, -slack * n, slack * n)
        add({var(d, k): cells[k][1] - centre_c for k in range(n_cell)}, -slack * n, slack * n)

    # same-device neighbours: y >= x_a + x_b - 1
    for d in range(n_dev):
        for p, (a, b) in enumerate(pairs):
            y = n_x + d * len(pairs) + p
            add({var(d, a): 1, var(d, b): 1, y: -1}, -np.inf, 1)

    cost = np.zeros(size)
    cost[n_x:] = 1.0
    result = milp(cost, integrality=np.ones(size), bounds=Bounds(0, 1),
                  constraints=LinearConstraint(np.array(a_rows), lower, upper),
                  options={"node_limit": NODE_LIMIT, "presolve": True})
    if result.x is None:
        return None
    x = np.round(result.x[:n_x]).astype(int)
    grid = [[SPARE] * columns for _ in range(rows)]
    for d, name in enumerate(names):
        for k in range(n_cell):
            if x[var(d, k)]:
                r, c = cells[k]
                grid[r][c] = name
    return tuple(tuple(row) for row in grid)


def place(counts: dict, rows: int, columns: int | None = None, tolerance: float = TOLERANCE,
          max_extra_columns: int = 4) -> Placement:
    """Place the devices' units on a grid of `rows` rows.

    With no column count the placer starts from the fewest columns that hold
    every unit and adds columns, up to max_extra_columns, until the centroid
    bound can be met.  Raises PlacementError when it can't.
    """
    counts = check_counts(counts)
    if isinstance(rows, bool) or not isinstance(rows, Integral) or rows <= 0:
        raise PlacementError(f"row count {rows!r} is not a positive integer")
    total = sum(counts.values())
    if columns is None:
        first = -(-total // rows)
        tries = range(first, first + max_extra_columns + 1)
    else:
        if isinstance(columns, bool) or not isinstance(columns, Integral) or columns <= 0:
            raise PlacementError(f"column count {columns!r} is not a positive integer")
        if rows * columns < total:
            raise PlacementError(f"{rows} x {columns} cells can't hold {total} units")
        tries = [columns]
    for count in tries:
        grid = _solve(counts, rows, count, tolerance)
        if grid is not None:
            check_placement(grid, counts, tolerance)
            return Placement(grid, counts)
    raise PlacementError(f"no placement of {counts} on {rows} rows meets the centroid bound of {tolerance}")
