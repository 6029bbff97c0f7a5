"""Grids of switching steps, shared by the order study and the design record."""

import numpy as np


class OrderError(Exception):
    pass


def check_grid(grid, name="order"):
    """A square grid that holds every number from 1 to its cell count once."""
    try:
        grid = np.asarray(grid)
    except ValueError:
        raise OrderError(f"{name}: rows of unequal length") from None
    if grid.ndim != 2 or grid.shape[0] != grid.shape[1] or grid.size == 0:
        raise OrderError(f"{name}: not a square grid (shape {grid.shape})")
    if grid.dtype == object or not np.issubdtype(grid.dtype, np.integer):
        raise OrderError(f"{name}: a cell is not a whole number")
    count = grid.size
    seen = {}
    for (row, column), number in np.ndenumerate(grid):
        number = int(number)
        if not 1 <= number <= count:
            raise OrderError(f"{name}: {number} at row {row + 1} column {column + 1} is outside 1 to {count}")
        if number in seen:
            first = seen[number]
            raise OrderError(f"{name}: {number} is repeated, at row {first[0] + 1} column {first[1] + 1} "
                             f"and row {row + 1} column {column + 1}")
        seen[number] = (row, column)
    return grid.astype(int)
