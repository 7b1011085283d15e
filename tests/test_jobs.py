# ----------------------------------------------------------------------------
# test_jobs.py: parallel jobs, caching and progress
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from tethra import jobs as jobs_module
from tethra.cache import Cache, key
from tethra.jobs import Job, run_jobs
from tethra.ngspice import Expect, RunFailure, ngspice_version


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------
CASES  = Path(__file__).resolve().parent / "cases" / "ngspice"
CORNER = "tt_025C_1v80"

RC_EXPECTS = [Expect("grid", "s1", ("cload", "delay", "slew"), echo={"cload": 10e-15}),
              Expect("grid", "s2", ("cload", "late"), echo={"cload": 10e-15},
                     may_miss=frozenset({"late"}))]


def good_job(label, note=""):
    deck = (CASES / "rc_pwl.sp").read_text() + note
    return Job("th22", CORNER, deck, RC_EXPECTS, label)


def bad_job(label):
    deck = (CASES / "syntax_error.sp").read_text()
    return Job("th33", CORNER, deck, [Expect("grid", "s1", ("cload",))], label)


def job_key(job):
    return key(job.deck_text, ngspice_version())


def progress(captured):
    return [line for line in captured.err.splitlines() if line.startswith("[")]


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
def test_failure_keeps_other_result_and_cache_serves_it(tmp_path, capsys):
    good, bad = good_job("good"), bad_job("bad")
    cache     = tmp_path / "cache"

    first = run_jobs([good, bad], 2, cache, tmp_path / "runs1")

    assert isinstance(first["bad"], RunFailure) and first["bad"].cell == "th33"
    assert [record.point for record in first["good"]] == ["grid/s1", "grid/s2"]
    assert Cache(cache).get(job_key(good)) == first["good"]
    assert Cache(cache).get(job_key(bad)) is None
    lines = progress(capsys.readouterr())
    assert sorted(line[:5] for line in lines) == ["[1/2]", "[2/2]"]
    assert any("th22 tt_025C_1v80" in line and " done " in line and line.endswith(" s")
               for line in lines)
    assert any("th33 tt_025C_1v80" in line and "FAILED: " in line for line in lines)

    second = run_jobs([good, bad], 2, cache, tmp_path / "runs2")

    assert second["good"] == first["good"]
    assert isinstance(second["bad"], RunFailure)
    assert not (tmp_path / "runs2" / job_key(good)).exists()
    assert (tmp_path / "runs2" / job_key(bad) / "stdout.txt").exists()
    lines = progress(capsys.readouterr())
    assert len(lines) == 2
    assert any("th22" in line and line.endswith(" cached") for line in lines)


def test_use_cache_off_runs_again(tmp_path):
    good = good_job("good")
    run_jobs([good], 1, tmp_path / "cache", tmp_path / "runs1")

    results = run_jobs([good], 1, tmp_path / "cache", tmp_path / "runs2", use_cache=False)

    assert (tmp_path / "runs2" / job_key(good) / "stdout.txt").exists()
    assert results["good"][1].missed == frozenset({"late"})


def test_jobs_sharing_a_key_run_once(tmp_path, capsys):
    results = run_jobs([good_job("a"), good_job("b")], 2, tmp_path / "cache",
                       tmp_path / "runs")

    assert results["a"] == results["b"]
    assert len(list((tmp_path / "runs").iterdir())) == 1
    lines = progress(capsys.readouterr())
    assert sum(line.endswith(" cached") for line in lines) == 1


def test_corrupt_entry_fails_job_and_stays(tmp_path):
    good  = good_job("good")
    store = Cache(tmp_path / "cache")
    path  = store.put(job_key(good), [], {"cell": "th22", "corner": CORNER})
    path.write_text('{"schema": 1, "key": ')
    before = path.read_bytes()

    results = run_jobs([good, good_job("other", "* other\n")], 2, tmp_path / "cache",
                       tmp_path / "runs")

    assert isinstance(results["good"], RunFailure)
    assert results["good"].cell == "th22" and results["good"].corner == CORNER
    assert str(path) in str(results["good"])
    assert path.read_bytes() == before
    assert not (tmp_path / "runs" / job_key(good)).exists()
    assert not isinstance(results["other"], RunFailure)


def test_missing_include_fails_only_that_job(tmp_path):
    broken = Job("th22", CORNER, "bad\n.include lost_models.spice\n.end\n",
                 [Expect("grid", "s1", ("cload",))], "broken")

    results = run_jobs([broken, good_job("good")], 2, tmp_path / "cache", tmp_path / "runs")

    assert "lost_models.spice" in str(results["broken"])
    assert not isinstance(results["good"], RunFailure)


def test_interrupt_cancels_pending(tmp_path, monkeypatch):
    def interrupt(line):
        raise KeyboardInterrupt

    monkeypatch.setattr(jobs_module, "_progress", interrupt)
    pending = [good_job(f"job{index}", f"* variant {index}\n") for index in range(4)]

    with pytest.raises(KeyboardInterrupt):
        run_jobs(pending, 1, tmp_path / "cache", tmp_path / "runs")

    assert len(list((tmp_path / "runs").iterdir())) == 1


def test_repeated_labels_refused(tmp_path):
    with pytest.raises(ValueError, match="repeated"):
        run_jobs([good_job("a"), good_job("a")], 1, tmp_path / "cache", tmp_path / "runs")
