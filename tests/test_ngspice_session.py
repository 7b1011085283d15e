# ----------------------------------------------------------------------------
# test_ngspice_session.py: pipe-mode sessions and their rounds
# ----------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

import pytest

from tethra.ngspice import Expect, RunFailure, Session

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"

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
                                  "quit"])
def test_a_later_round_may_not_load_models_or_quit(tmp_path, line):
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


# ----------------------------------------------------------------------------
# Rounds whose analysis fails
# ----------------------------------------------------------------------------
ABORT_EXPECTS = [Expect("grid", f"p{k}", ("rise", "fall"), may_fail=frozenset({"fall"}))
                 for k in (1, 2, 3)]
OP_EXPECTS    = [Expect("witness", "op", ("level",)), Expect("truth", "t0", ("level",))]


def _split(name, marker):
    """A case deck cut at a comment line: the deck before it, and the rest as a round."""
    deck = (CASES / name).read_text()
    head, rest = deck.split(marker, 1)
    return head + ".endc\n.end\n", marker + rest.split(".endc", 1)[0]


def _failure(caught, run_dir):
    assert caught.value.cell == "rc" and caught.value.corner == "tt"
    assert caught.value.run_dir == run_dir
    assert f"run folder {run_dir}" in str(caught.value)
    return caught.value


def test_timestep_too_small_in_the_deck(tmp_path):
    deck = (CASES / "timestep_abort.sp").read_text()
    with Session(deck, tmp_path / "run", "rc", "tt") as session:
        with pytest.raises(RunFailure) as caught:
            session.start(ABORT_EXPECTS)
    failure = _failure(caught, tmp_path / "run")

    assert failure.point == "grid/p2" and "Timestep too small" in failure.message


def test_timestep_too_small_in_a_round(tmp_path):
    deck, round_text = _split("timestep_abort.sp", "* point p2")
    with Session(deck, tmp_path / "run", "rc", "tt") as session:
        assert [r.point for r in session.start(ABORT_EXPECTS[:1])] == ["grid/p1"]
        with pytest.raises(RunFailure) as caught:
            session.send(round_text, ABORT_EXPECTS[1:])
    failure = _failure(caught, tmp_path / "run")

    assert failure.point == "grid/p2" and "Timestep too small" in failure.message


def test_singular_matrix_in_the_deck(tmp_path):
    deck = (CASES / "singular_matrix.sp").read_text()
    with Session(deck, tmp_path / "run", "rc", "tt") as session:
        with pytest.raises(RunFailure) as caught:
            session.start(OP_EXPECTS)
    failure = _failure(caught, tmp_path / "run")

    assert failure.point == "witness/op" and "singular matrix" in failure.message


def test_singular_matrix_in_a_round(tmp_path):
    deck, round_text = _split("singular_matrix.sp", "* witness")
    with Session(deck, tmp_path / "run", "rc", "tt") as session:
        assert session.start([]) == []
        with pytest.raises(RunFailure) as caught:
            session.send(round_text, OP_EXPECTS)
    failure = _failure(caught, tmp_path / "run")

    assert failure.point == "witness/op" and "singular matrix" in failure.message


def test_failed_round_names_the_run_folder(tmp_path):
    with Session(DECK, tmp_path / "run", "rc", "tt") as session:
        session.start([_expect("first", 1e-12)])
        with pytest.raises(RunFailure) as caught:
            session.send(ROUND, [_expect("second", 2.021e-12)])
    assert caught.value.run_dir == tmp_path / "run"


def test_sync_after_a_message_without_newline(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nread line\nprintf 'Note: cut short' >&2\necho '@@sync 0'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")

    with Session(DECK, tmp_path / "run", "rc", "tt") as session:
        assert session.start([]) == []
    assert "Note: cut short@@sync 0" in (tmp_path / "run" / "stdout.txt").read_text()


@pytest.mark.parametrize("line, words", [
    ("@@ point id=first t50=1.7e-09",                    "missing field: cl"),
    ("@@ point id=first t50=1.7e-09 cl=1e-12 extra=1",   "unexpected field: extra"),
    ("@@ point id=first t50=1.7e-09 cl=1.0101e-12",      "echo cl"),
    ("@@ point id=first t50=1.7e-09 cl=0.9899e-12",      "echo cl"),
    ("@@ point id=first t50=inf cl=1e-12",               "not finite"),
    ("@@ point id=second t50=1.7e-09 cl=1e-12",          "unexpected record"),
    ("@@ dot id=first t50=1.7e-09 cl=1e-12",             "unexpected record"),
    ("@@ point id=first t50=1.7e-09 cl=1.0099e-12",      None),
])
def test_a_round_holds_its_records_to_the_contract(tmp_path, monkeypatch, line, words):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nread line\necho '{line}'\necho '@@sync 0'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")

    with Session(DECK, tmp_path / "run", "rc", "tt") as session:
        if words is None:
            assert session.start([_expect("first", 1e-12)])[0].values["cl"] == 1.0099e-12
        else:
            with pytest.raises(RunFailure) as caught:
                session.start([_expect("first", 1e-12)])
            assert words in caught.value.message


# ----------------------------------------------------------------------------
# ngspice killed by a signal
# ----------------------------------------------------------------------------
@pytest.fixture
def fake(monkeypatch):
    """Put the fake ngspice first on PATH; returns a function that picks its part."""
    folder = Path(__file__).resolve().parent / "cases" / "bin"
    monkeypatch.setenv("TETHRA_REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return lambda part: monkeypatch.setenv("TETHRA_FAKE", part)


def test_killed_before_a_round_finished_names_the_signal(tmp_path, fake):
    fake("kill")
    with pytest.raises(RunFailure) as caught:
        with Session(DECK, tmp_path / "run", "rc", "tt") as session:
            session.start([])

    assert _failure(caught, tmp_path / "run").message == \
        "ngspice ended before round 0 finished, killed by signal SIGKILL (9)"


def test_killed_at_close_names_the_signal(tmp_path, fake):
    fake("kill-at-quit")
    with Session(DECK, tmp_path / "run", "rc", "tt") as session:
        assert session.start([]) == []
        with pytest.raises(RunFailure) as caught:
            session.close()

    assert _failure(caught, tmp_path / "run").message == \
        "ngspice killed by signal SIGKILL (9) as it closed"
