# ----------------------------------------------------------------------------
# capacitance.py: pin capacitance from integrated source charge
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from tethra import cells, decks, templates
from tethra.jobs import Job, run_jobs
from tethra.ngspice import Expect, RunFailure

PICO  = 1e12
EDGES = ("rise", "fall")

# Bound of the two methods' agreement, relative to the first method. The
# slack of one part in 1e9 keeps a difference of exactly 5 % from failing on
# binary rounding.
AGREEMENT_PCT   = 5.0
AGREEMENT_SLACK = 1e-9


class CapacitanceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Charge integration
# ----------------------------------------------------------------------------
def from_charge(charge, edge, vdd):
    """Pin capacitance in pF from the integral of the input source's current.

    ngspice's i(V) is positive into the source's positive node, so a source
    that charges the pin on a rising edge returns a negative integral.
    """
    if edge not in ("rise", "fall"):
        raise CapacitanceError(f"unknown edge {edge!r}")
    if vdd <= 0:
        raise CapacitanceError(f"supply {vdd} V is not positive")
    delivered = -charge if edge == "rise" else charge
    if not delivered > 0:
        raise CapacitanceError(f"{edge} edge drew {delivered:.3e} C, not a positive charge")
    return delivered / vdd * PICO


def pin_values(rise_values, fall_values):
    """Liberty rise, fall and mean capacitance from per-state values (largest state wins)."""
    if not rise_values or not fall_values:
        raise CapacitanceError("a pin needs at least one rising and one falling measurement")
    rise = max(rise_values)
    fall = max(fall_values)
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def pins(gate, charge_records, vdd):
    """Liberty capacitances of every input pin.

    charge_records maps (pin, input edge, side state) to the record of the
    charge point, which holds the integrated source charge q.
    """
    values = {}
    for pin in gate.inputs:
        per_edge = {"rise": [], "fall": []}
        for arc in (a for a in gate.arcs() if a.pin == pin):
            for side in arc.side_states:
                record = charge_records.get((pin, arc.input_edge, side))
                if record is None or "q" not in record.values:
                    raise CapacitanceError(f"{gate.name} pin {pin}: no charge record for the "
                                           f"{arc.input_edge} edge, side {decks.side_label(side)}")
                per_edge[arc.input_edge].append(from_charge(record.values["q"],
                                                            arc.input_edge, vdd))
        values[pin] = pin_values(per_edge["rise"], per_edge["fall"])
    return values


# ----------------------------------------------------------------------------
# Second method: a real driver's supply charge
# ----------------------------------------------------------------------------
def _pin_cell(cell, pin, corner_name, netlist):
    try:
        target = cells.cell(cell, netlist)
    except cells.CellError as error:
        raise CapacitanceError(f"{cell} {corner_name}: {error}") from None
    if pin not in target.gate.inputs:
        raise CapacitanceError(f"{cell}: no input pin {pin}")
    return target


def second_method_deck(cell, pin, cfg, header, netlist=None, driver=None, models=None):
    """Deck and expects of the driver-charge measurement of one pin at the charge point."""
    corner = cfg.corner
    vdd = corner.vdd
    target = _pin_cell(cell, pin, corner.name, netlist)
    models = Path(models or target.kit.model_path())
    if not models.is_file():
        raise CapacitanceError(f"{cell} {corner.name}: model file {models} not found")
    try:
        drive = cells.cell("inv", driver)
    except cells.CellError as error:
        raise CapacitanceError(f"{cell} {corner.name}: {error}") from None
    gate = target.gate
    slew, load = decks.charge_point(cfg)
    others = [p for p in gate.inputs if p != pin]

    edges, expects = [], []
    for arc in (a for a in gate.arcs() if a.pin == pin):
        drive_edge = decks.edge(gate, arc, arc.side_states[0], slew, load, header)
        inputs = drive_edge.stimulus
        edges.append({
            "name":   arc.input_edge,
            "drive":  inputs.inverted().pwl(pin, vdd),
            "others": {o: inputs.pwl(o, vdd) for o in others},
            "source": "vd" if arc.input_edge == "rise" else "vs",
            "start":  decks.ns(drive_edge.time - 0.001),
            "stop":   decks.ns(drive_edge.stop),
            "end":    decks.ns(drive_edge.stop - 0.001),
        })
        swing = vdd if arc.input_edge == "rise" else 0.0
        expects.append(Expect("second_method", arc.input_edge, ("q_loaded", "q_bare", "swing"),
                              {"swing": swing}, frozenset(), zero_tolerance=0.01 * vdd))

    tstep, tmax = decks.step_text(cfg.max_step_ps)
    deck = templates.render(
        "spice/second_method.sp.j2",
        cell=cell, pin=pin, corner=corner, models=models,
        netlist=decks.source_path(target.netlist), driver=decks.source_path(drive.netlist),
        vdd=decks.fmt(vdd), others=others, ports=target.connection(),
        loaded=drive.connection(**_driver_nets(drive, "loaded", f"in_{pin}")),
        bare=drive.connection(**_driver_nets(drive, "bare", "bare")),
        load=f"{decks.fmt(load)}f", edges=edges, tstep=tstep, tmax=tmax)
    return deck, expects


def _driver_nets(drive, name, output):
    """Driver nets with supplies of its own, whose charge is integrated."""
    nets = {drive.gate.inputs[0]: "drive", drive.gate.output: output}
    for role, net in (("ground", "vss"), ("pwell", "vss"), ("power", "vdd"), ("nwell", "vdd")):
        nets[drive.supply(role)] = f"drv_{net}_{name}"
    return nets


def second_method(records, vdd):
    """Pin capacitance in pF per input edge from the loaded and bare driver charges."""
    values = {}
    for record in records:
        if record.kind != "second_method":
            continue
        if record.id in values:
            raise CapacitanceError(f"second method: two records for the {record.id} edge")
        absent = [name for name in ("q_loaded", "q_bare") if name not in record.values]
        if absent:
            raise CapacitanceError(f"second method: record {record.id} holds no {absent[0]}")
        difference = record.values["q_loaded"] - record.values["q_bare"]
        values[record.id] = from_charge(difference, record.id, vdd)
    if set(values) != {"rise", "fall"}:
        raise CapacitanceError(f"second method needs a rise and a fall record, found {sorted(values)}")
    return values


# ----------------------------------------------------------------------------
# Both methods on one pin
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Agreement:
    edge:       str
    first:      float
    second:     float
    difference: float

    @property
    def within(self):
        """True when the second method lies within the bound of the first."""
        return abs(self.difference) <= AGREEMENT_PCT / 100 * (1 + AGREEMENT_SLACK)


def agreements(first, second):
    """Agreement per edge of first- and second-method values in pF, keyed by edge."""
    for name, values in (("first", first), ("second", second)):
        if set(values) != set(EDGES):
            raise CapacitanceError(f"{name} method needs a rise and a fall value, "
                                   f"found {sorted(values)}")
    found = {}
    for edge in EDGES:
        if not first[edge] > 0:
            raise CapacitanceError(f"first method gives {first[edge]!r} pF on the {edge} edge, "
                                   "not a positive capacitance")
        found[edge] = Agreement(edge, first[edge], second[edge],
                                (second[edge] - first[edge]) / first[edge])
    return found


def past_limit(found):
    """Agreements whose difference exceeds the bound, rise first."""
    return [found[edge] for edge in EDGES if not found[edge].within]


def first_method_deck(cell, pin, cfg, header, netlist=None, models=None):
    """Session deck of the charge points of one pin's arcs, without the sweep."""
    target = _pin_cell(cell, pin, cfg.corner.name, netlist)
    gate = target.gate
    slew, load = decks.charge_point(cfg)
    points = [decks.Point(arc, arc.side_states[0], slew, load, True)
              for arc in gate.arcs() if arc.pin == pin]
    try:
        return decks.render(target, cfg, header, points=points, models=models, with_sweep=False)
    except FileNotFoundError as error:
        raise CapacitanceError(str(error)) from None


def first_method(gate, records, pin, vdd):
    """Pin capacitance in pF per input edge from the charge points of one pin."""
    values = {}
    for record in records:
        if record.kind != "point":
            continue
        try:
            point = decks.point_from_id(gate, record.id)
        except ValueError as error:
            raise CapacitanceError(str(error)) from None
        if point.arc.pin != pin:
            continue
        edge = point.arc.input_edge
        if edge in values:
            raise CapacitanceError(f"{gate.name} pin {pin}: two charge records for the {edge} edge")
        if "q" not in record.values:
            raise CapacitanceError(f"{gate.name} pin {pin}: record {record.id} holds no charge q")
        values[edge] = from_charge(record.values["q"], edge, vdd)
    if set(values) != set(EDGES):
        raise CapacitanceError(f"{gate.name} pin {pin}: first method needs a rise and a fall "
                               f"charge record, found {sorted(values)}")
    return values


def compare_methods(cell, pin, cfg, header, cache_root, runs_root, workers=None,
                    use_cache=True, netlist=None, driver=None, models=None):
    """Both methods on one pin at the charge point: {edge: Agreement}.

    A run that fails raises its RunFailure.
    """
    second_deck, second_expects = second_method_deck(cell, pin, cfg, header, netlist, driver,
                                                     models)
    first = first_method_deck(cell, pin, cfg, header, netlist, models)
    corner = cfg.corner.name
    labels = {"first": f"pin {pin} first method", "second": f"pin {pin} second method"}
    outcomes = run_jobs([Job(cell, corner, first.deck, first.expects, labels["first"],
                             weight=len(first.expects)),
                         Job(cell, corner, second_deck, second_expects, labels["second"],
                             weight=len(second_expects))],
                        workers=workers, cache_root=cache_root, runs_root=runs_root,
                        use_cache=use_cache)
    for outcome in outcomes.values():
        if isinstance(outcome, RunFailure):
            raise outcome

    vdd = cfg.corner.vdd
    return agreements(first_method(first.gate, outcomes[labels["first"]], pin, vdd),
                      second_method(outcomes[labels["second"]], vdd))
