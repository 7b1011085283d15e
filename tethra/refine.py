# ----------------------------------------------------------------------------
# refine.py: grid refinement at cell-centre misfits
# ----------------------------------------------------------------------------
from tethra import decks, tables
from tethra.ngspice import RunFailure

MAX_ADDED = 4
METHOD    = (f"refinement at {tables.HALF_BOUND:g} of max({tables.BOUND_PCT:g} %, "
             f"{tables.BOUND_PS:g} ps), at most {MAX_ADDED} values an axis, "
             f"axis by one-dimensional check")


# ----------------------------------------------------------------------------
# Axis choice
# ----------------------------------------------------------------------------
def edge_ratios(measured, misfit, slews, loads, vdd):
    """Worst one-dimensional miss along each axis at the edge midpoints of a cell."""
    arc, name, i, j = misfit.arc, misfit.table, misfit.i, misfit.j

    def value(s, l):
        return tables.value_at(measured, arc, s, l, name, vdd)

    s_mid, l_mid = misfit.slew, misfit.load
    along_slew = max(tables.ratio(value(s_mid, l) - (value(slews[i], l) + value(slews[i + 1], l)) / 2,
                                  value(s_mid, l)) for l in (loads[j], loads[j + 1]))
    along_load = max(tables.ratio(value(s, l_mid) - (value(s, loads[j]) + value(s, loads[j + 1])) / 2,
                                  value(s, l_mid)) for s in (slews[i], slews[i + 1]))
    return along_slew, along_load


def edge_points(misfit, slews, loads):
    arc, i, j = misfit.arc, misfit.i, misfit.j
    places = [(misfit.slew, loads[j]), (misfit.slew, loads[j + 1]),
              (slews[i], misfit.load), (slews[i + 1], misfit.load)]
    return [decks.Point(arc, side, s, l) for side in arc.side_states for s, l in places]


def candidate(misfit, along_slew, along_load):
    """(rank, axis, value): the axis whose one-dimensional miss is larger, slew on a tie."""
    if along_slew >= along_load:
        return (-along_slew, "slew", tables.rounded(misfit.slew))
    return (-along_load, "load", tables.rounded(misfit.load))


def new_values(candidates, slews, loads, added):
    """Axis values to add this round, best candidate first, at most MAX_ADDED an axis."""
    axes = {"slew": slews, "load": loads}
    new = {"slew": [], "load": []}
    for _, axis, value in sorted(candidates):
        known = set(map(tables.rounded, axes[axis])) | set(new[axis])
        if value not in known and len(added[axis]) + len(new[axis]) < MAX_ADDED:
            new[axis].append(value)
    return new


# ----------------------------------------------------------------------------
# Rounds
# ----------------------------------------------------------------------------
def misfits_of(gate, measured, slews, loads, vdd):
    found = []
    for arc in gate.arcs():
        try:
            table_set, _ = tables.arc_tables(measured, arc, slews, loads, vdd)
        except tables.ArcMiss:
            continue
        found += tables.centre_misfits(measured, arc, table_set, slews, loads, vdd)
    return found


def refine(gate, slews, loads, measured, measure, vdd):
    """Add cell-centre values to the axes while a centre is a misfit.

    measure(points) returns {point_key: record} and is called for points not
    yet in measured. Returns the axes, the values added to each and the rounds.
    """
    slews, loads = list(slews), list(loads)
    added = {"slew": [], "load": []}
    rounds = 0
    for _ in range(4 * MAX_ADDED):
        misfits = misfits_of(gate, measured, slews, loads, vdd)
        if not misfits:
            break

        # one-dimensional checks
        probes = {tables.point_key(*p.key): p for m in misfits for p in edge_points(m, slews, loads)}
        unmeasured = [p for k, p in probes.items() if k not in measured]
        if unmeasured:
            measured.update(measure(unmeasured))
        candidates = [candidate(m, *edge_ratios(measured, m, slews, loads, vdd)) for m in misfits]

        # new axis values
        new = new_values(candidates, slews, loads, added)
        if not new["slew"] and not new["load"]:
            break
        for axis in new:
            added[axis] += new[axis]
        slews = sorted(slews + new["slew"])
        loads = sorted(loads + new["load"])
        wanted = decks.grid_points(gate, slews, loads) + decks.centre_points(gate, slews, loads)
        unmeasured = [p for p in wanted if tables.point_key(*p.key) not in measured]
        rounds += 1
        if unmeasured:
            measured.update(measure(unmeasured))
    return slews, loads, added["slew"], added["load"], rounds


def measured_from(gate, records):
    """Point records keyed by tables.point_key."""
    found = {}
    for record in records:
        if record.kind == "point":
            found[tables.point_key(*decks.point_from_id(gate, record.id).key)] = record
    return found


# ----------------------------------------------------------------------------
# In the session and on replay
# ----------------------------------------------------------------------------
class SessionRefinement:
    """Runs refine() in the worker, over the cell's open ngspice session."""

    def __init__(self, cell, cfg, header, gate=None):
        self.cell, self.cfg, self.header = cell, cfg, header
        self.gate = gate or cell.gate

    def __call__(self, session, records):
        vdd = self.cfg.corner.vdd
        later = []

        def measure(points):
            text, expects = decks.render_points(self.cell, self.header, self.cfg, points)
            found = session.send(text, expects)
            later.extend(found)
            return measured_from(self.cell.gate, found)

        try:
            refine(self.gate, self.cfg.slews_ns, self.cfg.loads_ff,
                   measured_from(self.cell.gate, records), measure, vdd)
        except tables.PointFailure as failure:
            raise RunFailure(self.cell.name, self.cfg.corner.name, None, str(failure)) from None
        return later


def replay(measured, cell=None, corner=None):
    """measure() for a rebuild from records: every point must already be there."""
    def measure(points):
        absent = [p.id for p in points if tables.point_key(*p.key) not in measured]
        if absent:
            raise RunFailure(cell, corner, absent[0], "point missing from the session's records")
        return {}
    return measure
