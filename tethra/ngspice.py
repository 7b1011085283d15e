# ----------------------------------------------------------------------------
# ngspice.py: ngspice runs and strict result parsing
# ----------------------------------------------------------------------------
from __future__ import annotations

import ctypes
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from tethra.config import ROOT as SOURCE_ROOT


# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
ECHO_TOLERANCE = 0.01

# Slack of one part in 1e9 keeps an echo of exactly 1 % from failing on
# binary rounding, far below the next step a deck can print.
ECHO_SLACK     = 1e-9

SPICEINIT      = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset nomoremode\n"

# Decks name the project's own netlists by their path inside the project, so
# that a deck and its cache key stay the same when the tree is copied or moved;
# ngspice finds them through sourcepath. `set` lowercases the folder, so a
# project under a mixed-case folder (mktemp's /tmp/tmp.PYOEinQz1h) found no
# netlist; `setcs` keeps its case.
def sourcepath(root):
    return f'setcs sourcepath = ( "{root}" )\n'


SOURCEPATH     = sourcepath(SOURCE_ROOT)
DECK_NAME      = "deck.sp"
OUTPUT_NAME    = "output.txt"
STDOUT_NAME    = "stdout.txt"
STDERR_NAME    = "stderr.txt"

NAME           = r"[a-z_][a-z0-9_]*"
RECORD_RE      = re.compile(rf"@@ (?P<kind>{NAME}) id=(?P<id>[^\s=]+)"
                            rf"(?P<body>(?: {NAME}=\S*)+)")
LOOSE_RE       = re.compile(r"@@\s+(\S+)\s+id=(\S+)")
FIELD_RE       = re.compile(rf" ({NAME})=(\S*)")
FLOAT_RE       = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NONFINITE_RE   = re.compile(r"[+-]?(?:inf|infinity|nan)", re.IGNORECASE)
FAILED_RE      = re.compile(r"\s*meas(?:ure)?\s+\S+\s+(\S+)\s.*\bfailed!\s*",
                            re.IGNORECASE)
INTERVAL_RE    = re.compile(r"\s*Error: measure\s+(\S+)\s+.*:\s*out of interval\s*")
ERROR_RE       = re.compile(r"\berrors?\b", re.IGNORECASE)
SUBSTITUTE_RE  = re.compile(r"Error on line \d+ or its substitute:\s*$")
ID_RE          = re.compile(r"[^\s=]+")

# Lines of a failed analysis, which ngspice mostly prints without the word
# error. A singular matrix fails the run even when gmin stepping or the
# transient op recovers from it, because it comes from a floating node or a
# loop of sources, a netlist fault rather than a hard operating point.
ABORT_RE       = re.compile(r"timestep too small|singular matrix|simulation\(s\) aborted"
                            r"|iteration limit reached|no convergence|^\s*doAnalyses:",
                            re.IGNORECASE)
ANALYSIS_RE    = re.compile(r"\s*doAnalyses:")


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
class RunFailure(Exception):
    """A simulation whose output cannot be trusted as a whole."""

    def __init__(self, cell, corner, point, message, run_dir=None):
        super().__init__(cell, corner, point, message, run_dir)
        self.cell    = cell
        self.corner  = corner
        self.point   = point
        self.message = message
        self.run_dir = run_dir

    def __str__(self):
        where = " ".join(part for part in (self.cell, self.corner) if part)
        if self.point is not None:
            where = f"{where} point {self.point}".strip()
        if self.run_dir is not None:
            where = f"{where} run folder {shown(self.run_dir)}".strip()
        message = " ".join(line.strip() for line in str(self.message).splitlines())
        return f"{where}: {message}" if where else message


def shown(path) -> str:
    """A path relative to the working folder where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except (ValueError, OSError):
        return str(path)


class ToolMissing(RunFailure):
    """ngspice cannot be found or does not identify itself."""


class NoDeathSignal(ToolMissing):
    """prctl(PR_SET_PDEATHSIG) is missing, so children could outlive a killed build."""


# ----------------------------------------------------------------------------
# Expectations and records
# ----------------------------------------------------------------------------
@dataclass
class Expect:
    kind:           str
    id:             str
    fields:         tuple[str, ...]
    echo:           dict[str, float]  = field(default_factory=dict)
    may_fail:       frozenset[str]    = frozenset()
    zero_tolerance: float             = 0.0

    def __post_init__(self):
        self.fields   = tuple(self.fields)
        self.may_fail = frozenset(self.may_fail)
        self.echo     = {name: float(value) for name, value in self.echo.items()}

        if not re.fullmatch(NAME, self.kind):
            raise ValueError(f"record kind {self.kind!r} is not a valid name")
        if not ID_RE.fullmatch(self.id):
            raise ValueError(f"record id {self.id!r} is empty or holds blanks or '='")
        if not self.fields:
            raise ValueError(f"{self.point}: no fields")
        for name in self.fields:
            if not re.fullmatch(NAME, name):
                raise ValueError(f"{self.point}: field {name!r} is not a valid name")
        if len(set(self.fields)) != len(self.fields):
            raise ValueError(f"{self.point}: repeated field name")
        if not set(self.echo) <= set(self.fields):
            raise ValueError(f"{self.point}: echo names outside the fields")
        if not self.may_fail <= set(self.fields):
            raise ValueError(f"{self.point}: may_fail names outside the fields")
        if self.may_fail & set(self.echo):
            raise ValueError(f"{self.point}: an echo field cannot be a measure")
        if not self.zero_tolerance >= 0.0:
            raise ValueError(f"{self.point}: zero_tolerance must be non-negative")

    @property
    def point(self) -> str:
        return f"{self.kind}/{self.id}"


@dataclass
class Record:
    kind:   str
    id:     str
    values: dict[str, float]
    failed: frozenset[str] = frozenset()

    @property
    def point(self) -> str:
        return f"{self.kind}/{self.id}"


# ----------------------------------------------------------------------------
# Record contract
# ----------------------------------------------------------------------------
def echo_matches(requested: float, echoed: float, zero_tolerance: float) -> bool:
    if requested == 0.0:
        return abs(echoed) <= zero_tolerance
    limit = ECHO_TOLERANCE * abs(requested) * (1.0 + ECHO_SLACK)
    return abs(echoed - requested) <= limit


def contract(record: Record, expect: Expect) -> str | None:
    """Why a record could not have come from a run with this expect, or None."""
    if (record.kind, record.id) != (expect.kind, expect.id):
        return f"not the expected record {expect.point}"

    # fields
    both = sorted(record.failed & set(record.values))
    if both:
        return f"value for failed measure {', '.join(both)}"
    held   = [*record.values, *sorted(record.failed)]
    absent = [name for name in expect.fields if name not in held]
    if absent:
        return f"missing field: {', '.join(absent)}"
    extra = [name for name in held if name not in expect.fields]
    if extra:
        return f"unexpected field: {', '.join(extra)}"

    # failed measures
    outside = sorted(record.failed - expect.may_fail)
    if outside:
        return f"measure {', '.join(outside)} failed"

    # values
    for name, value in record.values.items():
        if not isinstance(value, float):
            return f"field {name} is not a float ({value!r})"
        if not math.isfinite(value):
            return f"field {name} is not finite ({value})"

    # echoes
    for name, requested in expect.echo.items():
        echoed = record.values[name]
        if not echo_matches(requested, echoed, expect.zero_tolerance):
            return (f"echo {name}={echoed:.6g} differs from the requested "
                    f"{requested:.6g} by more than 1 %")
    return None


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def _value(text: str) -> float:
    if text == "":
        raise ValueError("is empty")
    if NONFINITE_RE.fullmatch(text):
        raise ValueError(f"is not finite ({text})")
    if not FLOAT_RE.fullmatch(text):
        raise ValueError(f"has an unparsed value {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"is not finite ({text})")
    return value


def _line_key(line: str):
    match = LOOSE_RE.match(line)
    return (match.group(1), match.group(2)) if match else None


def _line_values(match) -> dict[str, float]:
    """Values of a record line, in its order; ValueError names a repeated or garbled field."""
    pairs    = FIELD_RE.findall(match["body"])
    names    = [name for name, _ in pairs]
    repeated = sorted(name for name, count in Counter(names).items() if count > 1)
    if repeated:
        raise ValueError(f"field repeated: {', '.join(repeated)}")
    values = {}
    for name, text in pairs:
        try:
            values[name] = _value(text)
        except ValueError as exc:
            raise ValueError(f"field {name} {exc}") from None
    return values


def _intact(line: str, expect: Expect) -> bool:
    match = RECORD_RE.fullmatch(line)
    if match is None:
        return False
    try:
        values = _line_values(match)
    except ValueError:
        return False
    return contract(Record(match["kind"], match["id"], values), expect) is None


def _first_broken(lines, expects, position):
    """The first expected record from position on that is missing or not intact.

    A record is broken when a failed measure or an error line comes before it,
    even if its values parse. Returns the broken point, or None, and the point
    of the first record found.
    """
    first, trouble = None, False
    for line in lines:
        if line.startswith("@@"):
            if position >= len(expects):
                return None, first
            expect = expects[position]
            first  = first or expect.point
            if trouble or not _intact(line, expect):
                return expect.point, first
            position += 1
            trouble   = False
        elif FAILED_RE.fullmatch(line) or ERROR_RE.search(line):
            trouble = True
    if position < len(expects):
        return expects[position].point, first
    return None, first


def _error_text(lines, k) -> str:
    """Error line k, with its cause where ngspice prints that two lines later.

    "Error on line N or its substitute:" is followed by the expanded device
    line and then the cause ("could not find a valid modelname"), which is
    what names the fault.
    """
    line = lines[k].strip()
    if SUBSTITUTE_RE.search(line) and k + 2 < len(lines):
        words = lines[k + 1].split()
        cause = lines[k + 2].strip()
        if words and cause:
            return f"{line} {words[0]}: {cause}"
    return line


def first_error(lines):
    """Text of the first error or failed-analysis line, or None."""
    for k, line in enumerate(lines):
        if ERROR_RE.search(line) or _aborts(line):
            return _error_text(lines, k)
    return None


def _aborts(line: str) -> bool:
    if line.startswith("@@") or line.startswith("Circuit:"):
        return False
    return ABORT_RE.search(line) is not None


def _abort(out_lines, err_lines, expects):
    """Point and message of the first failed analysis, or None.

    In the output stream the records that arrived before the abort are good,
    and the point is the first expected record after it that did not arrive
    intact, else the first record after it. An abort seen only on a separate
    stderr has lost its place, so the point is then the first broken record.
    """
    at = next((k for k, line in enumerate(out_lines) if _aborts(line)), None)
    if at is not None:
        lines    = out_lines
        position = sum(1 for line in out_lines[:at] if line.startswith("@@"))
        broken, first = _first_broken(out_lines[at + 1:], expects, position)
        point    = broken or first
    else:
        at = next((k for k, line in enumerate(err_lines) if _aborts(line)), None)
        if at is None:
            return None
        lines = err_lines
        point, _ = _first_broken(out_lines, expects, 0)

    # cause, then the analysis that it stopped
    cause   = lines[at].strip()
    message = f"ngspice analysis failed: {cause}"
    for line in lines[at + 1:]:
        if line.startswith("@@"):
            break
        if ANALYSIS_RE.match(line) and not ANALYSIS_RE.match(cause):
            message = f"{message}; {line.strip()}"
            break
    return point, message


def parse(output: str, stderr: str, expects, cell: str, corner: str,
          run_dir=None) -> list[Record]:
    """Turn one run's output into records, or raise RunFailure.

    output is ngspice's stdout, or stdout and stderr in one stream in the
    order they were written; stderr is whatever arrived apart from it.
    """
    expects   = list(expects)
    out_lines = output.splitlines()
    err_lines = stderr.splitlines()
    if len({expect.point for expect in expects}) != len(expects):
        raise ValueError("expects name the same record twice")

    def failure(point, message):
        return RunFailure(cell, corner, point, message, run_dir=run_dir)

    # failed analyses, before any measure is read
    aborted = _abort(out_lines, err_lines, expects)
    if aborted is not None:
        raise failure(*aborted)

    # error lines
    interval_errors = []
    for stream, lines in (("stderr", err_lines), ("output", out_lines)):
        for k, line in enumerate(lines):
            if line.startswith("@@") or FAILED_RE.fullmatch(line):
                continue
            interval = INTERVAL_RE.fullmatch(line)
            if interval:
                interval_errors.append((interval.group(1).lower(), stream, line.strip()))
            elif ERROR_RE.search(line):
                raise failure(None, f"ngspice {stream}: {_error_text(lines, k)}")

    # records in order
    expected_keys = [(expect.kind, expect.id) for expect in expects]
    stream_keys   = [_line_key(line) for line in out_lines if line.startswith("@@")]
    records       = []
    seen          = set()
    announced     = []
    for line in out_lines:
        measure = FAILED_RE.fullmatch(line)
        if measure:
            announced.append(measure.group(1).lower())
            continue
        if not line.startswith("@@"):
            continue

        position = len(records)
        loose    = _line_key(line)
        match    = RECORD_RE.fullmatch(line)
        if match is None:
            if loose is not None:
                point = f"{loose[0]}/{loose[1]}"
            elif position < len(expects):
                point = expects[position].point
            else:
                point = None
            raise failure(point, f"unparsed line {line!r}")

        key   = (match["kind"], match["id"])
        point = f"{key[0]}/{key[1]}"
        if key in seen:
            raise failure(point, "duplicate record")
        if position >= len(expects):
            raise failure(point, "extra record")
        expect = expects[position]
        if key != expected_keys[position]:
            if key not in expected_keys:
                raise failure(point, f"unexpected record (expected {expect.point})")
            if expected_keys[position] in stream_keys:
                raise failure(point, f"record out of order (expected {expect.point})")
            raise failure(expect.point, "missing record")

        # values of the line
        try:
            values = _line_values(match)
        except ValueError as exc:
            raise failure(point, str(exc)) from None

        # failed measures
        failed_here = set()
        for name in announced:
            if name not in values:
                raise failure(point, f"failed measure {name} matches no field of the record")
            if name in failed_here:
                raise failure(point, f"measure {name} failed twice")
            failed_here.add(name)
        announced = []

        # record against its expect
        record = Record(key[0], key[1],
                        {name: value for name, value in values.items() if name not in failed_here},
                        frozenset(failed_here))
        reason = contract(record, expect)
        if reason is not None:
            raise failure(point, reason)

        records.append(record)
        seen.add(key)

    if announced:
        point = records[-1].point if records else None
        raise failure(point, f"failed measure {announced[0]} is followed by no record")
    if len(records) < len(expects):
        raise failure(expects[len(records)].point, "missing record")

    # interval errors of failed measures
    available = Counter(name for record in records for name in record.failed)
    for name, stream, line in interval_errors:
        if available[name] == 0:
            raise failure(None, f"ngspice {stream}: {line}")
        available[name] -= 1

    return records


# ----------------------------------------------------------------------------
# Tool
# ----------------------------------------------------------------------------
_versions: dict[str, str] = {}


def _binary(cell=None, corner=None) -> str:
    binary = shutil.which("ngspice")
    if binary is None:
        raise ToolMissing(cell, corner, None,
                          "ngspice not found on PATH; install ngspice 45 or add it to PATH")
    return binary


def ngspice_version() -> str:
    """The version line of the ngspice on PATH, e.g. 'ngspice-45 : Circuit ...'."""
    binary = _binary()
    if binary not in _versions:
        try:
            result = subprocess.run([binary, "-v"], capture_output=True, text=True,
                                    errors="replace", stdin=subprocess.DEVNULL)
        except OSError as exc:
            raise ToolMissing(None, None, None, f"{binary} could not start: {exc}") from exc
        for line in result.stdout.splitlines():
            text = line.lstrip("*").strip()
            if text.startswith("ngspice-"):
                _versions[binary] = text
                break
        else:
            raise ToolMissing(None, None, None, f"{binary} -v printed no version line")
    return _versions[binary]


# ----------------------------------------------------------------------------
# Death signal
# ----------------------------------------------------------------------------
PR_SET_PDEATHSIG = 1


def signal_text(number: int) -> str:
    """'signal SIGKILL (9)', or 'signal 70' for a number with no name."""
    try:
        return f"signal {signal.Signals(number).name} ({number})"
    except ValueError:
        return f"signal {number}"


def death_signal(cell=None, corner=None):
    """libc's prctl, ready for PR_SET_PDEATHSIG, or NoDeathSignal where there is none."""
    try:
        if not sys.platform.startswith("linux"):
            raise OSError(f"the system is {sys.platform}")
        prctl = ctypes.CDLL(None, use_errno=True).prctl
    except (OSError, AttributeError) as exc:
        raise NoDeathSignal(cell, corner, None,
                            f"prctl(PR_SET_PDEATHSIG) is not available ({exc}); tethra runs on "
                            "Linux only, where it ends ngspice and pool workers with the "
                            "build that started them") from None
    prctl.argtypes = [ctypes.c_int] + [ctypes.c_ulong] * 4
    prctl.restype  = ctypes.c_int
    return prctl


def end_with_parent(parent: int, prctl=None):
    """In a new child: take SIGKILL when the parent ends, and exit at once if it
    ended before this call.

    The signal comes when the thread that forked the child ends, not only the
    process, so a child must be started from a thread that outlives it.
    """
    if prctl is None:
        prctl = death_signal()
    if prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"prctl(PR_SET_PDEATHSIG): {os.strerror(number)}")
    if os.getppid() != parent:
        os._exit(1)


def _guard(cell, corner):
    """preexec_fn of an ngspice process: it ends with the process that starts it."""
    # resolved here, since a forked child must not load symbols
    prctl  = death_signal(cell, corner)
    parent = os.getpid()
    return lambda: end_with_parent(parent, prctl)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def _fresh(run_dir, deck_text):
    run_dir = Path(run_dir)
    if run_dir.is_dir() and not run_dir.is_symlink():
        shutil.rmtree(run_dir)
    elif run_dir.exists() or run_dir.is_symlink():
        run_dir.unlink()
    run_dir.mkdir(parents=True)
    (run_dir / DECK_NAME).write_text(deck_text)
    (run_dir / ".spiceinit").write_text(SPICEINIT + SOURCEPATH)
    return run_dir


def run(deck_text: str, run_dir, expects, cell: str, corner: str) -> list[Record]:
    """Run one deck in a fresh run_dir and parse its output."""
    binary  = _binary(cell, corner)
    guard   = _guard(cell, corner)
    run_dir = _fresh(run_dir, deck_text)

    # simulation
    # With -o, ngspice writes stdout and stderr to one line-buffered file, so
    # an abort message keeps its place among the records it interrupts.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    output_path = run_dir / OUTPUT_NAME
    stdout_path = run_dir / STDOUT_NAME
    stderr_path = run_dir / STDERR_NAME
    with open(stdout_path, "wb") as out, open(stderr_path, "wb") as err:
        try:
            status = subprocess.run([binary, "-b", "-o", OUTPUT_NAME, DECK_NAME], cwd=run_dir,
                                    env=environment, stdin=subprocess.DEVNULL, stdout=out,
                                    stderr=err, preexec_fn=guard).returncode
        except OSError as exc:
            raise RunFailure(cell, corner, None, f"ngspice could not start: {exc}",
                             run_dir=run_dir) from exc
    output = output_path.read_text(errors="replace") if output_path.is_file() else ""
    stderr = stderr_path.read_text(errors="replace")

    # ngspice -b exits with status 1 when its last analysis failed, so the
    # abort is looked for before the status is reported.
    if status != 0:
        aborted = _abort(output.splitlines(), stderr.splitlines(), list(expects))
        if aborted is not None:
            raise RunFailure(cell, corner, *aborted, run_dir=run_dir)
        if status < 0:
            message = f"ngspice killed by {signal_text(-status)}"
        else:
            message = f"ngspice exited with status {status}"
        first = first_error(stderr.splitlines() + output.splitlines())
        if first:
            message = f"{message} ({first})"
        raise RunFailure(cell, corner, None, message, run_dir=run_dir)

    return parse(output, stderr, expects, cell, corner, run_dir=run_dir)


# ----------------------------------------------------------------------------
# Interactive sessions
# ----------------------------------------------------------------------------
SYNC = "@@sync"


class Session:
    """One ngspice process in pipe mode: the deck, then further control rounds.

    The deck's control block must end without quit, so the models stay loaded
    while later rounds are chosen from earlier results. The first sync line is
    written at once: ngspice reads it after the deck's control block, or after
    a deck that failed to load, so a broken deck never leaves the reader waiting.
    """

    def __init__(self, deck_text, run_dir, cell, corner):
        self.cell, self.corner = cell, corner
        self.binary  = _binary(cell, corner)
        guard        = _guard(cell, corner)
        self.run_dir = _fresh(run_dir, deck_text)
        self.round   = 0
        self.log     = open(self.run_dir / STDOUT_NAME, "w")
        environment  = dict(os.environ, OMP_NUM_THREADS="1")

        # stderr shares the stdout pipe. Pipe mode line-buffers stdout, so an
        # abort message arrives between the records that it interrupts.
        try:
            self.process = subprocess.Popen(
                [self.binary, "-p", DECK_NAME], cwd=self.run_dir, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, errors="replace", bufsize=1, preexec_fn=guard)
        except OSError as exc:
            self.log.close()
            raise self._failure(None, f"ngspice could not start: {exc}") from exc

        # an ngspice that ended at once is reported by the first round
        try:
            self.process.stdin.write(f'echo "{SYNC} 0"\n')
            self.process.stdin.flush()
        except BrokenPipeError:
            pass

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def _failure(self, point, message):
        return RunFailure(self.cell, self.corner, point, message, run_dir=self.run_dir)

    def _until_sync(self):
        # A stderr message left without its newline can precede the tag on
        # its line, so the tag is matched at the end of the line.
        tag, lines = f"{SYNC} {self.round}", []
        for line in self.process.stdout:
            self.log.write(line)
            text = line.rstrip()
            if text.endswith(tag):
                if text[:-len(tag)].strip():
                    lines.append(text[:-len(tag)] + "\n")
                return "".join(lines)
            lines.append(line)
        status  = self.process.wait()
        first   = first_error(lines)
        message = f"ngspice ended before round {self.round} finished"
        if status < 0:
            message = f"{message}, killed by {signal_text(-status)}"
        raise self._failure(None, f"{message} ({first})" if first else message)

    def start(self, expects):
        """Records of the deck's own control block."""
        return parse(self._until_sync(), "", expects, self.cell, self.corner,
                     run_dir=self.run_dir)

    def send(self, control_text, expects):
        """Run more control lines in the same process and parse their records."""
        # reset re-reads the deck held in memory (0.1 s), not the model files
        if any(line.strip().lower().startswith((".lib", ".include", "source", "quit"))
               for line in control_text.splitlines()):
            raise ValueError("a later round may not load models or quit")
        self.round += 1
        text = control_text.rstrip("\n") + f'\necho "{SYNC} {self.round}"\n'

        # A round can hold more text than the pipe buffers, and ngspice prints
        # while it reads, so the lines are written from a thread of their own.
        def feed():
            try:
                self.process.stdin.write(text)
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass
        writer = threading.Thread(target=feed, daemon=True)
        writer.start()
        try:
            output = self._until_sync()
        finally:
            writer.join(timeout=0 if self.process.poll() is not None else None)
        return parse(output, "", expects, self.cell, self.corner, run_dir=self.run_dir)

    def close(self):
        # ngspice may have ended already; close still closes after a failed flush
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            lines.append(line)
        status = self.process.wait()
        bad = first_error(lines)
        if status != 0 or bad:
            closed = f"ngspice killed by {signal_text(-status)} as it closed" if status < 0 \
                else f"ngspice closed with status {status}"
            raise self._failure(None, closed + (f" ({bad})" if bad else ""))
