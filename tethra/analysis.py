# ----------------------------------------------------------------------------
# analysis.py: one session's records into results and views
# ----------------------------------------------------------------------------
from dataclasses import replace

from tethra import (capacitance, decks, keeper, liberty, pending, refine, screening, tables,
                    truth, verilog)
from tethra.ngspice import RunFailure, contract
from tethra.pending import Miss
from tethra.report import CellResult, Grid, Sweep, Witness


# ----------------------------------------------------------------------------
# Timing groups
# ----------------------------------------------------------------------------
def timings(cell, corner, measured, slews, loads, vdd, charge, gate=None, config=None):
    """Timing groups, Verilog paths at the charge point, and arc misses; gate is the
    screened gate model whose arcs hold the side states that ran, and config names a
    configuration that is not a sign-off one."""
    gate = gate or cell.gate
    groups, paths, misses = [], [], []
    for pin in gate.inputs:
        arcs = [a for a in gate.arcs() if a.pin == pin]
        timing = liberty.Timing(pin, arcs[0].timing_sense)
        path = {"pin": pin}
        for arc in arcs:
            edge = arc.output_edge
            key = pending.arc_key(cell.name, corner, pin, gate.output, edge, config)
            try:
                table_set, _ = tables.arc_tables(measured, arc, slews, loads, vdd)
                misfits = tables.centre_misfits(measured, arc, table_set, slews, loads, vdd)
            except tables.ArcMiss as miss:
                misses.append(Miss(key, str(miss)))
                continue
            if misfits:
                m = tables.worst(misfits)
                misses.append(Miss(key, (
                    f"{m.table} misses the centre at slew {m.slew:g} ns load {m.load:g} fF by "
                    f"{m.error_pct:.2f} % ({m.error_ps:.2f} ps) after refinement")))
                continue
            timing.tables[f"cell_{edge}"] = table_set["delay"]
            timing.tables[f"{edge}_transition"] = table_set["slew"]
            path[edge] = tables.interpolate(table_set["delay"], charge[0], charge[1] / 1000)
        if timing.tables:
            groups.append(timing)
        if "rise" in path and "fall" in path:
            paths.append(path)
    return groups, paths, misses


# ----------------------------------------------------------------------------
# Replayed grid
# ----------------------------------------------------------------------------
def check_points(deck, corner, records):
    """Hold every point record to the expect of its point, as the parser did, so
    that a record of a later round read back from the cache meets the same
    contract; the first points of the deck say where the charge is measured."""
    cell = deck.cell
    widths = decks.keeper_widths(cell)
    charged = {p.key for p in deck.points if p.charge}
    for record in records:
        if record.kind != "point":
            continue
        try:
            point = decks.point_from_id(cell.gate, record.id)
        except ValueError as error:
            raise RunFailure(cell.name, corner, record.point, str(error)) from None
        point = replace(point, charge=point.key in charged)
        reason = contract(record, decks.point_expect(point, widths))
        if reason is not None:
            raise RunFailure(cell.name, corner, record.point, reason)


def replayed_grid(name, gate, cfg, measured):
    """Screens, screened gate and grid that the session ran, from its point records;
    a screened or refinement point missing from them is a run failure naming it."""
    corner = cfg.corner.name
    replay = refine.replay(measured, name, corner)
    screens = screening.decide(gate, measured, cfg.slews_ns, cfg.loads_ff)
    replay(screening.rest_points(screens, cfg))
    screened = screening.ScreenedGate(gate, screens)
    slews, loads, added_slews, added_loads, rounds = refine.refine(
        screened, cfg.slews_ns, cfg.loads_ff, measured, replay, cfg.corner.vdd)
    grid = Grid(tuple(slews), tuple(loads), tuple(added_slews), tuple(added_loads), rounds)
    return screens, screened, grid


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
def analyse(deck, cfg, header, records, area):
    """Result of one cell, and its Liberty and Verilog text (None when left out)."""
    cell, corner, vdd = deck.cell, cfg.corner.name, cfg.corner.vdd
    gate = cell.gate
    result = CellResult(cell.name, corner)
    config = None if cfg.sign_off else cfg.name
    cell_key = pending.cell_key(cell.name, corner, config)

    # witness
    witness = next(r for r in records if r.kind == "witness")
    result.witness = Witness(witness.values["id_n"] * 1e6, witness.values["id_p"] * 1e6)

    # keeper probes, whatever the sweep gives
    if deck.later is not None and gate.hysteresis:
        result.keeper = keeper.from_records(cell, cfg, records)

    # sweep
    verdicts = truth.judge(records, deck.sweep, vdd)
    failed = [v for v in verdicts if not v.passed]
    result.sweep = Sweep(len(verdicts), len(failed))
    if failed:
        result.misses.append(Miss(cell_key, f"truth sweep fails {len(failed)} of {len(verdicts)} "
                                            f"steps, first {failed[0].describe()}"))
    if failed or not cfg.tables:
        return result, None

    # DC hold of every held state at the committed widths
    if result.keeper is not None:
        held = result.keeper.hold_failures(vdd)
        if held:
            label, level, z = held[0]
            result.misses.append(Miss(cell_key, (
                f"DC hold fails in {len(held)} held states, first {label} holding Z={level} "
                f"with Z at {z:.3f} V")))
            return result, None

    # screening and refinement that the session ran, replayed from its records
    check_points(deck, corner, records)
    measured = refine.measured_from(gate, records)
    result.screens, screened, result.grid = replayed_grid(cell.name, gate, cfg, measured)
    slews, loads = result.grid.slews_ns, result.grid.loads_ff

    # tables and capacitance
    charge = decks.charge_point(cfg)
    groups, paths, misses = timings(cell, corner, measured, slews, loads, vdd, charge, screened,
                                    config)
    result.misses += misses
    charge_records = {(p.arc.pin, p.arc.input_edge, p.side): measured[tables.point_key(*p.key)]
                      for p in deck.points if p.charge}
    result.capacitance_pf = capacitance.pins(gate, charge_records, vdd)
    if not groups:
        first = misses[0]
        result.misses.append(Miss(cell_key, f"every arc of the cell is left out, first "
                                            f"{first.key}: {first.reason}"))
        return result, None

    view = liberty.CellView(cell.name, cfg.corner, gate, area, result.capacitance_pf, groups,
                            tuple(slews), tuple(load / 1000 for load in loads),
                            supplies=dict(cell.kit.supplies), pg_pins=cell.kit.voltage_map,
                            run=f"tethra build, configuration {cfg.name}")
    return result, (liberty.render(view, header.liberty_lines()),
                    verilog.render(gate, corner, paths, cell.kit.supplies))
