#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# session_cost.py: one session a cell against one deck a point
# ----------------------------------------------------------------------------
import argparse
import tempfile
import time
from pathlib import Path

from tethra import cells, config, decks, kit, refine
from tethra.ngspice import Expect, Session, run

LOAD_DECK = """* Tethra bench: model load alone
.lib "{models}" tt
.temp 25
VPWR vpwr 0 1.8
R1 vpwr 0 1k
.control
op
echo "@@ load id=op supply=$&v(vpwr)"
.endc
.end
"""


RESET_ROUND = """alterparam {cell} {param}={width}
reset
let done = {index}
echo "@@ reset id=r{index} done=$&done"
"""


def _timed(action):
    start = time.monotonic()
    result = action()
    return time.monotonic() - start, result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=["inv", "th22"])
    parser.add_argument("--sample", type=int, default=4, help="points run one deck each")
    parser.add_argument("--resets", type=int, default=0,
                        help="time this many alterparam and reset rounds alone")
    args = parser.parse_args()

    cfg = config.load("signoff-typical")
    header = kit.record().header()
    work = Path(tempfile.mkdtemp(prefix="tethra-bench-"))

    # model load
    deck = LOAD_DECK.format(models=kit.record().model_path())
    load_s, _ = _timed(lambda: run(deck, work / "load", [Expect("load", "op", ("supply",))],
                                   "load", "tt_025C_1v80"))
    print(f"model load                         {load_s:8.2f} s")

    if args.resets:
        reset_cost(args.cells, args.resets, cfg, header, work)
        return

    for cell in args.cells:
        record = cells.cell(cell)
        gate = record.gate
        session = decks.render(record, cfg, header, method=refine.METHOD)
        follow = refine.SessionRefinement(record, cfg, header)

        def whole():
            with Session(session.deck, work / cell, cell, cfg.corner.name) as open_session:
                records = open_session.start(session.expects)
                records += follow(open_session, records)
                open_session.close()
            return records

        session_s, records = _timed(whole)
        points = sum(1 for r in records if r.kind == "point")
        point_s = (session_s - load_s) / points

        # one deck a point, on a sample spread over the session's points
        plan = [decks.point_from_id(gate, r.id) for r in records if r.kind == "point"]
        sample = plan[:: max(1, len(plan) // args.sample)][: args.sample]
        singles = []
        for k, point in enumerate(sample):
            single = decks.render(record, cfg, header, points=[point], with_sweep=False)
            seconds, _ = _timed(lambda: run(single.deck.replace(".endc", "quit\n.endc"),
                                            work / f"{cell}-single{k}", single.expects,
                                            cell, cfg.corner.name))
            singles.append(seconds)
        single_s = sum(singles) / len(singles)
        print(f"{cell:6s} session                     {session_s:8.2f} s  ({points} points)")
        print(f"{cell:6s} one grid point in session   {point_s:8.3f} s")
        print(f"{cell:6s} one deck a point, mean      {single_s:8.2f} s  (sample of {len(singles)})")
        print(f"{cell:6s} one deck a point, all       {single_s * points:8.1f} s  "
              f"ratio {single_s * points / session_s:.1f}")


def reset_cost(names, count, cfg, header, work):
    """Mean time of one alterparam and reset round in an open session, as the keeper
    probes use them: the round before the first is timed apart and left out."""
    for cell in names:
        record = cells.cell(cell)
        keeper = cells.keepers(record)[0]
        session = decks.render(record, cfg, header, points=[], with_sweep=False)
        rounds = [(RESET_ROUND.format(cell=cell, param=keeper.param, width=keeper.width, index=k),
                   [Expect("reset", f"r{k}", ("done",), {"done": k}, zero_tolerance=0.5)])
                  for k in range(count + 1)]
        with Session(session.deck, work / f"{cell}-reset", cell, cfg.corner.name) as open_session:
            open_session.start(session.expects)
            open_session.send(*rounds[0])
            seconds, _ = _timed(lambda: [open_session.send(*r) for r in rounds[1:]])
            open_session.close()
        print(f"{cell:6s} alterparam and reset, mean  {seconds / count:8.3f} s  "
              f"({count} rounds at {cfg.corner.name})")


if __name__ == "__main__":
    main()
