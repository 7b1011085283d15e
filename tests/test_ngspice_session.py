# ----------------------------------------------------------------------------
# test_ngspice_session.py: pipe-mode sessions and their rounds
# ----------------------------------------------------------------------------
import pytest

from tethra.ngspice import Expect, RunFailure, Session

DECK = """* session test deck
VA a 0 pwl(0 0 1n 0 1.1n 1.8)
R1 a y 1k
C1 y 0 1p
.control
tran 10p 5n
meas tran t50 when v(y)=0.9 rise=1
let cl = @c1[capacitance]
echo "@@ point id=first t50=$&t50 cl=$&cl"
.endc
.end
"""

ROUND = """alter c1 capacitance = 2p
tran 10p 10n
meas tran t50 when v(y)=0.9 rise=1
let cl = @c1[capacitance]
echo "@@ point id=second t50=$&t50 cl=$&cl"
"""


def _expect(name, load):
    return Expect("point", name, ("t50", "cl"), {"cl": load})


def test_rounds_run_in_one_process(tmp_path):
    with Session(DECK, tmp_path / "run", "rc", "tt") as session:
        first = session.start([_expect("first", 1e-12)])
        second = session.send(ROUND, [_expect("second", 2e-12)])
        session.close()
    assert first[0].values["t50"] == pytest.approx(1.05e-9 + 0.69e-9, rel=0.05)
    assert second[0].values["t50"] > first[0].values["t50"]
    assert (tmp_path / "run" / "stdout.txt").read_text().count("@@ point") >= 2


@pytest.mark.parametrize("line", [".lib models.spice tt", ".include other.sp", "source deck.sp",
                                  "reset", "quit"])
def test_a_later_round_may_not_load_models_reset_or_quit(tmp_path, line):
    with Session(DECK, tmp_path / "run", "rc", "tt") as session:
        session.start([_expect("first", 1e-12)])
        with pytest.raises(ValueError):
            session.send(f"{line}\n{ROUND}", [_expect("second", 2e-12)])


def test_a_deck_that_fails_to_load_fails_at_once(tmp_path):
    broken = DECK.replace("R1 a y 1k", "X1 a y nokit_part")
    with pytest.raises(RunFailure, match="rc tt"):
        with Session(broken, tmp_path / "run", "rc", "tt") as session:
            session.start([_expect("first", 1e-12)])


def test_an_echo_off_by_more_than_one_percent_fails_a_round(tmp_path):
    with Session(DECK, tmp_path / "run", "rc", "tt") as session:
        session.start([_expect("first", 1e-12)])
        with pytest.raises(RunFailure, match="echo cl"):
            session.send(ROUND, [_expect("second", 2.021e-12)])


def test_a_process_that_quits_early_fails(tmp_path):
    early = DECK.replace(".endc", "quit\n.endc")
    with pytest.raises(RunFailure, match="ended before round 0"):
        with Session(early, tmp_path / "run", "rc", "tt") as session:
            session.start([_expect("first", 1e-12)])


def test_a_round_longer_than_the_pipe_buffers(tmp_path):
    rounds = []
    expects = []
    for k in range(600):
        load = (1 + k % 7) * 1e-12
        rounds.append(ROUND.replace("2p", f"{load * 1e12:g}p").replace("id=second", f"id=r{k}"))
        expects.append(_expect(f"r{k}", load))
    text = "\n".join(rounds)
    assert len(text) > 65536
    with Session(DECK, tmp_path / "run", "rc", "tt") as session:
        session.start([_expect("first", 1e-12)])
        records = session.send(text, expects)
        session.close()
    assert len(records) == 600
