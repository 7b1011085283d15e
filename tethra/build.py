# ----------------------------------------------------------------------------
# build.py: one build, from sessions to views and pending rows
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

from tethra import (analysis, capacitance, cells, config, decks, keeper, kit, netlist, pending,
                    refine, report, screening, session, tables, truth)
from tethra.jobs import Job, build_lock, default_workers, run_jobs
from tethra.ngspice import RunFailure, ngspice_version
from tethra.pending import Miss
from tethra.report import CellResult

INPUT_ERRORS = (cells.CellError, netlist.NetlistError)
ANALYSIS_ERRORS = (RunFailure, tables.PointFailure, truth.SweepError,
                   capacitance.CapacitanceError, keeper.KeeperError)
METHOD = f"{refine.METHOD}; {keeper.METHOD}"
VERILOG_CORNER = "tt_025C_1v80"


@dataclass
class Built:
    results: dict = field(default_factory=dict)   # configuration -> cell -> CellResult
    keepers: dict = field(default_factory=dict)   # cell -> [keeper.Choice]
    rows:    dict = field(default_factory=dict)   # cell -> keeper rows (key, text)
    checks:  list = field(default_factory=list)   # (cell, choice, reason) of failed keeper checks
    notes:   list = field(default_factory=list)   # checks that this build could not make
    seconds: dict = field(default_factory=dict)   # session label -> seconds, sessions run
    workers: int  = 0


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def _views(results, views, corner, lib_root, verilog_root):
    """Write the views of this build and remove every view of these cells it did not write.

    The Verilog view carries typical delays, so only the typical corner writes
    or removes it; another corner's miss leaves it to that corner's Liberty.
    """
    for name, result in results.items():
        targets = [Path(lib_root) / corner / f"{name}.lib"]
        if verilog_root is not None and corner == VERILOG_CORNER:
            targets.append(Path(verilog_root) / f"{name}.v")
        texts = views.get(name)
        for number, path in enumerate(targets):
            if texts is None:
                path.unlink(missing_ok=True)
            else:
                _write(path, texts[number])
        result.written = texts is not None


def _rows(results, views=True):
    rows = []
    for name, result in results.items():
        rows += [(m.key, f"measured miss: {m.reason}") for m in result.misses]
        if result.failure is not None:
            kind = "input error" if isinstance(result.failure, INPUT_ERRORS) else "run failure"
            rows.append((pending.cell_key(name, result.corner, views), f"{kind}: {result.failure}"))
    return rows


# ----------------------------------------------------------------------------
# Keeper widths over the three corners
# ----------------------------------------------------------------------------
def combine_keepers(built, cfgs, netlists):
    """Chosen keeper widths, keeper checks and rows of every cell built at all three corners."""
    by_corner = {cfg.corner.name: (cfg, built.results[cfg.name]) for cfg in cfgs}
    absent = [corner for corner in keeper.LIMIT_CORNERS if corner not in by_corner]
    if absent:
        if any(by_corner[c][0].sign_off for c in keeper.LIMIT_CORNERS if c in by_corner):
            built.notes.append(f"keeper widths not combined or checked: the build lacks "
                               f"{', '.join(absent)}")
        return
    names = {name for _, results in by_corner.values() for name in results}
    for name in sorted(names):
        found = {c: by_corner[c][1].get(name) for c in keeper.LIMIT_CORNERS}
        if any(r is None or r.keeper is None or not r.keeper.devices for r in found.values()):
            continue
        cell = cells.cell(name, netlists.get(name))
        choices = keeper.combine(cell, {c: r.keeper for c, r in found.items()})
        built.keepers[name] = choices
        rows = [(pending.keeper_key(name, c.keeper.param), f"measured miss: {c.miss}")
                for c in choices if c.miss]
        if all(by_corner[c][0].sign_off for c in keeper.LIMIT_CORNERS):
            failed = [(c, f"bisection gives {c.chosen:.2f} um, the netlist "
                           f"{c.keeper.width:.2f} um; run tethra keeper {name} --write")
                      for c in keeper.mismatches(choices)]
            failed += [(c, f"confirmation contradicts the bracket, {'; '.join(c.contradictions)}")
                       for c in keeper.contradicted(choices)]
            for choice, text in failed:
                built.checks.append((name, choice, text))
                rows.append((pending.keeper_key(name, choice.keeper.param),
                             f"keeper check: {text}"))
        built.rows[name] = rows


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build(names, configs=("signoff-typical",), lib_root=None, verilog_root=None,
          pending_path=None, use_cache=True, workers=None, netlists=None, build_root=None,
          config_root=None, summary_root=None, report_root=None):
    """Characterise cells at one or more configurations; returns a Built."""
    for name in names:
        cells.check_name(name)
    configs = [configs] if isinstance(configs, str) else list(configs)
    cfgs = [config.load(name, config_root or config.ROOT) for name in configs]
    header = kit.read_header(kit.kit_liberty())
    ngspice_version()
    build_root = Path(build_root or config.ROOT / "build")
    lib_root = Path(lib_root or config.ROOT / "lib")
    netlists = netlists or {}
    chosen = workers or default_workers()
    built = Built()

    with build_lock(build_root):
        source = "--jobs" if workers else "the CPU affinity set"
        corners = ", ".join(f"{cfg.name} at {cfg.corner.name}" for cfg in cfgs)
        print(f"tethra: {corners}, {chosen} workers ({source})", flush=True)

        # decks of every cell at every corner
        sessions, jobs = {}, []
        for cfg in cfgs:
            built.results[cfg.name] = results = {}
            for name in names:
                try:
                    cell = cells.cell(name, netlists.get(name))
                    area = netlist.area(cell.netlist, name)
                    deck = decks.render(cell, cfg, header, method=METHOD, probes=cfg.views,
                                        points=None if cfg.views else [])
                except INPUT_ERRORS as error:
                    results[name] = CellResult(name, cfg.corner.name, failure=error)
                    continue
                label = f"{name}@{cfg.name}"
                sessions[label] = (cfg, deck, area)
                jobs.append(Job(name, cfg.corner.name, deck.deck, deck.expects, label,
                                session.Rounds(deck, cfg, header) if cfg.views else None,
                                weight=keeper.weight(deck)
                                + (screening.least_rest(cell.gate, cfg) if cfg.views else 0),
                                later=deck.later[0] + keeper.template_text() if deck.later
                                else ""))

        # sessions and analysis
        built.workers = chosen
        outcomes = run_jobs(jobs, workers=chosen, cache_root=build_root / "cache",
                            runs_root=build_root / "runs", use_cache=use_cache,
                            seconds=built.seconds)
        views = {cfg.name: {} for cfg in cfgs}
        for label, (cfg, deck, area) in sessions.items():
            name, corner, outcome = deck.cell.name, cfg.corner.name, outcomes[label]
            results = built.results[cfg.name]
            if isinstance(outcome, RunFailure):
                results[name] = CellResult(name, corner, failure=outcome)
                continue
            try:
                results[name], views[cfg.name][name] = analysis.analyse(
                    deck, cfg, header, outcome, area)
            except ANALYSIS_ERRORS as error:
                failure = error if isinstance(error, RunFailure) else \
                    RunFailure(name, corner, None, str(error))
                results[name] = CellResult(name, corner, failure=failure)

        # views, pending rows and reports of every corner
        for cfg in cfgs:
            results = {name: built.results[cfg.name][name] for name in names}
            built.results[cfg.name] = results
            if cfg.views:
                _views(results, views[cfg.name], cfg.corner.name, lib_root, verilog_root)
            if pending_path is not None:
                pending.write(pending_path, _rows(results, cfg.views),
                              [(name, cfg.corner.name) for name in names])
            if summary_root is not None:
                report.write_summary(Path(summary_root) / f"{cfg.name}.json", results)
            if report_root is not None:
                report.write(Path(report_root) / f"{cfg.name}.md", results, cfg.name)

        # keeper widths of the three corners
        combine_keepers(built, cfgs, netlists)
        if pending_path is not None and built.keepers:
            pending.write(pending_path, [row for rows in built.rows.values() for row in rows],
                          [(name, c.keeper.param) for name, choices in built.keepers.items()
                           for c in choices])
        if report_root is not None and built.keepers:
            report.write_keeper(Path(report_root) / "keeper.md", built, cfgs)
    return built
