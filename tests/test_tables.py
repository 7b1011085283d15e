# ----------------------------------------------------------------------------
# test_tables.py: NLDM lookup, point checks and centre checks
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tethra import decks, gates, tables
from tethra.ngspice import Record
from tethra.tables import Table, centre_error, interpolate, slowest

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
    for i, j, x1, x2 in decks.cell_centres(INDEX_1, INDEX_2):
        error, relative = centre_error(table, i, j, interpolate(table, x1, x2))
        assert (error, relative) == (0.0, 0.0)


@pytest.mark.parametrize("i, j", [(-1, 0), (2, 0), (0, 3)])
def test_centre_error_outside(table, i, j):
    with pytest.raises(ValueError):
        centre_error(table, i, j, 0.1)


# ----------------------------------------------------------------------------
# Measured points
# ----------------------------------------------------------------------------
VDD    = 1.8
SLEWS  = (0.01, 0.0192, 0.0368, 0.0707, 0.136, 0.261, 0.5)
LOADS  = (1.4, 2.54, 4.61, 8.37, 15.2, 27.6, 50.0)
BAND   = tables.SETTLE_BAND * VDD


def record(arc, slew, load, delay_ns, slew_ns, failed=()):
    values = {"delay": delay_ns * 1e-9, "slew": slew_ns * 1e-9, "sin": slew * 1e-9,
              "cl": load * 1e-15, "vstart": 0.0 if arc.output_edge == "rise" else VDD,
              "vend": VDD if arc.output_edge == "rise" else 0.0}
    for name in failed:
        values.pop(name)
    return Record("point", "x", values, frozenset(failed))


def measured_grid(gate, delay, transition):
    return {tables.point_key(*p.key): record(p.arc, p.slew, p.load,
                                             delay(p.side, p.slew, p.load),
                                             transition(p.side, p.slew, p.load))
            for p in decks.grid_points(gate, SLEWS, LOADS)}


def th22_arc(edge="rise"):
    gate = gates.gate("th22")
    return gate, next(a for a in gate.arcs() if a.pin == "A" and a.input_edge == edge)


TH23_A_UP = next(a for a in gates.gate("th23").arcs() if a.pin == "A" and a.input_edge == "rise")


def delays_at(delays, slew=SLEWS[0], load=LOADS[0]):
    """Point records of th23's A rise at one point, delays[state] in seconds."""
    found = {}
    for side, delay in delays.items():
        key = tables.point_key("A", "rise", side, slew, load)
        found[key] = Record("point", "x", {} if delay is None else {"delay": delay})
    return found


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_takes_the_larger_delay_in_both_orders(order):
    first, second = TH23_A_UP.side_states[order], TH23_A_UP.side_states[1 - order]
    measured = delays_at({first: 3.1e-11, second: 3.0e-11})
    assert tables.slowest_side(measured, TH23_A_UP, SLEWS[0], LOADS[0]) == first
    measured = delays_at({first: 3.0e-11, second: 3.1e-11})
    assert tables.slowest_side(measured, TH23_A_UP, SLEWS[0], LOADS[0]) == second


def test_slowest_side_ties_to_the_first_state():
    first, second = TH23_A_UP.side_states
    measured = delays_at({first: 3e-11, second: 3e-11})
    assert tables.slowest_side(measured, TH23_A_UP, SLEWS[0], LOADS[0]) == first


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_without_a_record_or_a_delay_is_none(order):
    first, second = TH23_A_UP.side_states[order], TH23_A_UP.side_states[1 - order]
    measured = delays_at({first: 3e-11, second: None})
    assert tables.slowest_side(measured, TH23_A_UP, SLEWS[0], LOADS[0]) is None
    del measured[tables.point_key("A", "rise", second, SLEWS[0], LOADS[0])]
    assert tables.slowest_side(measured, TH23_A_UP, SLEWS[0], LOADS[0]) is None
    assert tables.slowest_side(measured, TH23_A_UP, SLEWS[1], LOADS[0]) is None


def test_slowest_record_is_the_record_of_the_one_pick(monkeypatch):
    gate = gates.gate("th23")
    first, second = TH23_A_UP.side_states
    measured = measured_grid(gate, lambda side, s, l: 0.08 if side == first else 0.05,
                             lambda side, s, l: 0.03)
    key = tables.point_key("A", "rise", second, SLEWS[1], LOADS[2])
    assert tables.slowest_record(measured, TH23_A_UP, SLEWS[1], LOADS[2], VDD) is not \
        measured[key]
    monkeypatch.setattr(tables, "slowest_side", lambda *a: second)
    assert tables.slowest_record(measured, TH23_A_UP, SLEWS[1], LOADS[2], VDD) is measured[key]


def test_slowest_record_without_a_delay_fails():
    gate = gates.gate("th23")
    measured = measured_grid(gate, lambda *a: 0.08, lambda *a: 0.03)
    key = tables.point_key("A", "rise", TH23_A_UP.side_states[1], SLEWS[1], LOADS[2])
    del measured[key].values["delay"]
    with pytest.raises(ValueError, match="no delay at slew 0.0192 ns, load 4.61 fF"):
        tables.slowest_record(measured, TH23_A_UP, SLEWS[1], LOADS[2], VDD)
    del measured[key]
    with pytest.raises(KeyError):
        tables.slowest_record(measured, TH23_A_UP, SLEWS[1], LOADS[2], VDD)


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_state_wins_pointwise_in_both_orders(slow_first):
    gate = gates.gate("th23")
    arc = next(a for a in gate.arcs() if a.pin == "A" and a.input_edge == "rise")
    first, second = arc.side_states
    slow, fast = (first, second) if slow_first else (second, first)

    def delay(side, slew, load):
        base = 0.02 + 0.004 * load + 0.3 * slew
        # the fast state overtakes the slow one at the largest load only
        if side == slow:
            return base + (0.01 if load < 50 else -0.01)
        return base

    def transition(side, slew, load):
        return 0.5 if side == slow else 0.25

    measured = measured_grid(gate, delay, transition)
    table_set, winner = tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            expected = slow if load < 50 else fast
            assert winner[(i, j)] == expected
            assert table_set["delay"].values[i, j] == pytest.approx(delay(expected, slew, load))
            assert table_set["slew"].values[i, j] == pytest.approx(transition(expected, slew, load))


@pytest.mark.parametrize("slow_first", [True, False])
def test_value_lookup_takes_the_slowest_state_in_both_orders(slow_first):
    gate = gates.gate("th23")
    arc = next(a for a in gate.arcs() if a.pin == "A" and a.input_edge == "rise")
    first, second = arc.side_states
    slow = first if slow_first else second
    measured = measured_grid(gate, lambda side, s, l: 0.08 if side == slow else 0.05,
                             lambda side, s, l: 0.03 if side == slow else 0.09)
    # the slow state's transition is returned, though the other state's is larger
    assert tables.value_at(measured, arc, SLEWS[1], LOADS[2], "delay", VDD) == pytest.approx(0.08)
    assert tables.value_at(measured, arc, SLEWS[1], LOADS[2], "slew", VDD) == pytest.approx(0.03)


def test_missing_crossing_is_a_miss_and_unsettled_output_a_run_failure():
    gate, arc = th22_arc()
    side = arc.side_states[0]
    measured = measured_grid(gate, lambda *a: 0.1, lambda *a: 0.05)
    key = tables.point_key(arc.pin, arc.input_edge, side, SLEWS[2], LOADS[4])

    # output never left its start rail
    measured[key] = record(arc, SLEWS[2], LOADS[4], 0.1, 0.05, failed=("delay",))
    measured[key].values["vend"] = 0.0
    with pytest.raises(tables.ArcMiss, match="no output rise crossing"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)

    # measure failed and the output stuck between the rails: a run failure
    measured[key].values["vend"] = VDD / 2
    with pytest.raises(tables.PointFailure, match="not settled"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)

    # output driven past its start rail, away from the target: no crossing
    measured[key].values["vend"] = -0.2
    with pytest.raises(tables.ArcMiss, match="no output rise crossing"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)

    # output past its target rail by more than the band: still moving
    measured[key] = record(arc, SLEWS[2], LOADS[4], 0.1, 0.05)
    measured[key].values["vend"] = VDD + BAND + 1e-3
    with pytest.raises(tables.PointFailure, match="not settled"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)

    # measures succeeded but the window ended too early
    measured[key] = record(arc, SLEWS[2], LOADS[4], 0.1, 0.05)
    measured[key].values["vend"] = VDD - BAND - 1e-3
    with pytest.raises(tables.PointFailure, match="not settled"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)
    measured[key].values["vend"] = VDD - BAND + 1e-6
    tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)

    # the gate did not reach the arc's start state
    measured[key].values["vstart"] = BAND + 1e-3
    with pytest.raises(tables.ArcMiss, match="start rail"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)
    measured[key].values["vstart"] = BAND - 1e-6
    tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)


def test_settle_band_of_a_falling_output():
    gate, arc = th22_arc("fall")
    side = arc.side_states[0]
    measured = measured_grid(gate, lambda *a: 0.1, lambda *a: 0.05)
    key = tables.point_key(arc.pin, arc.input_edge, side, SLEWS[0], LOADS[0])

    measured[key].values["vend"] = BAND - 1e-6
    tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)
    measured[key].values["vend"] = BAND + 1e-6
    with pytest.raises(tables.PointFailure, match="not settled"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)

    measured[key].values["vend"] = 0.0
    measured[key].values["vstart"] = VDD - BAND + 1e-6
    tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)
    measured[key].values["vstart"] = VDD - BAND - 1e-6
    with pytest.raises(tables.ArcMiss, match="start rail"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)


def test_output_back_at_its_start_rail_is_a_miss():
    gate, arc = th22_arc()
    measured = measured_grid(gate, lambda *a: 0.1, lambda *a: 0.05)
    key = tables.point_key(arc.pin, arc.input_edge, arc.side_states[0], SLEWS[0], LOADS[0])
    measured[key].values["vend"] = 0.0
    with pytest.raises(tables.ArcMiss, match="returned to its start rail"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)


def test_failed_measure_with_the_output_on_its_rail_is_a_run_failure():
    gate, arc = th22_arc()
    measured = measured_grid(gate, lambda *a: 0.1, lambda *a: 0.05)
    key = tables.point_key(arc.pin, arc.input_edge, arc.side_states[0], SLEWS[0], LOADS[0])
    measured[key] = record(arc, SLEWS[0], LOADS[0], 0.1, 0.05, failed=("slew",))
    with pytest.raises(tables.PointFailure, match="measure slew failed"):
        tables.arc_tables(measured, arc, SLEWS, LOADS, VDD)


# ----------------------------------------------------------------------------
# Half bound of the centre check
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("error_ns, value_ns, misfit", [
    (0.0025,        0.100, False),   # 2.5 % of 100 ps, on the half bound
    (0.0025 + 1e-7, 0.100, True),
    (0.0010,        0.010, False),   # 1 ps, the half bound below 40 ps
    (0.0010 + 1e-7, 0.010, True),
    (-0.0025,       0.100, False),   # either sign
])
def test_half_bound_of_the_centre_check(error_ns, value_ns, misfit):
    assert (tables.ratio(error_ns, value_ns) > 1) is misfit


def test_centre_misfits_name_the_table_and_its_error():
    gate = gates.gate("inv")
    arc = gate.arcs()[0]
    slews, loads = SLEWS[:2], LOADS[:2]
    curve = lambda s, l: 0.01 + 0.004 * l + 400 * s * s
    measured = {tables.point_key(*p.key): record(p.arc, p.slew, p.load, curve(p.slew, p.load),
                                                 0.05)
                for p in decks.grid_points(gate, slews, loads) + decks.centre_points(gate, slews, loads)}
    table_set, _ = tables.arc_tables(measured, arc, slews, loads, VDD)
    found = tables.centre_misfits(measured, arc, table_set, slews, loads, VDD)
    assert [m.table for m in found] == ["delay"]
    centre = (SLEWS[0] + SLEWS[1]) / 2
    table_value = curve(SLEWS[0], 1.97) / 2 + curve(SLEWS[1], 1.97) / 2
    error = table_value - curve(centre, 1.97)
    assert found[0].error_ps == pytest.approx(1000 * error)
    assert found[0].error_pct == pytest.approx(100 * error / curve(centre, 1.97))


def misfit(ratio):
    return tables.Misfit(None, 0, 0, 0.1, 1.0, "delay", ratio, 1.0, 1.0)


@pytest.mark.parametrize("order", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_misfit_in_both_orders(order):
    assert tables.worst([misfit(r) for r in order]).ratio == 3.0


def test_worst_of_no_misfit_fails():
    with pytest.raises(ValueError):
        tables.worst([])
