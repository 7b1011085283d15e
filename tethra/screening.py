# ----------------------------------------------------------------------------
# screening.py: side states screened at five grid points
# ----------------------------------------------------------------------------
from dataclasses import dataclass, replace

from tethra import decks, tables

METHOD = ("side states screened at the four grid corners and the centre, one kept where it "
          "is the slowest at all five, every state run otherwise")


@dataclass(frozen=True)
class Screen:
    """Side states of one arc that run over the rest of the grid, and why."""
    arc:    object
    states: tuple
    reason: str
    saved:  int = 0


def points_beyond(slews, loads):
    """Grid points and cell centres of one state outside the five screening points."""
    return len(slews) * len(loads) + (len(slews) - 1) * (len(loads) - 1) - \
        len(decks.screening_places(slews, loads))


def decide(gate, measured, slews, loads):
    """Screen of every arc from the records of its screening points."""
    places = decks.screening_places(slews, loads)
    per_state = points_beyond(slews, loads)
    screens = {}
    for arc in gate.arcs():
        key = (arc.pin, arc.input_edge)
        if len(arc.side_states) == 1:
            screens[key] = Screen(arc, arc.side_states, "one side state")
            continue
        slowest = [tables.slowest_side(measured, arc, slew, load) for slew, load in places]
        if None in slowest:
            slew, load = places[slowest.index(None)]
            screens[key] = Screen(arc, arc.side_states, (
                f"a delay is missing at slew {slew:g} ns load {load:g} fF, so every state runs"))
        elif len(set(slowest)) == 1:
            screens[key] = Screen(arc, (slowest[0],), (
                f"{decks.side_label(slowest[0])} is the slowest at all five screening points"),
                (len(arc.side_states) - 1) * per_state)
        else:
            names = ", ".join(f"{decks.side_label(s)} at {sl:g} ns {ld:g} fF"
                              for s, (sl, ld) in zip(slowest, places))
            screens[key] = Screen(arc, arc.side_states, (
                f"the slowest state changes ({names}), so every state runs"))
    return screens


def rest_points(screens, cfg):
    """Points still to run for every screened arc."""
    return [point for screen in screens.values() if len(screen.arc.side_states) > 1
            for point in decks.rest_points(screen.arc, screen.states, cfg)]


class ScreenedGate:
    """The gate model with each arc's side states cut to the screened ones."""

    def __init__(self, gate, screens):
        self.gate = gate
        self.screened = tuple(replace(arc, side_states=screens[(arc.pin, arc.input_edge)].states)
                              for arc in gate.arcs())

    def arcs(self):
        return self.screened

    def __getattr__(self, name):
        return getattr(self.gate, name)
