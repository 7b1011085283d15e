# ----------------------------------------------------------------------------
# session.py: later rounds of one cell's session
# ----------------------------------------------------------------------------
from tethra import decks, keeper, refine, screening


class Rounds:
    """Keeper probes, table points and refinement, in the worker's open session."""

    def __init__(self, deck, cfg, header):
        self.deck, self.cfg, self.header = deck, cfg, header

    def __call__(self, session, records):
        cell = self.deck.cell
        later = []

        # keeper probes, then the committed widths again
        if cell.gate.hysteresis and self.deck.later is not None:
            later += keeper.probe_session(cell, self.cfg, session)

        # table points, with the screening points of arcs that have several side states
        if self.deck.later is not None:
            later += session.send(*self.deck.later)

        # rest of the grid for the screened side states
        cfg = self.cfg
        measured = refine.measured_from(cell.gate, records + later)
        screens = screening.decide(cell.gate, measured, cfg.slews_ns, cfg.loads_ff)
        rest = screening.rest_points(screens, cfg)
        if rest:
            later += session.send(*decks.render_points(cell, self.header, cfg, rest))

        gate = screening.ScreenedGate(cell.gate, screens)
        later += refine.SessionRefinement(cell, cfg, self.header, gate)(session, records + later)
        return later
