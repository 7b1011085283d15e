# ----------------------------------------------------------------------------
# test_sweeps.py: covering-walk sweeps of the wide gates against ngspice
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES
from tethra import cells, config, decks, kit, truth
from tethra.ngspice import run

TT = config.load("signoff-typical")


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.kit_liberty())


def sweep(name, header, run_dir, netlist=None):
    cell = cells.cell(name, netlist)
    deck = decks.render(cell, TT, header, points=[])
    records = run(deck.deck, run_dir, deck.expects, name, TT.corner.name)
    return truth.judge(records, deck.sweep, TT.corner.vdd)


@pytest.mark.parametrize("name, steps", [("th12", 8), ("th23", 46), ("th33", 54), ("th34w2", 133)])
def test_sweep_runs_every_step_of_the_walk_with_its_own_verdict(name, steps, header, tmp_path):
    verdicts = sweep(name, header, tmp_path / "run")
    assert len(verdicts) == steps
    assert [v.step for v in verdicts] == list(range(steps))
    assert all(v.passed for v in verdicts), [v.describe() for v in verdicts if not v.passed][:3]


def test_th33_whose_set_block_misses_an_input_fails_its_sweep(header, tmp_path):
    verdicts = sweep("th33", header, tmp_path / "run", CASES / "cells" / "th33_missing_input.sp")
    failed = [v for v in verdicts if not v.passed]
    assert len(verdicts) == 54 and failed
    # A and B high with C low must hold 0; the planted stack sets Z there
    assert all(v.expected == 0 for v in failed)
