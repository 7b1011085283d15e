# ----------------------------------------------------------------------------
# reference.py: own kit-cell tables against the kit's tables
# ----------------------------------------------------------------------------
import argparse
import csv
import io
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy

HEADER      = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
FILE_NAME   = re.compile(r"reference\.(?P<corner>[^/]+)\.csv")
NUMBER      = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?", re.ASCII)
INDEX       = re.compile(r"([0-9]+) ([0-9]+)", re.ASCII)
DELAYS      = {"cell_rise": "rise", "cell_fall": "fall"}
TRANSITIONS = {"rise_transition": "rise", "fall_transition": "fall"}
EDGES       = ("rise", "fall")
KIT_FLOOR   = 1e-15
DPI         = 100
BINS        = 24
RANGE_PCT   = 60.0


class ReferenceError(Exception):
    """A signoff reference CSV file that cannot be read or is garbled."""


def _fail(path, line: int, reason: str):
    raise ReferenceError(f"{path}:{line}: {reason}")


# ----------------------------------------------------------------------------
# Entries of one reference file
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Entry:
    corner:      str
    cell:        str
    arc:         str
    timing_type: str
    table:       str
    index:       tuple
    own_ps:      float
    kit_ps:      float
    line:        int = field(default=0, compare=False)

    @property
    def kind(self) -> str:
        if self.table in DELAYS:
            return "delay"
        if self.table in TRANSITIONS:
            return "transition"
        return "constraint"

    @property
    def edge(self) -> str | None:
        return DELAYS.get(self.table) or TRANSITIONS.get(self.table)


def _table_kind_known(table: str) -> bool:
    return (table in DELAYS or table in TRANSITIONS
            or (table.endswith("_constraint") and len(table) > len("_constraint")))


def _number(path, line: int, name: str, text: str) -> float:
    if not NUMBER.fullmatch(text):
        _fail(path, line, f"{name} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        _fail(path, line, f"{name} {text!r} is not finite")
    return value


def _text(path) -> str:
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        _fail(path, 1, "no such file")
    except OSError as exc:
        _fail(path, 1, f"cannot be read ({exc.strerror})")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as exc:
        _fail(path, data.count(b"\n", 0, exc.start) + 1, "not UTF-8 text")


def read(path) -> list[Entry]:
    """Entries of signoff's reference.CORNER.csv; any fault raises ReferenceError."""
    match = FILE_NAME.fullmatch(Path(path).name)
    if match is None:
        _fail(path, 1, "file name is not reference.CORNER.csv")
    corner = match["corner"]

    text = _text(path)
    if not text.strip():
        _fail(path, 1, "empty file with no header")

    reader = csv.reader(io.StringIO(text, newline=""), strict=True)
    rows   = []
    try:
        while True:
            start = reader.line_num + 1
            try:
                rows.append((start, next(reader)))
            except StopIteration:
                break
    except csv.Error as exc:
        _fail(path, reader.line_num, f"not a CSV row ({exc})")

    line, header = rows[0]
    if tuple(header) != HEADER:
        _fail(path, line, f"header is not {','.join(HEADER)}")
    if len(rows) == 1:
        _fail(path, line, "no entries after the header")

    entries = []
    seen    = {}
    for line, row in rows[1:]:
        if len(row) != len(HEADER):
            _fail(path, line, f"{len(row)} fields where {len(HEADER)} are expected")
        cell, arc, timing_type, table, index, own_text, kit_text = row

        for name, value in (("cell", cell), ("arc", arc), ("timing_type", timing_type)):
            if not value.strip():
                _fail(path, line, f"empty {name}")
        if not _table_kind_known(table):
            _fail(path, line, f"table {table!r} is neither a delay, a transition nor a "
                              f"constraint")

        pair = INDEX.fullmatch(index)
        if pair is None:
            _fail(path, line, f"index {index!r} is not two non-negative integers")
        position = (int(pair[1]), int(pair[2]))

        own_ps = _number(path, line, "own_ps", own_text)
        kit_ps = _number(path, line, "kit_ps", kit_text)

        # signoff divides by max(|kit|, 1e-15), so a smaller kit value is refused as zero
        # to keep every error here equal to the one signoff judges.
        if abs(kit_ps) < KIT_FLOOR:
            _fail(path, line, f"kit_ps {kit_text!r} is zero")

        key = (cell, arc, table, position)
        if key in seen:
            _fail(path, line, f"{cell} {arc!r} {table} at index {index} repeats line "
                              f"{seen[key]}")
        seen[key] = line

        entries.append(Entry(corner, cell, arc, timing_type, table, position,
                             own_ps, kit_ps, line))
    return entries


def error(entry: Entry) -> float:
    """Signed relative error of the own value against the kit's."""
    return (entry.own_ps - entry.kit_ps) / abs(entry.kit_ps)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Spread:
    count:       int
    median:      float
    worst:       float
    worst_table: str
    worst_index: tuple


@dataclass(frozen=True)
class ArcRow:
    corner:     str
    cell:       str
    arc:        str
    edge:       str
    delay:      Spread | None
    transition: Spread | None

    @property
    def delay_count(self) -> int:
        return self.delay.count if self.delay else 0

    @property
    def transition_count(self) -> int:
        return self.transition.count if self.transition else 0


@dataclass(frozen=True)
class ConstraintRow:
    corner: str
    cell:   str
    arc:    str
    table:  str
    spread: Spread


@dataclass(frozen=True)
class CellRow:
    corner:      str
    cell:        str
    count:       int
    median:      float
    constraints: int


@dataclass(frozen=True)
class CornerRow:
    corner:      str
    count:       int
    median:      float
    constraints: int
    all_median:  float


@dataclass(frozen=True)
class Summary:
    arcs:        list
    constraints: list
    cells:       list
    corners:     list


def _median(values) -> float:
    return float(numpy.median(numpy.abs(numpy.asarray(values, dtype=float))))


def spread(entries) -> Spread | None:
    """Median |error| and the entry of greatest |error|, or None without entries."""
    entries = list(entries)
    if not entries:
        return None

    # Ties on |error| go to the first table and index, so the pick never depends on row order.
    worst = min(entries, key=lambda entry: (-abs(error(entry)), entry.table, entry.index))
    return Spread(len(entries), _median([error(entry) for entry in entries]),
                  error(worst), worst.table, worst.index)


def summary(entries) -> Summary:
    entries = list(entries)
    corners = list(dict.fromkeys(entry.corner for entry in entries))

    arcs        = []
    constraints = []
    cells       = []
    corner_rows = []
    for corner in corners:
        at_corner = [entry for entry in entries if entry.corner == corner]
        timed     = [entry for entry in at_corner if entry.kind != "constraint"]
        limited   = [entry for entry in at_corner if entry.kind == "constraint"]

        # arcs and edges
        keys = sorted({(entry.cell, entry.arc, entry.edge) for entry in timed},
                      key=lambda key: (key[0], key[1], EDGES.index(key[2])))
        for cell, arc, edge in keys:
            group = [entry for entry in timed
                     if (entry.cell, entry.arc, entry.edge) == (cell, arc, edge)]
            arcs.append(ArcRow(corner, cell, arc, edge,
                               spread(entry for entry in group if entry.kind == "delay"),
                               spread(entry for entry in group if entry.kind == "transition")))

        # constraints apart
        for cell, arc, table in sorted({(entry.cell, entry.arc, entry.table)
                                        for entry in limited}):
            group = [entry for entry in limited
                     if (entry.cell, entry.arc, entry.table) == (cell, arc, table)]
            constraints.append(ConstraintRow(corner, cell, arc, table, spread(group)))

        # cells and corner
        for cell in sorted({entry.cell for entry in at_corner}):
            own   = [error(entry) for entry in timed if entry.cell == cell]
            fixed = sum(1 for entry in limited if entry.cell == cell)
            cells.append(CellRow(corner, cell, len(own), _median(own) if own else math.nan,
                                 fixed))
        own = [error(entry) for entry in timed]
        corner_rows.append(CornerRow(corner, len(own), _median(own) if own else math.nan,
                                     len(limited),
                                     _median([error(entry) for entry in at_corner])))
    return Summary(arcs, constraints, cells, corner_rows)


# ----------------------------------------------------------------------------
# Markdown report
# ----------------------------------------------------------------------------
def _percent(value: float) -> str:
    return "n/a" if math.isnan(value) else f"{100 * value:.1f}"


def _signed(value: float) -> str:
    return f"{100 * value:+.1f}"


def _index(index: tuple) -> str:
    return f"{index[0]} {index[1]}"


def _table(header, rows) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _spread_cells(item: Spread | None) -> list[str]:
    if item is None:
        return ["0", "n/a", "n/a", "n/a"]
    return [str(item.count), _percent(item.median), _signed(item.worst), _index(item.worst_index)]


def markdown(result: Summary, run: str, figures: dict) -> str:
    corners = [row.corner for row in result.corners]
    cells   = sorted({row.cell for row in result.cells})
    named   = cells[0] if len(cells) == 1 else f"{', '.join(cells[:-1])} and {cells[-1]}"
    lines   = [
        "# Kit cells against the kit's Liberty",
        "",
        f"Generated by tethra/reference.py from signoff's models/reference.CORNER.csv "
        f"({', '.join(corners)}) of the {run}; do not edit.",
        "",
        f"The cells {named} are kit cells that Tethra characterises with its own "
        f"ngspice runs. Every entry of their own delay and transition tables is compared "
        f"with the kit's shipped table of the same cell and arc, interpolated bilinearly at "
        f"the entry's input slew and load. The error of an entry is "
        f"(own - kit) / |kit|, and signoff judges the median of its magnitude over all "
        f"entries of a corner.",
        "",
        "## 1 Corner medians",
        "",
        "The median of |error| over the delay and transition entries of each corner and "
        "each cell is given below (%).",
        "",
    ]
    rows = []
    for corner in result.corners:
        for row in result.cells:
            if row.corner == corner.corner:
                rows.append([corner.corner, row.cell, row.count, _percent(row.median),
                             row.constraints])
        rows.append([corner.corner, "all cells", corner.count, _percent(corner.median),
                     corner.constraints])
    lines += _table(["Corner", "Cell", "Entries", "Median", "Constraint entries"], rows)

    with_constraints = [row for row in result.corners if row.constraints]
    for row in with_constraints:
        lines += ["", f"Signoff takes the median over every entry at {row.corner}, "
                      f"including its {row.constraints} constraint entries, and that median "
                      f"is {_percent(row.all_median)} %."]

    section = 2
    for corner in result.corners:
        lines += ["", f"## {section} {corner.corner}", "",
                  f"The arcs at {corner.corner} are listed below, one row per output edge. "
                  f"Medians are of |error| and the worst entry keeps its sign (%), with its "
                  f"index i j in the own table (i over input slew, j over load, from 0).", ""]
        rows = [[row.cell, row.arc, row.edge, *_spread_cells(row.delay),
                 *_spread_cells(row.transition)]
                for row in result.arcs if row.corner == corner.corner]
        lines += _table(["Cell", "Arc", "Output edge", "Delay entries", "Delay median",
                         "Delay worst", "Delay worst index", "Transition entries",
                         "Transition median", "Transition worst", "Transition worst index"],
                        rows)
        lines += ["", f"The signed error of every delay and transition entry at "
                      f"{corner.corner} is plotted in the histogram below.", "",
                  f"![Signed error at {corner.corner}]({figures[corner.corner]})"]
        section += 1

    lines += ["", f"## {section} Constraint entries", ""]
    if result.constraints:
        lines += ["Constraint entries are kept apart from delays and transitions. They are "
                  "listed below (%).", ""]
        rows = [[row.corner, row.cell, row.arc, row.table, *_spread_cells(row.spread)]
                for row in result.constraints]
        lines += _table(["Corner", "Cell", "Arc", "Table", "Entries", "Median", "Worst",
                         "Worst index"], rows)
    else:
        lines += ["The files hold no constraint entries."]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------
def histogram(handle, entries, corner: str, run: str):
    """Draw the signed error histogram of one corner as PNG into an open binary file."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    delay      = [100 * error(entry) for entry in entries if entry.kind == "delay"]
    transition = [100 * error(entry) for entry in entries if entry.kind == "transition"]

    figure = Figure(figsize=(8, 4.5))
    FigureCanvasAgg(figure)
    axes   = figure.add_subplot()
    values = delay + transition
    if values:
        # A few entries where the kit's delay nears zero lie far out, so the
        # axis stops at RANGE_PCT and they are counted in its end bins.
        edges = numpy.linspace(-RANGE_PCT, RANGE_PCT, BINS + 1)
        for series, label in ((delay, "delay"), (transition, "transition")):
            if series:
                beyond = sum(abs(v) > RANGE_PCT for v in series)
                clipped = numpy.clip(series, -RANGE_PCT, RANGE_PCT)
                axes.hist(clipped, bins=edges, alpha=0.6,
                          label=f"{label} ({len(series)}, {beyond} past {RANGE_PCT:g} % "
                                f"in the end bins)")
        axes.legend()
    else:
        axes.text(0.5, 0.5, "no delay or transition entries", ha="center",
                  transform=axes.transAxes)
    axes.set_xlabel("signed error (own - kit) / |kit| (%)")
    axes.set_ylabel("entries")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{corner}: own tables against the kit\n{run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(handle, format="png", dpi=DPI, metadata={"Software": None})


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def _temporary(target: Path, mode: str):
    return tempfile.NamedTemporaryFile(mode, dir=target.parent, prefix=f".{target.name}.",
                                       suffix=".tmp", delete=False)


def _umask() -> int:
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_report(csv_paths, markdown_path, figure_folder, run: str) -> list[Path]:
    """Write the Markdown report and one histogram per corner; returns the paths written."""
    markdown_path = Path(markdown_path)
    figure_folder = Path(figure_folder)

    # read everything first
    entries = []
    origins = {}
    for path in csv_paths:
        read_in = read(path)
        corner  = read_in[0].corner
        if corner in origins:
            _fail(path, 1, f"corner {corner} is already read from {origins[corner]}")
        origins[corner] = path
        entries += read_in
    if not entries:
        raise ReferenceError("no reference CSV file given")
    result = summary(entries)

    targets = {row.corner: figure_folder / f"kit_reference_{row.corner}.png"
               for row in result.corners}
    links   = {corner: os.path.relpath(target, markdown_path.parent)
               for corner, target in targets.items()}
    text    = markdown(result, run, links)

    markdown_path.parent.mkdir(parents=True, exist_ok=True)
    figure_folder.mkdir(parents=True, exist_ok=True)

    # Every output goes to a temporary file first, and all are renamed only once all are drawn.
    staged = []
    try:
        with _temporary(markdown_path, "w") as handle:
            staged.append((handle.name, markdown_path))
            handle.write(text)
        for corner, target in targets.items():
            with _temporary(target, "wb") as handle:
                staged.append((handle.name, target))
                histogram(handle, [entry for entry in entries if entry.corner == corner],
                          corner, run)
        # A temporary file is private to its owner, so it is given an ordinary file's mode.
        mode = 0o666 & ~_umask()
        for name, target in staged:
            os.chmod(name, mode)
            os.replace(name, target)
    except BaseException:
        for name, _ in staged:
            try:
                os.unlink(name)
            except FileNotFoundError:
                pass
        raise
    return [target for _, target in staged]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="tethra kit-report",
        description="Report own kit-cell tables against the kit's from signoff's "
                    "reference CSV files.")
    parser.add_argument("csv", nargs="+", help="signoff's models/reference.CORNER.csv files")
    parser.add_argument("--report", default="reports/kit.md", help="Markdown report to write")
    parser.add_argument("--figures", default="reports", help="folder of the histograms")
    parser.add_argument("--run", required=True, help="the signoff run the files come from")
    args = parser.parse_args(argv)

    try:
        written = write_report(args.csv, args.report, args.figures, args.run)
    except ReferenceError as exc:
        print(f"tethra: {exc}", file=sys.stderr)
        return 2
    for path in written:
        print(f"tethra: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
