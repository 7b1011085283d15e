#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_extracted.py: extracted kit cells against the kit's tables
# ----------------------------------------------------------------------------
import argparse
import re
import shlex
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from tethra import cells, config, decks, kit, tables
from tethra.jobs import Job, default_workers, run_jobs
from tethra.ngspice import RunFailure, ToolMissing

# The sibling benches are imported by name. A test loads this file by its
# path, so their folder is put on the path here rather than left to Python.
BENCH = Path(__file__).resolve().parent
if str(BENCH) not in sys.path:
    sys.path.insert(0, str(BENCH))
import liberty_change  # noqa: E402
import max_step        # noqa: E402

CONFIGS       = ("signoff-typical", "keeper-flip")
SIGNOFF       = "signoff"
SIGNOFF_FILE  = "signoff/tethra.toml"
BUILD         = config.ROOT / "build" / "kit_extracted"
METHOD        = "no refinement, extracted netlist"

SAMPLES       = {"grid": None, "3x3": (1, 3, 5)}
TABLE_NAMES   = liberty_change.EDGES
NANO          = 1e9
FF_PER_PF     = 1000
PERCENT       = 100

# reference bounds of the median error, in percent
PLAIN_BOUND     = 25
EXTRACTED_BOUND = 10

EXIT_DONE  = 0
EXIT_INPUT = 2


class BenchError(Exception):
    """An input, table or record that cannot give a figure."""


@dataclass(frozen=True)
class Entry:
    """One table value of a cell at one point beside the kit's value there."""
    pin:   str
    table: str
    slew:  float   # ns
    load:  float   # fF
    own:   float   # ns
    kit:   float   # ns

    @property
    def error(self):
        return (self.own - self.kit) / abs(self.kit)


@dataclass(frozen=True)
class Row:
    """Plain and extracted entries of one cell at one corner."""
    cell:      str
    plain:     list
    extracted: list


# ----------------------------------------------------------------------------
# Kit tables
# ----------------------------------------------------------------------------
def cell_group(lines, cell, where):
    """Text of the cell's group, read up to its closing brace and no further."""
    start = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)')
    found, depth, opened = [], 0, False
    for line in lines:
        if not found and not start.match(line):
            continue
        found.append(line)
        depth += line.count("{") - line.count("}")
        opened = opened or "{" in line
        if opened and depth <= 0:
            return "".join(found)
    if not found:
        raise BenchError(f"{where}: no cell {cell}")
    raise BenchError(f"{where}: cell {cell} has no closing brace")


def cell_tables(text, cell, where):
    """Delay and transition tables of a cell group by (related pin, table name)."""
    try:
        group = parse_liberty(text)
    except (LibertyParserError, ValueError) as error:
        raise BenchError(f"{where}: cell {cell} does not parse "
                         f"({liberty_change.one_line(error)})") from None
    try:
        output = liberty_change.output_pin(group, liberty_change.place(where, cell))
        found = {}
        for timing in output.get_groups("timing"):
            pin = liberty_change.attribute_text(timing, "related_pin")
            for names in TABLE_NAMES.values():
                for name in names:
                    place = liberty_change.place(where, cell, pin, name)
                    held = timing.get_groups(name)
                    if (pin, name) in found:
                        raise BenchError(f"{place}: in two timing groups")
                    if len(held) != 1:
                        raise BenchError(f"{place}: {len(held)} groups where one is expected")
                    found[(pin, name)] = liberty_change.read_table(held[0], place)
    except liberty_change.ChangeError as error:
        raise BenchError(liberty_change.one_line(error)) from None
    if not found:
        raise BenchError(f"{liberty_change.place(where, cell)}: no timing table")
    return found


def kit_tables(path, cell):
    """Tables of one cell from the kit's Liberty, streamed to the end of its group."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = cell_group(stream, cell, path)
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({liberty_change.one_line(error)})") from None
    return cell_tables(text, cell, path)


def plain_tables(path, cell):
    """Tables of one cell from the project's committed Liberty."""
    if not Path(path).is_file():
        raise BenchError(f"no committed Liberty {cells.shown(path)}")
    try:
        return liberty_change.read_cell(Path(path), cell)
    except liberty_change.ChangeError as error:
        raise BenchError(liberty_change.one_line(error)) from None


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------
def lookup(table, slew, load_pf):
    """Bilinear value of a table (slews in ns, loads in pF), linear past an end."""
    return tables.interpolate(tables.Table(table.slews, table.loads, table.values),
                              slew, load_pf)


def grid_value(table, slew, load_pf, where):
    """The table's own value at one of its grid points."""
    try:
        i = table.slews.index(liberty_change.key(slew))
        j = table.loads.index(liberty_change.key(load_pf))
    except ValueError:
        raise BenchError(f"{where}: ({slew:g} ns, {load_pf:g} pF) is not a point of "
                         f"its grid") from None
    return table.values[i][j]


def entries(values, kit, where):
    """Entries of one cell; values maps (pin, table, slew ns, load fF) to ns."""
    found = []
    for (pin, name, slew, load), own in values.items():
        if (pin, name) not in kit:
            raise BenchError(f"{where}: kit has no {name} table of pin {pin}")
        try:
            expected = lookup(kit[(pin, name)], slew, load / FF_PER_PF)
        except ValueError as error:
            raise BenchError(f"{where}: kit {name} of pin {pin}: {error}") from None
        if expected == 0:
            raise BenchError(f"{where}: kit {name} of pin {pin} is 0 at "
                             f"({slew:g} ns, {load:g} fF)")
        found.append(Entry(pin, name, slew, load, own, expected))
    return found


# ----------------------------------------------------------------------------
# Sample and own values
# ----------------------------------------------------------------------------
def sample_axes(slews, loads, sample):
    """Slews and loads of a named sample of the grid."""
    picked = SAMPLES[sample]
    if picked is None:
        return tuple(slews), tuple(loads)
    for name, axis in (("slew", slews), ("load", loads)):
        if len(axis) <= max(picked):
            raise BenchError(f"sample {sample} takes {name} index {max(picked)}, but the "
                             f"grid has {len(axis)} {name}s")
    return tuple(slews[k] for k in picked), tuple(loads[k] for k in picked)


def check_arcs(gate):
    """Every arc must have one side state, the one whose tables the Liberty holds."""
    for arc in gate.arcs():
        if len(arc.side_states) != 1:
            raise BenchError(f"{gate.name} {arc.pin} {arc.input_edge} has "
                             f"{len(arc.side_states)} side states, not one")


def plain_values(gate, found, slews, loads, where):
    """Committed Liberty's value of every arc's tables at the sample points, in ns."""
    values = {}
    for arc in gate.arcs():
        for name in TABLE_NAMES[arc.output_edge]:
            if (arc.pin, name) not in found:
                raise BenchError(f"{where}: no {name} table of pin {arc.pin}")
            table = found[(arc.pin, name)]
            for slew in slews:
                for load in loads:
                    values[(arc.pin, name, slew, load)] = \
                        grid_value(table, slew, load / FF_PER_PF, f"{where}: {name} {arc.pin}")
    return values


def extracted_values(points, measured, where):
    """Measured delay and transition of every point, in ns; measured maps a point
    id to (delay, slew) in seconds."""
    values = {}
    for point in points:
        if point.id not in measured:
            raise BenchError(f"{where}: point {point.id} has no record")
        delay, slew = measured[point.id]
        delay_name, slew_name = TABLE_NAMES[point.arc.output_edge]
        values[(point.arc.pin, delay_name, point.slew, point.load)] = delay * NANO
        values[(point.arc.pin, slew_name, point.slew, point.load)] = slew * NANO
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def median_error(found):
    if not found:
        raise BenchError("no entries to take a median of")
    return statistics.median(abs(entry.error) for entry in found)


def worst(found):
    """Entry of the largest |error|, ties to the first."""
    if not found:
        raise BenchError("no entries to pick a worst from")
    best = found[0]
    for entry in found[1:]:
        if abs(entry.error) > abs(best.error):
            best = entry
    return best


def percent(value):
    return f"{value * PERCENT:.1f} %"


def entry_text(entry):
    return (f"{entry.error * PERCENT:+.1f} % {entry.table} {entry.pin} "
            f"({entry.slew:g} ns, {entry.load:g} fF)")


def corner_table(corner, cfg_name, rows):
    """Printed lines of one corner: a row a cell."""
    for row in rows:
        if len(row.plain) != len(row.extracted):
            raise BenchError(f"{corner} {row.cell}: {len(row.plain)} plain entries but "
                             f"{len(row.extracted)} extracted ones")
    worst_plain = [entry_text(worst(row.plain)) for row in rows]
    width = max(len(text) for text in worst_plain + ["Plain worst"])
    lines = [f"{corner} ({cfg_name}): |error| against the kit's tables",
             f"{'Cell':24s}  {'Entries':>7s}  {'Plain median':>12s}  {'Extracted median':>16s}  "
             f"{'Plain worst':{width}s}  Extracted worst"]
    for row, plain_text in zip(rows, worst_plain):
        lines.append(f"{row.cell:24s}  {len(row.plain):7d}  {percent(median_error(row.plain)):>12s}  "
                     f"{percent(median_error(row.extracted)):>16s}  "
                     f"{plain_text:{width}s}  {entry_text(worst(row.extracted))}")
    return lines


def corner_medians(by_corner):
    """Printed lines of the median over every cell of each corner beside the bounds;
    by_corner maps a corner to its rows."""
    lines = ["Median |error| over both cells at each corner, against the reference bound:",
             f"{'Corner':14s}  {'Entries':>7s}  {'Plain':>7s}  {'Bound':>5s}  "
             f"{'Extracted':>9s}  {'Bound':>5s}"]
    for corner, rows in by_corner.items():
        plain = [entry for row in rows for entry in row.plain]
        extracted = [entry for row in rows for entry in row.extracted]
        lines.append(f"{corner:14s}  {len(plain):7d}  {percent(median_error(plain)):>7s}  "
                     f"{PLAIN_BOUND:3d} %  {percent(median_error(extracted)):>9s}  "
                     f"{EXTRACTED_BOUND:3d} %")
    lines.append(f"The bounds are {PLAIN_BOUND} % for a plain netlist and {EXTRACTED_BOUND} % "
                 f"for an extracted one. No Liberty is written from the extracted netlist.")
    return lines


def sample_text(sample, slews, loads):
    return (f"sample {sample}, {len(slews)} slews x {len(loads)} loads "
            f"({', '.join(f'{s:g}' for s in slews)} ns x {', '.join(f'{l:g}' for l in loads)} fF)")


# ----------------------------------------------------------------------------
# Extraction and runs
# ----------------------------------------------------------------------------
def extract(names, to, out, workers, program=SIGNOFF):
    """Extracted netlist of every cell by signoff, as {cell: path}."""
    # signoff empties its --out folder first, and the default one holds the
    # sign-off reports, so its log goes under this bench's own folder.
    command = [str(program), "extract", SIGNOFF_FILE, *names, "--to", str(to),
               "--out", str(out), "-j", str(workers)]
    try:
        done = subprocess.run(command, cwd=config.ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"{program} cannot be started ({error.strerror or error})") from None
    if done.returncode != 0:
        said = [line.strip() for line in (done.stderr + done.stdout).splitlines() if line.strip()]
        raise BenchError(f"{program} extract failed with exit {done.returncode}"
                         + (f": {said[-1]}" if said else ""))
    paths = {name: Path(to) / f"{name}.spice" for name in names}
    absent = [path for path in paths.values() if not path.is_file()]
    if absent:
        raise BenchError(f"{program} extract wrote no {cells.shown(absent[0])}")
    return paths


def measure(kit_cells, cfgs, header, sample, workers, build, use_cache):
    """Extracted delay and transition of every cell at every configuration, in ns,
    as {(corner, cell): values}. One session an arc."""
    jobs, wanted = [], {}
    for cfg in cfgs:
        slews, loads = sample_axes(cfg.slews_ns, cfg.loads_ff, sample)
        for cell in kit_cells:
            for arc in cell.gate.arcs():
                points = [p for p in decks.grid_points(cell.gate, slews, loads) if p.arc == arc]
                deck = decks.render(cell, cfg, header, points=points, with_sweep=False,
                                    method=METHOD)
                label = f"{cell.name}@{cfg.name} {arc.pin} {arc.input_edge}"
                jobs.append(Job(cell.name, cfg.corner.name, deck.deck, deck.expects, label,
                                weight=len(deck.expects)))
                wanted[label] = (cfg, cell, points)

    outcomes = run_jobs(jobs, workers=workers, cache_root=build / "cache",
                        runs_root=build / "runs", use_cache=use_cache)
    found = {}
    for label, (cfg, cell, points) in wanted.items():
        outcome = outcomes[label]
        if isinstance(outcome, RunFailure):
            raise outcome
        where = f"{cell.name} at {cfg.corner.name}"
        try:
            measured = max_step.point_values(cell.gate, outcome, cfg.corner.vdd, cfg.max_step_ps)
        except max_step.ProbeError as error:
            raise BenchError(f"{where}: {error}") from None
        found.setdefault((cfg.corner.name, cell.name), {}).update(
            extracted_values(points, measured, where))
    return found


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def inputs(names, cfgs, lib, sample):
    """Kit and committed tables of every cell at every corner, read before any run."""
    record = kit.record()
    kit_found, plain_found = {}, {}
    for cfg in cfgs:
        corner = cfg.corner.name
        if corner not in record.liberty_corners:
            raise BenchError(f"{cfg.name}: the kit ships no Liberty at {corner} (corners: "
                             f"{', '.join(record.liberty_corners)})")
        slews, loads = sample_axes(cfg.slews_ns, cfg.loads_ff, sample)
        path = record.liberty_path(corner)
        for name in names:
            gate = cells.cell(name).gate
            check_arcs(gate)
            kit_found[(corner, name)] = kit_tables(path, name)
            committed = Path(lib) / corner / f"{name}.lib"
            plain_found[(corner, name)] = plain_values(
                gate, plain_tables(committed, name), slews, loads, cells.shown(committed))
    return kit_found, plain_found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Characterises the kit cells' extracted netlists at a sample of the "
                    "grid and prints the median error of plain and extracted netlists "
                    "against the kit's tables.")
    parser.add_argument("--sample", choices=tuple(SAMPLES), default="grid",
                        help="grid: every slew and load; 3x3: slew and load index 1, 3, 5")
    parser.add_argument("--lib", type=Path, default=config.ROOT / "lib",
                        help="folder of the committed Liberty, as lib/CORNER/CELL.lib")
    parser.add_argument("--to", type=Path, default=None,
                        help="folder of the extracted netlists (default BUILD/extracted)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="workers (default: the CPU affinity set, which taskset narrows)")
    parser.add_argument("--build", type=Path, default=BUILD,
                        help="folder of the extraction, cache and run folders")
    parser.add_argument("--no-cache", action="store_true")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    workers = args.jobs or default_workers()
    build = args.build.resolve()
    to = (args.to or build / "extracted").resolve()
    command = shlex.join(["bench/kit_extracted.py", *(sys.argv[1:] if argv is None else argv)])

    # inputs, extraction and runs
    try:
        cfgs = [config.load(name) for name in CONFIGS]
        header = kit.record().header()
        names = kit.record().bench
        kit_found, plain_found = inputs(names, cfgs, args.lib, args.sample)
        paths = extract(names, to, build / "extract", workers)
        kit_cells = [cells.cell(name, netlist=paths[name]) for name in names]
        extracted = measure(kit_cells, cfgs, header, args.sample, workers, build,
                            not args.no_cache)
        by_corner = {}
        for cfg in cfgs:
            corner = cfg.corner.name
            by_corner[corner] = [
                Row(name,
                    entries(plain_found[(corner, name)], kit_found[(corner, name)],
                            f"{name} at {corner}, plain"),
                    entries(extracted[(corner, name)], kit_found[(corner, name)],
                            f"{name} at {corner}, extracted"))
                for name in names]
        lines = []
        for cfg in cfgs:
            lines += corner_table(cfg.corner.name, cfg.name, by_corner[cfg.corner.name]) + [""]
        lines += corner_medians(by_corner)
    except (config.ConfigError, kit.KitError, cells.CellError, BenchError, RunFailure,
            ToolMissing, FileNotFoundError) as error:
        print(f"kit_extracted: {' '.join(str(error).split())}", file=sys.stderr)
        return EXIT_INPUT

    shown = {sample_text(args.sample, *sample_axes(cfg.slews_ns, cfg.loads_ff, args.sample))
             for cfg in cfgs}
    print("\n".join(lines))
    print(f"{command}: {'; '.join(sorted(shown))}")
    return EXIT_DONE


if __name__ == "__main__":
    sys.exit(main())
