# ----------------------------------------------------------------------------
# test_point_start.py: point-start comparisons without ngspice
# ----------------------------------------------------------------------------

import pytest

from conftest import bench_module
from tethra import config, gates
from tethra.ngspice import Record

VDD  = 1.6
RISE = "A.rise.B0C0D1.s0.01.l1.4"
FALL = "A.fall.B0C0D0.s0.5.l50"


point_start = bench_module("point_start.py", "point_start")


def point(identifier, delay_ps, slew_ps):
    """Settled record of a th34w2 point; the output follows the input edge."""
    rising_out = ".rise." in identifier
    values = {"delay": delay_ps * 1e-12, "slew": slew_ps * 1e-12, "sin": 1e-11, "cl": 1.4e-15,
              "vstart": 0.0 if rising_out else VDD, "vend": VDD if rising_out else 0.0}
    return Record("point", identifier, values)


def values(records, way="old"):
    return point_start.point_values(gates.gate("th34w2"), records, VDD, way)


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------
def test_sample_spans_every_arc_and_side_state_on_the_slow_grid():
    cfg = config.load("slow-sign-off")
    gate = gates.gate("th34w2")
    points = point_start.sample_points(gate, cfg)
    assert len(points) == len({p.id for p in points}) == 400
    assert {(p.arc, p.side) for p in points} == \
        {(arc, side) for arc in gate.arcs() for side in arc.side_states}


def test_grid_sample_spans_every_arc_and_side_state_alike():
    cfg = config.load("slow-sign-off")
    gate = gates.gate("th34w2")
    points = point_start.sample_points(gate, cfg, "grid")
    assert len(points) == len({p.id for p in points}) == 240
    assert {(p.arc, p.side) for p in points} == \
        {(arc, side) for arc in gate.arcs() for side in arc.side_states}


def test_unknown_sample_is_refused():
    with pytest.raises(point_start.BenchError, match="sample 'half' is not one of"):
        point_start.sample_points(gates.gate("th34w2"), config.load("slow-sign-off"), "half")


# ----------------------------------------------------------------------------
# Largest difference
# ----------------------------------------------------------------------------
# The slew pick goes to the smaller difference in ps, whose fraction is larger.
@pytest.mark.parametrize("order", [(RISE, FALL), (FALL, RISE)])
def test_largest_is_picked_in_either_order(order):
    old = values([point(RISE, 20.0, 30.0), point(FALL, 100.0, 50.0)])
    new = values([point(RISE, 21.0, 31.0), point(FALL, 103.0, 51.2)], "new")
    found = point_start.differences(old, new)
    found = {name: found[name] for name in order}
    assert point_start.largest(found, "delay") == (FALL, pytest.approx(3.0), pytest.approx(0.6))
    assert point_start.largest(found, "slew") == (RISE, pytest.approx(1.0), pytest.approx(0.5))


@pytest.mark.parametrize("old_ps, new_ps, fraction", [
    (20.0,  21.0,  0.5),
    (39.0,  40.0,  0.5),
    (40.0,  41.0,  0.5),
    (41.0,  42.025, 0.5),
    (100.0, 102.5, 0.5),
])
def test_fraction_of_the_bound_on_both_sides_of_the_crossover(old_ps, new_ps, fraction):
    found = point_start.differences(values([point(RISE, old_ps, 30.0)]),
                                    values([point(RISE, new_ps, 30.0)], "new"))
    _, moved, share = point_start.largest(found, "delay")
    assert moved == pytest.approx(new_ps - old_ps)
    assert share == pytest.approx(fraction)


# ----------------------------------------------------------------------------
# Missing records and memory
# ----------------------------------------------------------------------------
def test_point_missing_from_the_new_way_fails():
    old = values([point(RISE, 20.0, 30.0), point(FALL, 40.0, 50.0)])
    new = values([point(RISE, 20.0, 30.0)], "new")
    with pytest.raises(point_start.BenchError, match=f"point {FALL} has no record in the new way"):
        point_start.differences(old, new)


def test_point_missing_from_the_old_way_fails():
    old = values([point(RISE, 20.0, 30.0)])
    new = values([point(RISE, 20.0, 30.0), point(FALL, 40.0, 50.0)], "new")
    with pytest.raises(point_start.BenchError, match=f"point {FALL} has no record in the old way"):
        point_start.differences(old, new)


def test_failed_measure_names_the_point():
    failed = Record("point", RISE, {"slew": 3e-11, "sin": 1e-11, "cl": 1.4e-15, "vstart": 0.0,
                                    "vend": VDD}, frozenset({"delay"}))
    with pytest.raises(point_start.BenchError, match=f"new way, point {RISE}: measure delay"):
        values([failed], "new")


STATUS = "Name:\tngspice\nVmPeak:\t  300000 kB\n{line}\nVmRSS:\t   90000 kB\n"


def test_peak_memory_is_read_in_megabytes():
    assert point_start.peak_text(STATUS.format(line="VmHWM:\t  195312 kB"), 1) == \
        pytest.approx(199.999488)


@pytest.mark.parametrize("line", ["VmHWM:\t  19x312 kB", "VmHWM:\t  195312 MB", "VmHWM:\t",
                                  "VmHWM  195312 kB", ""])
def test_garbled_or_absent_peak_memory_fails(line):
    with pytest.raises(point_start.BenchError, match="ngspice process 1: "):
        point_start.peak_text(STATUS.format(line=line), 1)


def test_missing_process_entry_fails(tmp_path):
    with pytest.raises(point_start.BenchError, match="ngspice process 4242: no status"):
        point_start.peak_memory(4242, tmp_path)
