# ----------------------------------------------------------------------------
# test_tables.py: NLDM lookup, envelope and centre checks
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tethra.tables import (Table, cell_centres, centre_error, interpolate,
                           slowest, within)

# ----------------------------------------------------------------------------
# Reference table
# ----------------------------------------------------------------------------
# Transition (ns) down, load (pF) across. Neither axis is linear in the
# values, so one bilinear surface cannot fit the whole table.
INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.002, 0.01, 0.03, 0.07]
VALUES  = [[0.020, 0.045, 0.110, 0.240],
           [0.031, 0.060, 0.132, 0.271],
           [0.058, 0.094, 0.171, 0.322]]


@pytest.fixture
def table() -> Table:
    return Table(INDEX_1, INDEX_2, VALUES)


def test_reference_table_not_bilinear():
    values = np.array(VALUES)
    slopes_2 = np.diff(values, axis=1) / np.diff(INDEX_2)
    slopes_1 = np.diff(values, axis=0) / np.diff(INDEX_1)[:, None]
    assert not np.allclose(slopes_2[:, 0], slopes_2[:, 1])
    assert not np.allclose(slopes_1[0, :], slopes_1[1, :])
    corners = {VALUES[0][0], VALUES[0][-1], VALUES[-1][0], VALUES[-1][-1]}
    assert len(corners) == 4


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
def test_on_grid_points(table):
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert interpolate(table, x1, x2) == VALUES[i][j]


def test_first_interval_both_axes(table):
    # x1 0.15 is 1/4 of 0.1..0.3, x2 0.004 is 1/4 of 0.002..0.01
    row_0    = 0.020 + 0.25 * (0.045 - 0.020)       # 0.02625
    row_1    = 0.031 + 0.25 * (0.060 - 0.031)       # 0.03825
    expected = row_0 + 0.25 * (row_1 - row_0)       # 0.02925
    assert expected == pytest.approx(0.02925, abs=1e-15)
    assert interpolate(table, 0.15, 0.004) == pytest.approx(expected, rel=1e-12)


def test_last_interval_both_axes(table):
    # x1 0.6 is 3/4 of 0.3..0.7, x2 0.05 is 1/2 of 0.03..0.07
    row_1    = 0.132 + 0.5 * (0.271 - 0.132)        # 0.2015
    row_2    = 0.171 + 0.5 * (0.322 - 0.171)        # 0.2465
    expected = row_1 + 0.75 * (row_2 - row_1)       # 0.23525
    assert expected == pytest.approx(0.23525, abs=1e-15)
    assert interpolate(table, 0.6, 0.05) == pytest.approx(expected, rel=1e-12)


def test_first_transition_last_load(table):
    # x1 0.2 is 1/2 of 0.1..0.3, x2 0.06 is 3/4 of 0.03..0.07
    row_0    = 0.110 + 0.75 * (0.240 - 0.110)       # 0.2075
    row_1    = 0.132 + 0.75 * (0.271 - 0.132)       # 0.23625
    expected = row_0 + 0.5 * (row_1 - row_0)        # 0.221875
    assert expected == pytest.approx(0.221875, abs=1e-15)
    assert interpolate(table, 0.2, 0.06) == pytest.approx(expected, rel=1e-12)


def test_last_transition_first_load(table):
    # x1 0.4 is 1/4 of 0.3..0.7, x2 0.008 is 3/4 of 0.002..0.01
    row_1    = 0.031 + 0.75 * (0.060 - 0.031)       # 0.05275
    row_2    = 0.058 + 0.75 * (0.094 - 0.058)       # 0.085
    expected = row_1 + 0.25 * (row_2 - row_1)       # 0.0608125
    assert expected == pytest.approx(0.0608125, abs=1e-15)
    assert interpolate(table, 0.4, 0.008) == pytest.approx(expected, rel=1e-12)


def test_extrapolate_below_both_axes(table):
    # x1 0.0 is -1/2 of 0.1..0.3, x2 0.0 is -1/4 of 0.002..0.01
    row_0    = 0.020 - 0.25 * (0.045 - 0.020)       # 0.01375
    row_1    = 0.031 - 0.25 * (0.060 - 0.031)       # 0.02375
    expected = row_0 - 0.5 * (row_1 - row_0)        # 0.00875
    assert expected == pytest.approx(0.00875, abs=1e-15)
    assert interpolate(table, 0.0, 0.0) == pytest.approx(expected, rel=1e-12)


def test_extrapolate_above_both_axes(table):
    # x1 0.9 is 3/2 of 0.3..0.7, x2 0.09 is 3/2 of 0.03..0.07
    row_1    = 0.132 + 1.5 * (0.271 - 0.132)        # 0.3405
    row_2    = 0.171 + 1.5 * (0.322 - 0.171)        # 0.3975
    expected = row_1 + 1.5 * (row_2 - row_1)        # 0.426
    assert expected == pytest.approx(0.426, abs=1e-15)
    assert interpolate(table, 0.9, 0.09) == pytest.approx(expected, rel=1e-12)


def test_extrapolate_one_axis(table):
    # x1 0.8 is 5/4 of 0.3..0.7, x2 0.02 is 1/2 of 0.01..0.03
    row_1    = 0.060 + 0.5 * (0.132 - 0.060)         # 0.096
    row_2    = 0.094 + 0.5 * (0.171 - 0.094)         # 0.1325
    expected = row_1 + 1.25 * (row_2 - row_1)        # 0.141625
    assert expected == pytest.approx(0.141625, abs=1e-15)
    assert interpolate(table, 0.8, 0.02) == pytest.approx(expected, rel=1e-12)


def test_extrapolation_is_linear_along_edge(table):
    # Beyond the last load, equal steps in x2 add equal steps in value
    steps = [interpolate(table, 0.3, 0.07 + k * 0.01) for k in range(4)]
    assert np.allclose(np.diff(steps), (0.271 - 0.132) / 0.04 * 0.01)


@pytest.mark.parametrize("point", [(math.nan, 0.01), (0.2, math.inf)])
def test_lookup_not_finite(table, point):
    with pytest.raises(ValueError):
        interpolate(table, *point)


# ----------------------------------------------------------------------------
# Garbled tables
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),
    (INDEX_1, INDEX_2, VALUES[:2]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], VALUES[2][:3]]),
    (INDEX_1, INDEX_2, [v for row in VALUES for v in row]),
    ([0.1, 0.3, 0.3], INDEX_2, VALUES),
    ([0.1, 0.7, 0.3], INDEX_2, VALUES),
    (INDEX_1, [0.07, 0.03, 0.01, 0.002], VALUES),
    ([0.1, math.nan, 0.7], INDEX_2, VALUES),
    (INDEX_1, [0.002, 0.01, 0.03, math.inf], VALUES),
    (INDEX_1, INDEX_2, [VALUES[0], [0.031, math.nan, 0.132, 0.271],
                        VALUES[2]]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [0.058, 0.094, 0.171, -math.inf]]),
    ([0.1], [0.002], [[0.02]]),
    ([[0.1, 0.3, 0.7]], INDEX_2, VALUES),
    (INDEX_1, INDEX_2, [["a", 0.045, 0.110, 0.240], VALUES[1], VALUES[2]]),
], ids=["short_rows", "short_columns", "ragged", "flat", "repeated_index",
        "unordered_index", "decreasing_index", "nan_index", "inf_index",
        "nan_value", "inf_value", "single_point", "nested_index", "text_value"])
def test_garbled_table(index_1, index_2, values):
    with pytest.raises(ValueError):
        Table(index_1, index_2, values)


def test_table_is_read_only(table):
    with pytest.raises(ValueError):
        table.values[0, 0] = 1.0


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------
GRID_1 = [0.1, 0.5]
GRID_2 = [0.005, 0.05]


def test_slowest_both_orders():
    a = Table(GRID_1, GRID_2, [[0.10, 0.40], [0.22, 0.50]])
    b = Table(GRID_1, GRID_2, [[0.12, 0.35], [0.20, 0.55]])
    expected = [[0.12, 0.40], [0.22, 0.55]]
    winners  = {(0, 0): "b", (0, 1): "a", (1, 0): "a", (1, 1): "b"}

    for order in ({"a": a, "b": b}, {"b": b, "a": a}):
        envelope, states = slowest(order)
        assert envelope.values.tolist() == expected
        assert envelope.index_1.tolist() == GRID_1
        assert envelope.index_2.tolist() == GRID_2
        assert states == winners


def test_slowest_ties_to_first_key():
    a = Table(GRID_1, GRID_2, [[0.10, 0.40], [0.20, 0.50]])
    b = Table(GRID_1, GRID_2, [[0.10, 0.30], [0.25, 0.50]])

    _, states = slowest({"a": a, "b": b})
    assert states == {(0, 0): "a", (0, 1): "a", (1, 0): "b", (1, 1): "a"}

    _, states = slowest({"b": b, "a": a})
    assert states == {(0, 0): "b", (0, 1): "a", (1, 0): "b", (1, 1): "b"}


def test_slowest_three_states():
    tables = {
        ("A", 0): Table(GRID_1, GRID_2, [[0.1, 0.9], [0.1, 0.1]]),
        ("A", 1): Table(GRID_1, GRID_2, [[0.2, 0.1], [0.1, 0.1]]),
        ("B", 0): Table(GRID_1, GRID_2, [[0.1, 0.1], [0.3, 0.1]]),
    }
    envelope, states = slowest(tables)
    assert envelope.values.tolist() == [[0.2, 0.9], [0.3, 0.1]]
    assert states == {(0, 0): ("A", 1), (0, 1): ("A", 0),
                      (1, 0): ("B", 0), (1, 1): ("A", 0)}


def test_slowest_single_state(table):
    envelope, states = slowest({"only": table})
    assert envelope.values.tolist() == VALUES
    assert set(states.values()) == {"only"}
    assert len(states) == len(INDEX_1) * len(INDEX_2)


def test_slowest_empty():
    with pytest.raises(ValueError):
        slowest({})


@pytest.mark.parametrize("index_1, index_2", [
    ([0.1, 0.6], GRID_2),
    (GRID_1, [0.005, 0.06]),
    ([0.1, 0.3, 0.5], GRID_2),
])
def test_slowest_other_grid(index_1, index_2):
    a = Table(GRID_1, GRID_2, [[0.1, 0.2], [0.3, 0.4]])
    values = np.full((len(index_1), len(index_2)), 0.5)
    b = Table(index_1, index_2, values)
    with pytest.raises(ValueError):
        slowest({"a": a, "b": b})


# ----------------------------------------------------------------------------
# Cell centres
# ----------------------------------------------------------------------------
def test_cell_centres():
    centres = cell_centres(INDEX_1, INDEX_2)
    assert len(centres) == 2 * 3
    assert centres[0]  == (0, 0, pytest.approx(0.2), pytest.approx(0.006))
    assert centres[-1] == (1, 2, pytest.approx(0.5), pytest.approx(0.05))
    assert [(i, j) for i, j, _, _ in centres] == [
        (0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2)]


def test_cell_centres_garbled_axis():
    with pytest.raises(ValueError):
        cell_centres([0.1, 0.1], INDEX_2)


def test_centre_error(table):
    # Centre of cell (1, 2) is x1 0.5, x2 0.05, both halfway
    interpolated = (0.132 + 0.271 + 0.171 + 0.322) / 4   # 0.224
    error, relative = centre_error(table, 1, 2, 0.230)
    assert error    == pytest.approx(0.230 - interpolated, rel=1e-12)
    assert relative == pytest.approx((0.230 - interpolated) / 0.230, rel=1e-12)

    error, relative = centre_error(table, 1, 2, 0.220)
    assert error    == pytest.approx(interpolated - 0.220, rel=1e-12)
    assert relative == pytest.approx((interpolated - 0.220) / 0.220, rel=1e-12)


def test_centre_error_matches_centres(table):
    for i, j, x1, x2 in cell_centres(INDEX_1, INDEX_2):
        error, relative = centre_error(table, i, j, interpolate(table, x1, x2))
        assert (error, relative) == (0.0, 0.0)


@pytest.mark.parametrize("i, j", [(-1, 0), (2, 0), (0, 3)])
def test_centre_error_outside(table, i, j):
    with pytest.raises(ValueError):
        centre_error(table, i, j, 0.1)


# ----------------------------------------------------------------------------
# Acceptance limits
# ----------------------------------------------------------------------------
TINY = 1e-12


def test_within_exactly_at_limits():
    assert within(0.002, 0.50, 5, 2)
    assert within(0.500, 0.05, 5, 2)
    assert within(0.002, 0.05, 5, 2)


def test_within_past_percent_only():
    assert within(0.002, 0.05 + TINY, 5, 2)
    assert not within(0.002 + TINY, 0.05 + TINY, 5, 2)


def test_within_past_picoseconds_only():
    assert within(0.002 + TINY, 0.05, 5, 2)
    assert not within(0.002 + TINY, 0.05 + TINY, 5, 2)


def test_within_larger_allowance_wins():
    # 100 ps delay: 5 % is 5 ps, so 4 ps passes on percent
    assert within(0.004, 0.04, 5, 2)
    # 20 ps delay: 2 ps beats 5 % (1 ps), so 1.5 ps passes on picoseconds
    assert within(0.0015, 0.075, 5, 2)
    assert not within(0.0021, 0.105, 5, 2)


def test_within_not_a_number():
    assert not within(math.nan, math.nan, 5, 2)


def test_within_negative_input():
    with pytest.raises(ValueError):
        within(0.001, 0.01, -5, 2)
    with pytest.raises(ValueError):
        within(-0.001, 0.01, 5, 2)
