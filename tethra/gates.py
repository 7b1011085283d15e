# ----------------------------------------------------------------------------
# gates.py: threshold model from the cell name
# ----------------------------------------------------------------------------
from __future__ import annotations

import itertools
import re
from collections import deque
from dataclasses import dataclass, field
from typing import NamedTuple


# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
PINS           = ("A", "B", "C", "D")
MIN_INPUTS     = 2
MAX_INPUTS     = len(PINS)
RISE           = "rise"
FALL           = "fall"
POSITIVE_UNATE = "positive_unate"
NEGATIVE_UNATE = "negative_unate"
THRESHOLD_NAME = re.compile(r"th([0-9])([0-9])(?:w([0-9]))?")
# a kit cell: library prefix, kind and drive (sky130_fd_sc_hd__nor2_1)
KIT_NAME       = re.compile(r"(?P<prefix>[A-Za-z0-9_]+?_)(?P<kind>inv|nor(?P<count>[2-4]))"
                            r"_(?P<drive>[1-9][0-9]*)")

Vector    = tuple[int, ...]
SideState = tuple[tuple[str, int], ...]


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
class State(NamedTuple):
    vector: Vector
    output: int


class Step(NamedTuple):
    pin:    str
    vector: Vector
    output: int


@dataclass(frozen=True)
class Arc:
    pin:          str
    input_edge:   str
    output_edge:  str
    timing_sense: str
    side_states:  tuple[SideState, ...]


@dataclass(frozen=True)
class Stimulus:
    arc:        Arc
    side_state: SideState
    vectors:    tuple[Vector, ...]
    outputs:    tuple[int, ...]


# ----------------------------------------------------------------------------
# Gate model
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Gate:
    name:       str
    inputs:     tuple[str, ...]
    output:     str
    weights:    dict[str, int] = field(hash=False)
    threshold:  int | None
    hysteresis: bool

    @classmethod
    def from_name(cls, name: str) -> Gate:
        return _parse(name)

    @property
    def is_threshold(self) -> bool:
        return self.threshold is not None

    @property
    def null_vector(self) -> Vector:
        return (0,) * len(self.inputs)

    @property
    def initial_state(self) -> State:
        return State(self.null_vector, self.next_output(self.null_vector, 0))

    # ------------------------------------------------------------------------
    # Logic
    # ------------------------------------------------------------------------
    def weighted_sum(self, vector: Vector) -> int:
        self._check(vector)
        return sum(self.weights[pin] * bit for pin, bit in zip(self.inputs, vector))

    def sets(self, vector: Vector) -> bool:
        """True when the vector drives the output high; an inverter is a NOR of one input."""
        if not self.is_threshold:
            return self.is_null(vector)
        return self.weighted_sum(vector) >= self.threshold

    def is_null(self, vector: Vector) -> bool:
        self._check(vector)
        return not any(vector)

    def next_output(self, vector: Vector, previous: int) -> int:
        if not self.is_threshold:
            return int(self.sets(vector))
        if self.sets(vector):
            return 1
        if self.is_null(vector):
            return 0
        return previous

    def settled_outputs(self, vectors: list[Vector], first: int) -> list[int]:
        """Output after each vector, the first vector's output given."""
        outputs = [first]
        for following in vectors[1:]:
            outputs.append(self.next_output(following, outputs[-1]))
        return outputs

    def transition(self, state: State, pin: str) -> State:
        position = self.inputs.index(pin)
        vector = list(state.vector)
        vector[position] ^= 1
        vector = tuple(vector)
        return State(vector, self.next_output(vector, state.output))

    def held_states(self) -> tuple[State, ...]:
        reached = {self.initial_state}
        queue = deque(reached)
        while queue:
            state = queue.popleft()
            for pin in self.inputs:
                following = self.transition(state, pin)
                if following not in reached:
                    reached.add(following)
                    queue.append(following)
        return tuple(sorted(reached))

    def transitions(self) -> tuple[tuple[State, str, State], ...]:
        return tuple((state, pin, self.transition(state, pin))
                     for state in self.held_states() for pin in self.inputs)

    # ------------------------------------------------------------------------
    # Timing arcs
    # ------------------------------------------------------------------------
    def arcs(self) -> tuple[Arc, ...]:
        sense = POSITIVE_UNATE if self.is_threshold else NEGATIVE_UNATE
        arcs = []
        for pin in self.inputs:
            for input_edge in (RISE, FALL):
                if sense == POSITIVE_UNATE:
                    output_edge = input_edge
                else:
                    output_edge = FALL if input_edge == RISE else RISE
                side_states = self._side_states(pin, input_edge, output_edge)
                arcs.append(Arc(pin, input_edge, output_edge, sense, side_states))
        return tuple(arcs)

    def _side_states(self, pin: str, input_edge: str, output_edge: str) -> tuple[SideState, ...]:
        position = self.inputs.index(pin)
        pin_before = 0 if input_edge == RISE else 1
        output_before = 0 if output_edge == RISE else 1
        held = set(self.held_states())
        others = [other for other in self.inputs if other != pin]

        # Side values in ascending binary order, first pin most significant
        side_states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            vector = list(values)
            vector.insert(position, pin_before)
            start = State(tuple(vector), output_before)
            if start in held and self.transition(start, pin).output != output_before:
                side_states.append(tuple(zip(others, values)))
        return tuple(side_states)

    def stimulus(self, arc: Arc, side_state: SideState) -> Stimulus:
        if side_state not in arc.side_states:
            raise ValueError(f"cell {self.name!r}: {side_state} does not sensitise "
                             f"{arc.pin} {arc.input_edge}")
        side = dict(side_state)
        position = self.inputs.index(arc.pin)
        vector = list(self.null_vector)
        vectors = [tuple(vector)]

        def change(index: int, value: int) -> None:
            vector[index] = value
            vectors.append(tuple(vector))

        # Rising arc from NULL
        if arc.input_edge == RISE:
            for index, pin in enumerate(self.inputs):
                if index != position and side[pin]:
                    change(index, 1)
            change(position, 1)

        # Falling arc through DATA
        else:
            for index in range(len(self.inputs)):
                change(index, 1)
            for index, pin in enumerate(self.inputs):
                if index != position and not side[pin]:
                    change(index, 0)
            change(position, 0)

        # Settled outputs
        outputs = self.settled_outputs(vectors, self.initial_state.output)

        start_value = 0 if arc.output_edge == RISE else 1
        if outputs[-2] != start_value or outputs[-1] == start_value:
            raise RuntimeError(f"cell {self.name!r}: stimulus for {arc.pin} "
                               f"{arc.input_edge} does not toggle the output")
        return Stimulus(arc, side_state, tuple(vectors), tuple(outputs))

    def start_vector(self, arc: Arc, side_state: SideState) -> Vector:
        """The arc's start state: side inputs held, the measured pin before its edge."""
        if side_state not in arc.side_states:
            raise ValueError(f"cell {self.name!r}: {side_state} does not sensitise "
                             f"{arc.pin} {arc.input_edge}")
        side = dict(side_state)
        before = 0 if arc.input_edge == RISE else 1
        return tuple(before if pin == arc.pin else side[pin] for pin in self.inputs)

    def forcing_vector(self, arc: Arc, side_state: SideState) -> Vector:
        """Input vector that forces the output to the arc's start level.

        NULL before a set edge. Before a go-to-null edge, the start state with
        the fewest further inputs high that complete the set condition; among
        equal choices the inputs latest in pin order, as signoff's own decks
        take them.
        """
        if not self.is_threshold:
            raise ValueError(f"cell {self.name!r} is not a threshold gate")
        start = self.start_vector(arc, side_state)
        if arc.output_edge == RISE:
            return self.null_vector
        low = [k for k, bit in enumerate(start) if not bit]
        for size in range(1, len(low) + 1):
            found = []
            for chosen in itertools.combinations(low, size):
                vector = tuple(1 if k in chosen else bit for k, bit in enumerate(start))
                if self.sets(vector):
                    found.append((sorted(chosen, reverse=True), vector))
            if found:
                return max(found)[1]
        raise RuntimeError(f"cell {self.name!r}: no input vector forces "
                           f"{arc.pin} {arc.input_edge}'s start level")

    def forced_start(self, arc: Arc, side_state: SideState) -> Stimulus:
        """Forcing vector, one input at a time in pin order to the arc's start
        state, then the edge."""
        forcing = self.forcing_vector(arc, side_state)
        start = self.start_vector(arc, side_state)
        final = tuple(1 - bit if pin == arc.pin else bit
                      for pin, bit in zip(self.inputs, start))
        vectors = [forcing] + _toward(forcing, start)
        if len(vectors) == 1:
            raise RuntimeError(f"cell {self.name!r}: the forcing vector of {arc.pin} "
                               f"{arc.input_edge} is its start state")
        vectors.append(final)

        # The forcing vector alone decides the output, whatever came before,
        # and no settling step may move it.
        level = 0 if arc.output_edge == RISE else 1
        if self.next_output(forcing, 0) != level or self.next_output(forcing, 1) != level:
            raise RuntimeError(f"cell {self.name!r}: vector {forcing} does not force "
                               f"{arc.pin} {arc.input_edge}'s start level")
        outputs = self.settled_outputs(vectors, level)
        if any(o != level for o in outputs[:-1]) or outputs[-1] == level:
            raise RuntimeError(f"cell {self.name!r}: forced start for {arc.pin} "
                               f"{arc.input_edge} does not hold and then toggle the output")
        return Stimulus(arc, side_state, tuple(vectors), tuple(outputs))

    def stimuli(self) -> tuple[Stimulus, ...]:
        return tuple(self.stimulus(arc, side_state)
                     for arc in self.arcs() for side_state in arc.side_states)

    # ------------------------------------------------------------------------
    # States that only the keeper holds
    # ------------------------------------------------------------------------
    def kept_states(self, level: int | None = None) -> tuple[State, ...]:
        """Held states in which neither the set nor the go-to-null condition drives
        the output, of output `level` when it is given."""
        if not self.hysteresis:
            return ()
        return tuple(s for s in self.held_states()
                     if not self.sets(s.vector) and not self.is_null(s.vector)
                     and (level is None or s.output == level))

    def fighting_changes(self, level: int) -> tuple[tuple[State, str], ...]:
        """(state, pin) of every change from a kept state of `level` that completes the
        set condition (level 0) or the go-to-null condition (level 1)."""
        found = []
        for state in self.kept_states(level):
            for pin in self.inputs:
                following = self.transition(state, pin).vector
                if (level == 0 and self.sets(following)) or \
                        (level == 1 and self.is_null(following)):
                    found.append((state, pin))
        return tuple(found)

    def probe_walk(self, level: int) -> tuple[list[Vector], list[int]]:
        """Vectors from NULL through every fighting change of `level`, and the index of
        each vector that a fighting change reaches."""
        null = self.null_vector
        vectors, checks = [null], []
        for state, pin in self.fighting_changes(level):
            # A kept state of Z=1 is reached by lowering inputs from DATA, one of
            # Z=0 by raising them from NULL; no step on the way sets or clears Z.
            if level == 1:
                vectors += _toward(null, (1,) * len(null))
            vectors += _toward(vectors[-1], state.vector)
            vectors.append(self.transition(state, pin).vector)
            checks.append(len(vectors) - 1)
            vectors += _toward(vectors[-1], null)
        return vectors, checks

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------
    def _check(self, vector: Vector) -> None:
        if len(vector) != len(self.inputs) or any(bit not in (0, 1) for bit in vector):
            raise ValueError(f"cell {self.name!r}: vector {vector!r} does not match "
                             f"inputs {self.inputs}")


def gate(name: str) -> Gate:
    return Gate.from_name(name)


def _toward(vector: Vector, target: Vector) -> list[Vector]:
    """Single-input changes from vector to target, first pin first."""
    path, vector = [], list(vector)
    for index, bit in enumerate(target):
        if vector[index] != bit:
            vector[index] = bit
            path.append(tuple(vector))
    return path


# ----------------------------------------------------------------------------
# Name parsing
# ----------------------------------------------------------------------------
def _parse(name: str) -> Gate:
    if name == "inv":
        return Gate(name="inv", inputs=("A",), output="Y", weights={"A": 1},
                    threshold=None, hysteresis=False)

    # kit cells of any drive, with the kit's pin names
    kit_match = KIT_NAME.fullmatch(name) if isinstance(name, str) else None
    if kit_match is not None:
        inputs = PINS[:int(kit_match["count"] or 1)]
        return Gate(name=name, inputs=inputs, output="Y", weights={pin: 1 for pin in inputs},
                    threshold=None, hysteresis=False)

    match = THRESHOLD_NAME.fullmatch(name) if isinstance(name, str) else None
    if match is None:
        raise ValueError(f"unknown cell {name!r}, expected inv, thMN, thMNwK or a kit "
                         "cell LIBRARY__inv_N or LIBRARY__norK_N")
    threshold, count = int(match[1]), int(match[2])
    weight = int(match[3]) if match[3] else 1

    if not MIN_INPUTS <= count <= MAX_INPUTS:
        raise ValueError(f"cell {name!r} has {count} inputs, expected "
                         f"{MIN_INPUTS} to {MAX_INPUTS}")
    if threshold < 1:
        raise ValueError(f"cell {name!r} has threshold {threshold}, expected at least 1")
    if match[3] is not None and not 2 <= weight <= threshold:
        raise ValueError(f"cell {name!r} weighs A at {weight}, expected 2 to "
                         f"the threshold {threshold}")
    total = weight + count - 1
    if threshold > total:
        raise ValueError(f"cell {name!r} has threshold {threshold} above its "
                         f"total weight {total}")

    inputs = PINS[:count]
    weights = {pin: (weight if pin == "A" else 1) for pin in inputs}
    hysteresis = any(0 < sum(weights[pin] * bit for pin, bit in zip(inputs, vector)) < threshold
                     for vector in itertools.product((0, 1), repeat=count))
    return Gate(name=name, inputs=inputs, output="Z", weights=weights,
                threshold=threshold, hysteresis=hysteresis)
