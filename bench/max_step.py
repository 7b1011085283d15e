#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# max_step.py: delay and slew change against the 1 ps step
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from tethra import cells, config, decks, kit, tables
from tethra.jobs import Job, default_workers, run_jobs
from tethra.ngspice import RunFailure, ToolMissing

PICO         = 1e12
REFERENCE_PS = 1
STEPS_PS     = (2, 3, 5, 20)
LIMIT_PS     = 0.3
COLUMNS      = ("delay", "slew")

# The slack of one part in 1e9 keeps a change of exactly 0.3 ps from failing
# on binary rounding, far below the digits that ngspice prints.
LIMIT_SLACK  = 1e-9


class ProbeError(Exception):
    """A record set that cannot be compared with the reference step."""


# ----------------------------------------------------------------------------
# Probe points
# ----------------------------------------------------------------------------
def centre(axis, k):
    return (axis[k] + axis[k + 1]) / 2


def probe_slews(slews):
    """Ends and middle of the slew axis, the value below the middle and their centre.

    On the thesis grid these are 0.01, 0.0368, 0.05375, 0.0707 and 0.5 ns,
    the slews of the maximum-step table in Tethra characterisation method,
    section 3.
    """
    middle = len(slews) // 2
    return [slews[0], slews[middle - 1], centre(slews, middle - 1), slews[middle], slews[-1]]


def probe_loads(loads):
    """Ends of the load axis and the centre of its first cell."""
    return [loads[0], centre(loads, 0), loads[-1]]


def probe_points(gate, slews, loads):
    """Every arc and side state at every probe slew and load, each value once."""
    return [decks.Point(arc, side, slew, load)
            for arc in gate.arcs() for side in arc.side_states
            for slew in sorted(set(slews)) for load in sorted(set(loads))]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def point_values(gate, records, vdd, step):
    """Delay and slew in seconds of every point record of one step, by point id."""
    values = {}
    for record in records:
        if record.kind != "point":
            continue
        where = f"{step:g} ps step, point {record.id}"
        if record.failed:
            raise ProbeError(f"{where}: measure {', '.join(sorted(record.failed))} failed")
        absent = [name for name in COLUMNS + ("vstart", "vend") if name not in record.values]
        if absent:
            raise ProbeError(f"{where}: record holds no {absent[0]}")
        if record.id in values:
            raise ProbeError(f"{where}: measured twice")
        try:
            point = decks.point_from_id(gate, record.id)
            tables.check_point(record, point.arc, vdd,
                               tables.where(point.side, point.slew, point.load))
        except (ValueError, tables.ArcMiss, tables.PointFailure) as error:
            raise ProbeError(f"{where}: {error}") from None
        values[record.id] = tuple(record.values[name] for name in COLUMNS)
    if not values:
        raise ProbeError(f"{step:g} ps step: no point records")
    return values


def changes(reference, trial, step):
    """Delay and slew change in ps of every point against the reference step."""
    absent = [point for point in reference if point not in trial]
    if absent:
        raise ProbeError(f"{step:g} ps step: point {absent[0]} has no record, "
                         f"although the {REFERENCE_PS} ps step measured it")
    extra = [point for point in trial if point not in reference]
    if extra:
        raise ProbeError(f"{step:g} ps step: point {extra[0]} has no record at the "
                         f"{REFERENCE_PS} ps step")
    return {point: tuple(abs(trial[point][k] - reference[point][k]) * PICO
                         for k in range(len(COLUMNS)))
            for point in reference}


def worst(found, column):
    """(point id, change in ps) of the largest change of one column, ties to the first."""
    if not found:
        raise ProbeError("no point changes to pick a worst from")
    k = COLUMNS.index(column)
    best = None
    for point, moved in found.items():
        if best is None or moved[k] > best[1]:
            best = (point, moved[k])
    return best


def within(change, limit=LIMIT_PS):
    return change <= limit * (1 + LIMIT_SLACK)


def largest_within(worst_by_step, limit=LIMIT_PS):
    """Largest step whose worst delay and slew changes are both within the limit, or None."""
    passing = [step for step, moved in worst_by_step.items() if within(moved, limit)]
    return max(passing) if passing else None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def label(step):
    return f"step {step:g} ps"


def measure(cell, cfg, header, points, steps, workers, build_root, use_cache):
    """Records of one session deck per maximum step, the reference step first."""
    jobs = []
    for step in (REFERENCE_PS,) + tuple(steps):
        deck = decks.render(cell, cfg, header, points=points, with_sweep=False, tmax_ps=step)
        jobs.append(Job(cell.name, cfg.corner.name, deck.deck, deck.expects, label(step),
                        weight=len(deck.expects)))
    outcomes = run_jobs(jobs, workers=workers, cache_root=build_root / "cache",
                        runs_root=build_root / "runs", use_cache=use_cache)
    for outcome in outcomes.values():
        if isinstance(outcome, RunFailure):
            raise outcome
    return outcomes


def report(cell, cfg, points, steps, outcomes):
    """Table lines and the largest step within the limit (None when none is)."""
    vdd = cfg.corner.vdd
    reference = point_values(cell.gate, outcomes[label(REFERENCE_PS)], vdd, REFERENCE_PS)
    if len(reference) != len(points):
        raise ProbeError(f"{REFERENCE_PS} ps step: {len(reference)} point records where "
                         f"{len(points)} are expected")

    lines = [f"{'Max step':9s}  {'Worst delay change':>18s}  {'at point':34s}  "
             f"{'Worst slew change':>17s}  at point"]
    worst_by_step = {}
    for step in steps:
        trial = point_values(cell.gate, outcomes[label(step)], vdd, step)
        found = changes(reference, trial, step)
        delay_point, delay = worst(found, "delay")
        slew_point, slew = worst(found, "slew")
        worst_by_step[step] = max(delay, slew)
        lines.append(f"{f'{step:g} ps':9s}  {delay:15.3f} ps  {delay_point:34s}  "
                     f"{slew:14.3f} ps  {slew_point}")
    return lines, largest_within(worst_by_step)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Worst delay and slew change of each maximum step against a "
                    f"{REFERENCE_PS} ps step.")
    parser.add_argument("cell", nargs="?", default="inv")
    parser.add_argument("--config", default="signoff-typical")
    parser.add_argument("--steps", type=float, nargs="+", default=list(STEPS_PS),
                        help="maximum steps in ps")
    parser.add_argument("--slews", type=float, nargs="+", default=None,
                        help="slews in ns (default: five of the grid, see probe_slews)")
    parser.add_argument("--loads", type=float, nargs="+", default=None,
                        help="loads in fF (default: ends and first-cell centre of the grid)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="workers (default: the CPU affinity set, which taskset narrows)")
    parser.add_argument("--build", type=Path, default=config.ROOT / "build",
                        help="folder of the cache and run folders")
    parser.add_argument("--no-cache", action="store_true")
    args = parser.parse_args(argv)

    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    steps = sorted(set(args.steps))
    if len(steps) != len(args.steps) or steps[0] <= REFERENCE_PS:
        parser.error(f"--steps must be distinct and larger than the {REFERENCE_PS} ps reference")

    try:
        cfg = config.load(args.config)
        header = kit.record().header()
        cell = cells.cell(args.cell)
    except (config.ConfigError, kit.KitError, cells.CellError) as error:
        print(f"max_step: {error}", file=sys.stderr)
        return 2
    slews = sorted(set(args.slews or probe_slews(cfg.slews_ns)))
    loads = sorted(set(args.loads or probe_loads(cfg.loads_ff)))
    points = probe_points(cell.gate, slews, loads)
    workers = args.jobs or default_workers()

    print(f"{cell.name} at {cfg.corner.name} ({cfg.name}), {len(points)} points, "
          f"reference step {REFERENCE_PS} ps, {workers} workers")
    print(f"slews {', '.join(f'{s:g}' for s in slews)} ns; "
          f"loads {', '.join(f'{l:g}' for l in loads)} fF")
    try:
        outcomes = measure(cell, cfg, header, points, steps, workers, args.build,
                           not args.no_cache)
        lines, largest = report(cell, cfg, points, steps, outcomes)
    except (ToolMissing, FileNotFoundError, config.ConfigError) as error:
        print(f"max_step: {error}", file=sys.stderr)
        return 2
    except (RunFailure, ProbeError) as error:
        print(f"max_step: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    if largest is None:
        print(f"No step moves every delay and slew by {LIMIT_PS:g} ps or less.")
        return 1
    print(f"Largest step within {LIMIT_PS:g} ps: {largest:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
