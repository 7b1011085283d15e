# ----------------------------------------------------------------------------
# liberty.py: Liberty view of one cell at one corner
# ----------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

from tethra import config, templates

TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class Timing:
    pin:    str
    sense:  str
    tables: dict = field(default_factory=dict)


@dataclass
class CellView:
    cell:            str
    corner:          config.Corner
    gate:            object
    area:            float
    pins:            dict
    timings:         list
    slews_ns:        tuple
    loads_pf:        tuple
    supplies:        dict = field(default_factory=dict)   # role -> pin name
    pg_pins:         bool = True                          # voltage_map and pg_pin groups
    run:             str = "tethra build"


num = templates.number


# ----------------------------------------------------------------------------
# Function and statetable
# ----------------------------------------------------------------------------
def statetable(gate):
    """Rows (input levels, current IQ, next IQ) of a hysteresis gate."""
    if not gate.hysteresis:
        raise ValueError(f"cell {gate.name!r} is combinational, use function()")
    rows = []
    for vector in itertools.product((0, 1), repeat=len(gate.inputs)):
        levels = tuple("H" if bit else "L" for bit in vector)
        if gate.sets(vector):
            next_state = "H"
        elif gate.is_null(vector):
            next_state = "L"
        else:
            next_state = "N"
        rows.append((levels, "-", next_state))
    return tuple(rows)


def function(gate):
    """Boolean function text of a combinational gate."""
    if not gate.is_threshold:
        if len(gate.inputs) == 1:
            return f"!{gate.inputs[0]}"
        return f"!({' | '.join(gate.inputs)})"
    if gate.hysteresis:
        raise ValueError(f"cell {gate.name!r} holds state, use statetable()")

    # minimal set terms
    terms = []
    for size in range(1, len(gate.inputs) + 1):
        for pins in itertools.combinations(gate.inputs, size):
            weight = sum(gate.weights[pin] for pin in pins)
            covered = any(set(term) <= set(pins) for term in terms)
            if weight >= gate.threshold and not covered:
                terms.append(pins)

    products = [" & ".join(pins) for pins in terms]
    if len(products) > 1:
        products = [f"({product})" if len(pins) > 1 else product
                    for product, pins in zip(products, terms)]
    return " | ".join(products)


def _statetable_text(gate):
    return ", ".join(f"{' '.join(levels)} : {current} : {nxt}"
                     for levels, current, nxt in statetable(gate))


# ----------------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------------

def render(view, header_lines):
    gate = view.gate
    template_name = f"tethra_{len(view.slews_ns)}x{len(view.loads_pf)}"
    index_1 = [num(v) for v in view.slews_ns]
    index_2 = [num(v) for v in view.loads_pf]
    timings = []
    for timing in view.timings:
        tables = []
        for kind in TABLE_KINDS:
            if kind not in timing.tables:
                continue
            table = timing.tables[kind]
            tables.append({
                "kind":     kind,
                "template": template_name,
                "index_1":  [num(v) for v in table.index_1],
                "index_2":  [num(v) for v in table.index_2],
                "rows":     [[num(v) for v in row] for row in table.values],
            })
        timings.append({"pin": timing.pin, "sense": timing.sense, "tables": tables})

    return templates.render(
        "liberty/cell.lib.j2",
        cell=view.cell, corner=view.corner, run=view.run, header=header_lines,
        templates=[{"name": template_name, "index_1": index_1, "index_2": index_2}],
        area=view.area, inputs=gate.inputs, output=gate.output,
        statetable=_statetable_text(gate) if gate.hysteresis else None,
        function=None if gate.hysteresis else function(gate),
        pins=[{"name": pin, **view.pins[pin]} for pin in gate.inputs],
        max_capacitance=view.loads_pf[-1], max_transition=view.slews_ns[-1],
        timings=timings, supply=view.supplies, pg_pins=view.pg_pins,
    )
