# ----------------------------------------------------------------------------
# decks.py: session deck rendering and its expected records
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import jinja2

from tethra import config, gates
from tethra.ngspice import Expect

TEMPLATES = config.ROOT / "templates" / "spice"

# ----------------------------------------------------------------------------
# Stimulus timing
# ----------------------------------------------------------------------------
# All times in ns. A prepare step lasts long enough for a 50 fF load to settle
# at the slowest corner; the measured window after the edge is checked by the
# settled end value of every point rather than trusted.
T_START      = 0.2
PREP_RAMP    = 0.05
PREP_STEP    = 2.0
SWEEP_STEP   = 2.0
SWEEP_RAMP   = 0.05
SWEEP_LOAD   = 8.37
WINDOW_BASE  = 2.0
WINDOW_PER_F = 0.04
TSTEP        = 0.001
TMAX         = 0.003
SETTLE_BAND  = 0.02
ECHO_ZERO    = 0.01


@dataclass(frozen=True)
class Point:
    arc:    gates.Arc
    side:   tuple
    slew:   float
    load:   float
    charge: bool = False

    @property
    def key(self):
        return (self.arc.pin, self.arc.input_edge, self.side, self.slew, self.load)

    @property
    def id(self):
        return (f"{self.arc.pin}.{self.arc.input_edge}.{side_label(self.side)}"
                f".s{self.slew:.9g}.l{self.load:.9g}")


@dataclass
class Session:
    cell:    str
    corner:  config.Corner
    deck:    str
    expects: list
    points:  list
    sweep:   list
    gate:    gates.Gate
    netlist: Path = None


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def _fmt(value):
    return f"{value:.6g}"


def _ns(value):
    return f"{value:.6g}n"


def _pwl(changes, vdd, level=0):
    """PWL text from (time_ns, ramp_ns, level) changes of one input."""
    parts = [f"0 {_fmt(level * vdd)}"]
    for start, ramp, new in changes:
        if new == level:
            continue
        parts.append(f"{_ns(start)} {_fmt(level * vdd)}")
        parts.append(f"{_ns(start + ramp)} {_fmt(new * vdd)}")
        level = new
    return " ".join(parts)


def _changes(pins, vectors, times, ramps):
    """Per-pin change list from consecutive vectors (first vector is NULL)."""
    changes = {pin: [] for pin in pins}
    for k in range(1, len(vectors)):
        for p, pin in enumerate(pins):
            if vectors[k][p] != vectors[k - 1][p]:
                changes[pin].append((times[k - 1], ramps[k - 1], vectors[k][p]))
    return changes


def side_label(side):
    if not side:
        return "none"
    return "".join(f"{pin}{value}" for pin, value in side)


def ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"{cell}: no .subckt {cell} in its netlist")


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
def grid_points(gate, slews, loads, charge_at=None):
    """Every arc, side state and grid point; charge is measured at charge_at."""
    points = []
    for arc in gate.arcs():
        for side in arc.side_states:
            for slew in slews:
                for load in loads:
                    points.append(Point(arc, side, slew, load, (slew, load) == charge_at))
    return points


def centres(slews, loads):
    return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def centre_points(gate, slews, loads):
    return [Point(arc, side, slew, load)
            for arc in gate.arcs() for side in arc.side_states
            for slew, load in centres(slews, loads)]


def charge_point(cfg):
    """Mid-grid slew and load (0.0707 ns, 8.37 fF on the thesis grid)."""
    return (cfg.slews_ns[len(cfg.slews_ns) // 2], cfg.loads_ff[len(cfg.loads_ff) // 2])


def first_points(gate, cfg):
    """Grid, cell centres and the charge point of a first session."""
    return grid_points(gate, cfg.slews_ns, cfg.loads_ff, charge_point(cfg)) + \
        centre_points(gate, cfg.slews_ns, cfg.loads_ff)


def render(cell, cfg, header, netlist=None, points=None, models=None, with_sweep=True,
           method="no refinement"):
    gate = gates.gate(cell)
    corner = cfg.corner
    vdd = corner.vdd
    netlist = Path(netlist).resolve() if netlist else config.ROOT / "cells" / f"{cell}.sp"
    if not netlist.is_file():
        raise FileNotFoundError(f"{cell} {corner.name}: netlist {netlist} not found")
    models = Path(models).resolve() if models else config.model_library()
    if not models.is_file():
        raise FileNotFoundError(f"{cell} {corner.name}: model file {models} not found")

    # port map: inputs, supplies and the output by name
    names = ports(netlist.read_text(), cell)
    nets = {pin: f"in_{pin}" for pin in gate.inputs}
    nets.update({gate.output: "out", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"})
    unknown = [n for n in names if n not in nets]
    if unknown or sorted(names) != sorted(nets):
        raise ValueError(f"{cell}: ports {names} do not match the gate model's pins {sorted(nets)}")

    pins = list(gate.inputs)
    expects = []

    # witness
    expects.append(Expect("witness", "op", ("id_n", "id_p", "supply"), {"supply": vdd}, frozenset()))

    # truth sweep on the covering walk
    walk = gate.covering_walk() if with_sweep else []
    sweep = None
    if walk:
        vectors = [gate.initial_state.vector] + [step.vector for step in walk]
        times = [T_START + k * SWEEP_STEP for k in range(len(walk))]
        changes = _changes(pins, vectors, times, [SWEEP_RAMP] * len(walk))
        sweep_steps = []
        for k, step in enumerate(walk):
            at = T_START + (k + 1) * SWEEP_STEP - 0.01
            sweep_steps.append({"id": f"t{k}", "at": _ns(at), "step": step})
            echo = {f"drive_{pin.lower()}": step.vector[p] * vdd for p, pin in enumerate(pins)}
            expects.append(Expect("truth", f"t{k}", ("level",) + tuple(echo), echo, frozenset(),
                                  zero_tolerance=ECHO_ZERO * vdd))
        sweep = {
            "pwl":   {pin: _pwl(changes[pin], vdd) for pin in pins},
            "load":  f"{SWEEP_LOAD}f",
            "stop":  _ns(T_START + len(walk) * SWEEP_STEP + 0.1),
            "steps": sweep_steps,
        }

    # delay, slew and charge points
    if points is None:
        points = first_points(gate, cfg)
    rendered = [_point(point, gate, header, vdd) for point in points]
    expects += [_point_expect(point) for point in points]

    deck = _environment().get_template("session.sp.j2").render(
        cell=cell, corner=corner, models=models, netlist=netlist, options=cfg.options,
        vdd=_fmt(vdd), pins=pins, ports=" ".join(nets[n] for n in names),
        first_load=f"{_fmt(cfg.loads_ff[0])}f", sweep=sweep, points=rendered,
        tstep=_ns(TSTEP), tmax=_ns(TMAX), method=method,
    )
    return Session(cell, corner, deck, expects, points, walk, gate, netlist)


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                              lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def _point(point, gate, header, vdd):
    """Template values of one point: stimulus, window and thresholds."""
    pins = list(gate.inputs)
    stim = gate.stimulus(point.arc, point.side)
    n = len(stim.vectors) - 1
    ramp = header.ramp_time(point.slew)
    times = [T_START + k * PREP_STEP for k in range(n)]
    ramps = [PREP_RAMP] * (n - 1) + [ramp]
    edge = times[-1]
    stop = edge + WINDOW_BASE + WINDOW_PER_F * point.load + ramp
    changes = _changes(pins, stim.vectors, times, ramps)
    rising_in = point.arc.input_edge == gates.RISE
    rising_out = point.arc.output_edge == gates.RISE
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100
    in_pct = header.input_threshold_pct_rise if rising_in else header.input_threshold_pct_fall
    out_pct = header.output_threshold_pct_rise if rising_out else header.output_threshold_pct_fall
    return {
        "id":           point.id,
        "pin":          point.arc.pin,
        "pwl":          {pin: _pwl(changes[pin], vdd) for pin in pins},
        "load":         f"{_fmt(point.load)}f",
        "stop":         _ns(stop),
        "end":          _ns(stop - 0.001),
        "td":           _ns(edge - 0.001),
        "in_edge":      "rise" if rising_in else "fall",
        "out_edge":     "rise" if rising_out else "fall",
        "v_in":         _fmt(vdd * in_pct / 100),
        "v_out":        _fmt(vdd * out_pct / 100),
        "v_in_first":   _fmt(vdd * (low if rising_in else high)),
        "v_in_last":    _fmt(vdd * (high if rising_in else low)),
        "v_slew_first": _fmt(vdd * (low if rising_out else high)),
        "v_slew_last":  _fmt(vdd * (high if rising_out else low)),
        "charge":       point.charge,
    }


def _point_expect(point):
    fields = ("delay", "slew", "sin", "cl", "vstart", "vend") + (("q",) if point.charge else ())
    echo = {"sin": point.slew * 1e-9, "cl": point.load * 1e-15}
    return Expect("point", point.id, fields, echo, frozenset({"delay", "slew"}))


def render_points(cell, header, vdd, points):
    """Control lines and expects of a later round in an open session."""
    gate = gates.gate(cell)
    template = _environment().get_template("points.sp.j2").module
    text = "\n".join(str(template.measure(_point(p, gate, header, vdd), _ns(TSTEP), _ns(TMAX)))
                     for p in points)
    return text, [_point_expect(p) for p in points]


def point_from_id(gate, identifier):
    """The Point that a record id names (pin.edge.side.sSLEW.lLOAD)."""
    pin, edge, rest = identifier.split(".", 2)
    side_text, values = rest.split(".s", 1)
    slew_text, load_text = values.split(".l", 1)
    for arc in gate.arcs():
        if arc.pin == pin and arc.input_edge == edge:
            for side in arc.side_states:
                if side_label(side) == side_text:
                    return Point(arc, side, float(slew_text), float(load_text))
    raise ValueError(f"{gate.name}: record id {identifier} names no arc and side state")
