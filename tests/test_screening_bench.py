# ----------------------------------------------------------------------------
# test_screening_bench.py: screened against full tables without ngspice
# ----------------------------------------------------------------------------

import pytest

from conftest import bench_module
from tethra import config, gates, tables
from tethra.ngspice import Record


bench  = bench_module("screening.py", "screening_bench")
CFG    = config.load("signoff-typical")
VDD    = CFG.corner.vdd
GATE   = gates.gate("th34w2")
A_UP   = bench.arc_of(GATE, "A", "rise")
KEPT   = (("B", 1), ("C", 0), ("D", 0))
OTHER  = (("B", 0), ("C", 1), ("D", 0))
GRID   = (0.0192, 2.54)
CENTRE = bench.centre_places(CFG.slews_ns, CFG.loads_ff)[0]


def base_ps(side, slew, load):
    """B1C0D0 slowest by 5 ps everywhere; the others apart by 0.1 ps."""
    lead = 5.0 if side == KEPT else 0.1 * A_UP.side_states.index(side)
    return 100.0 + 10 * slew + load + lead


def measured(changes=None):
    """Records of every state at every point; changes maps (side, slew, load) to ps."""
    changes = changes or {}
    found = {}
    for k, side in enumerate(A_UP.side_states):
        for point in bench.state_points(A_UP, side, CFG.slews_ns, CFG.loads_ff):
            delay = changes.get((side, point.slew, point.load),
                                base_ps(side, point.slew, point.load))
            values = {"delay": delay * 1e-12, "slew": (20.0 + k) * 1e-12,
                      "sin": point.slew * 1e-9, "cl": point.load * 1e-15,
                      "vstart": 0.0, "vend": VDD}
            found[tables.point_key(*point.key)] = Record("point", point.id, values)
    return found


def compare(records):
    return bench.compare(GATE, A_UP, records, CFG.slews_ns, CFG.loads_ff, VDD)


def key(side, slew, load):
    return tables.point_key("A", "rise", side, slew, load)


# ----------------------------------------------------------------------------
# Findings
# ----------------------------------------------------------------------------
def test_equal_tables_give_no_finding():
    found = compare(measured())
    assert found.screen.states == (KEPT,) and found.places == (49, 36)
    assert found.findings == []
    assert bench.report(found)[-1].startswith("Screened and full tables equal at every point "
                                              "(49 grid points and 36 cell centres")


def test_slower_state_at_one_grid_point_is_found_with_its_difference():
    kept_ps = base_ps(KEPT, *GRID)
    (finding,) = compare(measured({(OTHER, *GRID): kept_ps + 2.0})).findings
    assert (finding.slew, finding.load, finding.centre) == (*GRID, False)
    assert (finding.state, finding.kept) == (OTHER, KEPT)
    assert finding.ps("delay") == pytest.approx(2.0)
    assert finding.percent("delay") == pytest.approx(200.0 / kept_ps)
    assert finding.ps("slew") == pytest.approx(-2.0)
    assert bench.finding_line(finding).startswith(
        "slew 0.0192 ns load 2.54 fF (grid): B0C1D0 is slower than B1C0D0, delay ")


def test_slower_state_at_a_centre_only_is_found():
    (finding,) = compare(measured({(OTHER, *CENTRE): base_ps(KEPT, *CENTRE) + 1.0})).findings
    assert finding.centre and (finding.slew, finding.load) == CENTRE
    assert finding.ps("delay") == pytest.approx(1.0)
    assert bench.report(compare(measured({(OTHER, *CENTRE): base_ps(KEPT, *CENTRE) + 1.0})))[-1] \
        == "Screened and full tables differ at 0 of 49 grid points and 1 of 36 cell centres"


@pytest.mark.parametrize("kept_ps, other_ps, count", [(150.0, 149.0, 0), (149.0, 150.0, 1)])
def test_unequal_values_in_both_orders(kept_ps, other_ps, count):
    found = compare(measured({(KEPT, *GRID): kept_ps, (OTHER, *GRID): other_ps})).findings
    assert len(found) == count


@pytest.mark.parametrize("past_ps, count", [(0.0, 0), (0.001, 1)])
def test_a_tie_is_no_finding_and_just_past_it_is(past_ps, count):
    kept_ps = base_ps(KEPT, *GRID)
    assert len(compare(measured({(OTHER, *GRID): kept_ps + past_ps})).findings) == count


# ----------------------------------------------------------------------------
# Missing and garbled records
# ----------------------------------------------------------------------------
def test_missing_point_record_fails_naming_the_point():
    records = measured()
    del records[key(OTHER, *GRID)]
    with pytest.raises(bench.BenchError,
                       match=r"^th34w2 A rise: point A\.rise\.B0C1D0\.s0\.0192\.l2\.54 has no "
                             r"record$"):
        compare(records)


def test_record_without_its_delay_fails():
    records = measured()
    del records[key(KEPT, *CENTRE)].values["delay"]
    with pytest.raises(bench.BenchError, match=r"point A\.rise\.B1C0D0\.s0\.0146\.l1\.97: "
                                               r"record holds no delay"):
        compare(records)
