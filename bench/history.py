#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# history.py: held start against forced start of hysteresis gates
# ----------------------------------------------------------------------------
import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tethra import cells, config, decks, gates, kit, netlist, tables
from tethra.jobs import Job, default_workers, run_jobs
from tethra.ngspice import Expect, RunFailure, ToolMissing

CELLS        = ("th22", "th23", "th33", "th34w2")
CONFIGS      = ("signoff-typical", "slow-sign-off", "keeper-flip")
REFERENCE    = "forced"
TRIAL        = "held"
STARTS       = (REFERENCE, TRIAL)
PICO         = 1e12
FEMTO        = 1e15
PERCENT      = 100

NODE_KIND    = "nodes"
HAND_KIND    = "hand"
CAP_KIND     = "cap"
NODE_FIELD   = "v_"
EDGE_FIELD   = "td_"
CROSS_FIELD  = "cross_"
CAP_FIELD    = "c_"

HAND_CELL    = "th34w2"
HAND_CONFIG  = "slow-sign-off"
HAND_PIN     = "A"
HAND_EDGE    = gates.FALL
HAND_FACTOR  = 2

# Lines of the product's point text that the bench reads back: the edge time
# is the vstart sample, and the output threshold the delay's target.
EDGE_RE      = re.compile(r"^meas tran vstart find v\(out\) at=(\S+)$", re.MULTILINE)
TARGET_RE    = re.compile(r"^meas tran delay .* targ v\(out\) val=(\S+) (rise|fall)=1 ",
                          re.MULTILINE)
CLOSING      = "destroy all"

# Terminal capacitances that ngspice's BSIM4 instance reports, summed for
# each terminal of a device that touches a node.
TERMINAL_CAPS = {
    "d": ("cdd", "capbd", "cgdo"),
    "g": ("cgg", "cgdo", "cgso"),
    "s": ("css", "capbs", "cgso"),
}
TERMINALS     = ("d", "g", "s")


class HistoryError(Exception):
    """A record set that cannot give a held against forced comparison."""


# ----------------------------------------------------------------------------
# Cell nodes
# ----------------------------------------------------------------------------
def stack_nodes(cell):
    """Nets of the subcircuit that are neither ports nor n, in netlist order."""
    ports = set(cell.ports)
    found = []
    for device in netlist.devices(cell.netlist, cell.name):
        for net in device.nodes:
            if net not in ports and net != cells.INTERNAL_NODE and net not in found:
                found.append(net)
    return tuple(found)


def pull_up_nodes(cell):
    """Stack nodes of the go-to-null block (nodes of PMOS devices)."""
    devices = netlist.devices(cell.netlist, cell.name)
    return tuple(node for node in stack_nodes(cell)
                 if any("pfet" in d.model and node in d.nodes for d in devices))


def node_field(node, prefix=NODE_FIELD):
    return f"{prefix}{node.lower()}"


# ----------------------------------------------------------------------------
# Points and their added lines
# ----------------------------------------------------------------------------
def history_points(gate, cfg):
    """Every arc and side state at the four grid corners and the grid centre."""
    places = decks.screening_places(cfg.slews_ns, cfg.loads_ff)
    return [decks.Point(arc, side, slew, load) for arc in gate.arcs()
            for side in arc.side_states for slew, load in places]


def grid_centre(cfg):
    return (cfg.slews_ns[len(cfg.slews_ns) // 2], cfg.loads_ff[len(cfg.loads_ff) // 2])


def record_id(start, point_id):
    return f"{start}.{point_id}"


def edge_time(text, where):
    """The point's td, read from its vstart sample."""
    found = EDGE_RE.findall(text)
    if len(found) != 1:
        raise HistoryError(f"{where}: point text holds {len(found)} vstart samples, not one")
    return found[0]


def output_target(text, where):
    """Output threshold and output edge of the point's delay measure."""
    found = TARGET_RE.findall(text)
    if len(found) != 1:
        raise HistoryError(f"{where}: point text holds {len(found)} delay measures, not one")
    return found[0]


def insert(text, lines, where):
    """The point text with lines placed just before its closing destroy all."""
    body = text.rstrip("\n").split("\n")
    if body[-1].strip() != CLOSING:
        raise HistoryError(f"{where}: point text ends with {body[-1]!r}, not {CLOSING!r}")
    return "\n".join(body[:-1] + list(lines) + body[-1:])


def echo_line(kind, identifier, names):
    return f'echo "@@ {kind} id={identifier}' + "".join(f" {n}=$&{n}" for n in names) + '"'


def node_point(cell, header, cfg, point, start, nodes):
    """Product text of one point with the stack nodes sampled at its td."""
    text, (expect,) = decks.render_points(cell, header, cfg, [point], start=start)
    where = f"{cell.name} {cfg.corner.name} {start} point {point.id}"
    at = edge_time(text, where)
    names = [node_field(node) for node in nodes]
    lines = [f"meas tran {name} find v(xdut.{node}) at={at}" for name, node in zip(names, nodes)]
    lines.append(echo_line(NODE_KIND, record_id(start, point.id), names))
    return insert(text, lines, where), [expect, Expect(NODE_KIND, record_id(start, point.id),
                                                       tuple(names))]


def point_round(cell, header, cfg, points, start, nodes):
    texts, expects = [], []
    for point in points:
        text, found = node_point(cell, header, cfg, point, start, nodes)
        texts.append(text)
        expects += found
    return "\n".join(texts), expects


def nodeset_text(level):
    return f"alterparam {cells.NODESET}={decks.fmt(level)}\nreset"


# ----------------------------------------------------------------------------
# Hand check rounds
# ----------------------------------------------------------------------------
def hand_point(cell, header, cfg, start, nodes):
    """Hand-check point: nodes at td and where the output crosses its threshold."""
    point = hand_place(cell, cfg)
    text, (expect,) = decks.render_points(cell, header, cfg, [point], start=start)
    where = f"{cell.name} {cfg.corner.name} hand check {start}"
    at = edge_time(text, where)
    target, edge = output_target(text, where)
    names, lines = [], []
    for node in nodes:
        early, late = node_field(node, EDGE_FIELD), node_field(node, CROSS_FIELD)
        lines.append(f"meas tran {early} find v(xdut.{node}) at={at}")
        lines.append(f"meas tran {late} find v(xdut.{node}) when v(out)={target} "
                     f"{edge}=1 td={at}")
        names += [early, late]
    lines.append(echo_line(HAND_KIND, start, names))
    return insert(text, lines, where), [expect, Expect(HAND_KIND, start, tuple(names))]


def hand_place(cell, cfg):
    arc = next(a for a in cell.gate.arcs() if (a.pin, a.input_edge) == (HAND_PIN, HAND_EDGE))
    slew, load = grid_centre(cfg)
    return decks.Point(arc, arc.side_states[0], slew, load)


def device_terms(cell, node):
    """(ngspice instance vector, parameter) of every capacitance on a node."""
    terms = []
    for device in netlist.devices(cell.netlist, cell.name):
        base = f"@m.xdut.{device.name.lower()}.m{device.model}"
        for terminal, net in zip(TERMINALS, device.nodes):
            if net == node:
                terms += [(base, name) for name in TERMINAL_CAPS[terminal]]
    return terms


def capacitance_round(cell, cfg, nodes):
    """Operating point in the arc's start state and the capacitance of each node."""
    point = hand_place(cell, cfg)
    vdd = cfg.corner.vdd
    held = decks.Stimulus.held(cell.gate.inputs, cell.gate.start_vector(point.arc, point.side))
    lines = [f"alter @v{pin}[pwl] = [ {held.pwl(pin, vdd)} ]" for pin in cell.gate.inputs]
    lines.append("op")
    names = []
    for node in nodes:
        name = node_field(node, CAP_FIELD)
        terms = device_terms(cell, node)
        if not terms:
            raise HistoryError(f"{cell.name}: node {node} touches no device")
        lines.append(f"let {name} = " + " + ".join(f"{base}[{param}]" for base, param in terms))
        names.append(name)
    lines += [echo_line(CAP_KIND, TRIAL, names), CLOSING]
    return "\n".join(lines), [Expect(CAP_KIND, TRIAL, tuple(names))]


# ----------------------------------------------------------------------------
# Session plan
# ----------------------------------------------------------------------------
def is_hand(cell, cfg):
    return cell.name == HAND_CELL and cfg.name == HAND_CONFIG


def hand_nodes(cell):
    return pull_up_nodes(cell) + (cells.INTERNAL_NODE,)


def supply_depths(cell, nodes):
    """Least count of go-to-null PMOS between VPWR and each node. The keeper PMOS
    is off while n is low and the output PMOS drives Z, so neither is a path."""
    keepers = {k.device for k in cells.keepers(cell)}
    pmos = [d for d in netlist.devices(cell.netlist, cell.name) if "pfet" in d.model
            and d.name not in keepers and cell.gate.output not in d.nodes]
    depth, frontier = {"VPWR": 0}, ["VPWR"]
    while frontier:
        following = []
        for net in frontier:
            for device in pmos:
                drain, _, source, _ = device.nodes
                for a, b in ((drain, source), (source, drain)):
                    if a == net and b not in depth:
                        depth[b] = depth[net] + 1
                        following.append(b)
        frontier = following
    absent = [node for node in nodes if node not in depth]
    if absent:
        raise HistoryError(f"{cell.name}: node {absent[0]} has no PMOS path from VPWR")
    return {node: depth[node] for node in nodes}


def rounds(cell, header, cfg, points):
    """(control text, expects) of every round of one session, in order.

    The forced points run under the session's own nodeset (n high). A held
    falling-output point needs n's nodeset low, and the nodeset goes back high
    after the last round.
    """
    nodes = stack_nodes(cell)
    hand = is_hand(cell, cfg)
    rising = [p for p in points if p.arc.output_edge == gates.RISE]
    falling = [p for p in points if p.arc.output_edge == gates.FALL]
    vdd = cfg.corner.vdd

    # The hand-check points repeat a table point's id, so each goes in a
    # round of its own, where the parser sees that id once.
    found = [point_round(cell, header, cfg, points, REFERENCE, nodes)]
    if hand:
        found.append(hand_point(cell, header, cfg, REFERENCE, hand_nodes(cell)))
    found.append(point_round(cell, header, cfg, rising, TRIAL, nodes))

    # held with n low
    found.append(join([(nodeset_text(0), []),
                       point_round(cell, header, cfg, falling, TRIAL, nodes)]))
    if hand:
        found.append(join([hand_point(cell, header, cfg, TRIAL, hand_nodes(cell)),
                           capacitance_round(cell, cfg, hand_nodes(cell))]))
    found.append((nodeset_text(vdd), []))
    return found


def join(parts):
    return "\n".join(text for text, _ in parts), [e for _, expects in parts for e in expects]


class Rounds:
    """Later rounds of one session, sent in order after the deck's witness."""

    def __init__(self, plan):
        self.plan = plan

    def __call__(self, session, records):
        later = []
        for text, expects in self.plan:
            later += session.send(text, expects)
        return later


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Measure:
    delay:  float
    nodes:  dict


def _values(record, names, where):
    if record.failed:
        raise HistoryError(f"{where}: measure {', '.join(sorted(record.failed))} failed")
    absent = [name for name in names if name not in record.values]
    if absent:
        raise HistoryError(f"{where}: {record.kind} record holds no {absent[0]}")
    extra = sorted(set(record.values) - set(names))
    if extra:
        raise HistoryError(f"{where}: {record.kind} record holds an unexpected {extra[0]}")
    return {name: record.values[name] for name in names}


def pairs(cell_name, corner, records, kinds):
    """Point records each with the record of a kind in kinds that follows it.

    Returns (kind, start, point id) -> (point record, added record); every
    other record kind is left out.
    """
    found, pending = {}, None
    for record in list(records) + [None]:
        if pending is not None:
            if record is None or record.kind not in kinds:
                raise HistoryError(f"{cell_name} {corner} point {pending.id}: "
                                   f"no {'/'.join(kinds)} record follows it")
            # A nodes record is named START.POINT and a hand record START.
            start, _, point_id = record.id.partition(".")
            if record.kind == HAND_KIND:
                start, point_id = record.id, pending.id
            if start not in STARTS or point_id != pending.id:
                raise HistoryError(f"{cell_name} {corner} point {pending.id}: followed by "
                                   f"{record.kind} record {record.id}")
            key = (record.kind, start, pending.id)
            if key in found:
                raise HistoryError(f"{cell_name} {corner} {key[1]} point {pending.id}: "
                                   "measured twice")
            found[key] = (pending, record)
            pending = None
            continue
        if record is None:
            break
        if record.kind == "point":
            pending = record
        elif record.kind in kinds:
            raise HistoryError(f"{cell_name} {corner}: {record.kind} record {record.id} "
                               "follows no point record")
    return found


def read_points(cell, cfg, records, points, nodes):
    """(start, point id) -> Measure of every point at both starts."""
    corner, vdd = cfg.corner.name, cfg.corner.vdd
    names = [node_field(node) for node in nodes]
    found = pairs(cell.name, corner, records, (NODE_KIND, HAND_KIND))
    measures = {}
    for point in points:
        for start in STARTS:
            where = f"{cell.name} {corner} {start} point {point.id}"
            if (NODE_KIND, start, point.id) not in found:
                raise HistoryError(f"{where}: no record")
            record, added = found[(NODE_KIND, start, point.id)]
            measures[(start, point.id)] = Measure(checked_delay(record, point, vdd, where),
                                                  _values(added, names, where))
    asked = {(start, p.id) for p in points for start in STARTS}
    extra = sorted(key for key in found if key[0] == NODE_KIND and key[1:] not in asked)
    if extra:
        raise HistoryError(f"{cell.name} {corner} {extra[0][1]} point {extra[0][2]}: "
                           "record not asked for")
    return measures


def checked_delay(record, point, vdd, where):
    """Delay in seconds of a settled point record whose start rail was reached."""
    if record.failed:
        raise HistoryError(f"{where}: measure {', '.join(sorted(record.failed))} failed")
    absent = [name for name in ("delay", "vstart", "vend") if name not in record.values]
    if absent:
        raise HistoryError(f"{where}: point record holds no {absent[0]}")
    try:
        tables.check_point(record, point.arc, vdd,
                           tables.where(point.side, point.slew, point.load))
    except (tables.ArcMiss, tables.PointFailure) as error:
        raise HistoryError(f"{where}: {error}") from None
    return record.values["delay"]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Difference:
    point:     decks.Point
    reference: Measure
    trial:     Measure

    @property
    def ps(self):
        return (self.trial.delay - self.reference.delay) * PICO

    @property
    def percent(self):
        return (self.trial.delay - self.reference.delay) / self.reference.delay * PERCENT


def differences(measures, points):
    return [Difference(p, measures[(REFERENCE, p.id)], measures[(TRIAL, p.id)]) for p in points]


def arc_name(arc):
    return f"{arc.pin} {arc.input_edge}"


def worst(found, column):
    """Difference of the largest magnitude in one column (ps or percent), ties to the first."""
    if not found:
        raise HistoryError("no differences to pick a worst from")
    best = None
    for difference in found:
        if best is None or abs(getattr(difference, column)) > abs(getattr(best, column)):
            best = difference
    return best


def by_arc(found):
    """Differences grouped by arc, in the gate model's arc order."""
    grouped = {}
    for difference in found:
        grouped.setdefault(arc_name(difference.point.arc), []).append(difference)
    return grouped


def signed(value, digits=2):
    """Signed figure, with a difference that rounds to zero shown as 0."""
    text = f"{value:+.{digits}f}"
    return f"{0:.{digits}f}" if float(text) == 0 else text


def place(point):
    return f"{decks.side_label(point.side)} {point.slew:g} ns {point.load:g} fF"


# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------
# The held start leaves the go-to-null stack nodes at other voltages than the
# forced start does. Until n reaches the output inverter's switching point
# the stack must charge every node it feeds, so the held start needs the extra
# charge
#
#     dQ = sum over k of C_k (V_k,forced(td) - V_k,held(td))
#
# over the go-to-null stack nodes and n, C_k being the node's capacitance at
# the held operating point. The set-block nodes are left out, because the
# edge turns off every set device that joins them to n. The stack current is
# taken from the forced run itself: from td to the output's threshold
# crossing it moved
#
#     Q = sum over k of C_k (V_k,forced(cross) - V_k,forced(td))
#
# during the forced delay d, so I = Q / d and the estimate is
# dt = dQ / I = d dQ / Q. Both charges use the same capacitances, so an error
# common to them cancels.
#
# That plain estimate treats all charge as if it passed the whole stack. In an
# RC ladder the time to move n weighs each node's charge by the resistance
# between it and the supply (Elmore), so the second estimate weighs dQ and Q
# alike by each node's depth in devices from VPWR:
#
#     dt = d (sum of depth_k dQ_k) / (sum of depth_k Q_k)
#
# It was added after the plain estimate missed by 3.4 on an earlier start
# (every input high, all side inputs low in one step), and both are printed
# with their own verdict.
@dataclass(frozen=True)
class HandCheck:
    nodes:     tuple
    reference: dict
    trial:     dict
    crossing:  dict
    caps:      dict
    delay:     float
    measured:  float
    depths:    dict = None

    def term(self, node):
        return self.caps[node] * (self.reference[node] - self.trial[node])

    def moved(self, node):
        return self.caps[node] * (self.crossing[node] - self.reference[node])

    @property
    def extra_charge(self):
        return sum(self.term(node) for node in self.nodes)

    @property
    def charge(self):
        return sum(self.moved(node) for node in self.nodes)

    @property
    def current(self):
        return self.charge / self.delay

    @property
    def estimate(self):
        return self.extra_charge / self.current

    @property
    def ratio(self):
        return self.estimate / self.measured if self.measured else float("inf")

    @property
    def weighted_estimate(self):
        if not self.depths or set(self.depths) != set(self.nodes):
            raise HistoryError("hand check: no supply depth for every node")
        extra = sum(self.depths[node] * self.term(node) for node in self.nodes)
        moved = sum(self.depths[node] * self.moved(node) for node in self.nodes)
        return self.delay * extra / moved

    @property
    def weighted_ratio(self):
        return self.weighted_estimate / self.measured if self.measured else float("inf")


def within_factor(estimate, measured, factor=HAND_FACTOR):
    """True when the estimate has the measured sign and lies within the factor of it."""
    if measured == 0 or estimate == 0 or (estimate > 0) != (measured > 0):
        return False
    return 1 / factor <= estimate / measured <= factor


def read_hand(cell, cfg, records):
    """HandCheck from the hand-check points and the capacitance record."""
    corner, vdd = cfg.corner.name, cfg.corner.vdd
    point = hand_place(cell, cfg)
    nodes = hand_nodes(cell)
    found = pairs(cell.name, corner, records, (NODE_KIND, HAND_KIND))
    voltages, delays = {}, {}
    for start in STARTS:
        where = f"{cell.name} {corner} hand check {start} point {point.id}"
        key = (HAND_KIND, start, point.id)
        if key not in found:
            raise HistoryError(f"{where}: no record")
        record, added = found[key]
        delays[start] = checked_delay(record, point, vdd, where)
        names = [node_field(n, prefix) for n in nodes for prefix in (EDGE_FIELD, CROSS_FIELD)]
        voltages[start] = _values(added, names, where)
    caps = [r for r in records if (r.kind, r.id) == (CAP_KIND, TRIAL)]
    where = f"{cell.name} {corner} hand check capacitance"
    if len(caps) != 1:
        raise HistoryError(f"{where}: {len(caps)} records where one is expected")
    capacitance = _values(caps[0], [node_field(n, CAP_FIELD) for n in nodes], where)
    for node in nodes:
        if not capacitance[node_field(node, CAP_FIELD)] > 0:
            raise HistoryError(f"{where}: node {node} has no positive capacitance")
    return HandCheck(
        nodes,
        {n: voltages[REFERENCE][node_field(n, EDGE_FIELD)] for n in nodes},
        {n: voltages[TRIAL][node_field(n, EDGE_FIELD)] for n in nodes},
        {n: voltages[REFERENCE][node_field(n, CROSS_FIELD)] for n in nodes},
        {n: capacitance[node_field(n, CAP_FIELD)] for n in nodes},
        delays[REFERENCE], delays[TRIAL] - delays[REFERENCE], supply_depths(cell, nodes))


def hand_lines(check, cell, cfg, table):
    """Every term of the hand check; table is the table's Difference at the same point."""
    point = hand_place(cell, cfg)
    nodes = stack_nodes(cell)
    lines = [f"Hand check: {cell.name} {arc_name(point.arc)} at {cfg.corner.name}, "
             f"slew {point.slew:g} ns, load {point.load:g} fF",
             f"stack nodes at td, forced  {node_text(nodes, table.reference)}",
             f"stack nodes at td, held      {node_text(nodes, table.trial)}",
             f"table delays {table.reference.delay * PICO:.2f} ps forced, "
             f"{table.trial.delay * PICO:.2f} ps held, difference {table.ps:+.3f} ps",
             f"{'Node':6s} {'C (fF)':>8s} {'forced (V)':>13s} {'held (V)':>9s} "
             f"{'crossing (V)':>13s} {'dQ (fC)':>9s} {'Q (fC)':>8s}"]
    for node in check.nodes:
        lines.append(f"{node:6s} {check.caps[node] * FEMTO:8.3f} {check.reference[node]:13.4f} "
                     f"{check.trial[node]:9.4f} {check.crossing[node]:13.4f} "
                     f"{check.term(node) * FEMTO:9.4f} {check.moved(node) * FEMTO:8.4f}")
    lines += [
        f"extra charge dQ  {check.extra_charge * FEMTO:9.4f} fC",
        f"moved charge Q   {check.charge * FEMTO:9.4f} fC in the forced delay "
        f"{check.delay * PICO:.2f} ps",
        f"stack current I  {check.current * 1e6:9.2f} uA",
        f"estimate dQ / I  {check.estimate * PICO:+9.3f} ps",
        f"measured         {check.measured * PICO:+9.3f} ps",
        f"ratio            {check.ratio:9.3f} (limit 1/{HAND_FACTOR:g} to {HAND_FACTOR:g})",
        f"depths from VPWR {', '.join(f'{n} {check.depths[n]}' for n in check.nodes)}",
        f"Elmore estimate  {check.weighted_estimate * PICO:+9.3f} ps",
        f"Elmore ratio     {check.weighted_ratio:9.3f} (limit 1/{HAND_FACTOR:g} to "
        f"{HAND_FACTOR:g})",
    ]
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@dataclass
class Plan:
    cell:   cells.Cell
    cfg:    config.Config
    points: list
    nodes:  tuple
    label:  str


def plan_jobs(cell_names, config_names, header):
    plans, jobs = [], []
    for name in cell_names:
        cell = cells.cell(name)
        for cfg_name in config_names:
            cfg = config.load(cfg_name)
            points = history_points(cell.gate, cfg)
            deck = decks.render(cell, cfg, header, points=[], with_sweep=False)
            plan = rounds(cell, header, cfg, points)
            label = f"{cell.name} {cfg.name}"
            count = sum(len(expects) for _, expects in plan)
            jobs.append(Job(cell.name, cfg.corner.name, deck.deck, deck.expects, label,
                            Rounds(plan), weight=count,
                            later="\n".join(text for text, _ in plan)))
            plans.append(Plan(cell, cfg, points, stack_nodes(cell), label))
    return plans, jobs


def compare(plans, outcomes):
    """Differences of every session, by job label."""
    return {plan.label: differences(read_points(plan.cell, plan.cfg, outcomes[plan.label],
                                                plan.points, plan.nodes), plan.points)
            for plan in plans}


def table_rows(plans, found):
    """(plan, arc, worst by ps, worst by percent) of every cell, arc and corner."""
    return [(plan, arc, worst(group, "ps"), worst(group, "percent"))
            for plan in plans for arc, group in by_arc(found[plan.label]).items()]


def at_point(found, point):
    return next(d for d in found if d.point.id == point.id)


def node_text(nodes, measure):
    return "  ".join(f"{node} {measure.nodes[node_field(node)]:.3f}" for node in nodes)


def print_rows(rows):
    print(f"{'Cell':7s} {'Arc':7s} {'Corner':13s} {'Worst (ps)':>10s} {'(%)':>9s}    "
          f"{'at':28s} {'Worst (%)':>9s}   at")
    for plan, arc, by_ps, by_pct in rows:
        print(f"{plan.cell.name:7s} {arc:7s} {plan.cfg.corner.name:13s} "
              f"{signed(by_ps.ps):>7s} ps {signed(by_ps.percent):>7s} %    "
              f"{place(by_ps.point):28s} {signed(by_pct.percent):>7s} %   {place(by_pct.point)}")
        print(f"{'':29s} forced  {node_text(plan.nodes, by_ps.reference)}")
        print(f"{'':29s} held      {node_text(plan.nodes, by_ps.trial)}")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def render_report(rows, check, hand, table, command, seconds, fresh):
    lines = [
        "# Start history of the hysteresis gates",
        "",
        f"Generated by bench/history.py (`{command}`) in {seconds:.0f} s, with {fresh[0]} of "
        f"{fresh[1]} sessions run afresh and the rest taken from the bench's cache. Every "
        "figure comes from the script's own ngspice sessions.",
        "",
        "## 1 Method",
        "",
        "Each arc and side state of th22, th23, th33 and th34w2 is measured at the four "
        "corners and the centre of the grid, twice in one session a cell and corner. The "
        "forced start takes its operating point at the vector that forces the output and "
        "reaches the arc's start state one input a 2 ns step. The held start takes its "
        "operating point "
        "in the start state itself, with n's nodeset at its held level, and applies the edge "
        "0.2 ns later. The difference is the held delay less the forced delay, so a "
        "positive figure means that the held start is slower.",
        "",
        "## 2 Worst differences",
        "",
        "The largest difference of each arc, over its side states and the five places, is "
        "listed in the table below. The place is given as side state, slew and load, and the "
        "largest difference relative to the forced delay is given with its own place.",
        "",
        "| Cell | Arc | Corner | Worst (ps) | Of forced (%) | At | Worst (%) | At |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for plan, arc, by_ps, by_pct in rows:
        lines.append(f"| {plan.cell.name} | {arc} | {plan.cfg.corner.name} | {signed(by_ps.ps)} "
                     f"| {signed(by_ps.percent)} | {place(by_ps.point)} "
                     f"| {signed(by_pct.percent)} | {place(by_pct.point)} |")
    lines += [
        "",
        "## 3 Stack nodes at the edge",
        "",
        "The stack node voltages at the edge (the point's td) are listed in the table below "
        "for both starts, at the place of each arc's largest difference in ps.",
        "",
        "| Cell | Arc | Corner | Forced (V) | Held (V) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for plan, arc, by_ps, _ in rows:
        lines.append(f"| {plan.cell.name} | {arc} | {plan.cfg.corner.name} "
                     f"| {node_text(plan.nodes, by_ps.reference)} "
                     f"| {node_text(plan.nodes, by_ps.trial)} |")
    if check is not None:
        point = hand_place(hand.cell, hand.cfg)
        lines += [
            "",
            "## 4 Charge-sharing estimate",
            "",
            f"The held start of {hand.cell.name} {arc_name(point.arc)} at "
            f"{hand.cfg.corner.name} (slew {point.slew:g} ns, load {point.load:g} fF) is "
            "estimated from the charge that the go-to-null stack must add to its nodes and n. "
            "The extra charge is the sum of each node's capacitance times its forced less "
            "its held voltage at the edge. The stack current is the charge that the forced "
            "run moved from the edge to the output's threshold crossing, divided by the "
            "forced delay. Capacitances are the sums of the BSIM4 terminal, overlap and "
            "junction capacitances at the held operating point. Only the nodes that the "
            "go-to-null stack charges (its own and n) are counted, and the set-block nodes are "
            "given for comparison. Every stack node at the edge was "
            f"{node_text(hand.nodes, table.reference)} (forced) and "
            f"{node_text(hand.nodes, table.trial)} (held). The terms of the estimate are "
            "listed in the table below.",
            "",
            "| Node | C (fF) | Forced (V) | Held (V) | At crossing (V) | Extra charge (fC) "
            "| Moved charge (fC) |",
            "| --- | --- | --- | --- | --- | --- | --- |",
        ]
        for node in check.nodes:
            lines.append(f"| {node} | {check.caps[node] * FEMTO:.3f} | "
                         f"{check.reference[node]:.4f} | {check.trial[node]:.4f} | "
                         f"{check.crossing[node]:.4f} | {check.term(node) * FEMTO:.4f} | "
                         f"{check.moved(node) * FEMTO:.4f} |")
        verdict = "within" if within_factor(check.estimate, check.measured) else "outside"
        lines += [
            "",
            f"The extra charge is {check.extra_charge * FEMTO:.4f} fC and the forced run "
            f"moved {check.charge * FEMTO:.4f} fC in {check.delay * PICO:.2f} ps, a stack "
            f"current of {check.current * 1e6:.2f} uA. The estimate is "
            f"{check.estimate * PICO:+.3f} ps against a measured {check.measured * PICO:+.3f} "
            f"ps, a ratio of {check.ratio:.3f}, {verdict} the factor of {HAND_FACTOR:g}.",
            "",
            "The plain estimate passes every charge through the whole stack. Weighing each "
            "node's extra and moved charge by its depth in devices from VPWR "
            f"({', '.join(f'{n} {check.depths[n]}' for n in check.nodes)}), as an RC ladder's "
            f"Elmore delay does, gives {check.weighted_estimate * PICO:+.3f} ps, a ratio of "
            f"{check.weighted_ratio:.3f}, "
            f"{'within' if within_factor(check.weighted_estimate, check.measured) else 'outside'}"
            f" the factor of {HAND_FACTOR:g}. That second estimate was written after the plain "
            "one missed.",
        ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Delay of the held start less the forced start, per hysteresis gate, "
                    "arc and corner, with the stack node voltages at the edge.")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--configs", nargs="+", default=list(CONFIGS))
    parser.add_argument("--jobs", type=int, default=None,
                        help="workers (default: the CPU affinity set, which taskset narrows)")
    parser.add_argument("--build", type=Path, default=config.ROOT / "build" / "history",
                        help="folder of the cache and run folders")
    parser.add_argument("--no-cache", action="store_true")
    parser.add_argument("--report", type=Path, default=None, help="markdown report to write")
    args = parser.parse_args(argv)

    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    unheld = [name for name in args.cells if name in cells.OWN_CELLS
              and not gates.gate(name).hysteresis]
    if unheld:
        parser.error(f"{unheld[0]} holds no state; cells: {', '.join(CELLS)}")

    began = time.monotonic()
    try:
        header = kit.record().header()
        plans, jobs = plan_jobs(args.cells, args.configs, header)
    except (config.ConfigError, kit.KitError, cells.CellError, netlist.NetlistError,
            HistoryError, FileNotFoundError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 2
    workers = args.jobs or default_workers()
    print(f"{len(jobs)} sessions, {sum(len(p.points) for p in plans)} points at each start, "
          f"{workers} workers", flush=True)

    hand = next((p for p in plans if is_hand(p.cell, p.cfg)), None)
    try:
        ran = {}
        outcomes = run_jobs(jobs, workers=workers, cache_root=args.build / "cache",
                            runs_root=args.build / "runs", use_cache=not args.no_cache,
                            seconds=ran)
        failures = [o for o in outcomes.values() if isinstance(o, RunFailure)]
        if failures:
            raise failures[0]
        found = compare(plans, outcomes)
        rows = table_rows(plans, found)
        check = read_hand(hand.cell, hand.cfg, outcomes[hand.label]) if hand else None
        table = at_point(found[hand.label], hand_place(hand.cell, hand.cfg)) if hand else None
    except ToolMissing as error:
        print(f"history: {error}", file=sys.stderr)
        return 2
    except (RunFailure, HistoryError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - began

    print_rows(rows)
    status = 0
    if check is not None:
        print()
        print("\n".join(hand_lines(check, hand.cell, hand.cfg, table)))
        for name, estimate in (("plain", check.estimate), ("Elmore", check.weighted_estimate)):
            if not within_factor(estimate, check.measured):
                print(f"Hand check: the {name} estimate is outside a factor of "
                      f"{HAND_FACTOR:g} of the measured difference.")
                status = 1
    if args.report:
        command = " ".join(["bench/history.py"] + (argv if argv is not None else sys.argv[1:]))
        args.report.write_text(render_report(rows, check, hand, table, command, seconds,
                                             (len(ran), len(jobs))))
        print(f"Report written to {args.report}")
    print(f"Run time {seconds:.0f} s, {len(ran)} of {len(jobs)} sessions run afresh")
    return status


if __name__ == "__main__":
    sys.exit(main())
