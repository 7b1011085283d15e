# ----------------------------------------------------------------------------
# tables.py: NLDM table lookup, envelope and centre checks
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
from bisect import bisect_right
from typing import Hashable, Mapping, Sequence

import numpy as np


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def _axis(values: Sequence[float], name: str) -> np.ndarray:
    try:
        axis = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers ({error})") from error
    if axis.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not shape "
                         f"{axis.shape}")
    if axis.size < 2:
        raise ValueError(f"{name} needs at least 2 points, has {axis.size}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds a value that is not finite")
    if not np.all(np.diff(axis) > 0):
        raise ValueError(f"{name} is not strictly increasing")
    axis.setflags(write=False)
    return axis


class Table:
    """NLDM table over input transition (ns) and output load (pF)."""

    __slots__ = ("index_1", "index_2", "values")

    def __init__(self, index_1: Sequence[float], index_2: Sequence[float],
                 values: Sequence[Sequence[float]]):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = _axis(index_2, "index_2")

        try:
            grid = np.array(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"values is not a grid of numbers ({error})") \
                from error
        shape = (self.index_1.size, self.index_2.size)
        if grid.shape != shape:
            raise ValueError(f"values has shape {grid.shape}, the indices "
                             f"need {shape}")
        if not np.all(np.isfinite(grid)):
            raise ValueError("values holds a value that is not finite")
        grid.setflags(write=False)
        self.values = grid

    def same_grid(self, other: Table) -> bool:
        return (np.array_equal(self.index_1, other.index_1)
                and np.array_equal(self.index_2, other.index_2))

    def __repr__(self) -> str:
        return (f"Table(index_1={self.index_1.tolist()}, "
                f"index_2={self.index_2.tolist()}, "
                f"values={self.values.tolist()})")


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------
def _interval(axis: np.ndarray, x: float) -> int:
    # Clamp to the end intervals so that points outside the grid are
    # extrapolated along the nearest interval, as OpenSTA does.
    lower = bisect_right(axis, x) - 1
    return min(max(lower, 0), axis.size - 2)


def interpolate(table: Table, x1: float, x2: float) -> float:
    """Bilinear lookup with linear extrapolation outside the grid."""
    if not (math.isfinite(x1) and math.isfinite(x2)):
        raise ValueError(f"lookup point ({x1}, {x2}) is not finite")

    i = _interval(table.index_1, x1)
    j = _interval(table.index_2, x2)
    d1 = (x1 - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    d2 = (x2 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])

    y00 = table.values[i, j]
    y10 = table.values[i + 1, j]
    y01 = table.values[i, j + 1]
    y11 = table.values[i + 1, j + 1]
    return float((1 - d1) * (1 - d2) * y00
                 +      d1  * (1 - d2) * y10
                 + (1 - d1) *      d2  * y01
                 +      d1  *      d2  * y11)


# ----------------------------------------------------------------------------
# Side-state envelope
# ----------------------------------------------------------------------------
def slowest(tables_by_state: Mapping[Hashable, Table]
            ) -> tuple[Table, dict[tuple[int, int], Hashable]]:
    """Pointwise maximum over side states and the state that sets each point."""
    if not tables_by_state:
        raise ValueError("no side-state tables to combine")

    keys = list(tables_by_state)
    tables = [tables_by_state[key] for key in keys]
    first = tables[0]
    for key, table in zip(keys, tables):
        if not table.same_grid(first):
            raise ValueError(f"table for state {key!r} is on another grid "
                             f"than state {keys[0]!r}")

    # argmax returns the first maximum, so ties go to the earliest key.
    stack = np.stack([table.values for table in tables])
    winner = np.argmax(stack, axis=0)
    envelope = Table(first.index_1, first.index_2, stack.max(axis=0))

    states = {}
    for i in range(first.index_1.size):
        for j in range(first.index_2.size):
            states[(i, j)] = keys[int(winner[i, j])]
    return envelope, states


# ----------------------------------------------------------------------------
# Cell-centre check
# ----------------------------------------------------------------------------
def cell_centres(index_1: Sequence[float], index_2: Sequence[float]
                 ) -> list[tuple[int, int, float, float]]:
    """Midpoint of every grid cell as (i, j, x1, x2)."""
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")

    centres = []
    for i in range(axis_1.size - 1):
        x1 = float((axis_1[i] + axis_1[i + 1]) / 2)
        for j in range(axis_2.size - 1):
            x2 = float((axis_2[j] + axis_2[j + 1]) / 2)
            centres.append((i, j, x1, x2))
    return centres


def centre_error(table: Table, i: int, j: int, measured: float
                 ) -> tuple[float, float]:
    """Absolute (ns) and relative error of the table at a cell centre."""
    if not (0 <= i < table.index_1.size - 1
            and 0 <= j < table.index_2.size - 1):
        raise ValueError(f"cell ({i}, {j}) is outside the "
                         f"{table.index_1.size - 1} x "
                         f"{table.index_2.size - 1} cells of the table")
    if not math.isfinite(measured):
        raise ValueError(f"measured value {measured} is not finite")

    x1 = (table.index_1[i] + table.index_1[i + 1]) / 2
    x2 = (table.index_2[j] + table.index_2[j + 1]) / 2
    error = abs(interpolate(table, x1, x2) - measured)

    if measured != 0:
        relative = error / abs(measured)
    else:
        relative = 0.0 if error == 0 else math.inf
    return error, relative


def within(error_abs_ns: float, error_rel: float, pct: float, ps: float
           ) -> bool:
    """True when the error meets either the percent or the picosecond limit."""
    if pct < 0 or ps < 0:
        raise ValueError(f"limits must not be negative ({pct} %, {ps} ps)")
    if error_abs_ns < 0 or error_rel < 0:
        raise ValueError(f"errors are magnitudes, not ({error_abs_ns} ns, "
                         f"{error_rel})")

    # Compare in the units of the error so a value written exactly at the
    # limit (0.05 against 5 %) is not lost to rounding in a product.
    return error_rel <= pct / 100 or error_abs_ns <= ps / 1000
