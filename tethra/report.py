# ----------------------------------------------------------------------------
# report.py: build results and their short report
# ----------------------------------------------------------------------------
import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path
from types import SimpleNamespace

from tethra import config, kit
from tethra.cells import OWN_CELLS
from tethra.pending import Miss


class ReportError(Exception):
    """A report or summary on disk that a build cannot merge its rows into."""


# ----------------------------------------------------------------------------
# Results of one cell at one corner
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Witness:
    id_n_uA: float
    id_p_uA: float


@dataclass(frozen=True)
class Sweep:
    steps:  int
    failed: int


@dataclass(frozen=True)
class Grid:
    slews_ns:          tuple
    loads_ff:          tuple
    added_slews:       tuple
    added_loads:       tuple
    refinement_rounds: int


@dataclass
class CellResult:
    cell:           str
    corner:         str
    written:        bool            = False
    misses:         list[Miss]      = field(default_factory=list)
    failure:        Exception       = None
    witness:        Witness         = None
    sweep:          Sweep           = None
    grid:           Grid            = None
    capacitance_pf: dict            = field(default_factory=dict)
    keeper:         object          = None
    screens:        dict            = field(default_factory=dict)

    def as_dict(self):
        return {"written":        self.written,
                "witness":        asdict(self.witness) if self.witness else None,
                "sweep":          asdict(self.sweep) if self.sweep else None,
                "grid":           asdict(self.grid) if self.grid else None,
                "capacitance_pf": self.capacitance_pf,
                "misses":         [asdict(m) for m in self.misses],
                "failure":        str(self.failure) if self.failure else None}


# ----------------------------------------------------------------------------
# Report layout
# ----------------------------------------------------------------------------
CELL_SPLIT     = re.compile(r"(?<!\\)\|")
NO_MISS        = "No cell of this configuration had a measured miss or a run failure."


@dataclass
class Section:
    title:  str
    text:   str
    header: tuple = None
    rows:   list  = field(default_factory=list)
    empty:  str   = None


def _row(cells):
    cells = [" ".join(str(cell).splitlines()).replace("|", "\\|") for cell in cells]
    return "| " + " | ".join(cells) + " |"


def _text(head, sections):
    lines = list(head)
    for section in sections:
        lines += ["", section.title, ""]
        if section.header is None:
            lines.append(section.text)
        elif not section.rows and section.empty is not None:
            lines.append(section.empty)
        else:
            lines += [section.text, "", _row(section.header),
                      _row(["---"] * len(section.header)), *section.rows]
    return "\n".join(lines) + "\n"


def _write_atomic(path, text):
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


# ----------------------------------------------------------------------------
# Reading a report back
# ----------------------------------------------------------------------------
def _cell_of(first):
    """Cell of a row's first column: a cell name, or a pending key whose cell is the
    first "/"-separated part after its last ":"."""
    return first.rsplit(":", 1)[-1].split("/", 1)[0]


def _order(name):
    return (0, OWN_CELLS.index(name), "") if name in OWN_CELLS else (1, 0, name)


def _first(line):
    return CELL_SPLIT.split(line)[1].strip()


def _line_cell(line):
    return _cell_of(_first(line))


def _read(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from None


def _table(path, lines, start, end, section):
    """Rows of the table of one section, lines[start:end] below its title."""
    header = _row(section.header)
    rule   = _row(["---"] * len(section.header))
    found  = [n for n in range(start, end) if lines[n] == header]
    if not found:
        body = [line for line in lines[start:end] if line.strip()]
        if section.empty is not None and body == [section.empty]:
            return []
        raise ReportError(f"{path}: section '{section.title}' has no table header {header}")

    top = found[0]
    if top + 1 >= end or lines[top + 1] != rule:
        raise ReportError(f"{path}, line {top + 2}: no rule line under the table header "
                          f"of '{section.title}'")
    rows = []
    for n in range(top + 2, end):
        line = lines[n]
        if not line.startswith("|"):
            break
        if not (line.startswith("| ") and line.endswith(" |")):
            raise ReportError(f"{path}, line {n + 1}: table line does not parse")
        columns = len(CELL_SPLIT.split(line)) - 2
        if columns != len(section.header):
            raise ReportError(f"{path}, line {n + 1}: table row of {columns} columns in "
                              f"'{section.title}', whose table has {len(section.header)}")
        if not _first(line):
            raise ReportError(f"{path}, line {n + 1}: table row without a cell")
        rows.append(line)

    table = range(top, top + 2 + len(rows))
    stray = [n for n in range(start, end) if lines[n].startswith("|") and n not in table]
    if stray:
        raise ReportError(f"{path}, line {stray[0] + 1}: table line outside the table of "
                          f"'{section.title}'")
    return rows


def _tables(path, sections):
    """Rows of every table of the report at path, by section title; {} when it is absent."""
    if not path.exists():
        return {}
    lines = _read(path).splitlines()
    starts = {}
    for n, line in enumerate(lines):
        if line.startswith("## "):
            if line in starts:
                raise ReportError(f"{path}, line {n + 1}: section '{line}' appears twice")
            starts[line] = n
    bounds = sorted(starts.values()) + [len(lines)]

    missing = [section.title for section in sections if section.title not in starts]
    if missing:
        raise ReportError(f"{path}: section '{missing[0]}' missing")

    found = {}
    for section in sections:
        if section.header is None:
            continue
        start = starts[section.title]
        end = next(n for n in bounds if n > start)
        found[section.title] = _table(path, lines, start + 1, end, section)
    return found


def _merge(path, sections, built):
    """Rows of the cells built from sections, the rows of every other cell from path."""
    kept = _tables(path, sections)
    for section in sections:
        if section.header is None:
            continue
        rows = [line for line in kept.get(section.title, []) if _line_cell(line) not in built]
        rows += [line for line in section.rows if _line_cell(line) in built]
        section.rows = sorted(rows, key=lambda line: _order(_line_cell(line)))
    return sections


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
def _summary(path):
    if not path.exists():
        return {}
    try:
        found = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(found, dict) or not all(isinstance(v, dict) for v in found.values()):
        raise ReportError(f"{path}: not a JSON object of cells")
    return found


def write_summary(path, results):
    path = Path(path)
    merged = _summary(path)
    merged.update({cell: result.as_dict() for cell, result in results.items()})
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_atomic(path, json.dumps({cell: merged[cell] for cell in sorted(merged, key=_order)},
                                   indent=1))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _side(side):
    return "".join(f"{pin}{value}" for pin, value in side) or "none"


def _layout(results, config_name):
    head = [
        f"# Characterisation report, configuration {config_name}",
        "",
        f"Generated by tethra/report.py from the builds of `tethra build --config {config_name}`; "
        "do not edit. A build replaces the rows of the cells that it built and keeps the rows "
        "of every other cell. Every figure comes from the ngspice sessions of the last build "
        "of its cell.",
    ]

    cells = Section("## 1 Cells",
                    "The cells characterised at this configuration, their sweep verdicts and "
                    "corner witness currents are listed below.",
                    ("Cell", "Corner", "Written", "Sweep steps failed", "Witness NMOS (uA)",
                     "Witness PMOS (uA)", "Refinement rounds"))
    for cell, result in results.items():
        witness, sweep, grid = result.witness, result.sweep, result.grid
        cells.rows.append(_row([
            cell, result.corner, "yes" if result.written else "no",
            f"{sweep.failed} of {sweep.steps}" if sweep else "- of -",
            f"{witness.id_n_uA:.1f}" if witness else "-",
            f"{witness.id_p_uA:.1f}" if witness else "-",
            str(grid.refinement_rounds) if grid else "-",
        ]))

    pins = Section("## 2 Pin capacitance",
                   "Pin capacitance is the integrated input-source charge over VDD, in fF.",
                   ("Cell", "Pin", "Rise", "Fall", "Mean"))
    for cell, result in results.items():
        for pin, values in result.capacitance_pf.items():
            pins.rows.append(_row([cell, pin] + [f"{1000 * values[k]:.3f}" for k in
                                                 ("rise_capacitance", "fall_capacitance",
                                                  "capacitance")]))

    axes = Section("## 3 Table axes",
                   "Values added to the thesis grid by cell-centre refinement are listed below.",
                   ("Cell", "Added slews (ns)", "Added loads (fF)"))
    for cell, result in results.items():
        grid = result.grid
        slews = ", ".join(f"{v:g}" for v in grid.added_slews) if grid else ""
        loads = ", ".join(f"{v:g}" for v in grid.added_loads) if grid else ""
        axes.rows.append(_row([cell, slews or "none", loads or "none"]))

    sides = Section("## 4 Side states",
                    "The side states that ran over each arc's grid are listed below. Every side "
                    "state of an arc runs at the four corners and the centre of the grid first.",
                    ("Cell", "Arc", "States run", "Of", "Points saved", "Reason"))
    for cell, result in results.items():
        for (pin, edge), screen in result.screens.items():
            states = ", ".join(_side(side) for side in screen.states)
            sides.rows.append(_row([cell, f"{pin} {edge}", states,
                                    str(len(screen.arc.side_states)), str(screen.saved),
                                    screen.reason]))

    misses = Section("## 5 Misses and failures",
                     "The measured misses and run failures of the cells are listed below.",
                     ("Key", "Reason"), empty=NO_MISS)
    misses.rows += [_row([m.key, m.reason]) for r in results.values() for m in r.misses]
    misses.rows += [_row([c, f"run failure: {r.failure}"]) for c, r in results.items()
                    if r.failure is not None]
    return head, [cells, pins, axes, sides, misses]


def render(results, config_name):
    return _text(*_layout(results, config_name))


def write(path, results, config_name):
    path = Path(path)
    head, sections = _layout(results, config_name)
    sections = _merge(path, sections, set(results))
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_atomic(path, _text(head, sections))


# ----------------------------------------------------------------------------
# Keeper report
# ----------------------------------------------------------------------------
def _um(value):
    return "-" if value is None else f"{value:.4g}"


def _limit(limit):
    if limit is None:
        return "-"
    if limit.low is None:
        return f"below {limit.high:g}"
    if limit.high is None:
        return f"above {limit.low:g}"
    return f"{limit.low:.4g} to {limit.high:.4g}"


def _bin(keeper_, width):
    if width is None:
        return "-"
    return f"{width:.4g}: {kit.model_bin(keeper_.model, width, keeper_.length).name}"


def _keeper_layout(built, configs):
    roles = config.roles(configs[0].root if configs else config.ROOT)
    corners = roles.flip
    names = ", ".join(cfg.name for cfg in configs)
    head = [
        "# Keeper widths",
        "",
        "Generated by tethra/report.py from the builds of `tethra build` that combine keeper "
        f"widths, the last with the configurations {names}; do not edit. A build replaces the "
        "rows of the cells whose widths it combined and keeps the rows of every other cell. "
        "Every figure comes from the ngspice sessions of the last build of its cell (or the "
        "cache entries of earlier identical sessions).",
    ]

    brackets = Section(
        "## 1 Brackets",
        "Each keeper device is bisected on width at its fixed length. The hold width is the "
        f"weakest width whose DC points hold every held state of its level at {roles.hold}. "
        "The flip limit at a corner lies between the widest width whose opposing block still "
        "flipped Z within 2 ns and the narrowest that did not (um). The chosen width is the "
        f"hold width rounded up to 0.01 um, and it must flip at all {len(corners)} flip "
        "corners.",
        ("Cell", "Device", "Fights", "W x L (um)", "Hold width",
         *[f"Flip limit {c}" for c in corners], "Binding corner", "Chosen", "Margin", "Result"))
    for name, choices in built.keepers.items():
        for choice in choices:
            k = choice.keeper
            hold = choice.hold
            if hold is None or hold.width is None:
                held = "none holds"
            else:
                held = f"{hold.width:.4g} (minimum holds)" if hold.minimum else f"{hold.width:.4g}"
            if choice.miss:
                verdict = f"miss: {choice.miss}"
            elif abs(choice.chosen - k.width) > 0.01 + 1e-9:
                verdict = f"netlist {k.width:.2f} differs"
            else:
                verdict = "netlist agrees"
            brackets.rows.append(_row([
                name, f"{k.device} ({k.kind})", k.fights, f"{k.width:g} x {k.length:g}", held,
                *[_limit(choice.limits.get(c)) for c in corners],
                choice.binding or "-", _um(choice.chosen), _um(choice.margin), verdict]))

    bins = Section(
        "## 2 Confirmation and model bins",
        "Device currents are not monotonic in width, so after each bisection the outcome "
        "is confirmed at 0.9 times the bracket's low end, never under the kit's minimum "
        "(must flip), and at 1.1 times its high end (must not). The model bin that "
        "ngspice selects at each end is read from the kit's model file.",
        ("Cell", "Device", "Corner", "Low end bin", "High end bin", "Confirmation", "Result"))
    for name, choices in built.keepers.items():
        for choice in choices:
            k = choice.keeper
            for corner in corners:
                limit = choice.limits.get(corner)
                if limit is None:
                    continue
                ends = [_bin(k, width) for width in (limit.low, limit.high)]
                found = choice.confirms.get(corner, ())
                shown = "; ".join(c.describe() for c in found) or "none"
                verdict = "agrees" if all(c.agrees for c in found) else "contradicts the bracket"
                bins.rows.append(_row([name, k.device, corner, *ends, shown, verdict]))

    cost = Section(
        "## 3 Probe cost",
        "The probes of each session are counted below, with the seconds that the probe "
        "phase took in the session that made the records.",
        ("Cell", "Corner", "Probes", "Probe seconds", "Held states at committed width"))
    for cfg in configs:
        for name, result in built.results.get(cfg.name, {}).items():
            found = result.keeper
            if found is None:
                continue
            held = ", ".join(f"{label} Z={level}: {z:.3f} V" for label, level, z in found.committed)
            seconds = "-" if found.seconds is None else f"{found.seconds:.1f}"
            cost.rows.append(_row([name, cfg.corner.name, str(found.probes), seconds,
                                   held or "not judged at this corner"]))

    lengths = Section(
        "## 4 Lengths",
        "The keeper lengths were chosen by bench/keeper_length.py, whose tables stand in "
        "reports/keeper_length_CELL.md, and each netlist gives its reason.")
    return head, [brackets, bins, cost, lengths]


def render_keeper(built, configs):
    return _text(*_keeper_layout(built, configs))


def write_keeper(path, built, configs):
    path = Path(path)
    head, sections = _keeper_layout(built, configs)
    sections = _merge(path, sections, set(built.keepers))
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_atomic(path, _text(head, sections))


# ----------------------------------------------------------------------------
# Check before a build
# ----------------------------------------------------------------------------
def check(path, kind):
    """Raise ReportError when the file at path is there and cannot be merged.

    kind is "config" (CONFIG.md), "keeper" (keeper.md) or "summary" (CONFIG.json).
    """
    path = Path(path)
    if kind == "config":
        _tables(path, _layout({}, "")[1])
    elif kind == "keeper":
        _tables(path, _keeper_layout(SimpleNamespace(keepers={}, results={}), ())[1])
    elif kind == "summary":
        _summary(path)
    else:
        raise ValueError(f"unknown report kind {kind!r}; kinds: config, keeper, summary")
