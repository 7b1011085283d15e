# ----------------------------------------------------------------------------
# test_cleared_plots.py: freed vectors and shortened probe walks on th22
# ----------------------------------------------------------------------------
import pytest

from tethra import cells, config, decks, keeper, kit
from tethra.ngspice import Session

SS     = config.load("slow-sign-off")
VDD    = SS.corner.vdd
CLEAR  = "destroy all"

# A walk of 0.2 ns steps, the return to NULL included, leaves th22's output
# short of its rail at ss_125C_1v60 before the second fighting change
# (0.358 V, measured while writing this test); 0.3 ns reaches it.
SHORT_WALK = 0.2


@pytest.fixture(scope="module")
def th22():
    return cells.cell("th22")


@pytest.fixture(scope="module")
def rounds(th22, tmp_path_factory):
    """One th22 session at ss_125C_1v60: points and probes without cleared plots,
    the same text with them, then a flip probe on a shortened walk."""
    header = kit.record().header()
    points = [decks.Point(arc, arc.side_states[0], 0.0368, 8.37) for arc in th22.gate.arcs()]
    text, expects = decks.render_points(th22, header, SS, points)
    found = cells.keepers(th22)
    flip = decks.flip_probe(th22, found, found[0], 0.42, VDD, SS.max_step_ps)
    hold = decks.hold_probe(th22, found, {k.param: k.width for k in found}, 0, VDD, "hold")
    text = "\n".join((text, flip[0], hold[0]))
    expects = expects + flip[1] + hold[1]
    kept = "\n".join(line for line in text.splitlines() if line.strip() != CLEAR)
    short = decks.flip_probe(th22, found, found[0], 0.42, VDD, SS.max_step_ps, tag="short",
                             walk_step=SHORT_WALK, change_step=SHORT_WALK)

    deck = decks.render(th22, SS, header, points=[], with_sweep=False)
    with Session(deck.deck, tmp_path_factory.mktemp("cleared") / "run", "th22",
                 SS.corner.name) as session:
        session.start(deck.expects)
        without = session.send(kept, expects)
        cleared = session.send(text, expects)
        shortened = session.send(*short)
        session.close()
    return text, kept, without, cleared, shortened[0]


def test_every_point_and_probe_frees_its_vectors(rounds):
    text, kept, *_ = rounds
    analyses = [line for line in text.splitlines()
                if line.startswith("tran ") or line == "op" or line == CLEAR]
    assert analyses.count(CLEAR) == 4 + 1 + 2
    assert all(a != CLEAR and b == CLEAR for a, b in zip(analyses[::2], analyses[1::2]))
    assert CLEAR not in kept


def test_records_are_identical_with_and_without_cleared_plots(rounds):
    _, _, without, cleared, _ = rounds
    assert [(r.kind, r.id) for r in without] == [(r.kind, r.id) for r in cleared]
    assert len(without) == 4 + 1 + 2
    for before, after in zip(without, cleared):
        assert before.values == after.values, before.point
        assert before.failed == after.failed


def test_shortened_walk_that_misses_its_start_state_is_a_probe_error(rounds):
    *_, shortened = rounds
    found = cells.keepers(cells.cell("th22"))
    with pytest.raises(keeper.KeeperError, match="held state 1 not reached"):
        keeper.flip_outcome(shortened, found[0], VDD, 2)
