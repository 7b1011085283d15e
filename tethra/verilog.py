# ----------------------------------------------------------------------------
# verilog.py: behavioural Verilog view from the gate model
# ----------------------------------------------------------------------------
from tethra import liberty, templates


def _set_condition(gate):
    terms = [f"{gate.weights[pin]}*{pin}" if gate.weights[pin] != 1 else pin for pin in gate.inputs]
    return f"({' + '.join(terms)}) >= {gate.threshold}"


SUPPLY_ORDER = ("power", "ground", "nwell", "pwell")


def render(gate, corner_name, paths, supplies):
    """paths: list of dicts pin, rise, fall (ns) taken from the cell's own tables;
    supplies: the kit's supply pin of each role."""
    return templates.render(
        "verilog/cell.v.j2",
        cell=gate.name, corner=corner_name, ports=list(gate.inputs) + [gate.output],
        inputs=gate.inputs, output=gate.output, hysteresis=gate.hysteresis,
        set_condition=_set_condition(gate) if gate.hysteresis else "",
        null_condition=" & ".join(f"!{pin}" for pin in gate.inputs) if gate.hysteresis else "",
        function=None if gate.hysteresis else liberty.function(gate),
        paths=[{"pin": p["pin"], "rise": f"{p['rise']:.3f}", "fall": f"{p['fall']:.3f}"} for p in paths],
        supplies=[supplies[role] for role in SUPPLY_ORDER],
    )
