#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# screening.py: screened side states against every side state
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from tethra import cells, config, decks, kit, refine, screening, tables
from tethra.ngspice import RunFailure, Session, ToolMissing

CELL     = "th34w2"
CONFIG   = "signoff-typical"
PIN      = "A"
EDGE     = "rise"

NANO_PS  = 1e3
PERCENT  = 100
TABLES   = ("delay", "slew")
LABELS   = {"delay": "delay", "slew": "transition"}
FIELDS   = ("delay", "slew", "vstart", "vend")

EXIT_EQUAL   = 0
EXIT_DIFFERS = 1
EXIT_ERROR   = 2


class BenchError(Exception):
    """A record set or request that cannot give a comparison."""


@dataclass(frozen=True)
class Finding:
    """A point where a state that the screening dropped is slower than every kept one."""
    slew:   float
    load:   float
    centre: bool
    state:  tuple
    kept:   tuple
    values: dict   # table -> (kept state's value, slower state's value) in ns

    def ps(self, name):
        kept, other = self.values[name]
        return (other - kept) * NANO_PS

    def percent(self, name):
        kept, other = self.values[name]
        return (other - kept) / kept * PERCENT


@dataclass(frozen=True)
class Comparison:
    screen:   object
    places:   tuple   # grid points, cell centres
    findings: list


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def arc_of(gate, pin, edge):
    found = [a for a in gate.arcs() if (a.pin, a.input_edge) == (pin, edge)]
    if not found:
        arcs = ", ".join(f"{a.pin} {a.input_edge}" for a in gate.arcs())
        raise BenchError(f"{gate.name} has no arc {pin} {edge} (arcs: {arcs})")
    return found[0]


def centre_places(slews, loads):
    return [(slew, load) for _, _, slew, load in decks.cell_centres(slews, loads)]


def places(slews, loads):
    """(slew, load, centre) of every grid point, then of every cell centre."""
    return [(slew, load, False) for slew in slews for load in loads] + \
        [(slew, load, True) for slew, load in centre_places(slews, loads)]


def state_points(arc, side, slews, loads):
    """Every grid point and cell centre of one side state, charge at the grid middle
    as the build measures it."""
    middle = decks.screening_places(slews, loads)[-1]
    return [decks.Point(arc, side, slew, load, not centre and (slew, load) == middle)
            for slew, load, centre in places(slews, loads)]


def place_text(slew, load, centre):
    return f"slew {slew:g} ns load {load:g} fF ({'cell centre' if centre else 'grid'})"


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def check_records(gate, arc, measured, slews, loads, vdd):
    """Refuse a missing, garbled or unsettled record of any state at any point."""
    for side in arc.side_states:
        for point in state_points(arc, side, slews, loads):
            where = f"{gate.name} {arc.pin} {arc.input_edge}: point {point.id}"
            record = measured.get(tables.point_key(*point.key))
            if record is None:
                raise BenchError(f"{where} has no record")
            absent = [name for name in ("vstart", "vend") if name not in record.values]
            if absent:
                raise BenchError(f"{where}: record holds no {absent[0]}")
            try:
                tables.check_point(record, arc, vdd, tables.where(side, point.slew, point.load))
            except (tables.ArcMiss, tables.PointFailure) as error:
                raise BenchError(f"{where}: {error}") from None
            absent = [name for name in FIELDS if name not in record.values]
            if absent:
                raise BenchError(f"{where}: record holds no {absent[0]}")
            if not all(math.isfinite(record.values[name]) for name in FIELDS):
                raise BenchError(f"{where}: record holds a value that is not finite")


def slowest_at(measured, arc, slew, load):
    """State of the largest delay at one point (ties to the first, as the tables take
    them) and its delay and transition in ns."""
    best, values = None, None
    for side in arc.side_states:
        record = measured[tables.point_key(arc.pin, arc.input_edge, side, slew, load)]
        if best is None or record.values["delay"] * 1e9 > values["delay"]:
            best, values = side, {name: record.values[name] * 1e9 for name in TABLES}
    return best, values


def compare(gate, arc, measured, slews, loads, vdd):
    """Screening choice from the five screening points, and every point where the
    full table's slowest state is slower than every state that the screening kept.

    A tie is not a finding. The full table then takes the first tied state in
    the gate model's order, as tables.arc_tables does.
    """
    check_records(gate, arc, measured, slews, loads, vdd)
    screen = screening.decide(gate, measured, slews, loads)[(arc.pin, arc.input_edge)]
    kept = replace(arc, side_states=screen.states)

    # grid, as Liberty holds it
    full, full_states = tables.arc_tables(measured, arc, slews, loads, vdd)
    screened, kept_states = tables.arc_tables(measured, kept, slews, loads, vdd)
    found = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            pairs = {name: (float(screened[name].values[i, j]), float(full[name].values[i, j]))
                     for name in TABLES}
            if pairs["delay"][1] > pairs["delay"][0]:
                found.append(Finding(slew, load, False, full_states[(i, j)],
                                     kept_states[(i, j)], pairs))

    # cell centres
    for slew, load in centre_places(slews, loads):
        state, other = slowest_at(measured, arc, slew, load)
        held, mine = slowest_at(measured, kept, slew, load)
        if other["delay"] > mine["delay"]:
            found.append(Finding(slew, load, True, state, held,
                                 {name: (mine[name], other[name]) for name in TABLES}))
    return Comparison(screen, (len(slews) * len(loads), len(centre_places(slews, loads))),
                      found)


def finding_line(finding):
    values = ", ".join(f"{LABELS[name]} {finding.values[name][0] * NANO_PS:.3f} ps kept, "
                       f"{finding.ps(name):+.3f} ps ({finding.percent(name):+.2f} %)"
                       for name in TABLES)
    return (f"{place_text(finding.slew, finding.load, finding.centre)}: "
            f"{decks.side_label(finding.state)} is slower than "
            f"{decks.side_label(finding.kept)}, {values}")


def report(comparison):
    """Printed lines of one comparison."""
    kept = ", ".join(decks.side_label(s) for s in comparison.screen.states)
    lines = [f"Screening keeps {kept} ({comparison.screen.reason})"]
    grid, centres = comparison.places
    if not comparison.findings:
        lines.append(f"Screened and full tables equal at every point ({grid} grid points and "
                     f"{centres} cell centres, delay and transition)")
        return lines
    lines += [finding_line(f) for f in comparison.findings]
    on_grid = sum(1 for f in comparison.findings if not f.centre)
    lines.append(f"Screened and full tables differ at {on_grid} of {grid} grid points and "
                 f"{len(comparison.findings) - on_grid} of {centres} cell centres")
    return lines


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
def run_session(cell, cfg, header, arc, run_dir, core):
    """Records of every side state over the grid and its cell centres, one round a state."""
    deck = decks.render(cell, cfg, header, points=[], with_sweep=False, probes=False)
    rounds = [decks.render_points(cell, header, cfg,
                                  state_points(arc, side, cfg.slews_ns, cfg.loads_ff))
              for side in arc.side_states]

    # model load
    begun = time.perf_counter()
    with Session(deck.deck, run_dir, cell.name, cfg.corner.name) as session:
        os.sched_setaffinity(session.process.pid, {core})
        records = session.start(deck.expects)
        load_s = time.perf_counter() - begun

        # points
        for side, (text, expects) in zip(arc.side_states, rounds):
            records += session.send(text, expects)
            print(f"  {decks.side_label(side)}: {len(expects)} points, "
                  f"{time.perf_counter() - begun:.1f} s", flush=True)
        session.close()
    return records, load_s, time.perf_counter() - begun


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs every side state of one arc over the whole grid and its cell "
                    "centres, and compares the tables of the states that the screening "
                    "keeps with the tables of every state.")
    parser.add_argument("cell", nargs="?", default=CELL)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pin", default=PIN)
    parser.add_argument("--edge", default=EDGE, choices=("rise", "fall"),
                        help="input edge of the arc")
    parser.add_argument("--build", type=Path, default=config.ROOT / "build",
                        help="folder of the run folder")
    args = parser.parse_args(argv)

    try:
        cfg = config.load(args.config)
        header = kit.record().header()
        cell = cells.cell(args.cell)
        arc = arc_of(cell.gate, args.pin, args.edge)
    except (config.ConfigError, kit.KitError, cells.CellError, BenchError) as error:
        print(f"screening: {error}", file=sys.stderr)
        return EXIT_ERROR
    if len(arc.side_states) < 2:
        print(f"screening: {cell.name} {arc.pin} {arc.input_edge} has one side state, so "
              f"nothing is screened", file=sys.stderr)
        return EXIT_ERROR

    core = sorted(os.sched_getaffinity(0))[0]
    slews, loads = cfg.slews_ns, cfg.loads_ff
    count = len(places(slews, loads))
    print(f"{cell.name} {arc.pin} {arc.input_edge} at {cfg.corner.name} ({cfg.name}), "
          f"{len(arc.side_states)} side states x {count} points = "
          f"{len(arc.side_states) * count} points in one session on core {core}", flush=True)
    run_dir = args.build / "bench" / "screening" / \
        f"{cell.name}-{cfg.name}-{arc.pin}-{arc.input_edge}"
    try:
        records, load_s, session_s = run_session(cell, cfg, header, arc, run_dir, core)
        measured = refine.measured_from(cell.gate, records)
        comparison = compare(cell.gate, arc, measured, slews, loads, cfg.corner.vdd)
    except (RunFailure, ToolMissing, FileNotFoundError, BenchError) as error:
        print(f"screening: {cfg.name}: {error}", file=sys.stderr)
        return EXIT_ERROR

    print("\n".join(report(comparison)))
    print(f"{len(measured)} points run, session {session_s:.1f} s (model load {load_s:.1f} s)")
    return EXIT_DIFFERS if comparison.findings else EXIT_EQUAL


if __name__ == "__main__":
    sys.exit(main())
