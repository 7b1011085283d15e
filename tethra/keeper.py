# ----------------------------------------------------------------------------
# keeper.py: keeper bracket by hold and flip probes
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field

from tethra import cells, config, decks, netlist, truth
from tethra.decks import flip_probe, hold_probe, probe_widths, restore
from tethra.ngspice import Expect, Record, RunFailure, contract

MAX_STEPS        = 12
RESOLUTION_UM    = 0.01
MAX_DOUBLINGS    = 7
CHECK_UM         = 0.01
RAIL_BAND        = truth.RAIL_BAND
CONFIRM_BELOW    = 0.9
CONFIRM_ABOVE    = 1.1
ELAPSED          = Expect("elapsed", "keeper", ("seconds", "probes"))



def method(roles):
    """The keeper method as the session decks name it."""
    return (f"keeper probes: hold at {roles.hold}, flip at {', '.join(roles.flip)}, "
            f"{RAIL_BAND:g} of VDD band, flip within {decks.FIGHT_STEP:g} ns at "
            f"{decks.SWEEP_LOAD:g} fF, walk steps of {decks.WALK_STEP:g} ns or "
            f"{decks.FIGHT_STEP:g} ns where Z changes, "
            f"{MAX_DOUBLINGS} doublings, "
            f"{MAX_STEPS} steps or {RESOLUTION_UM:g} um, confirmed at {CONFIRM_BELOW:g} and "
            f"{CONFIRM_ABOVE:g} times the bracket's ends")


class KeeperError(Exception):
    """A keeper bracket that cannot be formed, or a netlist width that differs from it."""


# ----------------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------------
def on_rail(level, rail_high, vdd):
    return truth.on_rail(level, rail_high, vdd, RAIL_BAND)


def flip_outcome(record, keeper, vdd, checks):
    """True when every one of the probe's `checks` fighting changes flipped Z;
    KeeperError when a start state was not reached, because the probe then says
    nothing about the keeper. A record without the start and end level of every
    change is a run failure."""
    if checks < 1:
        raise RunFailure(None, None, record.point, "flip probe has no fighting change to judge")
    absent = [name for n in range(checks) for name in (f"s{n}", f"e{n}")
              if name not in record.values]
    if absent:
        raise RunFailure(None, None, record.point, f"flip probe record holds no {absent[0]}")
    for n in range(checks):
        start, end = record.values[f"s{n}"], record.values[f"e{n}"]
        if not on_rail(start, keeper.held, vdd):
            raise KeeperError(f"flip probe {record.id}: held state {n} not reached "
                              f"(Z at {start:.3f} V)")
        if not on_rail(end, 1 - keeper.held, vdd):
            return False
    return True


def hold_outcome(records, level, vdd):
    """True when every held state's DC point leaves Z on the held rail; no record,
    or one without z, is a run failure."""
    if not records:
        raise RunFailure(None, None, None, f"hold probe of level {level} returned no record")
    for record in records:
        if "z" not in record.values:
            raise RunFailure(None, None, record.point, "hold probe record holds no z")
    return all(on_rail(r.values["z"], level, vdd) for r in records)


@dataclass(frozen=True)
class Confirmation:
    """One probe past a bracket's end: `flips` is what the bisection expects there."""
    width:   float
    flips:   bool
    outcome: bool

    @property
    def agrees(self):
        return self.flips == self.outcome

    def describe(self):
        expected = "flip" if self.flips else "hold"
        seen = "flipped" if self.outcome else "held"
        return f"{self.width:g} um should {expected} and {seen}"


def confirmation_widths(limit, minimum):
    """(width, flips) of the probes that confirm a bracket: 0.9 times its low end,
    never under the kit's minimum, must flip, and 1.1 times its high end must not."""
    found = []
    if limit.low is not None:
        found.append((_width(max(CONFIRM_BELOW * limit.low, minimum)), True))
    if limit.high is not None:
        found.append((_width(CONFIRM_ABOVE * limit.high), False))
    return found


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------
def _width(value):
    return round(value, decks.WIDTH_DIGITS)


@dataclass(frozen=True)
class Limit:
    """Flip limit: `low` flipped (None when the minimum did not), `high` did not
    (None when no doubling stopped the flip)."""
    low:  float | None
    high: float | None


@dataclass(frozen=True)
class Hold:
    """Weakest holding width found (None when none held up to the last doubling)."""
    width:   float | None
    minimum: bool


def _boundary(below, minimum, steps, resolution, doublings):
    """(low, high) around the width where below(width) turns false: from the
    minimum, doubling, then halving. low is None when the minimum is already
    past it, high is None when no doubling reached it."""
    low = _width(minimum)
    if not below(low):
        return None, low
    high = None
    for k in range(1, doublings + 1):
        width = _width(minimum * 2 ** k)
        if not below(width):
            high = width
            break
        low = width
    if high is None:
        return low, None
    for _ in range(steps):
        if high - low <= resolution + 1e-9:
            break
        middle = _width((low + high) / 2)
        if below(middle):
            low = middle
        else:
            high = middle
    return low, high


def flip_limit(probe, minimum, steps=MAX_STEPS, resolution=RESOLUTION_UM,
               doublings=MAX_DOUBLINGS):
    """Bracket of the widest width that still lets the opposing block flip Z."""
    return Limit(*_boundary(probe, minimum, steps, resolution, doublings))


def hold_width(probe, minimum, steps=MAX_STEPS, resolution=RESOLUTION_UM,
               doublings=MAX_DOUBLINGS):
    """Weakest width whose DC points hold every held state of its level."""
    low, high = _boundary(lambda width: not probe(width), minimum, steps, resolution,
                          doublings)
    if low is None:
        return Hold(high, True)
    return Hold(high, False)


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
@dataclass
class DeviceResult:
    keeper:  cells.Keeper
    limit:   Limit | None = None
    hold:    Hold | None  = None
    probes:  int          = 0
    miss:    str | None   = None
    confirm: tuple        = ()


@dataclass
class CornerResult:
    corner:    str
    devices:   list[DeviceResult] = field(default_factory=list)
    committed: list              = field(default_factory=list)
    probes:    int               = 0
    seconds:   float | None      = None

    def hold_failures(self, vdd):
        return [(label, level, z) for label, level, z in self.committed
                if not on_rail(z, level, vdd)]


def probes_run(cfg):
    return cfg.corner.name in config.roles(cfg.root).flip


def in_session(cfg):
    """A session probes the keepers when it measures tables or holds the flip role."""
    return cfg.tables or config.FLIP in cfg.roles


def _drive(cell, cfg, send):
    """Bisect every keeper device at one corner; send(text, expects) gives records."""
    gate = cell.gate
    corner, vdd = cfg.corner.name, cfg.corner.vdd
    holding = corner == config.roles(cfg.root).hold
    keepers_ = cells.keepers(cell)
    result = CornerResult(corner)

    for keeper in keepers_:
        device = DeviceResult(keeper)
        checks = len(gate.fighting_changes(keeper.held))

        def hold(width):
            device.probes += 1
            widths = probe_widths(keepers_, keeper, width)
            found = send(*hold_probe(cell, keepers_, widths, keeper.held, vdd,
                                     decks.probe_id(keeper, width)))
            return hold_outcome(found, keeper.held, vdd)

        def flip(width, tag=None):
            device.probes += 1
            found = send(*flip_probe(cell, keepers_, keeper, width, vdd, cfg.max_step_ps, tag))
            return flip_outcome(found[0], keeper, vdd, checks)

        try:
            if holding:
                device.hold = hold_width(hold, keeper.minimum)
            if probes_run(cfg):
                device.limit = flip_limit(flip, keeper.minimum)
                device.confirm = tuple(Confirmation(width, flips, flip(width, "confirm"))
                                       for width, flips in
                                       confirmation_widths(device.limit, keeper.minimum))
        except KeeperError as error:
            device.miss = str(error)
        result.devices.append(device)
        result.probes += device.probes

    # every held state at the committed widths
    if holding and gate.hysteresis:
        committed = {k.param: k.width for k in keepers_}
        for level in (0, 1):
            if gate.kept_states(level):
                found = send(*hold_probe(cell, keepers_, committed, level, vdd,
                                         f"committed{level}"))
                result.committed += [(r.id.rsplit(".", 1)[1], level, r.values["z"])
                                     for r in found]
    return result


def probe_session(cell, cfg, session):
    """Probe the keepers in an open session and restore the committed widths; returns
    the records, closed by the probe phase's own count and seconds."""
    later = []

    def send(text, expects):
        found = session.send(text, expects)
        later.extend(found)
        return found

    start = time.monotonic()
    result = _drive(cell, cfg, send)
    send(*restore(cell, cells.keepers(cell), cfg.corner.vdd))
    later.append(Record(ELAPSED.kind, ELAPSED.id,
                        {"seconds": round(time.monotonic() - start, 3),
                         "probes":  float(result.probes)}))
    return later


def from_records(cell, cfg, records):
    """The corner's result replayed from a session's records; a probe record that
    the bisection asks for and does not find, or that breaks its expect, is a run
    failure."""
    corner = cfg.corner.name
    by_id = {}
    for record in records:
        if record.kind in ("flip", "hold"):
            if (record.kind, record.id) in by_id:
                raise RunFailure(cell.name, corner, record.point, "keeper probe recorded twice")
            by_id[(record.kind, record.id)] = record

    def checked(record, expect):
        reason = contract(record, expect)
        if reason is not None:
            raise RunFailure(cell.name, corner, expect.point, reason)
        return record

    def send(text, expects):
        found = []
        for expect in expects:
            if (expect.kind, expect.id) not in by_id:
                raise RunFailure(cell.name, corner, expect.point,
                                 "keeper probe missing from the session's records")
            found.append(checked(by_id[(expect.kind, expect.id)], expect))
        return found

    result = _drive(cell, cfg, send)
    elapsed = [r for r in records if r.kind == "elapsed" and r.id == "keeper"]
    if elapsed:
        result.seconds = checked(elapsed[-1], ELAPSED).values["seconds"]
    return result


# ----------------------------------------------------------------------------
# Three corners
# ----------------------------------------------------------------------------
@dataclass
class Choice:
    keeper:    cells.Keeper
    hold:      Hold | None
    limits:    dict
    binding:   str | None   = None
    chosen:    float | None = None
    margin:    float | None = None
    miss:      str | None   = None
    confirms:  dict         = field(default_factory=dict)

    @property
    def contradictions(self):
        """Confirmation probes whose outcome the bracket does not predict."""
        return [f"{corner}: {c.describe()}" for corner, found in self.confirms.items()
                for c in found if not c.agrees]


def round_up(width):
    return math.ceil(round(width / RESOLUTION_UM, 6)) * RESOLUTION_UM


def combine(cell, results, roles):
    """Chosen width of every keeper device from its results at the flip corners."""
    corners = roles.flip
    absent = [c for c in corners if c not in results]
    if absent:
        raise KeyError(f"{cell.name}: no keeper result at {', '.join(absent)}")
    choices = []
    for index, keeper in enumerate(cells.keepers(cell)):
        found = {c: results[c].devices[index] for c in corners}
        hold = found[roles.hold].hold
        limits = {c: d.limit for c, d in found.items()}
        choice = Choice(keeper, hold, limits, confirms={c: d.confirm for c, d in found.items()})
        choices.append(choice)

        misses = [f"{c}: {d.miss}" for c, d in found.items() if d.miss]
        if misses:
            choice.miss = misses[0]
            continue
        if hold is None or hold.width is None:
            choice.miss = f"no width up to {keeper.minimum * 2 ** MAX_DOUBLINGS:g} um holds"
            continue
        chosen = round(round_up(hold.width), 2)
        lows = {c: (limit.low if limit.low is not None else 0.0) for c, limit in limits.items()}
        choice.binding = min(corners, key=lambda c: (lows[c], corners.index(c)))
        choice.chosen = chosen
        open_corners = [c for c in corners
                        if limits[c].high is not None and chosen > lows[c] + 1e-9]
        if open_corners:
            corner = open_corners[0]
            shown = f"{lows[corner]:g} um" if limits[corner].low is not None else \
                f"below the minimum {keeper.minimum:g} um"
            choice.miss = (f"bracket empty: hold width {chosen:.2f} um, flip limit at "
                           f"{corner} {shown}")
            continue
        if limits[choice.binding].high is not None:
            choice.margin = round(lows[choice.binding] - chosen, decks.WIDTH_DIGITS)
    return choices


def mismatches(choices):
    """Keeper devices whose committed width differs from the chosen one by more than 0.01 um."""
    return [c for c in choices if c.chosen is not None and c.miss is None
            and abs(c.chosen - c.keeper.width) > CHECK_UM + 1e-9]


def contradicted(choices):
    """Keeper devices with a confirmation probe that contradicts the bracket."""
    return [c for c in choices if c.contradictions]


def write(cell, choices):
    """Write the chosen widths into the cell's netlist."""
    values = {c.keeper.param: c.chosen for c in choices if c.chosen is not None and c.miss is None}
    blocked = [c for c in choices if c.miss is not None]
    if blocked:
        raise KeeperError(f"{cell.name} {blocked[0].keeper.device}: {blocked[0].miss}")
    netlist.write_params(cell.netlist, cell.name, values)
    return values
