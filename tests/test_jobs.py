# ----------------------------------------------------------------------------
# test_jobs.py: parallel jobs, caching and progress
# ----------------------------------------------------------------------------
import json
import math
import os
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from tethra import jobs as jobs_module
from tethra.cache import Cache, key
from tethra.jobs import BuildLocked, Job, build_lock, default_workers, mismatch, run_jobs
from tethra.ngspice import Expect, Record, RunFailure, contract, ngspice_version


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------
CASES  = Path(__file__).resolve().parent / "cases" / "ngspice"
BIN    = Path(__file__).resolve().parent / "cases" / "bin"
CORNER = "tt_025C_1v80"

RC_EXPECTS = [Expect("grid", "s1", ("cload", "delay", "slew"), echo={"cload": 10e-15}),
              Expect("grid", "s2", ("cload", "late"), echo={"cload": 10e-15},
                     may_fail=frozenset({"late"}))]


def good_job(label, note="", weight=0):
    deck = (CASES / "rc_pwl.sp").read_text() + note
    return Job("th22", CORNER, deck, RC_EXPECTS, label, weight=weight)


def bad_job(label):
    deck = (CASES / "syntax_error.sp").read_text()
    return Job("th33", CORNER, deck, [Expect("grid", "s1", ("cload",))], label)


def job_key(job):
    return key(job.deck_text, ngspice_version())


def progress(captured):
    return [line for line in captured.err.splitlines() if line.startswith("[")]


def notices(captured):
    return [line for line in captured.err.splitlines() if not line.startswith("[")]


def fresh_run(tmp_path, job):
    """Records of an uncached run, and the cache entry it left."""
    results = run_jobs([job], 1, tmp_path / "cache", tmp_path / "fresh")
    return results[job.label], Cache(tmp_path / "cache").path(job_key(job))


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
    assert results["good"][1].failed == frozenset({"late"})


def test_jobs_sharing_a_key_run_once(tmp_path, capsys):
    results = run_jobs([good_job("a"), good_job("b")], 2, tmp_path / "cache",
                       tmp_path / "runs")

    assert results["a"] == results["b"]
    assert len(list((tmp_path / "runs").iterdir())) == 1
    lines = progress(capsys.readouterr())
    assert sum(line.endswith(" cached") for line in lines) == 1


def test_edited_value_is_moved_and_run_again(tmp_path, capsys):
    good        = good_job("good")
    fresh, path = fresh_run(tmp_path, good)
    text        = path.read_text()
    edited      = text.replace("9.97524e-12", "9.97534e-12", 1)
    assert edited != text
    path.write_text(edited)
    capsys.readouterr()

    results = run_jobs([good], 1, tmp_path / "cache", tmp_path / "runs")

    moved = tmp_path / "cache" / "corrupt" / path.name
    assert results["good"] == fresh
    assert moved.read_text() == edited
    assert Cache(tmp_path / "cache").get(job_key(good)) == fresh
    assert (tmp_path / "runs" / job_key(good) / "stdout.txt").exists()
    captured = capsys.readouterr()
    [notice] = notices(captured)
    assert "th22 tt_025C_1v80" in notice and str(path) in notice and str(moved) in notice
    assert "checksum" in notice
    assert progress(captured)[0].endswith(" s")


def test_truncated_entry_is_moved_once_and_run_again(tmp_path, capsys):
    good        = good_job("good")
    fresh, path = fresh_run(tmp_path, good)
    other       = good_job("other", "* other\n")
    path.write_text(path.read_text()[:40])

    first = run_jobs([good, other], 2, tmp_path / "cache", tmp_path / "runs1")

    assert first["good"] == fresh
    assert not isinstance(first["other"], RunFailure)
    assert (tmp_path / "cache" / "corrupt" / path.name).exists()
    assert len(notices(capsys.readouterr())) == 1

    second = run_jobs([good], 1, tmp_path / "cache", tmp_path / "runs2")

    assert second["good"] == fresh
    assert not (tmp_path / "runs2").exists()
    captured = capsys.readouterr()
    assert notices(captured) == [] and progress(captured)[0].endswith(" cached")
    assert len(list((tmp_path / "cache" / "corrupt").iterdir())) == 1


def test_nonconforming_entry_is_moved_and_run_again(tmp_path, capsys):
    good        = good_job("good")
    fresh, path = fresh_run(tmp_path, good)
    wrong       = [fresh[0], Record("grid", "s9", fresh[1].values, fresh[1].failed)]
    Cache(tmp_path / "cache").put(job_key(good), wrong, {"cell": "th22", "corner": CORNER})
    written = path.read_text()
    capsys.readouterr()

    results = run_jobs([good], 1, tmp_path / "cache", tmp_path / "runs")

    assert results["good"] == fresh
    moved = tmp_path / "cache" / "corrupt" / path.name
    assert moved.read_text() == written
    [notice] = notices(capsys.readouterr())
    assert str(path) in notice and str(moved) in notice and "grid/s9" in notice


# ----------------------------------------------------------------------------
# Conformance of stored records
# ----------------------------------------------------------------------------
STORED = [Record("grid", "s1", {"cload": 10e-15, "delay": 1e-11, "slew": 6e-11}),
          Record("grid", "s2", {"cload": 10e-15}, frozenset({"late"}))]


def replace_first(**changes):
    first  = STORED[0]
    fields = {"kind": first.kind, "id": first.id, "values": first.values,
              "failed": first.failed, **changes}
    return [Record(**fields)] + STORED[1:]


def test_conforming_records_pass():
    assert mismatch(STORED, RC_EXPECTS) is None
    assert mismatch(STORED + [Record("follow", "r1", {"delay": 1.0})], RC_EXPECTS,
                    prefix=True) is None


@pytest.mark.parametrize("records", [
    replace_first(kind="tran"),
    replace_first(id="s3"),
    replace_first(values={"cload": 10e-15, "delay": 1e-11}),
    replace_first(values={"cload": 10e-15, "delay": 1e-11, "slew": 6e-11, "extra": 1.0}),
    replace_first(values={"cload": 10e-15, "delay": 1e-11}, failed=frozenset({"slew"})),
    replace_first(values={"cload": 10.11e-15, "delay": 1e-11, "slew": 6e-11}),
    replace_first(values={"cload": 9.89e-15, "delay": 1e-11, "slew": 6e-11}),
    replace_first(values={"delay": 1e-11, "slew": 6e-11}, failed=frozenset({"cload"})),
    STORED[:1],
    STORED[::-1],
    STORED + [Record("follow", "r1", {"delay": 1.0})],
])
def test_nonconforming_records_refused(records):
    assert mismatch(records, RC_EXPECTS) is not None


# one case of each rule of the record contract
BROKEN = {
    "missing field":  replace_first(values={"cload": 10e-15, "delay": 1e-11}),
    "extra field":    replace_first(values={**STORED[0].values, "extra": 1.0}),
    "failed value":   STORED[:1] + [Record("grid", "s2", {"cload": 10e-15, "late": 3e-11},
                                           frozenset({"late"}))],
    "failed measure": replace_first(values={"cload": 10e-15, "delay": 1e-11},
                                    failed=frozenset({"slew"})),
    "echo past":      replace_first(values={**STORED[0].values, "cload": 10.101e-15}),
    "echo below":     replace_first(values={**STORED[0].values, "cload": 9.899e-15}),
    "infinite":       replace_first(values={**STORED[0].values, "delay": float("inf")}),
    "nan":            replace_first(values={**STORED[0].values, "delay": float("nan")}),
    "wrong kind":     replace_first(kind="tran"),
    "wrong id":       replace_first(id="s9"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_job_check_refuses_through_the_contract(case):
    records       = BROKEN[case]
    reasons       = [(record.point, contract(record, expect))
                     for record, expect in zip(records, RC_EXPECTS)]
    point, reason = next(pair for pair in reasons if pair[1] is not None)

    assert mismatch(records, RC_EXPECTS) == f"record {point}: {reason}"
    assert mismatch(records, RC_EXPECTS, prefix=True) == f"record {point}: {reason}"


def test_job_check_asks_the_contract_of_every_expected_record(monkeypatch):
    asked = []

    def refuse_s2(record, expect):
        asked.append((record.point, expect.point))
        return "refused by the contract" if record.id == "s2" else None

    monkeypatch.setattr(jobs_module, "contract", refuse_s2)

    assert mismatch(STORED + [Record("follow", "r1", {"delay": 1.0})], RC_EXPECTS,
                    prefix=True) == "record grid/s2: refused by the contract"
    assert asked == [("grid/s1", "grid/s1"), ("grid/s2", "grid/s2")]


def test_echo_just_inside_tolerance_conforms():
    assert mismatch(replace_first(values={"cload": 10.09e-15, "delay": 1e-11, "slew": 6e-11}),
                    RC_EXPECTS) is None


# ----------------------------------------------------------------------------
# Cache entries against the record contract
# ----------------------------------------------------------------------------
# The fake ngspice answers -v and writes FRESH as the output of any deck, so a
# job whose entry is set aside runs again without a simulation.
FAKE_NGSPICE = ("#!/bin/sh\n"
                "if [ \"$1\" = -v ]; then echo 'ngspice-45 : fake'; exit 0; fi\n"
                "printf '%s\\n' '@@ grid id=s1 cload=1e-14 delay=1e-11 slew=6e-11' \\\n"
                "    '@@ grid id=s2 cload=1e-14 late=3e-11' > \"$3\"\n")
FRESH = [Record("grid", "s1", {"cload": 1e-14, "delay": 1e-11, "slew": 6e-11}),
         Record("grid", "s2", {"cload": 1e-14, "late": 3e-11})]


@pytest.fixture
def entry(tmp_path, monkeypatch):
    """A job run by the fake ngspice, and its cache key."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    job = Job("th22", CORNER, "* contract deck\n.end\n", RC_EXPECTS, "entry")
    return job, key(job.deck_text, ngspice_version())


def test_fake_run_keeps_the_contract(tmp_path, entry):
    job, _ = entry

    assert run_jobs([job], 1, tmp_path / "cache", tmp_path / "runs")["entry"] == FRESH


@pytest.mark.parametrize("case", BROKEN)
def test_cache_entry_breaking_the_contract_is_set_aside(tmp_path, capsys, entry, case):
    job, entry_key = entry
    records        = BROKEN[case]
    store          = Cache(tmp_path / "cache")
    finite         = all(math.isfinite(value) for record in records
                         for value in record.values.values())

    # Cache.put and the records checksum both refuse a non-finite value, so such
    # an entry is edited on disk here and is set aside before the contract is asked.
    if not finite:
        path = store.put(entry_key, STORED, {"cell": "th22", "corner": CORNER})
        document = json.loads(path.read_text())
        document["records"] = [{"kind": record.kind, "id": record.id,
                                "values": record.values, "failed": sorted(record.failed)}
                               for record in records]
        path.write_text(json.dumps(document))
    else:
        path = store.put(entry_key, records, {"cell": "th22", "corner": CORNER})
    written = path.read_text()
    capsys.readouterr()

    results = run_jobs([job], 1, tmp_path / "cache", tmp_path / "runs")

    assert results["entry"] == FRESH
    assert (tmp_path / "cache" / "corrupt" / path.name).read_text() == written
    assert store.get(entry_key) == FRESH
    [notice] = notices(capsys.readouterr())
    assert "is corrupt" in notice and str(path) in notice
    if finite:
        assert mismatch(records, RC_EXPECTS) in notice
    else:
        assert "cannot be checksummed" in notice


def test_cache_entry_echo_just_inside_is_served(tmp_path, capsys, entry):
    job, entry_key = entry
    inside         = replace_first(values={**STORED[0].values, "cload": 10.099e-15})
    Cache(tmp_path / "cache").put(entry_key, inside, {"cell": "th22", "corner": CORNER})

    results = run_jobs([job], 1, tmp_path / "cache", tmp_path / "runs")

    assert results["entry"] == inside
    assert not (tmp_path / "cache" / "corrupt").exists()
    assert not (tmp_path / "runs").exists()
    assert progress(capsys.readouterr())[0].endswith(" cached")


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


# ----------------------------------------------------------------------------
# Workers and submission order
# ----------------------------------------------------------------------------
AFFINITY_PROBE = ("import os, sys\n"
                  "os.sched_setaffinity(0, {int(cpu) for cpu in sys.argv[1:]})\n"
                  "from tethra.jobs import default_workers\n"
                  "print(default_workers())\n")


@pytest.mark.parametrize("count", [1, 2])
def test_default_workers_follow_affinity(count):
    cpus = sorted(os.sched_getaffinity(0))[:count]
    assert len(cpus) == count, f"this machine offers {len(cpus)} CPU(s), the test needs {count}"

    answer = subprocess.run([sys.executable, "-c", AFFINITY_PROBE, *map(str, cpus)],
                            capture_output=True, text=True, check=True)

    assert answer.stdout.strip() == str(count)


def test_default_workers_without_affinity(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity")
    monkeypatch.setattr(os, "cpu_count", lambda: 3)

    assert default_workers() == 3


class RecordingPool(ProcessPoolExecutor):
    sizes     = []
    submitted = []

    def __init__(self, max_workers=None, **options):
        RecordingPool.sizes.append(max_workers)
        super().__init__(max_workers=max_workers, **options)

    def submit(self, function, job, *arguments, **options):
        RecordingPool.submitted.append(job.label)
        return super().submit(function, job, *arguments, **options)


@pytest.fixture
def pool(monkeypatch):
    RecordingPool.sizes     = []
    RecordingPool.submitted = []
    monkeypatch.setattr(jobs_module, "ProcessPoolExecutor", RecordingPool)
    return RecordingPool


def test_run_jobs_defaults_to_affinity_size(tmp_path, pool, monkeypatch):
    monkeypatch.setattr(jobs_module, "default_workers", lambda: 1)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)

    run_jobs([good_job("a", "* a\n"), good_job("b", "* b\n")], None, tmp_path / "cache",
             tmp_path / "runs")

    assert pool.sizes == [1]


def test_zero_workers_refused(tmp_path):
    with pytest.raises(ValueError, match="at least 1"):
        run_jobs([good_job("a")], 0, tmp_path / "cache", tmp_path / "runs")


@pytest.mark.parametrize("weights", [(3, 40), (40, 3)])
def test_heavier_job_submitted_first(tmp_path, capsys, pool, weights):
    pending = [good_job(f"w{weight}", f"* {weight}\n", weight) for weight in weights]
    heavy   = f"w{max(weights)}"

    results = run_jobs(pending, 1, tmp_path / "cache", tmp_path / "runs")

    assert pool.submitted[0] == heavy
    assert f" {heavy} " in progress(capsys.readouterr())[0]
    assert list(results) == [job.label for job in pending]


@pytest.mark.parametrize("weight", [-1, "40", 2.5, True, None])
def test_garbled_weight_refused(tmp_path, weight):
    with pytest.raises(ValueError, match="th22 tt_025C_1v80 a: weight"):
        run_jobs([good_job("a", weight=weight)], 1, tmp_path / "cache", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_equal_weights_keep_callers_order(tmp_path, pool):
    pending = [good_job(label, f"* {label}\n", weight)
               for label, weight in (("a", 1), ("b", 2), ("c", 1), ("d", 2))]

    results = run_jobs(pending, 2, tmp_path / "cache", tmp_path / "runs")

    assert pool.submitted == ["b", "d", "a", "c"]
    assert list(results) == ["a", "b", "c", "d"]


# ----------------------------------------------------------------------------
# Build lock
# ----------------------------------------------------------------------------
LOCK_PROBE = ("import sys\n"
              "from tethra.jobs import BuildLocked, build_lock\n"
              "try:\n"
              "    with build_lock(sys.argv[1]):\n"
              "        print('taken')\n"
              "except BuildLocked as exc:\n"
              "    print(exc)\n")

LOCK_HOLDER = ("import sys\n"
               "from tethra.jobs import build_lock\n"
               "with build_lock(sys.argv[1]):\n"
               "    print('held', flush=True)\n"
               "    sys.stdin.read()\n")


def probe(root):
    answer = subprocess.run([sys.executable, "-c", LOCK_PROBE, str(root)],
                            capture_output=True, text=True, check=True)
    return answer.stdout.splitlines()


def test_second_build_stops_with_message(tmp_path):
    root = tmp_path / "build"

    with build_lock(root):
        assert probe(root) == [f"{root / '.lock'} is held by another tethra build "
                               f"(pid {os.getpid()}, running); wait for it to finish"]

    assert probe(root) == ["taken"]


def test_lock_of_a_killed_build_does_not_block(tmp_path):
    root   = tmp_path / "build"
    holder = subprocess.Popen([sys.executable, "-c", LOCK_HOLDER, str(root)],
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline() == "held\n"
    with pytest.raises(BuildLocked, match=f"pid {holder.pid}, running"):
        with build_lock(root):
            pass

    holder.kill()
    holder.wait()
    holder.stdin.close()
    holder.stdout.close()
    assert (root / ".lock").read_text().strip() == str(holder.pid)

    with build_lock(root):
        assert (root / ".lock").read_text().strip() == str(os.getpid())


def test_pid_left_in_lock_file_does_not_block(tmp_path):
    root = tmp_path / "build"
    root.mkdir()
    (root / ".lock").write_text("999999999\n")

    with build_lock(root):
        assert probe(root)[0].startswith(f"{root / '.lock'} is held")
    assert probe(root) == ["taken"]


# ----------------------------------------------------------------------------
# Workers killed by a signal
# ----------------------------------------------------------------------------
@pytest.fixture
def fake(monkeypatch):
    """Put the fake ngspice first on PATH; returns a function that picks its part."""
    monkeypatch.setenv("TETHRA_REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setenv("PATH", f"{BIN}{os.pathsep}{os.environ['PATH']}")
    return lambda part: monkeypatch.setenv("TETHRA_FAKE", part)


def kill_worker(session, records):
    os.kill(os.getpid(), signal.SIGKILL)


def test_worker_killed_by_a_signal_names_it(tmp_path, fake):
    fake("sync")
    job = Job("th22", CORNER, "* killed worker\n.end\n", [], "killed", follow=kill_worker)

    results = run_jobs([job], 1, tmp_path / "cache", tmp_path / "runs")

    assert isinstance(results["killed"], RunFailure)
    assert results["killed"].message == "worker pool broken: a worker was killed by " \
                                        "signal SIGKILL (9)"
