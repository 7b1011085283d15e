# ----------------------------------------------------------------------------
# cli.py: tethra command line
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from tethra import build, capacitance, cells, config, decks, jobs, kit, netlist, report
from tethra.ngspice import RunFailure, ToolMissing

# A user error ends in one line and exit 2, before any view is touched.
USER_ERRORS = (config.ConfigError, kit.KitError, cells.CellError, netlist.NetlistError,
               ToolMissing, jobs.BuildLocked)


def _build(args):
    results = build.build(args.cells, args.config, lib_root=args.lib, verilog_root=args.verilog,
                          pending_path=args.pending, use_cache=not args.no_cache,
                          workers=args.jobs, build_root=args.build, summary_path=args.summary)
    if args.report is not None:
        report.write(args.report, results, args.config)
    status = 0
    for cell, result in results.items():
        if isinstance(result.failure, build.INPUT_ERRORS):
            print(f"tethra: input error: {result.failure}", file=sys.stderr)
            status = 2
        elif result.failure is not None:
            print(f"tethra: run failure: {result.failure}", file=sys.stderr)
            status = max(status, 1)
        elif result.written:
            print(f"tethra: {cell} {result.corner} written")
        else:
            print(f"tethra: {cell} {result.corner} left out")
        for miss in result.misses:
            print(f"tethra:   {miss.key}  {miss.reason}")
    return status


def _capacitance(args):
    cfg = config.load(args.config)
    header = kit.read_header(kit.kit_liberty())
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
    parser = argparse.ArgumentParser(prog="tethra")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("build", help="characterise cells into Liberty and Verilog")
    run.add_argument("cells", nargs="+")
    run.add_argument("--config",   default="signoff-typical")
    run.add_argument("--lib",      type=Path, default=config.ROOT / "lib")
    run.add_argument("--verilog",  type=Path, default=None)
    run.add_argument("--pending",  type=Path, default=None)
    run.add_argument("--build",    type=Path, default=config.ROOT / "build")
    run.add_argument("--summary",  type=Path, default=None)
    run.add_argument("--report",   type=Path, default=None)
    run.add_argument("--jobs",     type=int, default=None)
    run.add_argument("--no-cache", action="store_true")
    run.set_defaults(handler=_build)

    check = commands.add_parser("capacitance",
                                help="pin capacitance of one pin by both methods")
    check.add_argument("cell")
    check.add_argument("pin")
    check.add_argument("--config", default="signoff-typical")
    check.add_argument("--build",  type=Path, default=config.ROOT / "build")
    check.add_argument("--jobs",   type=int, default=None)
    check.set_defaults(handler=_capacitance)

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
