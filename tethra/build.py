# ----------------------------------------------------------------------------
# build.py: characterise cells into Liberty and Verilog views
# ----------------------------------------------------------------------------
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tethra import capacitance, config, decks, kit, liberty, netlist, tables, truth, verilog
from tethra.jobs import Job, run_jobs
from tethra.ngspice import RunFailure

SIGNOFF_NAME   = "tethra"
BOUND_PCT      = 5.0
BOUND_PS       = 2.0
REFINE_SHARE   = 0.5
MAX_ADDED      = 4
SETTLE_BAND    = decks.SETTLE_BAND
PENDING_MARK   = "# measured misses, rewritten by tethra build (tethra/build.py)"


@dataclass
class Miss:
    key:    str
    reason: str


@dataclass
class CellResult:
    cell:       str
    corner:     str
    written:    bool = False
    misses:     list = field(default_factory=list)
    failure:    object = None
    summary:    dict = field(default_factory=dict)


def _round(x):
    return float(f"{x:.9g}")


def point_key(pin, edge, side, slew, load):
    return (pin, edge, side, _round(slew), _round(load))


# ----------------------------------------------------------------------------
# Tables from measured points
# ----------------------------------------------------------------------------
class ArcMiss(Exception):
    pass


class WindowShort(Exception):
    """The bench's own window ended before the output settled: a run failure."""


def _check_point(record, arc, vdd, where):
    target = vdd if arc.output_edge == "rise" else 0.0
    start = vdd - target
    if abs(record.values["vstart"] - start) > SETTLE_BAND * vdd:
        raise ArcMiss(f"output not at its start rail before the edge at {where} "
                      f"({record.values['vstart']:.3f} V)")
    if abs(record.values["vend"] - target) > SETTLE_BAND * vdd and not record.missed:
        raise WindowShort(f"output not settled at the end of the window at {where} "
                          f"({record.values['vend']:.3f} V)")


def _values(measured, arc, side, slews, loads, field_name, vdd):
    grid = np.zeros((len(slews), len(loads)))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            record = measured[point_key(arc.pin, arc.input_edge, side, slew, load)]
            where = f"side {decks.side_label(side)}, slew {slew:g} ns, load {load:g} fF"
            _check_point(record, arc, vdd, where)
            if field_name in record.missed:
                raise ArcMiss(f"no output {arc.output_edge} crossing ({field_name}) at {where}")
            grid[i, j] = record.values[field_name] * 1e9
    return grid


def arc_tables(measured, arc, slews, loads, vdd):
    """Slowest-state delay table and the transition of the same state, in ns."""
    loads_pf = [load / 1000 for load in loads]
    delays = {side: tables.Table(slews, loads_pf,
                                 _values(measured, arc, side, slews, loads, "delay", vdd))
              for side in arc.side_states}
    slews_by_side = {side: _values(measured, arc, side, slews, loads, "slew", vdd)
                     for side in arc.side_states}
    delay, winner = tables.slowest(delays)
    transition = np.array([[slews_by_side[winner[(i, j)]][i, j] for j in range(len(loads))]
                           for i in range(len(slews))])
    return {"delay": delay, "slew": tables.Table(slews, loads_pf, transition)}, winner


def _slowest_at(measured, arc, slew, load, vdd):
    per_side = {}
    for side in arc.side_states:
        record = measured[point_key(arc.pin, arc.input_edge, side, slew, load)]
        where = f"side {decks.side_label(side)}, slew {slew:g} ns, load {load:g} fF"
        _check_point(record, arc, vdd, where)
        if record.missed & {"delay", "slew"}:
            raise ArcMiss(f"no output {arc.output_edge} crossing at {where}")
        per_side[side] = record
    return per_side


def _value_at(measured, arc, slew, load, name, vdd):
    """Slowest-state delay, or the transition of that state, in ns."""
    per_side = _slowest_at(measured, arc, slew, load, vdd)
    side = max(per_side, key=lambda s: per_side[s].values["delay"])
    return per_side[side].values[name] * 1e9


def _ratio(error_ns, value_ns):
    allowance = max(BOUND_PCT / 100 * abs(value_ns), BOUND_PS / 1000) * REFINE_SHARE
    return abs(error_ns) / allowance


def centre_misses(measured, arc, table_set, slews, loads, vdd):
    """Cell centres whose interpolation misses by more than half the bound."""
    misses = []
    for i, j, slew, load in tables.cell_centres(slews, loads):
        for name, table in table_set.items():
            measured_ns = _value_at(measured, arc, slew, load, name, vdd)
            error_abs, error_rel = tables.centre_error(table, i, j, measured_ns)
            ratio = _ratio(error_abs, measured_ns)
            if ratio > 1:
                misses.append({"arc": arc, "i": i, "j": j, "slew": slew, "load": load,
                               "table": name, "ratio": ratio, "error_pct": 100 * error_rel,
                               "error_ps": 1000 * error_abs})
    return misses


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------
METHOD = (f"refinement at {REFINE_SHARE:g} of max({BOUND_PCT:g} %, {BOUND_PS:g} ps), "
          f"at most {MAX_ADDED} values an axis, axis by one-dimensional check")


def _edge_ratios(measured, miss, slews, loads, vdd):
    """Worst one-dimensional miss along each axis at the edge midpoints of a cell."""
    arc, name, i, j = miss["arc"], miss["table"], miss["i"], miss["j"]
    value = lambda s, l: _value_at(measured, arc, s, l, name, vdd)
    s_mid, l_mid = miss["slew"], miss["load"]
    along_slew = max(_ratio(value(s_mid, l) - (value(slews[i], l) + value(slews[i + 1], l)) / 2,
                            value(s_mid, l)) for l in (loads[j], loads[j + 1]))
    along_load = max(_ratio(value(s, l_mid) - (value(s, loads[j]) + value(s, loads[j + 1])) / 2,
                            value(s, l_mid)) for s in (slews[i], slews[i + 1]))
    return along_slew, along_load


def _edge_points(miss, slews, loads):
    arc, i, j = miss["arc"], miss["i"], miss["j"]
    places = [(miss["slew"], loads[j]), (miss["slew"], loads[j + 1]),
              (slews[i], miss["load"]), (slews[i + 1], miss["load"])]
    return [decks.Point(arc, side, s, l) for side in arc.side_states for s, l in places]


def refine(gate, slews, loads, measured, measure, vdd):
    """Add cell-centre values to the axes while a centre misses, up to MAX_ADDED each.

    A missing cell adds its centre value to the axis whose one-dimensional check
    at the cell's edge midpoints misses more. Candidates are ranked by that miss
    over half the bound. measure(points) returns {point_key: record}.
    """
    slews, loads = list(slews), list(loads)
    added = {"slew": [], "load": []}
    rounds = 0
    for _ in range(4 * MAX_ADDED):
        misses = []
        for arc in gate.arcs():
            try:
                table_set, _ = arc_tables(measured, arc, slews, loads, vdd)
                misses += centre_misses(measured, arc, table_set, slews, loads, vdd)
            except ArcMiss:
                continue
        if not misses:
            break

        # one-dimensional checks
        probes = {point_key(*p.key): p for m in misses for p in _edge_points(m, slews, loads)}
        unmeasured = [p for k, p in probes.items() if k not in measured]
        if unmeasured:
            measured.update(measure(unmeasured))
        candidates = []
        for m in misses:
            along_slew, along_load = _edge_ratios(measured, m, slews, loads, vdd)
            if along_slew >= along_load:
                candidates.append((-along_slew, "slew", _round(m["slew"])))
            else:
                candidates.append((-along_load, "load", _round(m["load"])))
        candidates.sort()

        # new axis values
        axes = {"slew": slews, "load": loads}
        new = {"slew": [], "load": []}
        for _, axis, value in candidates:
            known = set(map(_round, axes[axis])) | set(new[axis])
            if value not in known and len(added[axis]) + len(new[axis]) < MAX_ADDED:
                new[axis].append(value)
        if not new["slew"] and not new["load"]:
            break
        for axis in new:
            added[axis] += new[axis]
        slews = sorted(slews + new["slew"])
        loads = sorted(loads + new["load"])
        wanted = decks.grid_points(gate, slews, loads) + decks.centre_points(gate, slews, loads)
        unmeasured = [p for p in wanted if point_key(*p.key) not in measured]
        rounds += 1
        if unmeasured:
            measured.update(measure(unmeasured))
    return slews, loads, added["slew"], added["load"], rounds


def measured_from(gate, records):
    found = {}
    for record in records:
        if record.kind == "point":
            found[point_key(*decks.point_from_id(gate, record.id).key)] = record
    return found


class Refinement:
    """Runs refine() in the worker, over the cell's open ngspice session."""

    def __init__(self, cell, cfg, header):
        self.cell, self.cfg, self.header = cell, cfg, header

    def __call__(self, session, records):
        gate = decks.gates.gate(self.cell)
        vdd = self.cfg.corner.vdd
        later = []

        def measure(points):
            text, expects = decks.render_points(self.cell, self.header, vdd, points)
            found = session.send(text, expects)
            later.extend(found)
            return measured_from(gate, found)

        try:
            refine(gate, self.cfg.slews_ns, self.cfg.loads_ff, measured_from(gate, records),
                   measure, vdd)
        except WindowShort as short:
            raise RunFailure(self.cell, self.cfg.corner.name, None, str(short)) from None
        return later


def _replay(measured):
    def measure(points):
        absent = [p.id for p in points if point_key(*p.key) not in measured]
        if absent:
            raise RunFailure(None, None, absent[0], "refinement point missing from the session's records")
        return {}
    return measure


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
def _analyse(cell, cfg, header, netlist_path, session, records, lib_root, verilog_root):
    corner = cfg.corner
    result = CellResult(cell, corner.name)
    gate = session.gate
    vdd = corner.vdd
    cell_key = f"{SIGNOFF_NAME}:liberty:{cell}/{corner.name}/present"

    # witness
    witness = next(r for r in records if r.kind == "witness")
    result.summary["witness"] = {"id_n_uA": witness.values["id_n"] * 1e6,
                                 "id_p_uA": witness.values["id_p"] * 1e6}

    # truth sweep
    verdicts = truth.judge(records, session.sweep, vdd)
    failed = [v for v in verdicts if not v.passed]
    result.summary["sweep"] = {"steps": len(verdicts), "failed": len(failed)}
    if failed:
        result.misses.append(Miss(cell_key, f"truth sweep fails {len(failed)} of {len(verdicts)} "
                                            f"steps, first {failed[0].describe()}"))
        return result

    # measured points and the refinement that the session ran
    measured = measured_from(gate, records)
    slews, loads, added_slews, added_loads, rounds = refine(
        gate, cfg.slews_ns, cfg.loads_ff, measured, _replay(measured), vdd)
    result.summary["grid"] = {"slews_ns": slews, "loads_ff": loads, "added_slews": added_slews,
                              "added_loads": added_loads, "refinement_rounds": rounds}

    # timing groups
    charge_slew, charge_load = decks.charge_point(cfg)
    timings, paths = [], []
    for pin in gate.inputs:
        timing = liberty.Timing(pin, next(a.timing_sense for a in gate.arcs() if a.pin == pin))
        path = {"pin": pin}
        for arc in (a for a in gate.arcs() if a.pin == pin):
            arc_key = f"{cell}/{corner.name}/{pin}-{gate.output}/{arc.output_edge}"
            try:
                table_set, _ = arc_tables(measured, arc, slews, loads, vdd)
                misses = centre_misses(measured, arc, table_set, slews, loads, vdd)
            except ArcMiss as miss:
                result.misses.append(Miss(arc_key, str(miss)))
                continue
            if misses:
                m = max(misses, key=lambda m: m["ratio"])
                result.misses.append(Miss(arc_key, (
                    f"{m['table']} misses the centre at slew {m['slew']:g} ns load {m['load']:g} fF "
                    f"by {m['error_pct']:.2f} % ({m['error_ps']:.2f} ps) after {MAX_ADDED} added values")))
                continue
            edge = arc.output_edge
            timing.tables[f"cell_{edge}"] = table_set["delay"]
            timing.tables[f"{edge}_transition"] = table_set["slew"]
            path[edge] = tables.interpolate(table_set["delay"], charge_slew, charge_load / 1000)
        if timing.tables:
            timings.append(timing)
        if "rise" in path and "fall" in path:
            paths.append(path)

    # capacitance at the charge point
    pins = {}
    for pin in gate.inputs:
        values = {"rise": [], "fall": []}
        for arc in (a for a in gate.arcs() if a.pin == pin):
            for side in arc.side_states:
                record = measured[point_key(pin, arc.input_edge, side, charge_slew, charge_load)]
                values[arc.input_edge].append(
                    capacitance.from_charge(record.values["q"], arc.input_edge, vdd))
        pins[pin] = capacitance.pin_values(values["rise"], values["fall"])
    result.summary["capacitance_pf"] = pins

    if not timings:
        result.misses.append(Miss(cell_key, "every arc of the cell is left out"))
        return result

    # views
    view = liberty.CellView(cell, corner, gate, netlist.area(netlist_path, cell), pins, timings,
                            tuple(slews), tuple(load / 1000 for load in loads),
                            run=f"tethra build, configuration {cfg.name}")
    lib_dir = Path(lib_root) / corner.name
    lib_dir.mkdir(parents=True, exist_ok=True)
    _write(lib_dir / f"{cell}.lib", liberty.render(view, header.liberty_lines()))
    if verilog_root is not None and len(paths) == len(gate.inputs):
        Path(verilog_root).mkdir(parents=True, exist_ok=True)
        _write(Path(verilog_root) / f"{cell}.v", verilog.render(gate, corner.name, paths))
    result.written = True
    return result


def _write(path, text):
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------
def _row_target(key):
    return tuple(key.split(":")[-1].split("/")[:2])


def write_pending(path, misses, cells, corner):
    """Rewrite the measured-miss rows of these cells at this corner."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    head, _, block = text.partition(PENDING_MARK)
    keep = [line for line in block.splitlines()[1:] if line.strip()
            and _row_target(line.split()[0]) not in {(cell, corner) for cell in cells}]
    rows = sorted(keep + [f"{m.key}  measured miss: {m.reason}" for m in misses])
    body = head.rstrip("\n") + "\n" if head.strip() else ""
    if rows:
        body += ("\n" if body else "") + PENDING_MARK + "\n" + "\n".join(rows) + "\n"
    _write(path, body)


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build(cells, config_name="signoff-typical", lib_root=None, verilog_root=None, pending=None,
          use_cache=True, workers=None, netlists=None, build_root=None, config_root=None,
          summary_path=None):
    root = config.ROOT
    cfg = config.load(config_name, config_root or root)
    header = kit.read_header(kit.kit_liberty())
    build_root = Path(build_root or root / "build")
    lib_root = Path(lib_root or root / "lib")
    netlists = netlists or {}
    options = {"workers": workers, "cache_root": build_root / "cache",
               "runs_root": build_root / "runs", "use_cache": use_cache}

    sessions, jobs, results = {}, [], {}
    for cell in cells:
        path = Path(netlists.get(cell, root / "cells" / f"{cell}.sp"))
        session = decks.render(cell, cfg, header, path, method=METHOD)
        sessions[cell] = (path, session)
        jobs.append(Job(cell, cfg.corner.name, session.deck, session.expects, cell,
                        Refinement(cell, cfg, header)))
    outcomes = run_jobs(jobs, **options)

    for cell in cells:
        path, session = sessions[cell]
        outcome = outcomes[cell]
        stale = lib_root / cfg.corner.name / f"{cell}.lib"
        if isinstance(outcome, RunFailure):
            results[cell] = CellResult(cell, cfg.corner.name, failure=outcome)
            continue
        try:
            results[cell] = _analyse(cell, cfg, header, path, session, outcome,
                                     lib_root, verilog_root)
        except (RunFailure, WindowShort, truth.SweepError, capacitance.CapacitanceError) as error:
            results[cell] = CellResult(cell, cfg.corner.name, failure=error)
            continue
        if not results[cell].written and stale.exists():
            stale.unlink()

    misses = [m for r in results.values() for m in r.misses]
    if pending is not None:
        write_pending(pending, misses, [c for c in cells if results[c].failure is None],
                      cfg.corner.name)
    if summary_path is not None:
        Path(summary_path).parent.mkdir(parents=True, exist_ok=True)
        Path(summary_path).write_text(json.dumps(
            {c: {"written": r.written, "summary": r.summary,
                 "misses": [m.__dict__ for m in r.misses],
                 "failure": str(r.failure) if r.failure else None}
             for c, r in results.items()}, indent=1, default=str))
    return results
