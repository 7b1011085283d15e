# ----------------------------------------------------------------------------
# jobs.py: parallel cached ngspice jobs
# ----------------------------------------------------------------------------
from __future__ import annotations

import fcntl
import os
import re
import signal
import sys
import time
from collections import defaultdict, deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from tethra.cache import Cache, CacheCorrupt, IncludeError, key as cache_key
from tethra.ngspice import (Expect, Record, RunFailure, Session, contract, death_signal,
                            end_with_parent, ngspice_version, run, shown, signal_text)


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
    # The session's count of points and sweep steps; heavier jobs start first.
    weight:    int    = 0
    # Text of later rounds fixed before the run (table points sent after the
    # keeper probes), hashed with the deck so that it is part of the key.
    later:     str    = ""


def mismatch(records: list[Record], expects: list[Expect], prefix=False) -> str | None:
    """Why stored records could not have come from parsing with these expects, or None.

    With prefix, later records (of follow rounds) may come after the expected ones.
    """
    if len(records) < len(expects) or (not prefix and len(records) != len(expects)):
        return f"{len(records)} records where {len(expects)} are expected"
    for record, expect in zip(records, expects):
        reason = contract(record, expect)
        if reason is not None:
            return f"record {record.point}: {reason}"
    return None


def default_workers() -> int:
    """Size of this process's CPU affinity set, which taskset and cgroups narrow."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


# ----------------------------------------------------------------------------
# Build lock
# ----------------------------------------------------------------------------
class BuildLocked(Exception):
    """Another build holds the lock on the same build folder."""


class BuildFolderError(Exception):
    """The build folder cannot be made, or cannot hold its lock file."""


# lock descriptors, closed in pool workers
_held: set[int] = set()


def _ended(pid: int) -> bool:
    """True when pid has exited; a zombie has already closed its descriptors."""
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    except PermissionError:
        pass
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state == "Z"


def _held_by(path: Path, content: bytes) -> str:
    """Message of a lock that another open file holds; content is the lock file's."""
    # seven digits hold any Linux pid (pid_max is at most 2**22)
    text = content.decode(errors="replace").strip()
    if not re.fullmatch(r"[1-9][0-9]{0,6}", text):
        return (f"{path} is held by another tethra build whose pid cannot be read from the "
                f"file ({text!r}); find the holder with `fuser -v {path}`")
    pid = int(text)
    if _ended(pid):
        return (f"{path} is held although the tethra build that took it, pid {pid}, has "
                f"ended: a process it started still holds the lock; find it with "
                f"`fuser -v {path}`")
    # a reused pid reads as running
    return (f"{path} is held by another tethra build (pid {pid}, running); "
            "wait for it to finish")


@contextmanager
def build_lock(root):
    """Hold an exclusive lock on root/.lock for the duration of a build.

    The kernel drops the lock when the last descriptor of its open file is
    closed, however its holder exits, so a pid left in the file by a crashed
    build never blocks the next one. Pool workers inherit the descriptor at
    fork and close it at once (see _start_worker).
    """
    root = Path(root)
    path = root / ".lock"
    try:
        root.mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        raise BuildFolderError(f"build folder {root} cannot be made: "
                               f"{exc.strerror or exc}") from None
    try:
        descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    except OSError as exc:
        raise BuildFolderError(f"build folder {root} cannot hold its lock file {path.name}: "
                               f"{exc.strerror or exc}") from None

    _held.add(descriptor)
    try:
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise BuildLocked(_held_by(path, os.pread(descriptor, 64, 0))) from None
        except OSError as exc:
            raise BuildFolderError(f"build folder {root} cannot lock {path.name}: "
                                   f"{exc.strerror or exc}") from None

        try:
            os.ftruncate(descriptor, 0)
            os.pwrite(descriptor, f"{os.getpid()}\n".encode(), 0)
        except OSError as exc:
            raise BuildFolderError(f"build folder {root} cannot hold its lock file {path.name}: "
                                   f"{exc.strerror or exc}") from None
        try:
            yield path
        finally:
            os.ftruncate(descriptor, 0)
            fcntl.flock(descriptor, fcntl.LOCK_UN)
    finally:
        _held.discard(descriptor)
        os.close(descriptor)


# ----------------------------------------------------------------------------
# Worker side
# ----------------------------------------------------------------------------
def _start_worker(parent: int):
    """Pool initializer: end with the build, and let go of its lock.

    A worker blocked on ngspice would otherwise outlive a killed build and keep
    its lock, since a flock lasts while any copy of the descriptor is open.
    Closing the worker's copy leaves the build's own lock in place.
    """
    end_with_parent(parent)
    for descriptor in list(_held):
        try:
            os.close(descriptor)
        except OSError:
            pass
    _held.clear()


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


def _broken(processes, exc) -> str:
    """Why the pool broke: the signal of a dead worker, where one shows it."""
    codes = [process.exitcode for process in processes]
    signals = [-code for code in codes if isinstance(code, int) and code < 0]

    # the executor ends the other workers with SIGTERM once one has died
    killed = [number for number in signals if number != signal.SIGTERM] or signals
    if not killed:
        return f"worker pool broken: {exc}"
    return f"worker pool broken: a worker was killed by {signal_text(killed[0])}"


def _workers(executor, seen):
    """Add the executor's worker processes to seen (pid -> process).

    The executor drops its own list of workers once the pool breaks, so the
    caller keeps every worker that it has seen. _processes is private: any
    surprise adds nothing.
    """
    try:
        seen.update(dict(executor._processes))
    except Exception:
        pass


def _reason(failure: RunFailure) -> str:
    where = f"point {failure.point} " if failure.point is not None else ""
    if failure.run_dir is not None:
        where += f"run folder {shown(failure.run_dir)} "
    return f"{where.strip()}: {failure.message}" if where else failure.message


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------
def run_jobs(jobs, workers=None, cache_root=None, runs_root=None,
             use_cache=True, seconds=None) -> dict[str, list[Record] | RunFailure]:
    """Run every job once, in parallel, reusing cached results.

    Returns label -> records, or label -> RunFailure for a job that failed.
    Successful runs are written to the cache even when use_cache is False.
    A dict given as seconds receives label -> session seconds of every job run.
    """
    jobs = list(jobs)
    if cache_root is None or runs_root is None:
        raise ValueError("run_jobs needs cache_root and runs_root")
    labels = [job.label for job in jobs]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise ValueError(f"job labels repeated: {', '.join(repeated)}")
    for job in jobs:
        if isinstance(job.weight, bool) or not isinstance(job.weight, int) or job.weight < 0:
            raise ValueError(f"{job.cell} {job.corner} {job.label}: weight {job.weight!r} "
                             "is not a count of points and steps")
    if workers is None:
        workers = default_workers()
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    if not jobs:
        return {}

    store    = Cache(cache_root)
    version  = ngspice_version()
    death_signal()   # off Linux, one error before any fork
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

    def set_aside(job, job_key, corrupt):
        try:
            moved = f"moved to {store.quarantine(job_key)}"
        except OSError as exc:
            moved = f"could not be moved ({exc})"
        _progress(f"{job.cell} {job.corner} {job.label}: cache entry {corrupt.path} is corrupt "
                  f"({corrupt.reason}); {moved}; running again")

    # keys, heaviest first
    waiting = deque()
    for job in sorted(jobs, key=lambda job: -job.weight):
        try:
            waiting.append((job, cache_key(job.deck_text, version, later=job.later)))
        except IncludeError as exc:
            fail(job, RunFailure(job.cell, job.corner, None, str(exc)))

    # Jobs sharing a key share a run folder, so a later one waits for the
    # first and then normally finds its result in the cache.
    in_flight = {}
    busy      = set()
    blocked   = defaultdict(deque)
    executor  = ProcessPoolExecutor(max_workers=min(workers, total), initializer=_start_worker,
                                    initargs=(os.getpid(),))
    seen      = {}
    broken    = []

    def dispatch():
        while waiting and len(in_flight) < workers:
            job, job_key = waiting.popleft()
            if job_key in busy:
                blocked[job_key].append((job, job_key))
                continue

            # A damaged entry is set aside once and its job runs as if
            # uncached. Under a key that covers the deck text, records that
            # do not fit the deck's expects can only be damage.
            if use_cache:
                try:
                    records = store.get(job_key)
                    reason  = None if records is None else \
                        mismatch(records, job.expects, job.follow is not None)
                    if reason is not None:
                        raise CacheCorrupt(store.path(job_key), reason, job.cell, job.corner)
                except CacheCorrupt as exc:
                    set_aside(job, job_key, exc)
                    records = None
                if records is not None:
                    settle(job, records, "cached")
                    continue

            try:
                future = executor.submit(_execute, job, job_key, str(cache_root),
                                         str(runs_root), version)
            except BrokenProcessPool as exc:
                broken.append((job, job_key, exc))
                continue
            _workers(executor, seen)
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
                except BrokenProcessPool as exc:
                    broken.append((job, job_key, exc))
                    continue
                except Exception as exc:
                    fail(job, RunFailure(job.cell, job.corner, None,
                                         f"worker error: {type(exc).__name__}: {exc}",
                                         run_dir=Path(runs_root) / job_key))
                    continue
                if isinstance(outcome, RunFailure):
                    fail(job, outcome)
                else:
                    text = f"done {elapsed:.1f} s" + (f" ({note})" if note else "")
                    if seconds is not None:
                        seconds[job.label] = elapsed
                    settle(job, outcome, text)
            dispatch()
    except KeyboardInterrupt:
        waiting.clear()
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    finally:
        executor.shutdown(wait=True)

    # A broken pool's workers have their exit codes only once the executor
    # has joined them, so their jobs fail after the shutdown.
    for job, job_key, exc in broken:
        fail(job, RunFailure(job.cell, job.corner, None, _broken(seen.values(), exc),
                             run_dir=Path(runs_root) / job_key))
    return {job.label: results[job.label] for job in jobs}
