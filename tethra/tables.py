# ----------------------------------------------------------------------------
# tables.py: NLDM tables from measured points, centre checks
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
from bisect import bisect_right
from dataclasses import dataclass
from typing import Hashable, Mapping, Sequence

import numpy as np

from tethra import decks

BOUND_PCT   = 5.0
BOUND_PS    = 2.0
HALF_BOUND  = 0.5
SETTLE_BAND = decks.SETTLE_BAND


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
# Slowest side state
# ----------------------------------------------------------------------------
def _first_largest(pairs):
    """Key of the largest value among (key, value) pairs, the first key on a tie;
    None when a value is None."""
    best, largest = None, None
    for key, value in pairs:
        if value is None:
            return None
        if largest is None or value > largest:
            best, largest = key, value
    return best


def slowest_side(measured, arc, slew, load):
    """Side state of the largest delay at one point, the first state on a tie; None
    when a record or its delay is missing there."""
    def delay(side):
        record = measured.get(point_key(arc.pin, arc.input_edge, side, slew, load))
        return None if record is None else record.values.get("delay")

    return _first_largest((side, delay(side)) for side in arc.side_states)


def slowest(tables_by_state: Mapping[Hashable, Table]
            ) -> tuple[Table, dict[tuple[int, int], Hashable]]:
    """Pointwise maximum over side states and the state that sets each point, by
    the rule of slowest_side."""
    if not tables_by_state:
        raise ValueError("no side-state tables to combine")

    keys = list(tables_by_state)
    first = tables_by_state[keys[0]]
    for key in keys:
        if not tables_by_state[key].same_grid(first):
            raise ValueError(f"table for state {key!r} is on another grid "
                             f"than state {keys[0]!r}")

    values = np.empty(first.values.shape)
    states = {}
    for i in range(first.index_1.size):
        for j in range(first.index_2.size):
            state = _first_largest((key, tables_by_state[key].values[i, j]) for key in keys)
            states[(i, j)] = state
            values[i, j] = tables_by_state[state].values[i, j]
    return Table(first.index_1, first.index_2, values), states


# ----------------------------------------------------------------------------
# Cell-centre check
# ----------------------------------------------------------------------------
def centre_error(table: Table, i: int, j: int, measured: float
                 ) -> tuple[float, float]:
    """Absolute (ns) and relative error of the table at a cell centre."""
    centres = {(a, b): (x1, x2)
               for a, b, x1, x2 in decks.cell_centres(table.index_1, table.index_2)}
    if (i, j) not in centres:
        raise ValueError(f"cell ({i}, {j}) is outside the "
                         f"{table.index_1.size - 1} x "
                         f"{table.index_2.size - 1} cells of the table")
    if not math.isfinite(measured):
        raise ValueError(f"measured value {measured} is not finite")

    x1, x2 = centres[(i, j)]
    error = abs(interpolate(table, x1, x2) - measured)

    if measured != 0:
        relative = error / abs(measured)
    else:
        relative = 0.0 if error == 0 else math.inf
    return error, relative


# ----------------------------------------------------------------------------
# Measured points
# ----------------------------------------------------------------------------
class ArcMiss(Exception):
    """A correct run whose result breaks the gate model: a measured miss of the arc."""


class PointFailure(Exception):
    """A point whose output was still moving at the end of its window: a run failure."""


def rounded(x):
    return float(f"{x:.9g}")


def point_key(pin, edge, side, slew, load):
    return (pin, edge, side, rounded(slew), rounded(load))


def where(side, slew, load):
    return f"side {decks.side_label(side)}, slew {slew:g} ns, load {load:g} fF"


def check_point(record, arc, vdd, place):
    """Start rail, end of window and crossings of one point.

    An output that never left its start rail (or moved away from its target)
    is a measured miss. An output that ends between the rails, or past its
    target rail, whether or not its measures succeeded, is a run failure,
    because a window too short for the cell is a fault of the bench and not a
    figure of the cell.
    """
    target = vdd if arc.output_edge == "rise" else 0.0
    start = vdd - target
    band = SETTLE_BAND * vdd
    vstart, vend = record.values["vstart"], record.values["vend"]
    failed = sorted(record.failed & {"delay", "slew"})

    if abs(vstart - start) > band:
        raise ArcMiss(f"output not at its start rail before the edge at {place} ({vstart:.3f} V)")
    if abs(vend - target) <= band:
        if failed:
            raise PointFailure(f"measure {failed[0]} failed although the output reached its rail "
                               f"at {place} ({vend:.3f} V)")
        return
    if (vend - start) / (target - start) <= SETTLE_BAND:
        if failed:
            raise ArcMiss(f"no output {arc.output_edge} crossing ({failed[0]}) at {place}")
        raise ArcMiss(f"output {arc.output_edge} crossed and returned to its start rail at {place}")
    raise PointFailure(f"output not settled at the end of the window at {place} ({vend:.3f} V, "
                       f"off its rail)")


def _grid(measured, arc, side, slews, loads, name, vdd):
    grid = np.zeros((len(slews), len(loads)))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            record = measured[point_key(arc.pin, arc.input_edge, side, slew, load)]
            check_point(record, arc, vdd, where(side, slew, load))
            grid[i, j] = record.values[name] * 1e9
    return grid


def arc_tables(measured, arc, slews, loads, vdd):
    """Slowest-state delay table and the transition of the same state, in ns and pF."""
    loads_pf = [load / 1000 for load in loads]
    delays = {side: Table(slews, loads_pf, _grid(measured, arc, side, slews, loads, "delay", vdd))
              for side in arc.side_states}
    transitions = {side: _grid(measured, arc, side, slews, loads, "slew", vdd)
                   for side in arc.side_states}
    delay, winner = slowest(delays)
    transition = np.array([[transitions[winner[(i, j)]][i, j] for j in range(len(loads))]
                           for i in range(len(slews))])
    return {"delay": delay, "slew": Table(slews, loads_pf, transition)}, winner


def slowest_record(measured, arc, slew, load, vdd):
    """Record of the slowest side state at one point, every state's point checked."""
    for side in arc.side_states:
        record = measured[point_key(arc.pin, arc.input_edge, side, slew, load)]
        check_point(record, arc, vdd, where(side, slew, load))
    side = slowest_side(measured, arc, slew, load)
    if side is None:
        raise ValueError(f"a side state has no delay at slew {slew:g} ns, load {load:g} fF")
    return measured[point_key(arc.pin, arc.input_edge, side, slew, load)]


def value_at(measured, arc, slew, load, name, vdd):
    """Slowest-state delay, or the transition of that state, in ns."""
    return slowest_record(measured, arc, slew, load, vdd).values[name] * 1e9


# ----------------------------------------------------------------------------
# Centre check
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Misfit:
    """A cell centre that the table misses by more than half the bound."""
    arc:       object
    i:         int
    j:         int
    slew:      float
    load:      float
    table:     str
    ratio:     float
    error_pct: float
    error_ps:  float


def ratio(error_ns, value_ns):
    """Error over half of max(5 %, 2 ps); above 1 the centre is a misfit."""
    allowance = max(BOUND_PCT / 100 * abs(value_ns), BOUND_PS / 1000) * HALF_BOUND
    return abs(error_ns) / allowance


def centre_misfits(measured, arc, table_set, slews, loads, vdd):
    """Cell centres whose interpolation misses by more than half the bound."""
    found = []
    for i, j, slew, load in decks.cell_centres(slews, loads):
        for name, table in table_set.items():
            measured_ns = value_at(measured, arc, slew, load, name, vdd)
            error_abs, error_rel = centre_error(table, i, j, measured_ns)
            share = ratio(error_abs, measured_ns)
            if share > 1:
                found.append(Misfit(arc, i, j, slew, load, name, share, 100 * error_rel,
                                    1000 * error_abs))
    return found


def worst(misfits):
    """The misfit of the largest ratio (ties to the first)."""
    if not misfits:
        raise ValueError("no misfit to pick from")
    best = misfits[0]
    for misfit in misfits[1:]:
        if misfit.ratio > best.ratio:
            best = misfit
    return best
