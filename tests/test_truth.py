# ----------------------------------------------------------------------------
# test_truth.py: hysteresis sweep verdicts and sweep runs
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, ahead, kit_header
from tethra import config, decks, gates, truth
from tethra.jobs import Job, run_jobs
from tethra.ngspice import Record
from tethra.walk import covering_walk

VDD = 1.8


# ----------------------------------------------------------------------------
# Rail band
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("expected, level, passed", [
    (1, VDD - 0.18,         True),
    (1, VDD - 0.18 - 1e-6,  False),
    (0, 0.18,               True),
    (0, 0.18 + 1e-6,        False),
    (1, 0.0,                False),
    (0, VDD,                False),
])
def test_rail_band_edges(expected, level, passed):
    assert truth.on_rail(level, expected, VDD) is passed


def _records(levels):
    return [Record("truth", f"t{k}", {"level": v}) for k, v in enumerate(levels)]


def test_judge_verdict_per_step():
    steps = covering_walk(gates.gate("th22"))
    levels = [VDD * step.output for step in steps]
    verdicts = truth.judge(_records(levels), steps, VDD)
    assert len(verdicts) == len(steps) == 16
    assert all(v.passed for v in verdicts)

    levels[5] = VDD * (1 - steps[5].output)
    verdicts = truth.judge(_records(levels), steps, VDD)
    assert [v.step for v in verdicts if not v.passed] == [5]


def test_judge_rejects_missing_and_garbled_steps():
    steps = covering_walk(gates.gate("th22"))
    levels = [VDD * step.output for step in steps]
    with pytest.raises(truth.SweepError):
        truth.judge(_records(levels[:-1]), steps, VDD)
    records = _records(levels)
    records[3] = Record("truth", "t9", {"level": 0.0})
    with pytest.raises(truth.SweepError):
        truth.judge(records, steps, VDD)
    records = _records(levels)
    records[2] = Record("truth", "t2", {}, frozenset({"level"}))
    with pytest.raises(truth.SweepError):
        truth.judge(records, steps, VDD)


# ----------------------------------------------------------------------------
# Sweeps in ngspice
# ----------------------------------------------------------------------------
@ahead()
def th22_sweeps(root):
    typical = config.load("signoff-typical")
    good = decks.render("th22", typical, kit_header(), points=[])
    bad = decks.render("th22", typical, kit_header(), CASES / "cells" / "th22_parallel.sp",
                       points=[])
    results = run_jobs([Job("th22", "tt_025C_1v80", good.deck, good.expects, "good"),
                        Job("th22", "tt_025C_1v80", bad.deck, bad.expects, "parallel")],
                       workers=2, cache_root=root / "cache", runs_root=root / "runs")
    return good, bad, results


def test_sweep_passes_on_th22_and_fails_on_parallel_set_block(th22_sweeps):
    good, bad, results = th22_sweeps

    verdicts = truth.judge(results["good"], good.sweep, VDD)
    assert len(verdicts) == 16 and all(v.passed for v in verdicts)

    verdicts = truth.judge(results["parallel"], bad.sweep, VDD)
    failed = [v for v in verdicts if not v.passed]
    assert failed, "a th22 with A parallel B must fail the sweep"
    assert all(v.expected == 0 for v in failed)
