# ----------------------------------------------------------------------------
# test_max_step.py: maximum-step probe comparisons without ngspice
# ----------------------------------------------------------------------------
import importlib.util

import pytest

from conftest import ROOT
from tethra import gates
from tethra.ngspice import Record

VDD  = 1.8
RISE = "A.rise.none.s0.01.l1.4"
FALL = "A.fall.none.s0.5.l50"


def _load():
    spec = importlib.util.spec_from_file_location("max_step", ROOT / "bench" / "max_step.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


max_step = _load()


def point(identifier, delay_ps, slew_ps, failed=()):
    """Settled record of an inv point; A rising drives Y low."""
    rising_out = ".fall." in identifier
    values = {"delay": delay_ps * 1e-12, "slew": slew_ps * 1e-12, "sin": 1e-11, "cl": 1.4e-15,
              "vstart": 0.0 if rising_out else VDD, "vend": VDD if rising_out else 0.0}
    for name in failed:
        del values[name]
    return Record("point", identifier, values, frozenset(failed))


def values(records, step=2):
    return max_step.point_values(gates.gate("inv"), records, VDD, step)


# ----------------------------------------------------------------------------
# Probe points
# ----------------------------------------------------------------------------
def test_probe_points_of_inv_on_the_thesis_grid(typical):
    slews = max_step.probe_slews(typical.slews_ns)
    loads = max_step.probe_loads(typical.loads_ff)
    assert slews == pytest.approx([0.01, 0.0368, 0.05375, 0.0707, 0.5])
    assert loads == pytest.approx([1.4, 1.97, 50.0])
    points = max_step.probe_points(gates.gate("inv"), slews, loads)
    assert len(points) == 30
    assert len({p.id for p in points}) == 30


def test_probe_points_on_a_two_value_grid_hold_each_value_once(tiny):
    slews = max_step.probe_slews(tiny.slews_ns)
    loads = max_step.probe_loads(tiny.loads_ff)
    points = max_step.probe_points(gates.gate("th22"), slews, loads)
    ids = [p.id for p in points]
    assert len(ids) == len(set(ids)) == 4 * 3 * 3


# ----------------------------------------------------------------------------
# Worst change
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(RISE, FALL), (FALL, RISE)])
def test_worst_is_picked_in_either_order(order):
    reference = values([point(RISE, 20.0, 30.0), point(FALL, 40.0, 50.0)])
    trial = values([point(RISE, 20.2, 30.05), point(FALL, 39.9, 50.4)])
    found = max_step.changes(reference, trial, 2)
    found = {name: found[name] for name in order}
    assert max_step.worst(found, "delay") == (RISE, pytest.approx(0.2))
    assert max_step.worst(found, "slew") == (FALL, pytest.approx(0.4))


def test_worst_of_nothing_fails():
    with pytest.raises(max_step.ProbeError, match="no point changes"):
        max_step.worst({}, "delay")


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------
def test_change_of_exactly_the_limit_is_accepted_and_just_past_it_is_not():
    reference = values([point(RISE, 10.0, 20.0)])
    at_limit = max_step.changes(reference, values([point(RISE, 10.3, 19.7)]), 3)
    past = max_step.changes(reference, values([point(RISE, 10.0, 20.301)]), 5)
    assert max_step.largest_within({3: max(at_limit[RISE])}) == 3
    assert max_step.largest_within({5: max(past[RISE])}) is None
    assert max_step.largest_within({3: 0.3, 5: 0.3001}) == 3


@pytest.mark.parametrize("worst_by_step", [{2: 0.035, 3: 0.094, 5: 0.5},
                                           {5: 0.5, 3: 0.094, 2: 0.035}])
def test_largest_step_within_the_limit_in_either_order(worst_by_step):
    assert max_step.largest_within(worst_by_step) == 3


# ----------------------------------------------------------------------------
# Missing and garbled records
# ----------------------------------------------------------------------------
def test_record_missing_from_a_step_fails():
    reference = values([point(RISE, 10.0, 20.0), point(FALL, 12.0, 22.0)], step=1)
    trial = values([point(RISE, 10.0, 20.0)], step=5)
    with pytest.raises(max_step.ProbeError, match=f"5 ps step: point {FALL} has no record"):
        max_step.changes(reference, trial, 5)


def test_record_missing_from_the_reference_fails():
    reference = values([point(RISE, 10.0, 20.0)], step=1)
    trial = values([point(RISE, 10.0, 20.0), point(FALL, 12.0, 22.0)], step=3)
    with pytest.raises(max_step.ProbeError,
                       match=f"3 ps step: point {FALL} has no record at the 1 ps step"):
        max_step.changes(reference, trial, 3)


@pytest.mark.parametrize("failed", [("delay",), ("slew",)])
def test_failed_measure_fails(failed):
    with pytest.raises(max_step.ProbeError, match=f"point {RISE}: measure {failed[0]} failed"):
        values([point(RISE, 10.0, 20.0, failed=failed)])


def test_garbled_records_fail():
    bare = Record("point", RISE, {"delay": 1e-11, "vstart": VDD, "vend": 0.0})
    with pytest.raises(max_step.ProbeError, match="record holds no slew"):
        values([bare])
    with pytest.raises(max_step.ProbeError, match="is not PIN.EDGE.SIDE.sSLEW.lLOAD"):
        values([point("A.up.none.s0.01.l1.4", 10.0, 20.0)])
    with pytest.raises(max_step.ProbeError, match="measured twice"):
        values([point(RISE, 10.0, 20.0), point(RISE, 10.0, 20.0)])
    with pytest.raises(max_step.ProbeError, match="2 ps step: no point records"):
        values([Record("witness", "op", {"id_n": 1e-4, "id_p": 1e-4, "supply": VDD})])


def test_unsettled_point_fails():
    unsettled = point(RISE, 10.0, 20.0)
    unsettled.values["vend"] = VDD / 2
    with pytest.raises(max_step.ProbeError, match="not settled at the end of the window"):
        values([unsettled])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_unknown_cell_ends_in_one_line(capsys):
    assert max_step.main(["th99", "--build", "unused"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "unknown cell 'th99'" in err[0]


@pytest.mark.parametrize("steps", [["1", "3"], ["3", "3"], ["0.5"]])
def test_steps_not_past_the_reference_are_refused(steps, capsys):
    with pytest.raises(SystemExit) as exit_info:
        max_step.main(["--steps", *steps])
    assert exit_info.value.code == 2
    assert "--steps must be distinct and larger than the 1 ps reference" in capsys.readouterr().err
