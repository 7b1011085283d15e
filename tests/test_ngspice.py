# ----------------------------------------------------------------------------
# test_ngspice.py: ngspice runner and strict parser
# ----------------------------------------------------------------------------
import math
import os
import pickle
import shutil
from pathlib import Path

import pytest

from tethra import ngspice
from tethra.ngspice import (Expect, Record, RunFailure, ToolMissing, contract, echo_matches,
                            ngspice_version, parse, run)


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------
CASES  = Path(__file__).resolve().parent / "cases" / "ngspice"
CELL   = "th22"
CORNER = "tt_025C_1v80"

EXPECTS = [Expect("grid", "s1", ("cload", "delay"), echo={"cload": 10e-15}),
           Expect("grid", "s2", ("cload", "late"), echo={"cload": 10e-15},
                  may_fail=frozenset({"late"})),
           Expect("grid", "s3", ("cload", "delay"))]

S1 = "@@ grid id=s1 cload=1E-14 delay=9.97524E-12"
S2 = "@@ grid id=s2 cload=1E-14 late=3.1E-11"
S3 = "@@ grid id=s3 cload=1E-14 delay=1.2E-11"

MISS_OUT = " meas tran late trig v(a) val=0.9 rise=1 targ v(y) val=2.5 rise=1 failed!"
MISS_ERR = "Error: measure  late  trig(TARG) : out of interval"


def stdout(*lines):
    return "\n".join(["", "Circuit: rc", "No. of Data Rows : 3014", *lines, ""])


def parse_lines(*lines, stderr="", expects=EXPECTS):
    return parse(stdout(*lines), stderr, expects, CELL, CORNER)


def failure(*lines, stderr="", expects=EXPECTS):
    with pytest.raises(RunFailure) as caught:
        parse_lines(*lines, stderr=stderr, expects=expects)
    assert caught.value.cell == CELL and caught.value.corner == CORNER
    return caught.value


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def test_parse_clean_run():
    records = parse_lines(S1, "delay = 9.9e-12 targ= 1e-9", S2, S3)

    assert [record.point for record in records] == ["grid/s1", "grid/s2", "grid/s3"]
    assert records[0].values == {"cload": 1e-14, "delay": 9.97524e-12}
    assert records[1].failed == frozenset()
    assert records[2].values["delay"] == 1.2e-11


def test_failure_text_names_cell_corner_point():
    text = str(RunFailure(CELL, CORNER, "grid/A_rise/s3_l5", "missing record"))

    assert text == "th22 tt_025C_1v80 point grid/A_rise/s3_l5: missing record"
    assert str(RunFailure(CELL, CORNER, None, "no output")) == "th22 tt_025C_1v80: no output"


def test_failure_text_names_run_folder():
    named  = RunFailure(CELL, CORNER, "grid/s2", "missing record", run_dir="runs/ab12")
    folder = RunFailure(CELL, CORNER, None, "no output", run_dir=Path("runs/ab12"))

    assert str(named) == "th22 tt_025C_1v80 point grid/s2 run folder runs/ab12: missing record"
    assert str(folder) == "th22 tt_025C_1v80 run folder runs/ab12: no output"
    assert named.run_dir == "runs/ab12" and RunFailure(CELL, CORNER, None, "x").run_dir is None


def test_failure_text_is_one_line():
    text = str(RunFailure(CELL, CORNER, "grid/s1", "first\nsecond", run_dir="runs/ab12"))

    assert "\n" not in text and "first" in text and "second" in text


@pytest.mark.parametrize("echoed, passes", [
    ("1.01E-14",   True),
    ("1.0101E-14", False),
    ("9.9E-15",    True),
    ("9.899E-15",  False),
])
def test_echo_one_percent(echoed, passes):
    line = f"@@ grid id=s1 cload={echoed} delay=9.97524E-12"
    if passes:
        assert parse_lines(line, S2, S3)[0].values["cload"] == float(echoed)
    else:
        caught = failure(line, S2, S3)
        assert caught.point == "grid/s1" and "cload" in caught.message


@pytest.mark.parametrize("echoed, passes", [("0", True), ("5E-19", True),
                                            ("-1E-18", True), ("2E-18", False)])
def test_echo_of_zero_is_absolute(echoed, passes):
    expects = [Expect("sweep", "v0", ("vin",), echo={"vin": 0.0}, zero_tolerance=1e-18)]
    line    = f"@@ sweep id=v0 vin={echoed}"
    if passes:
        assert parse_lines(line, expects=expects)[0].values["vin"] == float(echoed)
    else:
        assert failure(line, expects=expects).point == "sweep/v0"


@pytest.mark.parametrize("requested, echoed, passes", [
    (0.0,     1e-18,                            True),
    (0.0,     -1e-18,                           True),
    (0.0,     math.nextafter(1e-18, math.inf),  False),
    (0.0,     -math.nextafter(1e-18, math.inf), False),
    (1e-14,   1.01e-14,                         True),
    (1e-14,   1.0100001e-14,                    False),
    (1e-14,   0.99e-14,                         True),
    (1e-14,   0.9899999e-14,                    False),
    (-1.8,    -1.818,                           True),
    (-1.8,    -1.8180002,                       False),
])
def test_echo_limits(requested, echoed, passes):
    assert echo_matches(requested, echoed, 1e-18) is passes


@pytest.mark.parametrize("lines, point, words", [
    ((S1, S3),                 "grid/s2", "missing record"),
    ((S1, S2),                 "grid/s3", "missing record"),
    ((S1, S2, S3, "@@ grid id=s4 cload=1E-14 delay=1E-11"), "grid/s4", "extra record"),
    ((S1, S1, S2, S3),         "grid/s1", "duplicate"),
    ((S1, S3, S2),             "grid/s3", "out of order"),
    ((S1, "@@ grid id=s2 cload=1E-14 late=4.1E-1x", S3), "grid/s2", "unparsed"),
    ((S1, "@@ grid id=s2 cload=1E-14  late=1", S3),      "grid/s2", "unparsed"),
    ((S1, "@@ grid id=s2 cload= late=1E-11", S3),        "grid/s2", "empty"),
    ((S1, "@@ grid id=s2 cload=1E-14 late=", S3),        "grid/s2", "empty"),
    ((S1, "@@ grid id=s2 cload=1E-14 late=nan", S3),     "grid/s2", "not finite"),
    ((S1, "@@ grid id=s2 cload=1E-14 late=INF", S3),     "grid/s2", "not finite"),
    ((S1, "@@ grid id=s2 cload=1E-14 late=-INF", S3),    "grid/s2", "not finite"),
    ((S1, "@@ grid id=s2 cload=1E-14 late=1E999", S3),   "grid/s2", "not finite"),
    ((S1, "@@ grid id=s2 cload=1E-14", S3),              "grid/s2", "missing field"),
    ((S1, S2 + " extra=1", S3),                          "grid/s2", "unexpected field"),
    ((S1, S2 + " late=1", S3),                           "grid/s2", "repeated"),
    ((S1, "@@ grid id=s7 cload=1E-14 late=1", S3),       "grid/s7", "unexpected record"),
])
def test_malformed_output(lines, point, words):
    caught = failure(*lines)

    assert caught.point == point
    assert words in caught.message
    assert f"{CELL} {CORNER} point {point}:" in str(caught)


def test_garbled_line_from_brief():
    expects = [Expect("point", "3", ("d",))]
    caught  = failure("@@ point id=3 d=4.1E-1x", expects=expects)

    assert caught.point == "point/3" and "unparsed" in caught.message


@pytest.mark.parametrize("line, words", [
    ("@@ grid id=s1 cload=1E-14 delay=1.2e-9x", "unparsed value"),
    ("@@ grid id=s1 cload=1E-14 delay",         "unparsed line"),
    ("@@ grid id=s1 cload=1E-14 delay=",        "empty"),
])
def test_garbled_record_value(line, words):
    caught = failure(line, S2, S3)

    assert caught.point == "grid/s1" and words in caught.message
    assert str(caught).startswith(f"{CELL} {CORNER} point grid/s1")


def test_failed_measure_on_may_fail_field():
    records = parse_lines(S1, MISS_OUT, "@@ grid id=s2 cload=1E-14 late=0", S3,
                          stderr=MISS_ERR + "\n")

    assert records[1].failed == frozenset({"late"})
    assert records[1].values == {"cload": 1e-14}
    assert records[0].failed == frozenset() and records[2].failed == frozenset()


def test_failed_measure_on_required_field():
    line   = " meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1 failed!"
    caught = failure(S1, S2, line, S3,
                     stderr="Error: measure  delay  trig(TARG) : out of interval\n")

    assert caught.point == "grid/s3" and "delay failed" in caught.message


def test_failed_measure_that_fits_no_field():
    line   = " meas tran slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!"
    caught = failure(S1, line, S2, S3)

    assert caught.point == "grid/s2" and "slew" in caught.message


def test_failed_measure_after_last_record():
    caught = failure(S1, S2, S3, MISS_OUT)

    assert "followed by no record" in caught.message


def test_interval_error_without_failed_measure():
    caught = failure(S1, S2, S3, stderr=MISS_ERR + "\n")

    assert "out of interval" in caught.message


def test_unrelated_error_in_stderr():
    caught = failure(S1, S2, S3, stderr="Error: &dy: no such variable.\n")

    assert caught.point is None and "no such variable" in caught.message


def test_error_line_in_stdout():
    caught = failure(S1, "Simulation interrupted due to error!", S2, S3)

    assert "interrupted" in caught.message


def test_failure_survives_pickling():
    original = RunFailure(CELL, CORNER, "grid/s1", "missing record")
    copy     = pickle.loads(pickle.dumps(original))

    assert str(copy) == str(original) and copy.point == "grid/s1"


def test_failure_with_run_folder_survives_pickling():
    original = RunFailure(CELL, CORNER, "grid/s1", "missing record", run_dir="runs/ab12")
    copy     = pickle.loads(pickle.dumps(original))

    assert str(copy) == str(original) and copy.run_dir == "runs/ab12"


# ----------------------------------------------------------------------------
# Failed analyses
# ----------------------------------------------------------------------------
TIMESTEP = ('doAnalyses: TRAN:  Timestep too small; time = 1.27778e-09, '
            'timestep = 1.25e-24: trouble with node "y"')
ABORTED  = "tran simulation(s) aborted"
SINGULAR = "Warning: singular matrix:  check node va#branch"
OP_STEP  = "doAnalyses: OP:  Timestep too small; cause unrecorded."
DC_STEP  = 'doAnalyses: DC:  Timestep too small;  va = 0.6: trouble with node "y"'
S2_MISS  = (MISS_ERR, MISS_OUT, "@@ grid id=s2 cload=1E-14 late=0")


def test_abort_before_a_failed_measure_is_no_miss():
    caught = failure(S1, "No. of Data Rows : 1316", TIMESTEP, "", "", ABORTED, *S2_MISS, S3)

    assert caught.point == "grid/s2"
    assert TIMESTEP in caught.message


@pytest.mark.parametrize("line", [
    TIMESTEP,
    ABORTED,
    SINGULAR,
    OP_STEP,
    DC_STEP,
    "Error: Transient op failed, timestep too small",
    "doAnalyses: Iteration limit reached",
])
def test_each_abort_line_fails_the_run(line):
    caught = failure(S1, line, S2, S3)

    assert caught.point == "grid/s2"
    assert line in caught.message


def test_abort_names_first_record_broken_after_it():
    caught = failure(TIMESTEP, ABORTED, S1, *S2_MISS, S3)

    assert caught.point == "grid/s2"


def test_abort_names_first_missing_record_after_it():
    caught = failure(S1, TIMESTEP, ABORTED)

    assert caught.point == "grid/s2"


def test_abort_names_garbled_record_after_it():
    caught = failure(S1, TIMESTEP, "@@ grid id=s2 cload=1E-14 late=", S3)

    assert caught.point == "grid/s2"


def test_abort_with_intact_records_names_the_next():
    caught = failure(S1, SINGULAR, S2, S3)

    assert caught.point == "grid/s2" and "singular matrix" in caught.message


def test_abort_after_the_last_record():
    caught = failure(S1, S2, S3, TIMESTEP)

    assert caught.point is None and TIMESTEP in caught.message


def test_abort_names_its_cause_and_the_analysis():
    caught = failure(S1, SINGULAR, "Error: Transient op failed, timestep too small",
                     OP_STEP, "op simulation(s) aborted", S2, S3)

    assert SINGULAR in caught.message and OP_STEP in caught.message
    assert caught.message.index(SINGULAR) < caught.message.index(OP_STEP)


def test_abort_in_stderr_names_first_broken_record():
    caught = failure(S1, MISS_OUT, "@@ grid id=s2 cload=1E-14 late=0", S3,
                     stderr=f"{TIMESTEP}\n\n\n{ABORTED}\n{MISS_ERR}\n")

    assert caught.point == "grid/s2" and TIMESTEP in caught.message


def test_deck_title_is_no_abort():
    records = parse_lines("Circuit: transient that aborts with timestep too small", S1, S2, S3)

    assert len(records) == 3


def test_recovered_gmin_stepping_is_no_abort():
    records = parse_lines(S1, "Note: Starting dynamic gmin stepping",
                          "Warning: Dynamic gmin stepping failed",
                          "Note: Starting true gmin stepping",
                          "Warning: True gmin stepping failed",
                          "Note: Starting source stepping",
                          "Warning: source stepping failed",
                          "Note: Transient op started",
                          "Note: Transient op finished successfully", S2, S3)

    assert [record.point for record in records] == ["grid/s1", "grid/s2", "grid/s3"]


def test_expect_rejects_echo_outside_fields():
    with pytest.raises(ValueError):
        Expect("grid", "s1", ("delay",), echo={"cload": 1e-14})


# ----------------------------------------------------------------------------
# Record contract
# ----------------------------------------------------------------------------
FIRST, SECOND = EXPECTS[:2]


@pytest.mark.parametrize("record, expect, words", [
    (Record("grid", "s1", {"cload": 1e-14}),                       FIRST,  "missing field: delay"),
    (Record("grid", "s1", {"cload": 1e-14, "delay": 1e-11, "extra": 1.0}),
     FIRST, "unexpected field: extra"),
    (Record("grid", "s2", {"cload": 1e-14, "late": 3e-11}, frozenset({"late"})),
     SECOND, "value for failed measure late"),
    (Record("grid", "s1", {"cload": 1e-14}, frozenset({"delay"})), FIRST,  "measure delay failed"),
    (Record("grid", "s1", {"cload": 1.0101e-14, "delay": 1e-11}),  FIRST,  "echo cload"),
    (Record("grid", "s1", {"cload": 0.9899e-14, "delay": 1e-11}),  FIRST,  "echo cload"),
    (Record("grid", "s1", {"cload": 1e-14, "delay": math.inf}),    FIRST,  "not finite"),
    (Record("grid", "s1", {"cload": 1e-14, "delay": math.nan}),    FIRST,  "not finite"),
    (Record("grid", "s1", {"cload": 1e-14, "delay": "fast"}),      FIRST,  "not a float"),
    (Record("tran", "s1", {"cload": 1e-14, "delay": 1e-11}),       FIRST,  "grid/s1"),
    (Record("grid", "s9", {"cload": 1e-14, "delay": 1e-11}),       FIRST,  "grid/s1"),
])
def test_contract_refuses(record, expect, words):
    assert words in contract(record, expect)


@pytest.mark.parametrize("record, expect", [
    (Record("grid", "s1", {"cload": 1.0099e-14, "delay": 1e-11}), FIRST),
    (Record("grid", "s1", {"cload": 0.9901e-14, "delay": 1e-11}), FIRST),
    (Record("grid", "s2", {"cload": 1e-14}, frozenset({"late"})), SECOND),
    (Record("grid", "s2", {"cload": 1e-14, "late": 3e-11}),       SECOND),
])
def test_contract_accepts(record, expect):
    assert contract(record, expect) is None


DELAY_MISS = " meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1 failed!"


@pytest.mark.parametrize("lines, point, words", [
    ((S1, "@@ grid id=s2 cload=1E-14", S3),                  "grid/s2", "missing field: late"),
    ((S1, S2 + " extra=1", S3),                              "grid/s2", "unexpected field"),
    ((S1, S2, DELAY_MISS, S3),                               "grid/s3", "measure delay failed"),
    (("@@ grid id=s1 cload=1.0101E-14 delay=1E-11", S2, S3), "grid/s1", "echo cload"),
    (("@@ grid id=s1 cload=9.899E-15 delay=1E-11", S2, S3),  "grid/s1", "echo cload"),
    ((S1, "@@ grid id=s2 cload=1E-14 late=INF", S3),         "grid/s2", "not finite"),
    ((S1, "@@ tran id=s2 cload=1E-14 late=1E-11", S3),       "tran/s2", "unexpected record"),
    ((S1, "@@ grid id=s9 cload=1E-14 late=1E-11", S3),       "grid/s9", "unexpected record"),
    ((S1, MISS_OUT, "@@ grid id=s2 cload=1E-14", S3),        "grid/s2", "failed measure late"),
])
def test_parse_refuses_a_record_breaking_the_contract(lines, point, words):
    caught = failure(*lines)

    assert caught.point == point and words in caught.message


def test_parse_keeps_no_value_for_a_failed_measure():
    records = parse_lines(S1, MISS_OUT, "@@ grid id=s2 cload=1.0099E-14 late=0", S3,
                          stderr=MISS_ERR + "\n")

    assert records[1] == Record("grid", "s2", {"cload": 1.0099e-14}, frozenset({"late"}))
    assert [contract(record, expect) for record, expect in zip(records, EXPECTS)] == [None] * 3


def test_parse_and_abort_point_ask_the_one_contract(monkeypatch):
    def refuse_s2(record, expect):
        return "refused by the contract" if record.id == "s2" else None

    assert failure(TIMESTEP, S1, S2, S3).point == "grid/s1"
    monkeypatch.setattr(ngspice, "contract", refuse_s2)

    caught = failure(S1, S2, S3)
    assert caught.point == "grid/s2" and caught.message == "refused by the contract"
    assert failure(TIMESTEP, S1, S2, S3).point == "grid/s2"


# ----------------------------------------------------------------------------
# Real runs
# ----------------------------------------------------------------------------
RC_EXPECTS = [Expect("grid", "s1", ("cload", "delay", "slew"), echo={"cload": 10e-15}),
              Expect("grid", "s2", ("cload", "late"), echo={"cload": 10e-15},
                     may_fail=frozenset({"late"}))]


def test_version_line():
    assert ngspice_version().startswith("ngspice-")


def test_version_line_missing(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Circuit level simulation program'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "_versions", {})

    with pytest.raises(ToolMissing, match="printed no version line"):
        ngspice_version()


def test_run_rc_deck(tmp_path):
    run_dir = tmp_path / "run"
    records = run((CASES / "rc_pwl.sp").read_text(), run_dir, RC_EXPECTS, CELL, CORNER)

    assert [record.point for record in records] == ["grid/s1", "grid/s2"]
    assert 5e-12 < records[0].values["delay"] < 20e-12
    assert records[0].values["slew"] > records[0].values["delay"]
    assert records[1].failed == frozenset({"late"}) and "late" not in records[1].values

    assert (run_dir / "stdout.txt").stat().st_size > 0
    assert (run_dir / "stderr.txt").exists()
    assert "set ngbehavior=hsa" in (run_dir / ".spiceinit").read_text()
    assert not list(run_dir.glob("*.log"))


def test_netlist_is_found_under_a_mixed_case_project_folder(tmp_path, monkeypatch):
    root = tmp_path / "Tethra.Clone"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "rc.sp").write_text(".subckt rc a y\nR1 a y 1k\n.ends rc\n")
    deck = (CASES / "rc_pwl.sp").read_text().replace(
        "R1 a y 1k", '.include "cells/rc.sp"\nX1 a y rc')
    monkeypatch.setattr(ngspice, "SOURCEPATH", ngspice.sourcepath(root))

    records = run(deck, tmp_path / "run", RC_EXPECTS, CELL, CORNER)
    assert 5e-12 < records[0].values["delay"] < 20e-12


def test_run_empties_folder(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "stale.txt").write_text("old")

    run((CASES / "rc_pwl.sp").read_text(), run_dir, RC_EXPECTS, CELL, CORNER)

    assert not (run_dir / "stale.txt").exists()


@pytest.mark.parametrize("farads, passes", [("10.1f", True), ("10.102f", False),
                                            ("9.9f", True), ("9.898f", False)])
def test_run_echo_check(tmp_path, farads, passes):
    deck = (CASES / "rc_pwl.sp").read_text().replace("C1 y 0 10f", f"C1 y 0 {farads}")
    if passes:
        run(deck, tmp_path / "run", RC_EXPECTS, CELL, CORNER)
    else:
        with pytest.raises(RunFailure, match="cload"):
            run(deck, tmp_path / "run", RC_EXPECTS, CELL, CORNER)


def test_run_failed_measure_not_allowed(tmp_path):
    expects = [RC_EXPECTS[0], Expect("grid", "s2", ("cload", "late"))]

    with pytest.raises(RunFailure, match="late failed") as caught:
        run((CASES / "rc_pwl.sp").read_text(), tmp_path / "run", expects, CELL, CORNER)
    assert caught.value.point == "grid/s2"


def test_run_syntax_error(tmp_path):
    with pytest.raises(RunFailure) as caught:
        run((CASES / "syntax_error.sp").read_text(), tmp_path / "run",
            [Expect("grid", "s1", ("cload",))], CELL, CORNER)

    assert "no_such_cell" in str(caught.value) and str(caught.value).startswith("th22 ")


def test_run_killed_by_a_signal_names_it(tmp_path, monkeypatch):
    bin_folder = Path(__file__).resolve().parent / "cases" / "bin"
    monkeypatch.setenv("TETHRA_REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setenv("TETHRA_FAKE", "kill")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    caught = run_failure("rc_pwl.sp", RC_EXPECTS, tmp_path / "run")

    assert caught.message == "ngspice killed by signal SIGKILL (9)"


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(ToolMissing, match="ngspice not found on PATH"):
        ngspice_version()
    with pytest.raises(ToolMissing, match="ngspice not found on PATH") as caught:
        run((CASES / "rc_pwl.sp").read_text(), tmp_path / "run", RC_EXPECTS, CELL, CORNER)
    assert caught.value.cell == CELL


# ----------------------------------------------------------------------------
# Real runs that abort
# ----------------------------------------------------------------------------
ABORT_EXPECTS = [Expect("grid", f"p{k}", ("rise", "fall"), may_fail=frozenset({"fall"}))
                 for k in (1, 2, 3)]
SWEEP_EXPECTS = [Expect("truth", f"t{k}", ("level",)) for k in range(3)]
OP_EXPECTS    = [Expect("witness", "op", ("level",)), Expect("truth", "t0", ("level",))]
DC_EXPECTS    = [Expect("witness", "op", ("level",)), Expect("sweep", "s3", ("level",))]


def run_failure(name, expects, run_dir, deck=None):
    with pytest.raises(RunFailure) as caught:
        run(deck or (CASES / name).read_text(), run_dir, expects, CELL, CORNER)
    assert caught.value.cell == CELL and caught.value.corner == CORNER
    assert caught.value.run_dir == run_dir
    assert f"run folder {run_dir}" in str(caught.value)
    return caught.value


def test_run_timestep_too_small(tmp_path):
    caught = run_failure("timestep_abort.sp", ABORT_EXPECTS, tmp_path / "run")

    assert caught.point == "grid/p2"
    assert "Timestep too small" in caught.message and "trouble with node" in caught.message
    assert str(caught).startswith(f"{CELL} {CORNER} point grid/p2 run folder ")


def test_run_abort_inside_a_sweep(tmp_path):
    caught = run_failure("sweep_abort.sp", SWEEP_EXPECTS, tmp_path / "run")

    assert caught.point == "truth/t2" and "Timestep too small" in caught.message


def test_run_singular_matrix(tmp_path):
    caught = run_failure("singular_matrix.sp", OP_EXPECTS, tmp_path / "run")

    assert caught.point == "witness/op"
    assert "singular matrix" in caught.message and "check node va#branch" in caught.message


def test_run_dc_sweep_abort(tmp_path):
    caught = run_failure("dc_abort.sp", DC_EXPECTS, tmp_path / "run")

    assert caught.point == "sweep/s3" and "DC:  Timestep too small" in caught.message


def test_run_folder_named_on_a_garbled_record(tmp_path):
    deck   = (CASES / "rc_pwl.sp").read_text().replace("delay=$&delay", "delay=1.2e-9x")
    caught = run_failure("rc_pwl.sp", RC_EXPECTS, tmp_path / "run", deck=deck)

    assert caught.point == "grid/s1" and "delay" in caught.message


# ----------------------------------------------------------------------------
# Error text with its cause
# ----------------------------------------------------------------------------
def test_substitute_error_names_its_cause():
    lines = ["Circuit: * th22", "Error on line 770 or its substitute:",
             "  m.xdut.xon.msky130_fd_pr__nfet_01v8 z n vgnd vgnd nshort_model l= 1.5e-01",
             "could not find a valid modelname", "    Simulation interrupted due to error!"]
    assert ngspice.first_error(lines) == ("Error on line 770 or its substitute: "
                                          "m.xdut.xon.msky130_fd_pr__nfet_01v8: "
                                          "could not find a valid modelname")


def test_substitute_error_cut_short_keeps_its_own_line():
    lines = ["Error on line 770 or its substitute:", "  m.xdut.xon.msky130_fd_pr__nfet_01v8"]
    assert ngspice.first_error(lines) == "Error on line 770 or its substitute:"
    assert ngspice.first_error(["all is well"]) is None
