# ----------------------------------------------------------------------------
# session.py: later rounds and weight of one cell's session
# ----------------------------------------------------------------------------
from tethra import decks, keeper, refine, screening

# Records that one keeper device's probes print, as a th22 at ss_125C_1v60
# needs them: about 15 probes, each about four sweep steps long.
PROBE_WEIGHT = 60


def weight(deck, cfg=None):
    """Records a session will print, by which the jobs are ordered longest first.

    With a configuration that runs tables, every arc with several side states
    counts one state over the rest of its grid, the least that screening keeps.
    """
    later = len(deck.later[1]) if deck.later else 0
    rest = 0
    if cfg is not None and cfg.tables:
        rest = screening.points_beyond(cfg.slews_ns, cfg.loads_ff) * \
            sum(1 for arc in deck.gate.arcs() if len(arc.side_states) > 1)
    return len(deck.expects) + later + PROBE_WEIGHT * len(deck.keepers) + rest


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
        if not self.cfg.tables:
            return later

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
