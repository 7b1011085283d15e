# ----------------------------------------------------------------------------
# session.py: later rounds of one cell's session
# ----------------------------------------------------------------------------
from tethra import keeper, refine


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

        # table points
        if self.deck.later is not None:
            later += session.send(*self.deck.later)

        later += refine.SessionRefinement(cell, self.cfg, self.header)(session, records + later)
        return later
