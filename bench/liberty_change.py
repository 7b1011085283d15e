#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# liberty_change.py: delay and transition change between two Liberty trees
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

PS_PER_NS    = 1000
DIGITS       = 9
OUTPUT_PINS  = ("Z", "Y")
TIME_UNIT    = "1ns"
LOAD_UNIT    = (1.0, "pf")
EDGES        = {"rise": ("cell_rise", "rise_transition"),
                "fall": ("cell_fall", "fall_transition")}

HEADINGS     = ("Cell", "Corner", "Arc",
                "Delay ps", "Delay %", "Delay at (ns, pF)", "Delay points",
                "Transition ps", "Transition %", "Transition at (ns, pF)", "Transition points")
TEXT_COLUMNS = 3


class ChangeError(Exception):
    """A tree, file or table that cannot be compared."""


@dataclass
class Table:
    slews:  list
    loads:  list
    values: list


@dataclass
class Change:
    ps:      float
    percent: float | None
    slew:    float
    load:    float
    points:  int


@dataclass
class Row:
    cell:       str
    corner:     str
    pin:        str
    edge:       str
    delay:      Change
    transition: Change

    def changes(self):
        return {"delay": self.delay, "transition": self.transition}


def place(path, cell, pin=None, table=None):
    parts = [f"cell {cell}"] + ([f"pin {pin}"] if pin else []) + ([table] if table else [])
    return f"{path}: {', '.join(parts)}"


def one_line(error):
    return " ".join(str(error).split())


def key(value):
    """Index value rounded to DIGITS significant digits, the form in which grids are matched."""
    return float(f"{value:.{DIGITS}g}")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def numbers(group, name, where):
    """Every number of one attribute of a table group, row by row."""
    found = group.get_attributes(name)
    if len(found) != 1:
        raise ChangeError(f"{where}: {len(found)} {name} attributes where one is expected")
    rows = []
    for argument in found[0]:
        text = getattr(argument, "value", argument)
        try:
            row = [float(item) for item in str(text).split(",")]
        except ValueError:
            raise ChangeError(f"{where}: {name} holds {str(text)!r}, not numbers") from None
        if not all(math.isfinite(v) for v in row):
            raise ChangeError(f"{where}: {name} holds a value that is not finite")
        rows.append(row)
    return rows


def axis(group, name, where):
    rows = numbers(group, name, where)
    if len(rows) != 1:
        raise ChangeError(f"{where}: {name} has {len(rows)} rows where one is expected")
    keys = [key(v) for v in rows[0]]
    if len(set(keys)) != len(keys):
        raise ChangeError(f"{where}: {name} holds a value twice")
    return keys


def read_table(group, where):
    slews  = axis(group, "index_1", where)
    loads  = axis(group, "index_2", where)
    values = numbers(group, "values", where)
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise ChangeError(f"{where}: values are not {len(slews)} rows of {len(loads)}, "
                          f"as index_1 and index_2 give")
    return Table(slews, loads, values)


def attribute_text(group, name):
    value = group[name]
    return None if value is None else str(getattr(value, "value", value))


def check_units(library, where):
    time_unit = attribute_text(library, "time_unit")
    if time_unit != TIME_UNIT:
        raise ChangeError(f"{where}: time_unit is {time_unit}, not {TIME_UNIT}")
    unit = library["capacitive_load_unit"]
    try:
        scale, name = unit
        held = (float(scale), str(getattr(name, "value", name)).lower())
    except (TypeError, ValueError):
        held = None
    if held != LOAD_UNIT:
        raise ChangeError(f"{where}: capacitive_load_unit is {unit}, "
                          f"not ({LOAD_UNIT[0]:g}, {LOAD_UNIT[1]})")


def output_pin(cell, where):
    pins = [pin for pin in cell.get_groups("pin") if pin.args and pin.args[0] in OUTPUT_PINS]
    if len(pins) != 1:
        raise ChangeError(f"{where}: {len(pins)} pins named {' or '.join(OUTPUT_PINS)} "
                          f"where one is expected")
    return pins[0]


def read_cell(path, cell_name):
    """Tables of one cell file by (input pin, table name), in file order."""
    where = place(path, cell_name)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ChangeError(f"{where}: cannot be read ({one_line(error)})") from None
    try:
        library = parse_liberty(text)
    except (LibertyParserError, ValueError) as error:
        raise ChangeError(f"{where}: does not parse ({one_line(error)})") from None

    # Library and cell
    if library.group_name != "library":
        raise ChangeError(f"{where}: top group is {library.group_name}, not library")
    check_units(library, where)
    cells = library.get_groups("cell")
    if [c.args for c in cells] != [[cell_name]]:
        raise ChangeError(f"{where}: file holds cells {[c.args for c in cells]}, "
                          f"not {cell_name} alone")
    output = output_pin(cells[0], where)
    inputs = {pin.args[0] for pin in cells[0].get_groups("pin")
              if attribute_text(pin, "direction") == "input"}

    # Timing groups
    tables = {}
    seen = set()
    for timing in output.get_groups("timing"):
        pin = attribute_text(timing, "related_pin")
        if pin not in inputs:
            raise ChangeError(f"{where}: timing group of pin {output.args[0]} is related to "
                              f"{pin}, which is not an input pin")
        if pin in seen:
            raise ChangeError(f"{place(path, cell_name, pin)}: two timing groups")
        seen.add(pin)
        for names in EDGES.values():
            present = {name: timing.get_groups(name) for name in names}
            for name, groups in present.items():
                if len(groups) > 1:
                    raise ChangeError(f"{place(path, cell_name, pin, name)}: {len(groups)} "
                                      f"groups where one is expected")
            held = [name for name in names if present[name]]
            if len(held) == 1:
                absent = next(name for name in names if name not in held)
                raise ChangeError(f"{place(path, cell_name, pin, absent)}: absent, although "
                                  f"{held[0]} is present")
            for name in held:
                tables[(pin, name)] = read_table(present[name][0],
                                                 place(path, cell_name, pin, name))
    if not tables:
        raise ChangeError(f"{where}: pin {output.args[0]} holds no timing table")
    return tables


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def compare_tables(old, new, where, against):
    """Largest change of new against old over the index points both tables hold."""
    slews = [s for s in old.slews if s in new.slews]
    loads = [l for l in old.loads if l in new.loads]
    if not slews or not loads:
        raise ChangeError(f"{where}: no index point in common with {against}")

    best = None
    for slew in slews:
        for load in loads:
            before = old.values[old.slews.index(slew)][old.loads.index(load)]
            after  = new.values[new.slews.index(slew)][new.loads.index(load)]
            # Adding 0.0 turns a negative zero into zero, so an unchanged point
            # never prints as -0.000.
            moved  = (after - before) * PS_PER_NS + 0.0
            if best is None or abs(moved) > abs(best[0]):
                percent = (100 * (after - before) / abs(before) + 0.0) if before else None
                best = (moved, percent, slew, load)
    return Change(*best, points=len(slews) * len(loads))


def compare_cell(old_path, new_path, cell, corner):
    old = read_cell(old_path, cell)
    new = read_cell(new_path, cell)
    for table in old:
        if table not in new:
            raise ChangeError(f"{place(new_path, cell, *table)}: absent, although "
                              f"{old_path} holds it")
    for table in new:
        if table not in old:
            raise ChangeError(f"{place(old_path, cell, *table)}: absent, although "
                              f"{new_path} holds it")

    rows = []
    for pin in dict.fromkeys(pin for pin, _ in old):
        for edge, names in EDGES.items():
            if (pin, names[0]) not in old:
                continue
            found = [compare_tables(old[(pin, name)], new[(pin, name)],
                                    place(new_path, cell, pin, name), old_path)
                     for name in names]
            rows.append(Row(cell, corner, pin, edge, *found))
    return rows


def cell_files(root):
    """Every CORNER/CELL.lib of one tree by (cell, corner)."""
    if not root.is_dir():
        raise ChangeError(f"{root}: no such folder")
    return {(path.stem, path.parent.name): path
            for path in root.glob("*/*.lib") if path.is_file()}


def compare_trees(old_root, new_root, cells=None):
    old_files = cell_files(old_root)
    new_files = cell_files(new_root)
    pairs = sorted(set(old_files) | set(new_files))
    if not pairs:
        raise ChangeError(f"{old_root} and {new_root}: no CORNER/CELL.lib in either tree")
    if cells:
        for cell in cells:
            if not any(name == cell for name, _ in pairs):
                raise ChangeError(f"cell {cell}: no {cell}.lib under {old_root} or {new_root}")
        pairs = [pair for pair in pairs if pair[0] in cells]

    rows = []
    for cell, corner in pairs:
        old_path = old_files.get((cell, corner), old_root / corner / f"{cell}.lib")
        new_path = new_files.get((cell, corner), new_root / corner / f"{cell}.lib")
        if (cell, corner) not in old_files:
            raise ChangeError(f"{place(old_path, cell)}: no such file, although "
                              f"{new_path} exists")
        if (cell, corner) not in new_files:
            raise ChangeError(f"{place(new_path, cell)}: no such file, although "
                              f"{old_path} exists")
        rows.extend(compare_cell(old_path, new_path, cell, corner))
    return rows


def largest_by_corner(rows):
    """(row, kind, change) of the largest change of each corner, ties to the first."""
    largest = {}
    for row in rows:
        for kind, change in row.changes().items():
            held = largest.get(row.corner)
            if held is None or abs(change.ps) > abs(held[2].ps):
                largest[row.corner] = (row, kind, change)
    return dict(sorted(largest.items()))


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------
def ps_text(change):
    return f"{change.ps:+.3f}"


def percent_text(change):
    return "n/a" if change.percent is None else f"{change.percent:+.2f}"


def cells_of(row):
    fields = [row.cell, row.corner, f"{row.pin} {row.edge}"]
    for change in (row.delay, row.transition):
        fields += [ps_text(change), percent_text(change),
                   f"({change.slew:.{DIGITS}g}, {change.load:.{DIGITS}g})", str(change.points)]
    return fields


def table_lines(rows, markdown):
    body = [HEADINGS] + [cells_of(row) for row in rows]
    if markdown:
        rule = ["---"] * TEXT_COLUMNS + ["---:"] * (len(HEADINGS) - TEXT_COLUMNS)
        return [f"| {' | '.join(line)} |" for line in [body[0], rule] + body[1:]]
    widths = [max(len(line[k]) for line in body) for k in range(len(HEADINGS))]
    return ["  ".join(text.ljust(width) if k < TEXT_COLUMNS else text.rjust(width)
                      for k, (text, width) in enumerate(zip(line, widths))).rstrip()
            for line in body]


def summary_line(rows):
    parts = [f"{corner} {ps_text(change)} ps ({percent_text(change)} %, {row.cell} "
             f"{row.pin} {row.edge} {kind})"
             for corner, (row, kind, change) in largest_by_corner(rows).items()]
    return f"Largest change per corner: {', '.join(parts)}"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Largest delay and transition change of every arc between two "
                    "Liberty trees of CORNER/CELL.lib files.")
    parser.add_argument("--old", type=Path, required=True, help="tree of the old libraries")
    parser.add_argument("--new", type=Path, required=True, help="tree of the new libraries")
    parser.add_argument("--cells", nargs="+", default=None,
                        help="cells to compare (default: every cell file of either tree)")
    parser.add_argument("--markdown", action="store_true", help="print a markdown table")
    args = parser.parse_args(argv)

    try:
        rows = compare_trees(args.old, args.new, args.cells)
    except ChangeError as error:
        print(f"liberty_change: {one_line(error)}", file=sys.stderr)
        return 2

    print(f"Largest change of {args.new} against {args.old} per arc, in ps and in % of "
          f"the old value, at the index points both tables hold.")
    if args.markdown:
        print()
    print("\n".join(table_lines(rows, args.markdown)))
    if args.markdown:
        print()
    print(summary_line(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
