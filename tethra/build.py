# ----------------------------------------------------------------------------
# build.py: one build, from sessions to views and pending rows
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

from tethra import (analysis, capacitance, cells, config, decks, keeper, keeper_check, kit,
                    netlist, pending, refine, report, request, screening, session, tables,
                    truth)
from tethra.jobs import Job, build_lock, default_workers, run_jobs
from tethra.ngspice import RunFailure, ngspice_version
from tethra.report import CellResult

INPUT_ERRORS    = (cells.CellError, netlist.NetlistError)
ANALYSIS_ERRORS = (RunFailure, tables.PointFailure, truth.SweepError,
                   capacitance.CapacitanceError, keeper.KeeperError)
METHOD          = f"{screening.METHOD}; {refine.METHOD}; {keeper.METHOD}"
VERILOG_CORNER  = "tt_025C_1v80"


@dataclass
class Built:
    results: dict = field(default_factory=dict)   # configuration -> cell -> CellResult
    configs: dict = field(default_factory=dict)   # configuration name -> Config
    keepers: dict = field(default_factory=dict)   # cell -> [keeper.Choice]
    rows:    dict = field(default_factory=dict)   # cell -> keeper rows (key, text)
    checks:  list = field(default_factory=list)   # (cell, choice or None, reason), failed checks
    notes:   list = field(default_factory=list)   # checks that this build skipped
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


def _rows(results, config_name=None):
    rows = []
    for name, result in results.items():
        rows += [(m.key, f"measured miss: {m.reason}") for m in result.misses]
        if result.failure is not None:
            rows.append((pending.cell_key(name, result.corner, config_name),
                         f"run failure: {result.failure}"))
    return rows


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def _jobs(names, cfgs, header, netlists):
    """Session decks and jobs of every cell at every configuration; an input error
    stops the build here, before anything is touched."""
    sessions, jobs, found = {}, [], {}
    for cfg in cfgs:
        for name in names:
            try:
                if name not in found:
                    cell = cells.cell(name, netlists.get(name))
                    cells.check_sizes(cell)
                    found[name] = cell, netlist.area(cell.netlist, name)
                cell, area = found[name]
                deck = decks.render(cell, cfg, header, method=METHOD, probes=cfg.tables,
                                    points=None if cfg.tables else [])
            except INPUT_ERRORS as error:
                raise request.InputError(str(error)) from None
            label = f"{name}@{cfg.name}"
            sessions[label] = (cfg, deck, area)
            jobs.append(Job(name, cfg.corner.name, deck.deck, deck.expects, label,
                            session.Rounds(deck, cfg, header) if cfg.tables else None,
                            weight=session.weight(deck, cfg),
                            later=deck.later[0] + keeper.template_text() if deck.later
                            else ""))
    return sessions, jobs


def _reports(cfgs, summary_root, report_root):
    """Refuse a report that this build could not merge its rows into."""
    for cfg in cfgs:
        if summary_root is not None:
            report.check(Path(summary_root) / f"{cfg.name}.json", "summary")
        if report_root is not None:
            report.check(Path(report_root) / f"{cfg.name}.md", "config")
    if report_root is not None:
        report.check(Path(report_root) / "keeper.md", "keeper")


def build(names, configs=("signoff-typical",), lib_root=None, verilog_root=None,
          pending_path=None, use_cache=True, workers=None, netlists=None, build_root=None,
          config_root=None, summary_root=None, report_root=None, skip_keeper_check=False):
    """Characterise cells at one or more configurations; returns a Built."""
    names = list(names)
    request.once(names, "cell")
    for name in names:
        cells.check_name(name)
    configs = [configs] if isinstance(configs, str) else list(configs)
    request.once(configs, "configuration")
    cfgs = [config.load(name, config_root or config.ROOT) for name in configs]
    request.one_per_corner(cfgs)
    header = kit.read_header(kit.kit_liberty())
    ngspice_version()
    build_root = Path(build_root or config.ROOT / "build")
    lib_root = Path(lib_root or config.ROOT / "lib")
    netlists = netlists or {}
    chosen = workers or default_workers()
    built = Built(configs={cfg.name: cfg for cfg in cfgs})

    # inputs and reports, before the lock
    sessions, jobs = _jobs(names, cfgs, header, netlists)
    _reports(cfgs, summary_root, report_root)

    with build_lock(build_root):
        request.outputs(cfgs, lib_root, verilog_root, pending_path, summary_root, report_root)
        source = "--jobs" if workers else "the CPU affinity set"
        corners = ", ".join(f"{cfg.name} at {cfg.corner.name}" for cfg in cfgs)
        print(f"tethra: {corners}, {chosen} workers ({source})", flush=True)

        # sessions and analysis
        built.workers = chosen
        outcomes = run_jobs(jobs, workers=chosen, cache_root=build_root / "cache",
                            runs_root=build_root / "runs", use_cache=use_cache,
                            seconds=built.seconds)
        views = {cfg.name: {} for cfg in cfgs}
        for cfg in cfgs:
            built.results[cfg.name] = {}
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

        # views, pending rows and reports of every configuration
        # Only a sign-off configuration writes views; another one keys its
        # pending rows and its report under its own name.
        for cfg in cfgs:
            results = {name: built.results[cfg.name][name] for name in names}
            built.results[cfg.name] = results
            own = None if cfg.sign_off else cfg.name
            if cfg.sign_off:
                _views(results, views[cfg.name], cfg.corner.name, lib_root, verilog_root)
            if pending_path is not None:
                pending.write(pending_path, _rows(results, own),
                              [pending.cell_scope(name, cfg.corner.name, own) for name in names])
            if summary_root is not None:
                report.write_summary(Path(summary_root) / f"{cfg.name}.json", results)
            if report_root is not None:
                report.write(Path(report_root) / f"{cfg.name}.md", results, cfg.name)

        # keeper widths of the three corners
        keeper_check.lacking(built, cfgs, names, netlists, skip_keeper_check)
        keeper_check.combine(built, cfgs, netlists)
        if pending_path is not None and built.keepers:
            pending.write(pending_path, [row for rows in built.rows.values() for row in rows],
                          [pending.keeper_scope(name, c.keeper.param)
                           for name, choices in built.keepers.items() for c in choices])
        if report_root is not None and built.keepers:
            report.write_keeper(Path(report_root) / "keeper.md", built, cfgs)
    return built
