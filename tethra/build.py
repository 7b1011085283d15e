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

INPUT_ERRORS    = (cells.CellError, netlist.NetlistError, kit.KitError)
ANALYSIS_ERRORS = (RunFailure, tables.PointFailure, truth.SweepError,
                   capacitance.CapacitanceError, keeper.KeeperError)


def method(roles):
    """Every method setting that a session deck names, so the cache key holds it."""
    return f"{screening.METHOD}; {refine.METHOD}; {keeper.method(roles)}"


@dataclass
class Built:
    results: dict = field(default_factory=dict)   # configuration -> cell -> CellResult
    configs: dict = field(default_factory=dict)   # configuration name -> Config
    keepers: dict = field(default_factory=dict)   # cell -> [keeper.Choice]
    rows:    dict = field(default_factory=dict)   # cell -> keeper rows (key, text)
    checks:  list = field(default_factory=list)   # (cell, choice or None, reason), failed checks
    notes:   list = field(default_factory=list)   # checks this build skipped or could not make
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


def _views(results, views, cfg, lib_root, verilog_root):
    """Write the views of this build and remove every view of these cells it did not write.

    The Verilog view carries the delays of the Verilog corner, so only that
    corner writes or removes it, and another corner's miss leaves it alone.
    """
    corner = cfg.corner.name
    for cell_name, result in results.items():
        targets = [Path(lib_root) / corner / f"{cell_name}.lib"]
        if verilog_root is not None and config.VERILOG in cfg.roles:
            targets.append(Path(verilog_root) / f"{cell_name}.v")
        texts = views.get(cell_name)
        for number, path in enumerate(targets):
            if texts is None:
                path.unlink(missing_ok=True)
            else:
                _write(path, texts[number])
        result.written = texts is not None


def _rows(results, config_name=None):
    rows = []
    for cell_name, result in results.items():
        rows += [(m.key, f"measured miss: {m.reason}") for m in result.misses]
        if result.failure is not None:
            rows.append((pending.cell_key(cell_name, result.corner, config_name),
                         f"run failure: {result.failure}"))
    return rows


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def _jobs(cell_names, configs, header, netlists, roles):
    """Session decks and jobs of every cell at every configuration; an input error
    stops the build here, before anything is touched."""
    sessions, jobs, found = {}, [], {}
    for cfg in configs:
        for cell_name in cell_names:
            try:
                if cell_name not in found:
                    cell = cells.cell(cell_name, netlists.get(cell_name))
                    cells.check_sizes(cell)
                    found[cell_name] = cell, cells.area(cell)
                cell, area = found[cell_name]
                probes = keeper.in_session(cfg)
                deck = decks.render(cell, cfg, header, method=method(roles), probes=probes,
                                    points=None if cfg.tables else [])
            except INPUT_ERRORS as error:
                raise request.InputError(str(error)) from None
            label = f"{cell_name}@{cfg.name}"
            sessions[label] = (cfg, deck, area)
            jobs.append(Job(cell_name, cfg.corner.name, deck.deck, deck.expects, label,
                            session.Rounds(deck, cfg, header) if cfg.tables or probes else None,
                            weight=session.weight(deck, cfg),
                            later=deck.later[0] + decks.probe_template_text() if deck.later
                            else ""))
    return sessions, jobs


def _reports(configs, summary_root, report_root):
    """Refuse a report that this build could not merge its rows into."""
    for cfg in configs:
        if summary_root is not None:
            report.check(Path(summary_root) / f"{cfg.name}.json", "summary")
        if report_root is not None:
            report.check(Path(report_root) / f"{cfg.name}.md", "config")
    if report_root is not None:
        report.check(Path(report_root) / "keeper.md", "keeper")


def build(cell_names, config_names=("signoff-typical",), lib_root=None, verilog_root=None,
          pending_path=None, use_cache=True, workers=None, netlists=None, build_root=None,
          config_root=None, summary_root=None, report_root=None, skip_keeper_check=False):
    """Characterise cells at one or more configurations; returns a Built."""
    cell_names = list(cell_names)
    request.once(cell_names, "cell")
    for cell_name in cell_names:
        cells.check_name(cell_name)
    if isinstance(config_names, str):
        config_names = [config_names]
    request.once(list(config_names), "configuration")
    configs = [config.load(config_name, config_root or config.ROOT)
               for config_name in config_names]
    request.one_per_corner(configs)
    roles = config.roles(configs[0].root)
    header = kit.record().header()
    ngspice_version()
    build_root = Path(build_root or config.ROOT / "build")
    lib_root = Path(lib_root or config.ROOT / "lib")
    netlists = netlists or {}
    chosen = workers or default_workers()
    built = Built(configs={cfg.name: cfg for cfg in configs})

    # inputs and reports, before the lock
    sessions, jobs = _jobs(cell_names, configs, header, netlists, roles)
    _reports(configs, summary_root, report_root)

    with build_lock(build_root):
        request.outputs(configs, lib_root, verilog_root, pending_path, summary_root, report_root)
        source = "--jobs" if workers else "the CPU affinity set"
        corners = ", ".join(f"{cfg.name} at {cfg.corner.name}" for cfg in configs)
        print(f"tethra: {corners}, {chosen} workers ({source})", flush=True)

        # sessions and analysis
        built.workers = chosen
        outcomes = run_jobs(jobs, workers=chosen, cache_root=build_root / "cache",
                            runs_root=build_root / "runs", use_cache=use_cache,
                            seconds=built.seconds)
        views = {cfg.name: {} for cfg in configs}
        for cfg in configs:
            built.results[cfg.name] = {}
        for label, (cfg, deck, area) in sessions.items():
            cell_name, corner, outcome = deck.cell.name, cfg.corner.name, outcomes[label]
            results = built.results[cfg.name]
            if isinstance(outcome, RunFailure):
                results[cell_name] = CellResult(cell_name, corner, failure=outcome)
                continue
            try:
                results[cell_name], views[cfg.name][cell_name] = analysis.analyse(
                    deck, cfg, header, outcome, area)
            except ANALYSIS_ERRORS as error:
                failure = error if isinstance(error, RunFailure) else \
                    RunFailure(cell_name, corner, None, str(error))
                results[cell_name] = CellResult(cell_name, corner, failure=failure)

        # views, pending rows and reports of every configuration
        # Only a sign-off configuration writes views; another one keys its
        # pending rows and its report under its own name.
        for cfg in configs:
            results = {cell_name: built.results[cfg.name][cell_name] for cell_name in cell_names}
            built.results[cfg.name] = results
            own = None if cfg.sign_off else cfg.name
            if cfg.sign_off:
                _views(results, views[cfg.name], cfg, lib_root, verilog_root)
            if pending_path is not None:
                pending.write(pending_path, _rows(results, own),
                              [pending.cell_scope(cell_name, cfg.corner.name, own)
                               for cell_name in cell_names])
            if summary_root is not None:
                report.write_summary(Path(summary_root) / f"{cfg.name}.json", results)
            if report_root is not None:
                report.write(Path(report_root) / f"{cfg.name}.md", results, cfg.name)

        # keeper widths of the flip corners
        keeper_check.lacking(built, configs, cell_names, netlists, skip_keeper_check)
        keeper_check.combine(built, configs, netlists)
        if pending_path is not None and built.keepers:
            pending.write(pending_path, [row for rows in built.rows.values() for row in rows],
                          [pending.keeper_scope(cell_name, c.keeper.param)
                           for cell_name, choices in built.keepers.items() for c in choices])
        if report_root is not None and built.keepers:
            report.write_keeper(Path(report_root) / "keeper.md", built, configs)
    return built
