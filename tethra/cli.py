# ----------------------------------------------------------------------------
# cli.py: tethra command line
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from tethra import build, config, report


def _build(args):
    results = build.build(args.cells, args.config, lib_root=args.lib, verilog_root=args.verilog,
                          pending=args.pending, use_cache=not args.no_cache, workers=args.jobs,
                          build_root=args.build, summary_path=args.summary)
    if args.report is not None:
        report.write(args.report, results, args.config)
    status = 0
    for cell, result in results.items():
        if result.failure is not None:
            print(f"tethra: run failure: {result.failure}", file=sys.stderr)
            status = 1
        elif result.written:
            print(f"tethra: {cell} {result.corner} written")
        else:
            print(f"tethra: {cell} {result.corner} left out")
        for miss in result.misses:
            print(f"tethra:   {miss.key}  {miss.reason}")
    return status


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

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
