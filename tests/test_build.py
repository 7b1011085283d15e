# ----------------------------------------------------------------------------
# test_build.py: tables, refinement, misses and bad input of the build
# ----------------------------------------------------------------------------
import json
import math

import pytest

from conftest import CASES
from tethra import build, decks, gates
from tethra.ngspice import Record

VDD    = 1.8
SLEWS  = (0.01, 0.0192, 0.0368, 0.0707, 0.136, 0.261, 0.5)
LOADS  = (1.4, 2.54, 4.61, 8.37, 15.2, 27.6, 50.0)


def _record(arc, side, slew, load, delay_ns, slew_ns, missed=()):
    values = {"delay": delay_ns * 1e-9, "slew": slew_ns * 1e-9, "sin": slew * 1e-9,
              "cl": load * 1e-15, "vstart": 0.0 if arc.output_edge == "rise" else VDD,
              "vend": VDD if arc.output_edge == "rise" else 0.0}
    for name in missed:
        values.pop(name)
    return Record("point", "x", values, frozenset(missed))


def _measure(gate, delay, transition):
    def measure(points, round_number=0):
        return {build.point_key(*p.key): _record(p.arc, p.side, p.slew, p.load,
                                                 delay(p.side, p.slew, p.load),
                                                 transition(p.side, p.slew, p.load))
                for p in points}
    return measure


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------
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

    measured = _measure(gate, delay, transition)(decks.grid_points(gate, SLEWS, LOADS))
    table_set, winner = build.arc_tables(measured, arc, SLEWS, LOADS, VDD)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            expected = slow if load < 50 else fast
            assert winner[(i, j)] == expected
            assert table_set["delay"].values[i, j] == pytest.approx(delay(expected, slew, load))
            assert table_set["slew"].values[i, j] == pytest.approx(transition(expected, slew, load))


def test_missing_crossing_and_unsettled_output_are_told_apart():
    gate = gates.gate("th22")
    arc = gate.arcs()[0]
    side = arc.side_states[0]
    measured = _measure(gate, lambda *a: 0.1, lambda *a: 0.05)(decks.grid_points(gate, SLEWS, LOADS))
    key = build.point_key(arc.pin, arc.input_edge, side, SLEWS[2], LOADS[4])

    measured[key] = _record(arc, side, SLEWS[2], LOADS[4], 0.1, 0.05, missed=("delay",))
    with pytest.raises(build.ArcMiss, match="no output rise crossing"):
        build.arc_tables(measured, arc, SLEWS, LOADS, VDD)

    # the bench's own window was too short: a run failure, not a miss
    measured[key] = _record(arc, side, SLEWS[2], LOADS[4], 0.1, 0.05)
    measured[key].values["vend"] = VDD * (1 - build.SETTLE_BAND) - 1e-3
    with pytest.raises(build.WindowShort, match="not settled"):
        build.arc_tables(measured, arc, SLEWS, LOADS, VDD)
    measured[key].values["vend"] = VDD * (1 - build.SETTLE_BAND) + 1e-6
    build.arc_tables(measured, arc, SLEWS, LOADS, VDD)

    # the gate did not reach the arc's start state
    measured[key].values["vstart"] = VDD * build.SETTLE_BAND + 1e-3
    with pytest.raises(build.ArcMiss, match="start rail"):
        build.arc_tables(measured, arc, SLEWS, LOADS, VDD)
    measured[key].values["vstart"] = VDD * build.SETTLE_BAND - 1e-6
    build.arc_tables(measured, arc, SLEWS, LOADS, VDD)


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------
def _refined(delay):
    gate = gates.gate("inv")
    measure = _measure(gate, lambda side, s, l: delay(s, l), lambda side, s, l: delay(s, l))
    measured = measure(decks.grid_points(gate, SLEWS, LOADS) + decks.centre_points(gate, SLEWS, LOADS))
    slews, loads, added_slews, added_loads, rounds = build.refine(gate, SLEWS, LOADS, measured,
                                                                  measure, VDD)

    # the same records replayed give the same axes
    replayed = build.refine(gate, SLEWS, LOADS, dict(measured), build._replay(measured), VDD)
    assert replayed == (slews, loads, added_slews, added_loads, rounds)
    misses = []
    for arc in gate.arcs():
        table_set, _ = build.arc_tables(measured, arc, slews, loads, VDD)
        misses += build.centre_misses(measured, arc, table_set, slews, loads, VDD)
    return added_slews, added_loads, rounds, misses


def test_bilinear_data_needs_no_refinement():
    added_slews, added_loads, rounds, misses = _refined(lambda s, l: 0.01 + 0.3 * s + 0.004 * l)
    assert (added_slews, added_loads, rounds, misses) == ([], [], 0, [])


def test_curved_data_is_met_by_added_values():
    added_slews, added_loads, rounds, misses = _refined(lambda s, l: 0.01 + 0.004 * l + 0.5 * s * s)
    assert added_slews and rounds >= 1
    # the curvature is along slew only, so no load value is added
    assert added_loads == []
    assert len(added_slews) <= build.MAX_ADDED and len(added_loads) <= build.MAX_ADDED
    assert misses == []


def test_table_that_four_values_cannot_meet_still_misses():
    # a corner in the slew response at 0.03 ns and a ripple along load that no
    # bilinear table of four added values an axis can follow
    added_slews, added_loads, rounds, misses = _refined(
        lambda s, l: 0.02 + 0.004 * l + 2.0 * abs(s - 0.03) * (1 + 0.1 * math.sin(40 * l)))
    assert len(added_slews) <= build.MAX_ADDED and len(added_loads) <= build.MAX_ADDED
    assert build.MAX_ADDED in (len(added_slews), len(added_loads))
    assert misses


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------
def test_pending_block_replaces_only_the_built_cells(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:cell:th12  th12 is not built yet\n")
    build.write_pending(path, [build.Miss("tethra:liberty:th22/tt_025C_1v80/present", "truth sweep fails")],
                        ["th22"], "tt_025C_1v80")
    build.write_pending(path, [build.Miss("inv/tt_025C_1v80/A-Y/fall", "slew misses a centre")],
                        ["inv"], "tt_025C_1v80")
    text = path.read_text()
    assert "plan:cell:th12" in text
    assert "tethra:liberty:th22/tt_025C_1v80/present  measured miss: truth sweep fails" in text
    assert "inv/tt_025C_1v80/A-Y/fall  measured miss: slew misses a centre" in text

    build.write_pending(path, [], ["th22", "inv"], "tt_025C_1v80")
    assert path.read_text() == "plan:cell:th12  th12 is not built yet\n"


# ----------------------------------------------------------------------------
# Whole builds on the two-by-two grid
# ----------------------------------------------------------------------------
def _build(tmp_path, netlists, **options):
    return build.build(["inv", "th22"], "tiny", lib_root=tmp_path / "lib",
                       verilog_root=tmp_path / "verilog", pending=tmp_path / "pending",
                       netlists=netlists, build_root=tmp_path / "build", config_root=CASES,
                       workers=2, **options)


def test_cell_with_no_crossing_is_left_out_and_the_other_written(tmp_path):
    stale = tmp_path / "lib" / "tt_025C_1v80" / "th22.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    results = _build(tmp_path, {"th22": CASES / "cells" / "th22_stuck.sp"})

    assert results["inv"].written and results["inv"].misses == []
    assert len(list((tmp_path / "build" / "runs").iterdir())) == 2
    assert (tmp_path / "lib" / "tt_025C_1v80" / "inv.lib").is_file()
    assert not results["th22"].written
    assert not stale.exists()
    pending = (tmp_path / "pending").read_text()
    assert "tethra:liberty:th22/tt_025C_1v80/present  measured miss:" in pending


def test_garbled_netlist_is_a_run_failure_that_keeps_the_other_cell(tmp_path):
    results = _build(tmp_path, {"th22": CASES / "cells" / "th22_garbled.sp"})
    failure = results["th22"].failure
    assert failure is not None
    assert "th22" in str(failure) and "tt_025C_1v80" in str(failure)
    assert results["inv"].written
    entries = list((tmp_path / "build" / "cache").rglob("*.json"))
    stored = [json.loads(e.read_text()) for e in entries]
    assert all("th22" not in json.dumps(s.get("meta", {})) for s in stored)


def test_corrupt_cache_entry_is_named_and_left_alone(tmp_path):
    first = build.build(["inv"], "tiny", lib_root=tmp_path / "lib", build_root=tmp_path / "build",
                        config_root=CASES, workers=1)
    assert first["inv"].written
    entries = list((tmp_path / "build" / "cache").rglob("*.json"))
    assert len(entries) == 1
    entries[0].write_text(entries[0].read_text()[:40])
    damaged = entries[0].read_text()

    again = build.build(["inv"], "tiny", lib_root=tmp_path / "lib", build_root=tmp_path / "build",
                        config_root=CASES, workers=1)
    failure = again["inv"].failure
    assert failure is not None
    assert "inv" in str(failure) and "tt_025C_1v80" in str(failure) and entries[0].name in str(failure)
    assert entries[0].read_text() == damaged
    assert (tmp_path / "lib" / "tt_025C_1v80" / "inv.lib").is_file()


# ----------------------------------------------------------------------------
# Refinement threshold
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("error_ns, value_ns, misses", [
    (0.0025,        0.100, False),   # 2.5 % of 100 ps, on the half bound
    (0.0025 + 1e-7, 0.100, True),
    (0.0010,        0.010, False),   # 1 ps, the half bound below 40 ps
    (0.0010 + 1e-7, 0.010, True),
    (-0.0025,       0.100, False),   # either sign
])
def test_half_bound_of_the_centre_check(error_ns, value_ns, misses):
    assert (build._ratio(error_ns, value_ns) > 1) is misses
