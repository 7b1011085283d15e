# ----------------------------------------------------------------------------
# build.py: one build, from sessions to views and pending rows
# ----------------------------------------------------------------------------
from pathlib import Path

from tethra import (capacitance, cells, config, decks, kit, liberty, netlist, pending, refine,
                    tables, truth, verilog)
from tethra.jobs import Job, build_lock, default_workers, run_jobs
from tethra.ngspice import RunFailure, ngspice_version
from tethra.pending import Miss
from tethra.report import CellResult, Grid, Sweep, Witness, write_summary

INPUT_ERRORS = (cells.CellError, netlist.NetlistError)
ANALYSIS_ERRORS = (RunFailure, tables.PointFailure, truth.SweepError,
                   capacitance.CapacitanceError)


# ----------------------------------------------------------------------------
# Timing groups
# ----------------------------------------------------------------------------
def _timings(cell, corner, measured, slews, loads, vdd, charge):
    """Timing groups, Verilog paths at the charge point, and arc misses."""
    gate = cell.gate
    timings, paths, misses = [], [], []
    for pin in gate.inputs:
        arcs = [a for a in gate.arcs() if a.pin == pin]
        timing = liberty.Timing(pin, arcs[0].timing_sense)
        path = {"pin": pin}
        for arc in arcs:
            edge = arc.output_edge
            key = pending.arc_key(cell.name, corner, pin, gate.output, edge)
            try:
                table_set, _ = tables.arc_tables(measured, arc, slews, loads, vdd)
                misfits = tables.centre_misfits(measured, arc, table_set, slews, loads, vdd)
            except tables.ArcMiss as miss:
                misses.append(Miss(key, str(miss)))
                continue
            if misfits:
                m = tables.worst(misfits)
                misses.append(Miss(key, (
                    f"{m.table} misses the centre at slew {m.slew:g} ns load {m.load:g} fF by "
                    f"{m.error_pct:.2f} % ({m.error_ps:.2f} ps) after refinement")))
                continue
            timing.tables[f"cell_{edge}"] = table_set["delay"]
            timing.tables[f"{edge}_transition"] = table_set["slew"]
            path[edge] = tables.interpolate(table_set["delay"], charge[0], charge[1] / 1000)
        if timing.tables:
            timings.append(timing)
        if "rise" in path and "fall" in path:
            paths.append(path)
    return timings, paths, misses


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
def _analyse(deck, cfg, header, records, area):
    """Result of one cell, and its Liberty and Verilog text (None when left out)."""
    cell, corner, vdd = deck.cell, cfg.corner.name, cfg.corner.vdd
    gate = cell.gate
    result = CellResult(cell.name, corner)
    cell_key = pending.cell_key(cell.name, corner)

    # witness and sweep
    witness = next(r for r in records if r.kind == "witness")
    result.witness = Witness(witness.values["id_n"] * 1e6, witness.values["id_p"] * 1e6)
    verdicts = truth.judge(records, deck.sweep, vdd)
    failed = [v for v in verdicts if not v.passed]
    result.sweep = Sweep(len(verdicts), len(failed))
    if failed:
        result.misses.append(Miss(cell_key, f"truth sweep fails {len(failed)} of {len(verdicts)} "
                                            f"steps, first {failed[0].describe()}"))
        return result, None

    # refinement that the session ran, replayed from its records
    measured = refine.measured_from(gate, records)
    slews, loads, added_slews, added_loads, rounds = refine.refine(
        gate, cfg.slews_ns, cfg.loads_ff, measured, refine.replay(measured), vdd)
    result.grid = Grid(tuple(slews), tuple(loads), tuple(added_slews), tuple(added_loads), rounds)

    # tables and capacitance
    charge = decks.charge_point(cfg)
    timings, paths, misses = _timings(cell, corner, measured, slews, loads, vdd, charge)
    result.misses += misses
    charge_records = {(p.arc.pin, p.arc.input_edge, p.side): measured[tables.point_key(*p.key)]
                      for p in deck.points if p.charge}
    result.capacitance_pf = capacitance.pins(gate, charge_records, vdd)
    if not timings:
        result.misses.append(Miss(cell_key, "every arc of the cell is left out"))
        return result, None

    view = liberty.CellView(cell.name, cfg.corner, gate, area, result.capacitance_pf, timings,
                            tuple(slews), tuple(load / 1000 for load in loads),
                            run=f"tethra build, configuration {cfg.name}")
    return result, (liberty.render(view, header.liberty_lines()),
                    verilog.render(gate, corner, paths))


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def _views(results, views, corner, lib_root, verilog_root):
    """Write the views of this build and remove every view of these cells it did not write."""
    for name, result in results.items():
        targets = [Path(lib_root) / corner / f"{name}.lib"]
        if verilog_root is not None:
            targets.append(Path(verilog_root) / f"{name}.v")
        texts = views.get(name)
        for number, path in enumerate(targets):
            if texts is None:
                path.unlink(missing_ok=True)
            else:
                _write(path, texts[number])
        result.written = texts is not None


def _rows(results):
    rows = []
    for name, result in results.items():
        rows += [(m.key, f"measured miss: {m.reason}") for m in result.misses]
        if result.failure is not None:
            kind = "input error" if isinstance(result.failure, INPUT_ERRORS) else "run failure"
            rows.append((pending.cell_key(name, result.corner), f"{kind}: {result.failure}"))
    return rows


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build(names, config_name="signoff-typical", lib_root=None, verilog_root=None,
          pending_path=None, use_cache=True, workers=None, netlists=None, build_root=None,
          config_root=None, summary_path=None):
    """Characterise cells at one configuration; returns {cell: CellResult}."""
    for name in names:
        cells.check_name(name)
    cfg = config.load(config_name, config_root or config.ROOT)
    corner = cfg.corner.name
    header = kit.read_header(kit.kit_liberty())
    ngspice_version()
    build_root = Path(build_root or config.ROOT / "build")
    lib_root = Path(lib_root or config.ROOT / "lib")
    netlists = netlists or {}
    chosen = workers or default_workers()

    with build_lock(build_root):
        source = "--jobs" if workers else "the CPU affinity set"
        print(f"tethra: {cfg.name} at {corner}, {chosen} workers ({source})", flush=True)

        # decks
        results, sessions, jobs = {}, {}, []
        for name in names:
            try:
                cell = cells.cell(name, netlists.get(name))
                area = netlist.area(cell.netlist, name)
                deck = decks.render(cell, cfg, header, method=refine.METHOD)
            except INPUT_ERRORS as error:
                results[name] = CellResult(name, corner, failure=error)
                continue
            sessions[name] = (deck, area)
            jobs.append(Job(name, corner, deck.deck, deck.expects, name,
                            refine.SessionRefinement(cell, cfg, header), weight=len(deck.expects)))

        # sessions and analysis
        outcomes = run_jobs(jobs, workers=chosen, cache_root=build_root / "cache",
                            runs_root=build_root / "runs", use_cache=use_cache)
        views = {}
        for name, (deck, area) in sessions.items():
            outcome = outcomes[name]
            if isinstance(outcome, RunFailure):
                results[name] = CellResult(name, corner, failure=outcome)
                continue
            try:
                results[name], views[name] = _analyse(deck, cfg, header, outcome, area)
            except ANALYSIS_ERRORS as error:
                failure = error if isinstance(error, RunFailure) else \
                    RunFailure(name, corner, None, str(error))
                results[name] = CellResult(name, corner, failure=failure)

        # views, pending rows and summary
        results = {name: results[name] for name in names}
        _views(results, views, corner, lib_root, verilog_root)
        if pending_path is not None:
            pending.write(pending_path, _rows(results), names, corner)
        if summary_path is not None:
            write_summary(summary_path, results)
    return results
