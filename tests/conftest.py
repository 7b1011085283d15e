# ----------------------------------------------------------------------------
# conftest.py: shared fixtures and simulations run ahead of the tests
# ----------------------------------------------------------------------------
import contextlib
import functools
import importlib.util
import io
import multiprocessing
import os
from concurrent.futures import FIRST_COMPLETED, Future, ProcessPoolExecutor, wait
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def bench_module(script, name):
    """A script of bench/ loaded as a module under `name`."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Shared fixtures
# ----------------------------------------------------------------------------
@functools.cache
def kit_header():
    from tethra import kit
    return kit.record().header()


@pytest.fixture(scope="session")
def header():
    return kit_header()


@pytest.fixture(scope="session")
def typical():
    from tethra import config
    return config.load("signoff-typical")


@pytest.fixture(scope="session")
def tiny():
    from tethra import config
    return config.load("tiny", CASES)


# ----------------------------------------------------------------------------
# Runs ahead
# ----------------------------------------------------------------------------
class Ahead:
    """Simulations that tests read, run in forked workers from the first test on.

    Each run is a module function of a fresh folder and the results of the runs
    it comes after. A run starts when some collected test uses its fixture, in
    the order the runs were defined, on one worker a CPU.
    """

    def __init__(self):
        self.runs     = {}   # name -> (function, names of earlier runs)
        self.waiting  = []
        self.futures  = {}
        self.executor = None
        self.factory  = None
        self.width    = 1

    def add(self, name, function, after):
        if name in self.runs:
            raise ValueError(f"run {name} defined twice")
        unknown = [earlier for earlier in after if earlier not in self.runs]
        if unknown:
            raise ValueError(f"run {name} comes after undefined {', '.join(unknown)}")
        self.runs[name] = (function, tuple(after))

    def _with_earlier(self, names):
        found, stack = set(), list(names)
        while stack:
            name = stack.pop()
            if name not in found:
                found.add(name)
                stack.extend(self.runs[name][1])
        return found

    # start and stop
    def start(self, items, factory):
        used = {name for item in items for name in getattr(item, "fixturenames", ())
                if name in self.runs}
        needed       = self._with_earlier(used)
        self.waiting = [name for name in self.runs if name in needed]
        self.factory = factory
        self.width   = max(1, len(os.sched_getaffinity(0)))

        # A fork pool starts its workers at the first submit, from this thread,
        # before any test has started one; each run's own pools and ngspice
        # processes then start inside those workers.
        self.executor = ProcessPoolExecutor(max_workers=self.width,
                                            mp_context=multiprocessing.get_context("fork"))
        self.poll()

    def stop(self):
        if self.executor is not None:
            self.executor.shutdown(wait=True, cancel_futures=True)
            self.executor = None

    # scheduling
    def _running(self):
        return [future for future in self.futures.values() if not future.done()]

    def _ready(self, name):
        return all(earlier in self.futures and self.futures[earlier].done()
                   for earlier in self.runs[name][1])

    def poll(self):
        """Submit the first waiting runs whose earlier runs are done."""
        if self.executor is None:
            return

        # Two runs a worker are kept submitted, so that a worker that finishes
        # during a long test in the foreground starts the next run at once.
        while len(self._running()) < 2 * self.width:
            ready = next((name for name in self.waiting if self._ready(name)), None)
            if ready is None:
                return
            self.waiting.remove(ready)
            self.futures[ready] = self._submit(ready)

    def _submit(self, name):
        try:
            inputs = [self.futures[earlier].result() for earlier in self.runs[name][1]]
        except Exception as exc:
            error = RuntimeError(f"run {name} needs an earlier run that failed")
            error.__cause__ = exc
            failed = Future()
            failed.set_exception(error)
            return failed
        root = self.factory.mktemp(name)
        return self.executor.submit(_execute, name, str(root), inputs)

    def result(self, name):
        """The run's result, or its exception raised again in the test."""
        if self.executor is None:
            raise RuntimeError(f"run {name} read before the runs ahead started")

        # a run that no collected test named, asked for by name
        if name not in self.futures and name not in self.waiting:
            late = self._with_earlier([name]) - set(self.futures) - set(self.waiting)
            self.waiting += [other for other in self.runs if other in late]

        while True:
            self.poll()
            future = self.futures.get(name)
            if future is not None and future.done():
                return future.result()
            running = self._running()
            assert running, f"run {name} waits with no run in flight"
            wait(running, return_when=FIRST_COMPLETED)


AHEAD = Ahead()


def _execute(name, root, inputs):
    """Body of one run in a worker; its prints go nowhere."""
    function = AHEAD.runs[name][0]
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return function(Path(root), *inputs)


def ahead(*after):
    """Decorator: the module function becomes a run ahead, and its name a fixture
    that waits for the run and returns its result."""
    def register(function):
        name = function.__name__
        AHEAD.add(name, function, after)

        @pytest.fixture(scope="session", name=name)
        def fixture():
            return AHEAD.result(name)
        return fixture
    return register


@pytest.fixture(scope="session", autouse=True)
def runs_ahead(request, tmp_path_factory):
    AHEAD.start(request.session.items, tmp_path_factory)
    yield AHEAD
    AHEAD.stop()


def pytest_runtest_setup(item):
    AHEAD.poll()
