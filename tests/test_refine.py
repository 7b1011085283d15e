# ----------------------------------------------------------------------------
# test_refine.py: grid refinement at cell-centre misfits
# ----------------------------------------------------------------------------
import math

import pytest

from tethra import decks, gates, refine, tables
from tethra.ngspice import Record, RunFailure

VDD    = 1.8
SLEWS  = (0.01, 0.0192, 0.0368, 0.0707, 0.136, 0.261, 0.5)
LOADS  = (1.4, 2.54, 4.61, 8.37, 15.2, 27.6, 50.0)


def record(arc, slew, load, delay_ns, slew_ns):
    rising = arc.output_edge == "rise"
    return Record("point", "x", {"delay": delay_ns * 1e-9, "slew": slew_ns * 1e-9,
                                 "sin": slew * 1e-9, "cl": load * 1e-15,
                                 "vstart": 0.0 if rising else VDD, "vend": VDD if rising else 0.0})


def measurer(delay, transition=None):
    transition = transition or delay

    def measure(points):
        return {tables.point_key(*p.key): record(p.arc, p.slew, p.load, delay(p.slew, p.load),
                                                 transition(p.slew, p.load))
                for p in points}
    return measure


def refined(delay):
    gate = gates.gate("inv")
    measure = measurer(delay)
    measured = measure(decks.grid_points(gate, SLEWS, LOADS) + decks.centre_points(gate, SLEWS, LOADS))
    result = refine.refine(gate, SLEWS, LOADS, measured, measure, VDD)

    # the same records replayed give the same axes
    assert refine.refine(gate, SLEWS, LOADS, dict(measured), refine.replay(measured), VDD) == result
    slews, loads, added_slews, added_loads, rounds = result
    return added_slews, added_loads, rounds, refine.misfits_of(gate, measured, slews, loads, VDD)


# ----------------------------------------------------------------------------
# Whole refinement
# ----------------------------------------------------------------------------
def test_bilinear_data_needs_no_refinement():
    assert refined(lambda s, l: 0.01 + 0.3 * s + 0.004 * l) == ([], [], 0, [])


def test_curved_data_is_met_by_added_slews_only():
    added_slews, added_loads, rounds, misfits = refined(lambda s, l: 0.01 + 0.004 * l + 0.5 * s * s)
    assert added_slews and rounds >= 1
    assert added_loads == []
    assert len(added_slews) <= refine.MAX_ADDED
    assert misfits == []


def test_curved_load_is_met_by_added_loads_only():
    added_slews, added_loads, rounds, misfits = refined(lambda s, l: 0.01 + 0.3 * s + 0.00002 * l * l)
    assert added_loads and added_slews == []
    assert misfits == []


def test_table_that_four_values_cannot_meet_still_misfits():
    # a corner in the slew response at 0.03 ns and a ripple along load that no
    # bilinear table of four added values an axis can follow
    added_slews, added_loads, rounds, misfits = refined(
        lambda s, l: 0.02 + 0.004 * l + 2.0 * abs(s - 0.03) * (1 + 0.1 * math.sin(40 * l)))
    assert len(added_slews) <= refine.MAX_ADDED and len(added_loads) <= refine.MAX_ADDED
    assert refine.MAX_ADDED in (len(added_slews), len(added_loads))
    assert misfits


def test_replay_of_a_missing_point_fails():
    gate = gates.gate("inv")
    measure = measurer(lambda s, l: 0.01 + 0.004 * l + 0.5 * s * s)
    measured = measure(decks.grid_points(gate, SLEWS, LOADS) + decks.centre_points(gate, SLEWS, LOADS))
    with pytest.raises(RunFailure, match="point missing from the session"):
        refine.refine(gate, SLEWS, LOADS, measured, refine.replay(measured), VDD)


# ----------------------------------------------------------------------------
# Axis choice, ranking and the cap
# ----------------------------------------------------------------------------
def a_misfit(slew=0.0146, load=1.97):
    return tables.Misfit(None, 0, 0, slew, load, "delay", 2.0, 3.0, 3.0)


@pytest.mark.parametrize("along_slew, along_load, axis", [(3.0, 1.5, "slew"), (1.5, 3.0, "load"),
                                                          (2.0, 2.0, "slew")])
def test_axis_of_the_larger_one_dimensional_miss(along_slew, along_load, axis):
    rank, chosen, value = refine.candidate(a_misfit(), along_slew, along_load)
    assert chosen == axis
    assert rank == -max(along_slew, along_load)
    assert value == (0.0146 if axis == "slew" else 1.97)


def test_edge_ratios_along_each_axis():
    gate = gates.gate("inv")
    arc = gate.arcs()[0]
    slews, loads = [0.01, 0.03], [1.0, 3.0]
    # curved along load only: the load ratio carries the whole miss
    value = lambda s, l: 0.02 + 0.1 * s + 0.005 * l * l
    measure = measurer(value)
    m = tables.Misfit(arc, 0, 0, 0.02, 2.0, "delay", 2.0, 1.0, 1.0)
    measured = measure(decks.grid_points(gate, slews + [0.02], loads + [2.0]))
    along_slew, along_load = refine.edge_ratios(measured, m, slews, loads, VDD)
    assert along_slew == pytest.approx(0.0, abs=1e-9)
    assert along_load == pytest.approx(tables.ratio(0.005, value(0.01, 2.0)))

    # the same curvature along slew swaps the two ratios
    value = lambda s, l: 0.02 + 0.005 * (100 * s) ** 2 + 0.01 * l
    measured = measurer(value)(decks.grid_points(gate, slews + [0.02], loads + [2.0]))
    along_slew, along_load = refine.edge_ratios(measured, m, slews, loads, VDD)
    assert along_load == pytest.approx(0.0, abs=1e-9)
    assert along_slew > 1


@pytest.mark.parametrize("order", [0, 1])
def test_edge_ratios_take_the_larger_edge_in_both_orders(order):
    gate = gates.gate("inv")
    arc = gate.arcs()[0]
    slews, loads = [0.01, 0.03], [1.0, 3.0]
    bends = (0.004, 0.001) if order == 0 else (0.001, 0.004)

    # curved along slew, more at one load than at the other
    def value(s, l):
        return 0.05 + 0.01 * l + bends[loads.index(l) if l in loads else 0] * (100 * s) ** 2
    measured = measurer(value)(decks.grid_points(gate, slews + [0.02], loads + [2.0]))
    m = tables.Misfit(arc, 0, 0, 0.02, 2.0, "delay", 2.0, 1.0, 1.0)
    along_slew, _ = refine.edge_ratios(measured, m, slews, loads, VDD)
    ratios = [tables.ratio(value(0.02, l) - (value(0.01, l) + value(0.03, l)) / 2, value(0.02, l))
              for l in loads]
    assert ratios[0] != pytest.approx(ratios[1])
    assert along_slew == pytest.approx(max(ratios))


@pytest.mark.parametrize("order", [0, 1])
def test_candidates_are_taken_best_first_in_both_orders(order):
    best, other = (-3.0, "slew", 0.0146), (-2.0, "slew", 0.028)
    candidates = [best, other] if order == 0 else [other, best]
    added = {"slew": [0.1, 0.2, 0.3], "load": []}
    new = refine.new_values(candidates, list(SLEWS), list(LOADS), added)
    assert new == {"slew": [0.0146], "load": []}


def test_cap_on_added_axis_values():
    candidates = [(-2.0 - k, "load", 1.0 + k / 10) for k in range(6)]
    added = {"slew": [], "load": []}
    new = refine.new_values(candidates, list(SLEWS), list(LOADS), added)
    assert len(new["load"]) == refine.MAX_ADDED
    added = {"slew": [], "load": [0.5] * (refine.MAX_ADDED - 1)}
    assert len(refine.new_values(candidates, list(SLEWS), list(LOADS), added)["load"]) == 1
    added = {"slew": [], "load": [0.5] * refine.MAX_ADDED}
    assert refine.new_values(candidates, list(SLEWS), list(LOADS), added) == {"slew": [], "load": []}


def test_a_value_already_on_the_axis_is_not_added_again():
    candidates = [refine.candidate(a_misfit(slew=0.0707 + 1e-12), 2.0, 1.0),
                  refine.candidate(a_misfit(slew=0.0707), 2.0, 1.0)]
    new = refine.new_values(candidates, list(SLEWS), list(LOADS), {"slew": [], "load": []})
    assert new == {"slew": [], "load": []}
