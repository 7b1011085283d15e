# ----------------------------------------------------------------------------
# test_sweeps.py: covering-walk sweeps of the wide gates against ngspice
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, ahead, kit_header
from tethra import cells, config, decks, truth
from tethra.ngspice import run

TT = config.load("signoff-typical")


def sweep(name, run_dir, netlist=None):
    cell = cells.cell(name, netlist)
    deck = decks.render(cell, TT, kit_header(), points=[])
    records = run(deck.deck, run_dir, deck.expects, name, TT.corner.name)
    return truth.judge(records, deck.sweep, TT.corner.vdd)


# ----------------------------------------------------------------------------
# Sweeps run ahead
# ----------------------------------------------------------------------------
@ahead()
def walk_th34w2(root):
    return sweep("th34w2", root / "run")


@ahead()
def walk_th33(root):
    return sweep("th33", root / "run")


@ahead()
def walk_th33_missing_input(root):
    return sweep("th33", root / "run", CASES / "cells" / "th33_missing_input.sp")


@ahead()
def walk_th23(root):
    return sweep("th23", root / "run")


@ahead()
def walk_th12(root):
    return sweep("th12", root / "run")


@pytest.fixture
def walks(walk_th12, walk_th23, walk_th33, walk_th34w2):
    return {"th12": walk_th12, "th23": walk_th23, "th33": walk_th33, "th34w2": walk_th34w2}


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, steps", [("th12", 8), ("th23", 46), ("th33", 54), ("th34w2", 133)])
def test_sweep_runs_every_step_of_the_walk_with_its_own_verdict(name, steps, walks):
    verdicts = walks[name]
    assert len(verdicts) == steps
    assert [v.step for v in verdicts] == list(range(steps))
    assert all(v.passed for v in verdicts), [v.describe() for v in verdicts if not v.passed][:3]


def test_th33_whose_set_block_misses_an_input_fails_its_sweep(walk_th33_missing_input):
    verdicts = walk_th33_missing_input
    failed = [v for v in verdicts if not v.passed]
    assert len(verdicts) == 54 and failed
    # A and B high with C low must hold 0; the planted stack sets Z there
    assert all(v.expected == 0 for v in failed)
