#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# point_start.py: walk from NULL against the forced start
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tethra import cells, config, decks, kit, tables
from tethra.ngspice import RunFailure, Session, ToolMissing

PICO          = 1e12
MEGA          = 1e6
KIB           = 1024
COLUMNS       = ("delay", "slew")

ROUND_POINTS  = 24

# Grid indices of the grid sample, clipped to the end of a shorter axis. On
# the slow-sign-off grid these are 0.01, 0.0368, 0.0707, 0.136 and 0.5 ns and
# 1.4, 8.37 and 50 fF, so th34w2 runs 240 points.
SAMPLE_SLEWS  = (0, 2, 3, 4, 6)
SAMPLE_LOADS  = (0, 3, 6)
SAMPLES       = ("round", "grid")

SHARE         = 0.05
FLOOR_PS      = 2.0
RATIO_LEAST   = 2.0
PEAK_MOST_MB  = 200.0

DESTROY       = "destroy all"
PROC          = Path("/proc")
PEAK_RE       = re.compile(r"VmHWM:[ \t]+(\d+) kB")


class BenchError(Exception):
    """A run or record set that cannot be compared."""


@dataclass(frozen=True)
class Way:
    name:    str
    start:   str
    destroy: bool


@dataclass
class Outcome:
    way:      Way
    load_s:   float
    points_s: float
    peak_mb:  float
    values:   dict


OLD  = Way("old", "walk", False)
NEW  = Way("new", "forced", True)
WAYS = (OLD, NEW)


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------
def pick(axis, indices):
    return sorted({axis[min(k, len(axis) - 1)] for k in indices})


def sample_points(gate, cfg, sample="round"):
    """Points of one sample.

    round: the first table round of the cell's own session, every side state
    of a screened arc at the five screening points and every other arc over
    the grid and the cell centres (400 points for th34w2 on the thesis grid).
    grid: every arc and side state alike at five slews and three loads, which
    weighs th34w2's rising arcs, whose walk was already short, far above
    their share of a session.
    """
    if sample == "round":
        return decks.first_points(gate, cfg)
    if sample == "grid":
        slews = pick(cfg.slews_ns, SAMPLE_SLEWS)
        loads = pick(cfg.loads_ff, SAMPLE_LOADS)
        return [decks.Point(arc, side, slew, load)
                for arc in gate.arcs() for side in arc.side_states
                for slew in slews for load in loads]
    raise BenchError(f"sample {sample!r} is not one of {', '.join(SAMPLES)}")


def rounds(cell, header, cfg, points, way):
    """Control text and expects of each round, in the way's own form."""
    found = []
    for k in range(0, len(points), ROUND_POINTS):
        chunk = points[k:k + ROUND_POINTS]
        text, expects = decks.render_points(cell, header, cfg, chunk, start=way.start)
        destroys = sum(1 for line in text.splitlines() if line.strip() == DESTROY)
        if destroys != len(chunk):
            raise BenchError(f"round of {len(chunk)} points from {chunk[0].id} holds "
                             f"{destroys} '{DESTROY}' lines, one a point expected")
        found.append((text if way.destroy else kept(text), expects))
    return found


def kept(text):
    """The text with its destroy lines taken out, so every vector stays."""
    return "\n".join(line for line in text.splitlines() if line.strip() != DESTROY)


# ----------------------------------------------------------------------------
# Records and memory
# ----------------------------------------------------------------------------
def point_values(gate, records, vdd, way):
    """Delay and slew in seconds of every point record of one way, by point id."""
    values = {}
    for record in records:
        where = f"{way} way, point {record.id}"
        if record.kind != "point":
            raise BenchError(f"{where}: record of kind {record.kind} among the points")
        if record.failed:
            raise BenchError(f"{where}: measure {', '.join(sorted(record.failed))} failed")
        absent = [name for name in COLUMNS + ("vstart", "vend") if name not in record.values]
        if absent:
            raise BenchError(f"{where}: record holds no {absent[0]}")
        if record.id in values:
            raise BenchError(f"{where}: measured twice")
        try:
            point = decks.point_from_id(gate, record.id)
            tables.check_point(record, point.arc, vdd,
                               tables.where(point.side, point.slew, point.load))
        except (ValueError, tables.ArcMiss, tables.PointFailure) as error:
            raise BenchError(f"{where}: {error}") from None
        values[record.id] = tuple(record.values[name] for name in COLUMNS)
    if not values:
        raise BenchError(f"{way} way: no point records")
    return values


def peak_text(text, pid):
    """Peak resident memory in MB from the text of /proc/PID/status."""
    lines = [line for line in text.splitlines() if line.startswith("VmHWM")]
    if len(lines) != 1:
        raise BenchError(f"ngspice process {pid}: status holds {len(lines)} VmHWM lines, not 1")
    match = PEAK_RE.fullmatch(lines[0].rstrip())
    if match is None:
        raise BenchError(f"ngspice process {pid}: VmHWM line {lines[0]!r} is not 'VmHWM: N kB'")
    return int(match[1]) * KIB / MEGA


def peak_memory(pid, proc=PROC):
    try:
        text = (proc / str(pid) / "status").read_text()
    except OSError as error:
        raise BenchError(f"ngspice process {pid}: no status to read its peak memory "
                         f"({error.strerror})") from None
    return peak_text(text, pid)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def bound_ps(value_ps):
    return max(SHARE * abs(value_ps), FLOOR_PS)


def differences(old, new):
    """Per point and column, the difference in ps and its fraction of the bound.

    The bound is taken from the old way's value.
    """
    absent = [point for point in old if point not in new]
    if absent:
        raise BenchError(f"point {absent[0]} has no record in the {NEW.name} way, "
                         f"although the {OLD.name} way measured it")
    extra = [point for point in new if point not in old]
    if extra:
        raise BenchError(f"point {extra[0]} has no record in the {OLD.name} way, "
                         f"although the {NEW.name} way measured it")
    found = {}
    for point, before in old.items():
        pairs = []
        for k in range(len(COLUMNS)):
            moved = abs(new[point][k] - before[k]) * PICO
            pairs.append((moved, moved / bound_ps(before[k] * PICO)))
        found[point] = tuple(pairs)
    return found


def largest(found, column):
    """(point id, difference in ps, fraction) of the largest fraction, ties to the first."""
    if not found:
        raise BenchError("no point differences to pick the largest from")
    k = COLUMNS.index(column)
    best = None
    for point, pairs in found.items():
        if best is None or pairs[k][1] > best[2]:
            best = (point, *pairs[k])
    return best


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------
def run_way(way, cell, cfg, header, points, run_dir, core):
    """Model load, point time, peak memory and values of one session."""
    deck = decks.render(cell, cfg, header, points=[], with_sweep=False)
    deck_text = deck.deck if way.destroy else kept(deck.deck)
    plan = rounds(cell, header, cfg, points, way)

    # model load
    begun = time.perf_counter()
    with Session(deck_text, run_dir, cell.name, cfg.corner.name) as session:
        os.sched_setaffinity(session.process.pid, {core})
        session.start(deck.expects)
        load_s = time.perf_counter() - begun

        # points
        records, points_s = [], 0.0
        for text, expects in plan:
            begun = time.perf_counter()
            records += session.send(text, expects)
            points_s += time.perf_counter() - begun

        peak_mb = peak_memory(session.process.pid)
        session.close()

    values = point_values(cell.gate, records, cfg.corner.vdd, way.name)
    if len(values) != len(points):
        raise BenchError(f"{way.name} way: {len(values)} point records where "
                         f"{len(points)} are expected")
    return Outcome(way, load_s, points_s, peak_mb, values)


def run_both(cell, cfg, header, points, run_root, cores):
    """Both sessions, one after another on cores[0] or in parallel on two cores."""
    folders = [run_root / f"{cell.name}-{cfg.name}-{way.name}" for way in WAYS]
    if len(cores) == 1:
        return [run_way(way, cell, cfg, header, points, run_dir, cores[0])
                for way, run_dir in zip(WAYS, folders)]
    with ThreadPoolExecutor(max_workers=len(WAYS)) as pool:
        futures = [pool.submit(run_way, way, cell, cfg, header, points, run_dir, core)
                   for way, run_dir, core in zip(WAYS, folders, cores)]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(outcomes):
    """Printed lines and whether the new way meets the design's ratio and memory."""
    old, new = outcomes
    ratio = old.points_s / new.points_s
    found = differences(old.values, new.values)

    lines = [f"{'Way':4s}  {'Start':9s}  {'Vectors':9s}  {'Model load':>10s}  "
             f"{'Points':>9s}  {'Peak memory':>11s}"]
    for outcome in outcomes:
        way = outcome.way
        lines.append(f"{way.name:4s}  {way.start:9s}  {'destroyed' if way.destroy else 'kept':9s}  "
                     f"{outcome.load_s:8.2f} s  {outcome.points_s:7.1f} s  "
                     f"{outcome.peak_mb:8.1f} MB")
    lines.append(f"Point time ratio ({OLD.name} / {NEW.name}): {ratio:.2f}")
    for column in COLUMNS:
        point, moved, fraction = largest(found, column)
        lines.append(f"Largest {column} difference: {moved:.3f} ps, {fraction:.3f} of "
                     f"max({SHARE * 100:g} % of the {OLD.name} value, {FLOOR_PS:g} ps), at {point}")

    met = ratio >= RATIO_LEAST and new.peak_mb < PEAK_MOST_MB
    lines.append(f"Design expectation (ratio at least {RATIO_LEAST:g}, {NEW.name} peak under "
                 f"{PEAK_MOST_MB:g} MB): {'met' if met else 'not met'}")
    return lines, met


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Point time, peak memory and delay and slew differences of the walk "
                    "from NULL with every vector kept against the forced start with "
                    "destroy all.")
    parser.add_argument("cell", nargs="?", default="th34w2")
    parser.add_argument("--config", default="slow-sign-off")
    parser.add_argument("--sample", choices=SAMPLES, default="round",
                        help="the first table round of a session (default) or every arc and "
                             "side state at five slews and three loads")
    parser.add_argument("--parallel", action="store_true",
                        help="run both sessions at once on the first two cores of the "
                             "CPU affinity set (default: one after another on its first core)")
    parser.add_argument("--build", type=Path, default=config.ROOT / "build",
                        help="folder of the run folders")
    args = parser.parse_args(argv)

    cores = sorted(os.sched_getaffinity(0))[:len(WAYS) if args.parallel else 1]
    if len(cores) < len(WAYS) and args.parallel:
        parser.error(f"--parallel needs two cores in the CPU affinity set, not {len(cores)}")

    try:
        cfg = config.load(args.config)
        header = kit.record().header()
        cell = cells.cell(args.cell)
    except (config.ConfigError, kit.KitError, cells.CellError) as error:
        print(f"point_start: {error}", file=sys.stderr)
        return 2
    if not cell.gate.hysteresis:
        print(f"point_start: {cell.name} holds no state, so both ways walk from NULL",
              file=sys.stderr)
        return 2
    points = sample_points(cell.gate, cfg, args.sample)

    where = (f"both ways in parallel on cores {cores[0]} and {cores[1]}" if args.parallel
             else f"{OLD.name} then {NEW.name} way on core {cores[0]}")
    print(f"{cell.name} at {cfg.corner.name} ({cfg.name}), {len(points)} points in rounds "
          f"of {ROUND_POINTS}, {where}")
    print("the first table round of the cell's session: every arc and side state"
          if args.sample == "round" else
          "every arc and side state at five grid slews and three grid loads")
    try:
        outcomes = run_both(cell, cfg, header, points, args.build / "bench" / "point_start",
                            cores)
        lines, met = report(outcomes)
    except (ToolMissing, FileNotFoundError, config.ConfigError) as error:
        print(f"point_start: {error}", file=sys.stderr)
        return 2
    except (RunFailure, BenchError) as error:
        print(f"point_start: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
