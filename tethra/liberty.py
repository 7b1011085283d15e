# ----------------------------------------------------------------------------
# liberty.py: Liberty view of one cell at one corner
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

import jinja2

from tethra import config

TEMPLATES = config.ROOT / "templates" / "liberty"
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
    run:             str = "tethra build"


def num(value):
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


def _statetable(gate):
    rows = []
    for levels, current, nxt in gate.statetable():
        rows.append(f"{' '.join(levels)} : {current} : {nxt}")
    return ", ".join(rows)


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

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["num"] = num
    return env.get_template("cell.lib.j2").render(
        cell=view.cell, corner=view.corner, run=view.run, header=header_lines,
        templates=[{"name": template_name, "index_1": index_1, "index_2": index_2}],
        area=view.area, inputs=gate.inputs, output=gate.output,
        statetable=_statetable(gate) if gate.hysteresis else None,
        function=None if gate.hysteresis else gate.function(),
        pins=[{"name": pin, **view.pins[pin]} for pin in gate.inputs],
        max_capacitance=view.loads_pf[-1], max_transition=view.slews_ns[-1],
        timings=timings,
    )
