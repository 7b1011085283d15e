# ----------------------------------------------------------------------------
# decks.py: session deck rendering and its expected records
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from tethra import cells, config, gates, templates, walk
from tethra.ngspice import SOURCE_ROOT, Expect

# ----------------------------------------------------------------------------
# Stimulus timing
# ----------------------------------------------------------------------------
# Times in ns. A prepare step lasts long enough for a 50 fF load to settle at
# the slowest corner; the window after the measured edge is judged by the
# settled end value of every point rather than trusted.
T_START      = 0.2
PREP_RAMP    = 0.05
PREP_STEP    = 2.0
SETTLE_SHORT = 0.5
SWEEP_STEP   = 2.0
SWEEP_RAMP   = 0.05
SWEEP_LOAD   = 8.37
WINDOW_BASE  = 2.0
WINDOW_PER_F = 0.04
TSTEP_PS     = 1
TMAX_PS      = 3
SETTLE_BAND  = 0.02
ECHO_ZERO    = 0.01
DC_HOLD      = 1.0

FLOAT   = r"[0-9.eE+-]+"
POINT_ID = re.compile(rf"(?P<pin>[A-Z])\.(?P<edge>rise|fall)\.(?P<side>[A-Za-z0-9]+)"
                      rf"\.s(?P<slew>{FLOAT})\.l(?P<load>{FLOAT})")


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
class SessionDeck:
    cell:    cells.Cell
    corner:  config.Corner
    deck:    str
    expects: list
    points:  list
    sweep:   list
    # Table points sent as a later round, after the keeper probes, as
    # (control text, expects); None when they stand in the deck itself.
    later:   tuple = None
    keepers: tuple = ()

    @property
    def gate(self):
        return self.cell.gate


# ----------------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------------
def fmt(value):
    return f"{value:.6g}"


def ns(value):
    return f"{value:.6g}n"


def source_path(path):
    """A netlist's path as a deck names it: relative to the project's root where it
    lies inside the project, so that a moved tree renders the same deck."""
    path = Path(path).resolve()
    try:
        return path.relative_to(SOURCE_ROOT).as_posix()
    except ValueError:
        return str(path)


def step_text(tmax_ps=None):
    """Step and maximum step of every transient (tran 1p STOP 0 3p)."""
    return f"{TSTEP_PS}p", f"{tmax_ps or TMAX_PS:g}p"


def side_label(side):
    if not side:
        return "none"
    return "".join(f"{pin}{value}" for pin, value in side)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Stimulus:
    """Logic level of every input pin from time 0 and its (time_ns, ramp_ns, level)
    changes. `until` restates the last level at that time, the DC form."""
    initial: dict
    changes: dict
    until:   float | None = None

    @classmethod
    def from_vectors(cls, pins, vectors, times, ramps):
        """Consecutive vectors: the first holds from time 0, and vector k is reached
        by a ramp of ramps[k - 1] starting at times[k - 1]."""
        if not vectors or any(len(vector) != len(pins) for vector in vectors):
            raise ValueError(f"vectors {vectors!r} do not match the pins {tuple(pins)}")
        if len(times) != len(vectors) - 1 or len(ramps) != len(vectors) - 1:
            raise ValueError(f"{len(vectors) - 1} changes need as many times and ramps, "
                             f"not {len(times)} and {len(ramps)}")
        found = {pin: [] for pin in pins}
        for k in range(1, len(vectors)):
            for p, pin in enumerate(pins):
                if vectors[k][p] != vectors[k - 1][p]:
                    found[pin].append((times[k - 1], ramps[k - 1], vectors[k][p]))
        return cls(dict(zip(pins, vectors[0])), {pin: tuple(c) for pin, c in found.items()})

    @classmethod
    def held(cls, pins, vector):
        """Every pin at its level of `vector`, for an operating point."""
        return cls(dict(zip(pins, vector)), {pin: () for pin in pins}, DC_HOLD)

    def inverted(self):
        """The complement of every pin, as an inverter ahead of the pin must see it."""
        return Stimulus({pin: 1 - level for pin, level in self.initial.items()},
                        {pin: tuple((t, r, 1 - level) for t, r, level in found)
                         for pin, found in self.changes.items()}, self.until)

    def pwl(self, pin, vdd):
        """PWL text of one pin at supply `vdd`."""
        level = self.initial[pin]
        parts = [f"0 {fmt(level * vdd)}"]
        for start, ramp, new in self.changes[pin]:
            parts.append(f"{ns(start)} {fmt(level * vdd)}")
            parts.append(f"{ns(start + ramp)} {fmt(new * vdd)}")
            level = new
        if self.until is not None:
            parts.append(f"{ns(self.until)} {fmt(level * vdd)}")
        return " ".join(parts)

    def texts(self, vdd):
        """PWL text of every pin, in pin order."""
        return {pin: self.pwl(pin, vdd) for pin in self.initial}


# ----------------------------------------------------------------------------
# Measured edge
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Edge:
    stimulus: Stimulus
    time:     float
    ramp:     float
    stop:     float


STARTS = ("forced", "walk", "held")


def start_kind(gate, start=None):
    """The start asked for, or the gate's own: forced for a hysteresis gate."""
    start = start or ("forced" if gate.hysteresis else "walk")
    if start not in STARTS:
        raise ValueError(f"start {start!r} is not one of {', '.join(STARTS)}")
    return start


def start_vectors(gate, arc, side, start=None):
    """Input vectors from time 0 to the measured edge's end.

    A hysteresis gate starts from an operating point at a vector that forces
    its output and reaches the arc's start state one input a step. The
    floating nodes of its stacks remember how a state was reached, and this is
    the start that signoff's own decks take. inv and th12 hold nothing and keep
    their walk from NULL. The benches also ask for the walk from NULL and for
    an operating point in the start state itself ("held"), which needs the
    internal node's nodeset at its held level.
    """
    start = start_kind(gate, start)
    if start == "walk":
        return gate.stimulus(arc, side).vectors
    vectors = gate.forced_start(arc, side).vectors
    return vectors if start == "forced" else vectors[-2:]


def step_lengths(gate, count, start=None):
    """Length of each prepare step before the edge (ns).

    In a forced start only the last settling step, the one that ends in the
    arc's start state, keeps 2 ns; the ones before it last 0.5 ns, which moved
    no th33 delay by more than 0.02 ps against 2 ns at ss_125C_1v60 and
    ff_n40C_1v95 in review.
    """
    if start_kind(gate, start) == "forced" and count:
        return [SETTLE_SHORT] * (count - 1) + [PREP_STEP]
    return [PREP_STEP] * count


def edge(gate, arc, side, slew, load, header, start=None):
    """Prepare steps to the arc's start state, then the measured ramp and its window."""
    vectors = start_vectors(gate, arc, side, start)
    n = len(vectors) - 1
    ramp = header.ramp_time(slew)
    times = [T_START]
    for length in step_lengths(gate, n - 1, start):
        times.append(times[-1] + length)
    ramps = [PREP_RAMP] * (n - 1) + [ramp]
    at = times[-1]
    stop = at + WINDOW_BASE + WINDOW_PER_F * load + ramp
    return Edge(Stimulus.from_vectors(gate.inputs, vectors, times, ramps), at, ramp, stop)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def grid_points(gate, slews, loads, charge_at=None):
    """Every arc, side state and grid point; charge is measured at charge_at."""
    return [Point(arc, side, slew, load, (slew, load) == charge_at)
            for arc in gate.arcs() for side in arc.side_states
            for slew in slews for load in loads]


def cell_centres(slews, loads):
    """Midpoint of every grid cell as (i, j, slew, load), slew index outer."""
    for name, axis in (("slew", slews), ("load", loads)):
        if len(axis) < 2 or not all(b > a for a, b in zip(axis, axis[1:])):
            raise ValueError(f"{name} axis {list(axis)} is not 2 or more rising values")
    return [(i, j, float((slews[i] + slews[i + 1]) / 2), float((loads[j] + loads[j + 1]) / 2))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def centre_points(gate, slews, loads):
    return [Point(arc, side, slew, load)
            for arc in gate.arcs() for side in arc.side_states
            for _, _, slew, load in cell_centres(slews, loads)]


def charge_point(cfg):
    """Mid-grid slew and load (0.0707 ns, 8.37 fF on the thesis grid)."""
    return (cfg.slews_ns[len(cfg.slews_ns) // 2], cfg.loads_ff[len(cfg.loads_ff) // 2])


def screening_places(slews, loads):
    """The four corners and the centre of the grid, where every side state runs."""
    middle = (slews[len(slews) // 2], loads[len(loads) // 2])
    return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]),
            (slews[-1], loads[-1]), middle]


def first_points(gate, cfg):
    """Grid, cell centres and the charge point of a first session.

    An arc with several side states gets only its screening points here; the
    rest of its grid follows once the screening has chosen its states.
    """
    slews, loads, charge = cfg.slews_ns, cfg.loads_ff, charge_point(cfg)
    points = []
    for arc in gate.arcs():
        if len(arc.side_states) > 1:
            points += [Point(arc, side, slew, load, (slew, load) == charge)
                       for side in arc.side_states
                       for slew, load in screening_places(slews, loads)]
        else:
            points += [Point(arc, side, slew, load, (slew, load) == charge)
                       for side in arc.side_states for slew in slews for load in loads]
    return points + [Point(arc, side, slew, load)
                     for arc in gate.arcs() if len(arc.side_states) == 1
                     for side in arc.side_states
                     for _, _, slew, load in cell_centres(slews, loads)]


def rest_points(arc, states, cfg):
    """Grid and cell centres of a screened arc, less its screening points."""
    slews, loads = cfg.slews_ns, cfg.loads_ff
    done = set(screening_places(slews, loads))
    return [Point(arc, side, slew, load) for side in states
            for slew in slews for load in loads if (slew, load) not in done] + \
        [Point(arc, side, slew, load) for side in states
         for _, _, slew, load in cell_centres(slews, loads)]


def point_from_id(gate, identifier):
    """The Point that a record id names (PIN.EDGE.SIDE.sSLEW.lLOAD)."""
    match = POINT_ID.fullmatch(identifier) if isinstance(identifier, str) else None
    if match is None:
        raise ValueError(f"{gate.name}: record id {identifier!r} is not PIN.EDGE.SIDE.sSLEW.lLOAD")
    try:
        slew, load = float(match["slew"]), float(match["load"])
    except ValueError:
        raise ValueError(f"{gate.name}: record id {identifier!r} has an unreadable slew or load") \
            from None
    for arc in gate.arcs():
        if arc.pin == match["pin"] and arc.input_edge == match["edge"]:
            for side in arc.side_states:
                if side_label(side) == match["side"]:
                    return Point(arc, side, slew, load)
    raise ValueError(f"{gate.name}: record id {identifier} names no arc and side state")


# ----------------------------------------------------------------------------
# Session deck
# ----------------------------------------------------------------------------
def render(cell, cfg, header, netlist=None, points=None, models=None, with_sweep=True,
           method="no refinement", tmax_ps=None, probes=False):
    """Session deck of one cell at the configuration's corner, and its expects.

    With probes, a hysteresis gate's table points move to a later round, so that
    the keeper probes can run between the sweep and the tables.
    """
    if not isinstance(cell, cells.Cell):
        cell = cells.cell(cell, netlist)
    gate = cell.gate
    corner = cfg.corner
    vdd = corner.vdd
    cell.kit.section(corner.process)
    models = Path(models).resolve() if models else cell.kit.model_path()
    if not models.is_file():
        raise FileNotFoundError(f"{cell.name} {corner.name}: model file {models} not found")
    keepers = cells.keepers(cell) if gate.hysteresis else ()
    if gate.hysteresis:
        cells.check_node(cell)
    widths = [(k.field, k.vector, k.width * 1e-6) for k in keepers]
    tmax_ps = tmax_ps or cfg.max_step_ps

    pins = list(gate.inputs)
    echo = {"supply": vdd, **{name: value for name, _, value in widths}}
    expects = [Expect("witness", "op", ("id_n", "id_p", "supply") + tuple(n for n, _, _ in widths),
                      echo, frozenset())]

    # truth sweep on the covering walk
    steps = walk.covering_walk(gate) if with_sweep else []
    sweep = None
    if steps:
        vectors = [gate.initial_state.vector] + [step.vector for step in steps]
        times = [T_START + k * SWEEP_STEP for k in range(len(steps))]
        found = Stimulus.from_vectors(pins, vectors, times, [SWEEP_RAMP] * len(steps))
        sweep_steps = []
        for k, step in enumerate(steps):
            at = T_START + (k + 1) * SWEEP_STEP - 0.01
            sweep_steps.append({"id": f"t{k}", "at": ns(at), "step": step})
            echo = {f"drive_{pin.lower()}": step.vector[p] * vdd for p, pin in enumerate(pins)}
            expects.append(Expect("truth", f"t{k}", ("level",) + tuple(echo), echo, frozenset(),
                                  zero_tolerance=ECHO_ZERO * vdd))
        sweep = {
            "pwl":   found.texts(vdd),
            "load":  f"{SWEEP_LOAD}f",
            "stop":  ns(T_START + len(steps) * SWEEP_STEP + 0.1),
            "steps": sweep_steps,
        }

    # delay, slew and charge points
    if points is None:
        points = first_points(gate, cfg)
    rendered = [_point(point, gate, header, vdd, widths) for point in points]
    point_expects = [point_expect(point, widths) for point in points]
    tstep, tmax = step_text(tmax_ps)
    later = None
    if probes and gate.hysteresis:
        measure = templates.macro_module("spice/points.sp.j2").measure
        later = ("\n".join(str(measure(p, tstep, tmax)) for p in rendered), point_expects)
        rendered = []
    else:
        expects += point_expects

    deck = templates.render(
        "spice/session.sp.j2",
        cell=cell.name, corner=corner, models=models, netlist=source_path(cell.netlist),
        options=cfg.options,
        vdd=fmt(vdd), pins=pins, ports=cell.connection(),
        first_load=f"{fmt(cfg.loads_ff[0])}f", sweep=sweep, points=rendered,
        tstep=tstep, tmax=tmax, method=method, widths=widths,
        nodeset=cells.NODESET if gate.hysteresis else None, node=cells.INTERNAL_NODE,
        witness={polarity: {"model": device.model, "w": cell.kit.size_text(device.width),
                            "l": cell.kit.size_text(device.length)}
                 for polarity, device in cell.kit.witness.items()},
    )
    return SessionDeck(cell, corner, deck, expects, points, steps, later, keepers)


def _point(point, gate, header, vdd, widths=(), start=None):
    """Template values of one point: stimulus, window and thresholds."""
    drive = edge(gate, point.arc, point.side, point.slew, point.load, header, start)
    rising_in = point.arc.input_edge == gates.RISE
    rising_out = point.arc.output_edge == gates.RISE
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100
    in_pct = header.input_threshold_pct_rise if rising_in else header.input_threshold_pct_fall
    out_pct = header.output_threshold_pct_rise if rising_out else header.output_threshold_pct_fall
    return {
        "id":           point.id,
        "pin":          point.arc.pin,
        "pwl":          drive.stimulus.texts(vdd),
        "load":         f"{fmt(point.load)}f",
        "stop":         ns(drive.stop),
        "end":          ns(drive.stop - 0.001),
        "td":           ns(drive.time - 0.001),
        "in_edge":      "rise" if rising_in else "fall",
        "out_edge":     "rise" if rising_out else "fall",
        "v_in":         fmt(vdd * in_pct / 100),
        "v_out":        fmt(vdd * out_pct / 100),
        "v_in_first":   fmt(vdd * (low if rising_in else high)),
        "v_in_last":    fmt(vdd * (high if rising_in else low)),
        "v_slew_first": fmt(vdd * (low if rising_out else high)),
        "v_slew_last":  fmt(vdd * (high if rising_out else low)),
        "charge":       point.charge,
        "widths":       widths,
    }


def point_expect(point, widths=()):
    fields = ("delay", "slew", "sin", "cl", "vstart", "vend") + (("q",) if point.charge else ()) \
        + tuple(name for name, _, _ in widths)
    echo = {"sin": point.slew * 1e-9, "cl": point.load * 1e-15,
            **{name: value for name, _, value in widths}}
    return Expect("point", point.id, fields, echo, frozenset({"delay", "slew"}))


def keeper_widths(cell):
    """(field, vector, committed width in m) of every keeper device of the cell."""
    found = cells.keepers(cell) if cell.gate.hysteresis else ()
    return [(k.field, k.vector, k.width * 1e-6) for k in found]


def render_points(cell, header, cfg, points, start=None):
    """Control lines and expects of a later round in an open session."""
    measure = templates.macro_module("spice/points.sp.j2").measure
    widths = keeper_widths(cell)
    vdd = cfg.corner.vdd
    tstep, tmax = step_text(cfg.max_step_ps)
    text = "\n".join(str(measure(_point(p, cell.gate, header, vdd, widths, start), tstep, tmax))
                     for p in points)
    return text, [point_expect(p, widths) for p in points]


# ----------------------------------------------------------------------------
# Keeper probes
# ----------------------------------------------------------------------------
FIGHT_STEP   = SWEEP_STEP
WALK_STEP    = 0.5
WIDTH_DIGITS = 4


def _label(vector):
    return "".join(str(bit) for bit in vector)


def _probe(cell, keepers, widths, rail, identifier):
    return {"cell": cell.name, "keepers": keepers, "widths": widths,
            "nodeset": cells.NODESET, "rail": fmt(rail), "id": identifier}


def _width_echo(keepers, widths):
    return {k.field: widths[k.param] * 1e-6 for k in keepers}


def probe_template_text():
    """Source of the probe template, hashed into the session's cache key."""
    return (templates.ROOT / "spice" / "keeper.sp.j2").read_text()


def probe_id(keeper, width, tag=None):
    """Record id of one probe of `keeper` at `width` um."""
    return f"{keeper.param}.{width:.{WIDTH_DIGITS}f}" + (f".{tag}" if tag else "")


def probe_widths(keepers, keeper, width):
    """Widths of one probe: the probed device at `width`, every other keeper at its
    minimum. The other keeper only helps the opposing block once Z has moved, so
    its minimum is the harder case, and no probe depends on another device's
    committed width (a PMOS drawn too wide would keep the NMOS probes from their
    start states)."""
    return {k.param: (width if k == keeper else k.minimum) for k in keepers}


def output_changes(gate, vectors):
    """Steps 1..len(vectors) - 1 of a walk from NULL at which the gate model's output
    changes."""
    outputs = gate.settled_outputs(vectors, gate.initial_state.output)
    return {k for k in range(1, len(outputs)) if outputs[k] != outputs[k - 1]}


def probe_step_times(count, checks, walk_step=WALK_STEP, changes=(), change_step=FIGHT_STEP):
    """Time each vector 1..count is applied, and the end of its step (ns).

    A fighting change keeps the whole sweep step in which Z must flip, and so
    does a change of Z on the way to the next start state (a set, or a return
    to NULL), because the gate has the same sweep step for it. The other steps
    only move inputs while Z holds, so they may be short; the probe confirms
    each start state before its fighting change.
    """
    applied, ends, time = [], [], T_START
    for k in range(1, count + 1):
        applied.append(time)
        if k in checks:
            time += FIGHT_STEP
        elif k in changes:
            time += change_step
        else:
            time += walk_step
        ends.append(time)
    return applied, ends


def flip_probe(cell, keepers, keeper, width, vdd, max_step_ps=None, tag=None,
               walk_step=WALK_STEP, change_step=FIGHT_STEP):
    """Control text and expect of one flip probe of `keeper` at `width` um."""
    gate = cell.gate
    widths = probe_widths(keepers, keeper, width)
    vectors, checks = gate.probe_walk(keeper.held)
    count = len(vectors) - 1
    applied, ends = probe_step_times(count, set(checks), walk_step,
                                     output_changes(gate, vectors), change_step)
    found = Stimulus.from_vectors(gate.inputs, vectors, applied, [SWEEP_RAMP] * count)
    identifier = probe_id(keeper, width, tag)
    probe = _probe(cell, keepers, widths, vdd, identifier)
    probe.update({
        "pwl":    found.texts(vdd),
        "load":   f"{fmt(SWEEP_LOAD)}f",
        "stop":   ns(ends[-1] + 0.1),
        "checks": [{"start": ns(applied[k - 1] - 0.01),
                    "end":   ns(ends[k - 1] - 0.01)}
                   for k in checks],
    })
    tstep, tmax = step_text(max_step_ps)
    text = str(templates.macro_module("spice/keeper.sp.j2").flip(probe, tstep, tmax))
    fields = tuple(k.field for k in keepers) + tuple(
        name for n in range(len(checks)) for name in (f"s{n}", f"e{n}"))
    return text, [Expect("flip", identifier, fields, _width_echo(keepers, widths))]


def hold_probe(cell, keepers, widths, level, vdd, identifier):
    """Control text and expects of DC points in the kept states of `level`, with n
    set at the rail that it holds there."""
    gate = cell.gate
    states = gate.kept_states(level)
    probe = _probe(cell, keepers, widths, vdd if level == 0 else 0.0, identifier)
    probe["states"] = [{"label": _label(s.vector),
                        "pwl":   Stimulus.held(gate.inputs, s.vector).texts(vdd)}
                       for s in states]
    text = str(templates.macro_module("spice/keeper.sp.j2").hold(probe))
    fields = tuple(k.field for k in keepers) + ("z",)
    expects = [Expect("hold", f"{identifier}.{_label(s.vector)}", fields,
                      _width_echo(keepers, widths)) for s in states]
    return text, expects


def restore(cell, keepers, vdd):
    """Committed widths and the nodeset of NULL, applied before the table points."""
    widths = {k.param: k.width for k in keepers}
    probe = _probe(cell, keepers, widths, vdd, "restored")
    text = str(templates.macro_module("spice/keeper.sp.j2").restore(probe))
    expects = [Expect("keeper", "restored", tuple(k.field for k in keepers),
                      _width_echo(keepers, widths))] if keepers else []
    return text, expects
