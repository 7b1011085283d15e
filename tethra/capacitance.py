# ----------------------------------------------------------------------------
# capacitance.py: pin capacitance from integrated source charge
# ----------------------------------------------------------------------------
PICO = 1e12


class CapacitanceError(Exception):
    pass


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


# ----------------------------------------------------------------------------
# Second method: a real driver's supply charge
# ----------------------------------------------------------------------------
def second_method_deck(cell, pin, cfg, header, netlist=None, driver=None, models=None):
    """Deck and expects for the driver-charge measurement of one pin at the charge point."""
    import jinja2
    from pathlib import Path

    from tethra import config, decks, gates
    from tethra.ngspice import Expect

    gate = gates.gate(cell)
    corner = cfg.corner
    vdd = corner.vdd
    netlist = Path(netlist or config.ROOT / "cells" / f"{cell}.sp").resolve()
    driver = Path(driver or config.ROOT / "cells" / "inv.sp")
    models = Path(models or config.model_library())
    for path in (netlist, driver, models):
        if not path.is_file():
            raise CapacitanceError(f"{cell} {corner.name}: {path} not found")
    slew, load = decks.charge_point(cfg)
    ramp = header.ramp_time(slew)
    names = decks.ports(netlist.read_text(), cell)
    nets = {p: f"in_{p}" for p in gate.inputs}
    nets.update({gate.output: "out", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"})
    pins = list(gate.inputs)
    others = [p for p in pins if p != pin]

    edges, expects = [], []
    for arc in (a for a in gate.arcs() if a.pin == pin):
        stimulus = gate.stimulus(arc, arc.side_states[0])
        n = len(stimulus.vectors) - 1
        times = [decks.T_START + k * decks.PREP_STEP for k in range(n)]
        ramps = [decks.PREP_RAMP] * (n - 1) + [ramp]
        changes = decks._changes(pins, stimulus.vectors, times, ramps)
        inverted = [(t, r, 1 - level) for t, r, level in changes[pin]]
        edge_time = times[-1]
        stop = edge_time + decks.WINDOW_BASE + decks.WINDOW_PER_F * load + ramp
        edges.append({
            "name":   arc.input_edge,
            "drive":  decks._pwl(inverted, vdd, level=1),
            "others": {o: decks._pwl(changes[o], vdd) for o in others},
            "source": "vd" if arc.input_edge == "rise" else "vs",
            "start":  decks._ns(edge_time - 0.001),
            "stop":   decks._ns(stop),
            "end":    decks._ns(stop - 0.001),
        })
        swing = vdd if arc.input_edge == "rise" else 0.0
        expects.append(Expect("second", arc.input_edge, ("q_loaded", "q_bare", "swing"),
                              {"swing": swing}, frozenset(), zero_tolerance=0.01 * vdd))

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(config.ROOT / "templates" / "spice"),
                             trim_blocks=True, lstrip_blocks=True,
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    deck = env.get_template("capcheck.sp.j2").render(
        cell=cell, pin=pin, corner=corner, models=models, netlist=netlist, driver=driver,
        vdd=decks._fmt(vdd), others=others, ports=" ".join(nets[n] for n in names),
        load=f"{decks._fmt(load)}f", edges=edges, tstep=decks._ns(decks.TSTEP),
        tmax=decks._ns(decks.TMAX))
    return deck, expects


def second_method(records, vdd):
    """Pin capacitance in pF per input edge from the loaded and bare driver charges."""
    values = {}
    for record in records:
        if record.kind != "second":
            continue
        difference = record.values["q_loaded"] - record.values["q_bare"]
        values[record.id] = from_charge(difference, record.id, vdd)
    if set(values) != {"rise", "fall"}:
        raise CapacitanceError(f"second method needs a rise and a fall record, found {sorted(values)}")
    return values
