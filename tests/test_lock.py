# ----------------------------------------------------------------------------
# test_lock.py: build lock, its messages, and builds killed mid-run
# ----------------------------------------------------------------------------
import fcntl
import functools
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES, ROOT
from test_build import clean, from_clean  # noqa: F401 (clean is a fixture)
from tethra import build, jobs, ngspice
from tethra.ngspice import Record

BIN    = CASES / "bin"
CORNER = "tt_025C_1v80"
REAL   = shutil.which("ngspice")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
@pytest.fixture
def fake(monkeypatch):
    """Put the fake ngspice first on PATH; returns a function that picks its part."""
    monkeypatch.setenv("TETHRA_REAL_NGSPICE", REAL)
    monkeypatch.setenv("PATH", f"{BIN}{os.pathsep}{os.environ['PATH']}")
    return lambda part: monkeypatch.setenv("TETHRA_FAKE", part)


def ended(pid):
    """True when pid is gone, or a zombie that nobody has reaped yet."""
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] == "Z"
    except OSError:
        return True


def parent_of(pid):
    return int(Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[1])


def locked(root):
    """The message of a build_lock taken on root, which must fail."""
    with pytest.raises(jobs.BuildLocked) as caught:
        with jobs.build_lock(root):
            pass
    return str(caught.value)


@pytest.fixture
def holder(tmp_path):
    """Holds the flock of tmp_path/build/.lock through an open file of its own,
    with the given text in the file, as another build would."""
    descriptors = []

    def hold(text):
        root = tmp_path / "build"
        root.mkdir(exist_ok=True)
        descriptor = os.open(root / ".lock", os.O_RDWR | os.O_CREAT, 0o644)
        descriptors.append(descriptor)
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        os.pwrite(descriptor, text.encode(), 0)
        return root, root / ".lock"

    yield hold
    for descriptor in descriptors:
        os.close(descriptor)


# ----------------------------------------------------------------------------
# Messages of a held lock
# ----------------------------------------------------------------------------
def test_lock_of_a_running_build_says_wait(holder):
    sleeper = subprocess.Popen(["sleep", "60"])
    try:
        root, path = holder(f"{sleeper.pid}\n")

        assert locked(root) == (f"{path} is held by another tethra build "
                                f"(pid {sleeper.pid}, running); wait for it to finish")
    finally:
        sleeper.kill()
        sleeper.wait()


def test_lock_of_an_ended_build_names_fuser(holder):
    done = subprocess.Popen(["true"])
    done.wait()
    root, path = holder(f"{done.pid}\n")

    message = locked(root)

    assert f"pid {done.pid}, has ended" in message
    assert "a process it started still holds the lock" in message
    assert f"`fuser -v {path}`" in message and "wait for it" not in message


def test_lock_of_a_zombie_build_says_ended(holder):
    zombie = subprocess.Popen(["true"])
    try:
        for _ in range(100):
            if ended(zombie.pid):
                break
            time.sleep(0.05)
        root, _ = holder(f"{zombie.pid}\n")

        assert f"pid {zombie.pid}, has ended" in locked(root)
    finally:
        zombie.wait()


@pytest.mark.parametrize("text", ["", "garbage\n", "0\n", "99999999999999999999\n"])
def test_lock_with_an_unreadable_pid_says_so(holder, text):
    root, path = holder(text)

    message = locked(root)

    assert "pid cannot be read" in message and f"`fuser -v {path}`" in message


# ----------------------------------------------------------------------------
# Build folders that cannot hold the lock
# ----------------------------------------------------------------------------
def test_build_folder_where_no_file_can_be_made(tmp_path):
    # /sys exists, and even root cannot create a file in it
    with pytest.raises(jobs.BuildFolderError) as caught:
        build.build(["inv"], "tiny", lib_root=tmp_path / "lib", build_root=Path("/sys"),
                    config_root=CASES, workers=1)

    assert str(caught.value) == \
        "build folder /sys cannot hold its lock file .lock: Permission denied"
    assert not (tmp_path / "lib").exists()


def test_build_folder_under_a_regular_file(tmp_path):
    (tmp_path / "file").write_text("")
    root = tmp_path / "file" / "build"

    with pytest.raises(jobs.BuildFolderError) as caught:
        with jobs.build_lock(root):
            pass

    assert str(caught.value) == f"build folder {root} cannot be made: Not a directory"


# ----------------------------------------------------------------------------
# Pool workers and the death signal
# ----------------------------------------------------------------------------
def lock_probe(path, session, records):
    """Follow that runs in the worker: does the worker hold the lock file open,
    and does the build still hold its lock?"""
    opened = 0
    for entry in Path("/proc/self/fd").iterdir():
        try:
            opened += os.readlink(entry) == path
        except OSError:
            pass
    descriptor = os.open(path, os.O_RDONLY)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        held = 0.0
    except BlockingIOError:
        held = 1.0
    finally:
        os.close(descriptor)
    return [Record("probe", "lock", {"opened": float(opened), "held": held})]


def test_pool_workers_do_not_hold_the_lock(tmp_path, fake):
    fake("sync")
    root = tmp_path / "build"
    path = str((root / ".lock").resolve())
    job  = jobs.Job("inv", CORNER, "* probe\n.end\n", [], "probe",
                    follow=functools.partial(lock_probe, path))

    with jobs.build_lock(root):
        results = jobs.run_jobs([job], 1, root / "cache", root / "runs")

    assert results["probe"][-1].values == {"opened": 0.0, "held": 1.0}


CHILD = ("import ctypes, os, sys\n"
         "from tethra.ngspice import end_with_parent\n"
         "print('imported', flush=True)\n"
         "end_with_parent(int(sys.argv[1]))\n"
         "found = ctypes.c_int()\n"
         "ctypes.CDLL(None).prctl(2, ctypes.byref(found), 0, 0, 0)\n"
         "print(found.value)\n")


def test_child_takes_sigkill_as_its_death_signal():
    answer = subprocess.run([sys.executable, "-c", CHILD, str(os.getpid())],
                            capture_output=True, text=True, cwd=ROOT)

    assert (answer.returncode, answer.stdout) == (0, "imported\n9\n"), answer.stderr


def test_child_whose_parent_has_ended_exits_at_once():
    # the child's parent is this process, so pid 1 stands for a parent it lost
    answer = subprocess.run([sys.executable, "-c", CHILD, "1"], capture_output=True,
                            text=True, cwd=ROOT)

    assert (answer.returncode, answer.stdout) == (1, "imported\n"), answer.stderr


def test_no_death_signal_is_one_clear_error(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "sys", SimpleNamespace(platform="darwin"))
    job = jobs.Job("inv", CORNER, "* any\n.end\n", [], "any")

    with pytest.raises(ngspice.NoDeathSignal) as caught:
        jobs.run_jobs([job], 1, tmp_path / "cache", tmp_path / "runs")
    with pytest.raises(ngspice.NoDeathSignal, match="^inv tt_025C_1v80: prctl"):
        ngspice.run("* any\n.end\n", tmp_path / "run", [], "inv", CORNER)

    assert str(caught.value) == ("prctl(PR_SET_PDEATHSIG) is not available (the system is "
                                 "darwin); tethra runs on Linux only, where it ends ngspice "
                                 "and pool workers with the build that started them")
    assert isinstance(caught.value, ngspice.ToolMissing)
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------------
# Builds killed mid-run
# ----------------------------------------------------------------------------
BUILD = ("import sys\n"
         "from pathlib import Path\n"
         "from tethra import build\n"
         "root = Path(sys.argv[1])\n"
         "build.build(['inv'], 'tiny', lib_root=root / 'lib', build_root=root / 'build',\n"
         "            config_root=Path(sys.argv[2]), workers=2)\n")


class HungBuild:
    """A build in a subprocess whose ngspice waits until it is killed."""

    def __init__(self, root):
        self.root = root
        self.pids = root / "pids"
        self.pids.mkdir(parents=True)
        self.log  = root / "build.log"
        environment = dict(os.environ, PATH=f"{BIN}{os.pathsep}{os.environ['PATH']}",
                           TETHRA_FAKE="hang", TETHRA_FAKE_PIDS=str(self.pids),
                           TETHRA_REAL_NGSPICE=REAL)
        with open(self.log, "wb") as log:
            self.process = subprocess.Popen([sys.executable, "-c", BUILD, str(root), str(CASES)],
                                            cwd=ROOT, env=environment, stdout=log,
                                            stderr=subprocess.STDOUT)
        self.worker = self.ngspice = None

    def started(self):
        """True once the fake ngspice has written its pid and its worker's."""
        found = sorted(self.pids.glob("*.pids"))
        if found:
            self.ngspice, self.worker = map(int, found[0].read_text().split())
            return True
        if self.process.poll() is not None:
            pytest.fail(f"build ended with status {self.process.returncode} before ngspice "
                        f"started:\n{self.log.read_text()}")
        return False

    def orphans(self):
        return [pid for pid in (self.worker, self.ngspice) if pid is not None and not ended(pid)]

    def end(self):
        # leftovers of a failed test, each checked alive just before
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        for pid in self.orphans():
            os.kill(pid, signal.SIGKILL)


def poll(condition, count, what):
    for _ in range(count):
        if condition():
            return
        time.sleep(0.1)
    pytest.fail(f"{what} after {count * 0.1:.0f} s")


def test_build_killed_with_sigkill_is_followed_by_a_build_that_runs(tmp_path, clean):
    # SIGTERM and SIGKILL builds run side by side, so that the second costs no time
    builds = {signal.SIGKILL: HungBuild(tmp_path / "kill"),
              signal.SIGTERM: HungBuild(tmp_path / "term")}
    try:
        poll(lambda: all([hung.started() for hung in builds.values()]), 600,
             "no fake ngspice started")
        for number, hung in builds.items():
            assert parent_of(hung.worker) == hung.process.pid
            hung.process.send_signal(number)
            assert hung.process.wait() == -number

        # the death signal ends each worker, and its ngspice with it
        poll(lambda: not any(hung.orphans() for hung in builds.values()), 100,
             "a pool worker or its ngspice outlived its killed build")
        for hung in builds.values():
            with jobs.build_lock(hung.root / "build"):
                pass
    finally:
        for hung in builds.values():
            hung.end()

    root = tmp_path / "kill"
    from_clean(clean, root)
    build.build(["inv"], "tiny", lib_root=root / "lib", build_root=root / "build",
                config_root=CASES, workers=1)

    assert (root / "lib" / CORNER / "inv.lib").is_file()
