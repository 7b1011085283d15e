# ----------------------------------------------------------------------------
# cli.py: tethra command line
# ----------------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

from tethra import (build, capacitance, cells, config, decks, jobs, keeper, kit, netlist,
                    reference, report, request)
from tethra.ngspice import RunFailure, ToolMissing

# A user error ends in one line and exit 2, before any view is touched.
USER_ERRORS = (config.ConfigError, kit.KitError, cells.CellError, netlist.NetlistError,
               ToolMissing, jobs.BuildLocked, jobs.BuildFolderError, request.BuildError,
               report.ReportError)


def _verdict(cfg, result):
    if result.written:
        return "written"
    if cfg.sign_off:
        return "left out"
    if not cfg.tables:
        return f"sweep {'fails' if result.misses else 'passes'} ({cfg.name}, no view)"
    return f"measured ({cfg.name}, not a sign-off configuration, no view)"


def _build(args):
    start = time.monotonic()
    try:
        built = build.build(args.cells, args.config or ["signoff-typical"], lib_root=args.lib,
                            verilog_root=args.verilog, pending_path=args.pending,
                            use_cache=not args.no_cache, workers=args.jobs,
                            build_root=args.build, summary_root=args.summary,
                            report_root=args.reports, skip_keeper_check=args.skip_keeper_check)
    except request.InputError as error:
        print(f"tethra: input error: {error}", file=sys.stderr)
        return 2
    status = 0
    for name, results in built.results.items():
        cfg = built.configs[name]
        for cell, result in results.items():
            if result.failure is not None:
                print(f"tethra: run failure: {result.failure}", file=sys.stderr)
                status = max(status, 1)
            else:
                print(f"tethra: {cell} {result.corner} {_verdict(cfg, result)}")
            for miss in result.misses:
                print(f"tethra:   {miss.key}  {miss.reason}")
    for cell, rows in built.rows.items():
        for key, reason in rows:
            print(f"tethra:   {key}  {reason}")
    for note in built.notes:
        print(f"tethra: {note}")
    if built.seconds:
        print(f"tethra: {len(built.seconds)} sessions ran {sum(built.seconds.values()):.1f} s "
              f"in all on {built.workers} workers; the build took "
              f"{time.monotonic() - start:.1f} s")
    for cell, choice, reason in built.checks:
        device = f" {choice.keeper.device}" if choice is not None else ""
        print(f"tethra: keeper check: {cell}{device}: {reason}", file=sys.stderr)
        status = max(status, 1)
    return status


def _keeper(args):
    cell = cells.cell(args.cell)
    if not cell.gate.hysteresis or not cells.keepers(cell):
        print(f"tethra: {args.cell} has no keeper device", file=sys.stderr)
        return 2
    built = build.build([args.cell], list(config.roles().flip_configs),
                        lib_root=args.build / "keeper-lib",
                        workers=args.jobs, build_root=args.build)
    failures = [r.failure for results in built.results.values() for r in results.values()
                if r.failure is not None]
    if failures:
        print(f"tethra: run failure: {failures[0]}", file=sys.stderr)
        return 1
    choices = built.keepers.get(args.cell)
    if not choices:
        print(f"tethra: {args.cell}: no keeper result at every flip corner", file=sys.stderr)
        return 1
    print(f"{'Device':8s} {'Hold':>8s} {'Binding':>14s} {'Limit':>8s} {'Chosen':>8s} {'Netlist':>8s}")
    for choice in choices:
        limit = choice.limits[choice.binding].low if choice.binding else None
        print(f"{choice.keeper.device:8s} {_um(choice.hold.width if choice.hold else None):>8s} "
              f"{choice.binding or '-':>14s} {_um(limit):>8s} {_um(choice.chosen):>8s} "
              f"{choice.keeper.width:8.2f}" + (f"  miss: {choice.miss}" if choice.miss else ""))
        for text in choice.contradictions:
            print(f"tethra: keeper check: {args.cell} {choice.keeper.device}: confirmation "
                  f"contradicts the bracket, {text}", file=sys.stderr)
    if any(c.miss or c.contradictions for c in choices):
        return 1
    if args.write:
        values = keeper.write(cells.cell(args.cell), choices)
        print(f"tethra: wrote {', '.join(f'{k}={v:.2f}' for k, v in values.items())} into "
              f"{cells.shown(cells.cell(args.cell).netlist)}")
    return 0


def _um(value):
    return "-" if value is None else f"{value:.2f}"


def _capacitance(args):
    cfg = config.load(args.config)
    header = kit.record().header()
    try:
        # cell, pin and files are checked before the lock creates the build folder
        capacitance.second_method_deck(args.cell, args.pin, cfg, header)
        with jobs.build_lock(args.build):
            found = capacitance.compare_methods(args.cell, args.pin, cfg, header,
                                                cache_root=args.build / "cache",
                                                runs_root=args.build / "runs", workers=args.jobs)
    except capacitance.CapacitanceError as error:
        print(f"tethra: {error}", file=sys.stderr)
        return 2
    except ToolMissing:
        raise
    except RunFailure as failure:
        print(f"tethra: run failure: {failure}", file=sys.stderr)
        return 1

    # figures
    slew, load = decks.charge_point(cfg)
    print(f"{args.cell} pin {args.pin} at {cfg.corner.name} ({cfg.name}), "
          f"slew {slew:g} ns, load {load:g} fF")
    print(f"{'Edge':6s}  {'First method':>12s}  {'Second method':>13s}  {'Difference':>10s}")
    for agreement in found.values():
        print(f"{agreement.edge:6s}  {agreement.first * 1000:9.3f} fF  "
              f"{agreement.second * 1000:10.3f} fF  {agreement.difference * 100:+8.2f} %")

    past = capacitance.past_limit(found)
    for agreement in past:
        print(f"tethra: {args.cell} pin {args.pin} {agreement.edge}: second method "
              f"{agreement.difference * 100:+.2f} % off the first, past "
              f"{capacitance.AGREEMENT_PCT:g} %", file=sys.stderr)
    if past:
        return 1
    print(f"Both edges agree within {capacitance.AGREEMENT_PCT:g} %.")
    return 0


def main(argv=None):
    # the kit report parses its own arguments
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["kit-report"]:
        return reference.main(argv[1:])

    parser = argparse.ArgumentParser(prog="tethra")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("kit-report", add_help=False,
                        help="kit cells against the kit's tables, from signoff's reference "
                             "CSV files")

    run = commands.add_parser("build", help="characterise cells into Liberty and Verilog")
    run.add_argument("cells", nargs="+")
    run.add_argument("--config",   action="append", default=None,
                     help="configuration, once for each (default signoff-typical)")
    run.add_argument("--lib",      type=Path, default=config.ROOT / "lib")
    run.add_argument("--verilog",  type=Path, default=None)
    run.add_argument("--pending",  type=Path, default=None)
    run.add_argument("--build",    type=Path, default=config.ROOT / "build")
    run.add_argument("--summary",  type=Path, default=None, help="folder of CONFIG.json")
    run.add_argument("--reports",  type=Path, default=None,
                     help="folder of CONFIG.md and keeper.md")
    run.add_argument("--jobs",     type=int, default=None)
    run.add_argument("--no-cache", action="store_true")
    run.add_argument("--skip-keeper-check", action="store_true",
                     help="build keeper gates without every keeper-flip configuration, "
                          "printing the skipped check")
    run.set_defaults(handler=_build)

    check = commands.add_parser("capacitance",
                                help="pin capacitance of one pin by both methods")
    check.add_argument("cell")
    check.add_argument("pin")
    check.add_argument("--config", default="signoff-typical")
    check.add_argument("--build",  type=Path, default=config.ROOT / "build")
    check.add_argument("--jobs",   type=int, default=None)
    check.set_defaults(handler=_capacitance)

    sizing = commands.add_parser("keeper", help="keeper widths from the keeper-flip configurations")
    sizing.add_argument("cell")
    sizing.add_argument("--write", action="store_true",
                        help="write the chosen widths into the cell's netlist")
    sizing.add_argument("--build", type=Path, default=config.ROOT / "build")
    sizing.add_argument("--jobs",  type=int, default=None)
    sizing.set_defaults(handler=_keeper)

    args = parser.parse_args(argv)
    if getattr(args, "jobs", None) is not None and args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    try:
        return args.handler(args)
    except USER_ERRORS as error:
        print(f"tethra: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
