# ----------------------------------------------------------------------------
# jobs.py: parallel cached ngspice jobs
# ----------------------------------------------------------------------------
from __future__ import annotations

import os
import sys
import time
from collections import defaultdict, deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from tethra.cache import Cache, CacheCorrupt, IncludeError, key as cache_key
from tethra.ngspice import (Expect, Record, RunFailure, Session, echo_matches, ngspice_version,
                            run)


# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------
@dataclass
class Job:
    cell:      str
    corner:    str
    deck_text: str
    expects:   list[Expect]
    label:     str
    # Run in the worker after the deck's own records, with the open Session;
    # returns the records of its later rounds. The deck then runs in pipe mode.
    follow:    object = None


def conforms(records: list[Record], expects: list[Expect], prefix=False) -> bool:
    """True when stored records could have come from parsing with these expects.

    With prefix, later records (of follow rounds) may come after the expected ones.
    """
    if len(records) < len(expects) or (not prefix and len(records) != len(expects)):
        return False
    for record, expect in zip(records, expects):
        if (record.kind, record.id) != (expect.kind, expect.id):
            return False
        if record.missed & set(record.values):
            return False
        if set(record.values) | record.missed != set(expect.fields):
            return False
        if not record.missed <= expect.may_miss:
            return False
        for name, requested in expect.echo.items():
            if not echo_matches(requested, record.values[name], expect.zero_tolerance):
                return False
    return True


# ----------------------------------------------------------------------------
# Worker side
# ----------------------------------------------------------------------------
def _execute(job: Job, job_key: str, cache_root: str, runs_root: str, version: str):
    start = time.monotonic()
    try:
        if job.follow is None:
            records = run(job.deck_text, Path(runs_root) / job_key, job.expects,
                          job.cell, job.corner)
        else:
            with Session(job.deck_text, Path(runs_root) / job_key, job.cell, job.corner) as session:
                records = session.start(job.expects)
                records = records + list(job.follow(session, records))
                session.close()
    except RunFailure as failure:
        return failure, time.monotonic() - start, None
    elapsed = time.monotonic() - start

    # A cache write that fails still hands back the records, so the run is
    # not lost, and the note is shown on the progress line.
    meta = {"cell":    job.cell,
            "corner":  job.corner,
            "label":   job.label,
            "ngspice": version,
            "seconds": round(elapsed, 3)}
    try:
        Cache(cache_root).put(job_key, records, meta)
    except OSError as exc:
        return records, elapsed, f"cache write failed: {exc}"
    return records, elapsed, None


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------
def _progress(line: str):
    print(line, file=sys.stderr, flush=True)


def _reason(failure: RunFailure) -> str:
    if failure.point is not None:
        return f"point {failure.point}: {failure.message}"
    return failure.message


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------
def run_jobs(jobs, workers=None, cache_root=None, runs_root=None,
             use_cache=True) -> dict[str, list[Record] | RunFailure]:
    """Run every job once, in parallel, reusing cached results.

    Returns label -> records, or label -> RunFailure for a job that failed.
    Successful runs are written to the cache even when use_cache is False.
    """
    jobs = list(jobs)
    if cache_root is None or runs_root is None:
        raise ValueError("run_jobs needs cache_root and runs_root")
    labels = [job.label for job in jobs]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise ValueError(f"job labels repeated: {', '.join(repeated)}")
    workers = workers or os.cpu_count() or 1
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    if not jobs:
        return {}

    store    = Cache(cache_root)
    version  = ngspice_version()
    total    = len(jobs)
    results  = {}
    finished = 0

    def settle(job, outcome, text):
        nonlocal finished
        finished += 1
        results[job.label] = outcome
        _progress(f"[{finished}/{total}] {job.cell} {job.corner} {job.label} {text}")

    def fail(job, failure):
        settle(job, failure, f"FAILED: {_reason(failure)}")

    # keys
    waiting = deque()
    for job in jobs:
        try:
            waiting.append((job, cache_key(job.deck_text, version)))
        except IncludeError as exc:
            fail(job, RunFailure(job.cell, job.corner, None, str(exc)))

    # Jobs sharing a key share a run folder, so a later one waits for the
    # first and then normally finds its result in the cache.
    in_flight = {}
    busy      = set()
    blocked   = defaultdict(deque)
    executor  = ProcessPoolExecutor(max_workers=min(workers, total))

    def dispatch():
        while waiting and len(in_flight) < workers:
            job, job_key = waiting.popleft()
            if job_key in busy:
                blocked[job_key].append((job, job_key))
                continue

            if use_cache:
                try:
                    records = store.get(job_key)
                except CacheCorrupt as exc:
                    fail(job, RunFailure(job.cell, job.corner, None, str(exc)))
                    continue
                if records is not None and conforms(records, job.expects, job.follow is not None):
                    settle(job, records, "cached")
                    continue

            try:
                future = executor.submit(_execute, job, job_key, str(cache_root),
                                         str(runs_root), version)
            except BrokenProcessPool as exc:
                fail(job, RunFailure(job.cell, job.corner, None, f"worker pool broken: {exc}"))
                continue
            in_flight[future] = (job, job_key)
            busy.add(job_key)

    try:
        dispatch()
        while in_flight:
            done, _ = wait(in_flight, return_when=FIRST_COMPLETED)
            for future in done:
                job, job_key = in_flight.pop(future)
                busy.discard(job_key)
                waiting.extendleft(reversed(blocked.pop(job_key, deque())))
                try:
                    outcome, elapsed, note = future.result()
                except Exception as exc:
                    fail(job, RunFailure(job.cell, job.corner, None,
                                         f"worker error: {type(exc).__name__}: {exc}"))
                    continue
                if isinstance(outcome, RunFailure):
                    fail(job, outcome)
                else:
                    text = f"done {elapsed:.1f} s" + (f" ({note})" if note else "")
                    settle(job, outcome, text)
            dispatch()
    except KeyboardInterrupt:
        waiting.clear()
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    finally:
        executor.shutdown(wait=True)

    return {job.label: results[job.label] for job in jobs}
