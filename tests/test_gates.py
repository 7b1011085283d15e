# ----------------------------------------------------------------------------
# test_gates.py: threshold model, arcs and covering walk
# ----------------------------------------------------------------------------
from collections import deque

import numpy as np
import pytest
from scipy.optimize import linprog

from tethra import liberty
from tethra.gates import Gate, State, gate
from tethra.walk import covering_walk

RELEASE      = ("inv", "th12", "th22", "th23", "th33", "th34w2")
BAD_NAMES    = ("nokit", "th32", "th05", "th34w9", "th15", "th11", "th34w1",
                "th22w", "TH22", " th22", "th22\n", "")
WALK_LENGTHS = {"th33": 54, "th34w2": 133}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def side(**values):
    return tuple(sorted(values.items()))


def arc(cell, pin, edge):
    return next(a for a in cell.arcs() if a.pin == pin and a.input_edge == edge)


def flip(vector, position):
    return tuple(bit ^ (index == position) for index, bit in enumerate(vector))


def state_graph(cell):
    states = cell.held_states()
    index = {state: number for number, state in enumerate(states)}
    edges = []
    for state in states:
        for position in range(len(cell.inputs)):
            vector = flip(state.vector, position)
            target = State(vector, cell.next_output(vector, state.output))
            edges.append((index[state], position, index[target]))
    return states, index, edges


def lp_minimum_length(cell):
    """Edges plus the least extra traversals over every end node, by LP."""
    states, index, edges = state_graph(cell)
    start = index[cell.initial_state]
    incidence = np.zeros((len(states), len(edges)))
    for column, (source, _, target) in enumerate(edges):
        incidence[source, column] += 1
        incidence[target, column] -= 1
    deficit = -incidence.sum(axis=1)

    best = None
    for end in range(len(states)):
        demand = deficit.copy()
        demand[start] += 1
        demand[end] -= 1
        result = linprog(np.ones(len(edges)), A_eq=incidence, b_eq=demand,
                         bounds=(0, None), method="highs")
        if result.status == 0:
            best = result.fun if best is None else min(best, result.fun)
    return len(edges) + round(best)


def brute_force_length(cell):
    """Shortest covering walk by search over (state, covered edges)."""
    states, index, edges = state_graph(cell)
    width = len(cell.inputs)
    successor = {(source, pin): target for source, pin, target in edges}
    full = (1 << len(edges)) - 1
    origin = (index[cell.initial_state], 0)
    depth = {origin: 0}
    queue = deque([origin])
    while queue:
        node, covered = queue.popleft()
        if covered == full:
            return depth[(node, covered)]
        for pin in range(width):
            following = (successor[(node, pin)], covered | 1 << (node * width + pin))
            if following not in depth:
                depth[following] = depth[(node, covered)] + 1
                queue.append(following)
    raise AssertionError("walk never covers every edge")


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", RELEASE)
def test_release_names_parse(name):
    cell = gate(name)
    assert cell == Gate.from_name(name)
    assert cell.name == name


@pytest.mark.parametrize("name", BAD_NAMES)
def test_bad_names_raise(name):
    with pytest.raises(ValueError) as error:
        gate(name)
    assert repr(name) in str(error.value)


def test_parsed_fields():
    inverter = gate("inv")
    assert (inverter.inputs, inverter.output, inverter.hysteresis) == (("A",), "Y", False)

    cell = gate("th34w2")
    assert cell.inputs == ("A", "B", "C", "D")
    assert cell.output == "Z"
    assert cell.weights == {"A": 2, "B": 1, "C": 1, "D": 1}
    assert cell.threshold == 3


# ----------------------------------------------------------------------------
# Set, null and hold
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, vector, previous, expected", [
    ("th22",   (1, 1),       0, 1),
    ("th22",   (0, 0),       1, 0),
    ("th22",   (1, 0),       0, 0),
    ("th22",   (0, 1),       1, 1),
    ("th23",   (0, 1, 1),    0, 1),
    ("th23",   (1, 0, 0),    0, 0),
    ("th23",   (0, 0, 1),    1, 1),
    ("th34w2", (1, 1, 0, 0), 0, 1),
    ("th34w2", (0, 1, 1, 1), 0, 1),
    ("th34w2", (1, 0, 0, 0), 0, 0),
    ("th34w2", (1, 0, 0, 0), 1, 1),
    ("th34w2", (0, 1, 1, 0), 0, 0),
    ("th34w2", (0, 0, 0, 0), 1, 0),
    ("inv",    (0,),         0, 1),
    ("inv",    (1,),         1, 0),
])
def test_next_output(name, vector, previous, expected):
    assert gate(name).next_output(vector, previous) == expected


def test_hysteresis_flag():
    assert not gate("th12").hysteresis
    assert not gate("inv").hysteresis
    assert gate("th22").hysteresis
    assert gate("th34w2").hysteresis


def test_held_states():
    assert gate("inv").held_states() == (State((0,), 1), State((1,), 0))
    assert gate("th22").held_states() == (
        State((0, 0), 0), State((0, 1), 0), State((0, 1), 1),
        State((1, 0), 0), State((1, 0), 1), State((1, 1), 1))


# ----------------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, pin, edge, expected", [
    ("th22",   "A", "rise", [side(B=1)]),
    ("th22",   "A", "fall", [side(B=0)]),
    ("th12",   "A", "rise", [side(B=0)]),
    ("th23",   "A", "rise", [side(B=0, C=1), side(B=1, C=0)]),
    ("th34w2", "A", "rise", [side(B=0, C=0, D=1), side(B=0, C=1, D=0),
                             side(B=0, C=1, D=1), side(B=1, C=0, D=0),
                             side(B=1, C=0, D=1), side(B=1, C=1, D=0)]),
    ("th34w2", "B", "rise", [side(A=0, C=1, D=1), side(A=1, C=0, D=0)]),
])
def test_side_states(name, pin, edge, expected):
    found = arc(gate(name), pin, edge).side_states
    assert set(found) == set(reversed(expected))
    assert list(found) == expected


def test_threshold_arcs():
    cell = gate("th34w2")
    arcs = cell.arcs()
    assert [(a.pin, a.input_edge) for a in arcs] == [
        (pin, edge) for pin in cell.inputs for edge in ("rise", "fall")]
    assert all(a.output_edge == a.input_edge for a in arcs)
    assert all(a.timing_sense == "positive_unate" for a in arcs)


def test_inverter_arcs():
    arcs = gate("inv").arcs()
    assert [(a.pin, a.input_edge, a.output_edge) for a in arcs] == [
        ("A", "rise", "fall"), ("A", "fall", "rise")]
    assert all(a.timing_sense == "negative_unate" for a in arcs)
    assert all(a.side_states == ((),) for a in arcs)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def test_stimulus_th22_fall():
    cell = gate("th22")
    stimulus = cell.stimulus(arc(cell, "A", "fall"), side(B=0))
    assert stimulus.vectors == ((0, 0), (1, 0), (1, 1), (1, 0), (0, 0))
    assert stimulus.outputs == (0, 0, 1, 1, 0)


def test_stimulus_th34w2_rise():
    cell = gate("th34w2")
    stimulus = cell.stimulus(arc(cell, "B", "rise"), side(A=1, C=0, D=0))
    assert stimulus.vectors == ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0))
    assert stimulus.outputs == (0, 0, 1)

    stimulus = cell.stimulus(arc(cell, "A", "rise"), side(B=0, C=1, D=1))
    assert stimulus.vectors == ((0, 0, 0, 0), (0, 0, 1, 0), (0, 0, 1, 1), (1, 0, 1, 1))
    assert stimulus.outputs == (0, 0, 0, 1)


def test_stimulus_rejects_foreign_side_state():
    cell = gate("th22")
    with pytest.raises(ValueError):
        cell.stimulus(arc(cell, "A", "rise"), side(B=0))


# The forcing vector of every falling arc of every hysteresis gate, listed
# from the gate's truth table apart from the gate model: the start state with
# the fewest further inputs that set the output, the latest pins on a tie.
# Every rising arc starts from NULL.
FORCING = {
    "th22":   {"A": (1, 1), "B": (1, 1)},
    "th23":   {"A": (1, 0, 1), "B": (0, 1, 1), "C": (0, 1, 1)},
    "th33":   {"A": (1, 1, 1), "B": (1, 1, 1), "C": (1, 1, 1)},
    "th34w2": {"A": (1, 0, 0, 1), "B": (1, 1, 0, 0), "C": (1, 0, 1, 0), "D": (1, 0, 0, 1)},
}


@pytest.mark.parametrize("name", sorted(FORCING))
def test_forcing_vector_of_every_arc(name):
    cell = gate(name)
    for a in cell.arcs():
        for state in a.side_states:
            forcing = cell.forcing_vector(a, state)
            if a.output_edge == "rise":
                assert forcing == cell.null_vector
            else:
                assert forcing == FORCING[name][a.pin]
            start = 0 if a.output_edge == "rise" else 1
            assert cell.next_output(forcing, 0) == cell.next_output(forcing, 1) == start


@pytest.mark.parametrize("name", sorted(FORCING))
def test_forced_start_reaches_the_start_state_one_input_a_step(name):
    cell = gate(name)
    for a in cell.arcs():
        for state in a.side_states:
            stimulus = cell.forced_start(a, state)
            vectors = stimulus.vectors
            assert vectors[0] == cell.forcing_vector(a, state)
            assert vectors[-2] == cell.start_vector(a, state)
            for before, after in zip(vectors, vectors[1:]):
                assert sum(x != y for x, y in zip(before, after)) == 1
            changed = [next(k for k in range(len(after)) if after[k] != before[k])
                       for before, after in zip(vectors[:-2], vectors[1:-1])]
            assert changed == sorted(changed)
            pin = cell.inputs.index(a.pin)
            assert vectors[-1][pin] != vectors[-2][pin]
            begin = 0 if a.output_edge == "rise" else 1
            assert stimulus.outputs == (begin,) * (len(vectors) - 1) + (1 - begin,)


def test_forced_start_of_th34w2_b_fall_drops_a_then_b():
    cell = gate("th34w2")
    stimulus = cell.forced_start(arc(cell, "B", "fall"), side(A=0, C=0, D=0))
    assert stimulus.vectors == ((1, 1, 0, 0), (0, 1, 0, 0), (0, 0, 0, 0))


def test_forced_start_of_th33_lowers_its_side_inputs_in_pin_order():
    cell = gate("th33")
    stimulus = cell.forced_start(arc(cell, "B", "fall"), side(A=0, C=0))
    assert stimulus.vectors == ((1, 1, 1), (0, 1, 1), (0, 1, 0), (0, 0, 0))


def test_forced_rising_start_is_the_walk_from_null():
    for name in FORCING:
        cell = gate(name)
        for a in cell.arcs():
            if a.output_edge == "rise":
                for state in a.side_states:
                    assert cell.forced_start(a, state).vectors == \
                        cell.stimulus(a, state).vectors


def test_forced_start_refuses_a_foreign_side_state_and_inv():
    cell = gate("th22")
    with pytest.raises(ValueError, match="does not sensitise"):
        cell.forced_start(arc(cell, "A", "rise"), side(B=0))
    inverter = gate("inv")
    with pytest.raises(ValueError, match="not a threshold gate"):
        inverter.forcing_vector(inverter.arcs()[0], ())


@pytest.mark.parametrize("name", RELEASE)
def test_every_stimulus_toggles(name):
    cell = gate(name)
    for stimulus in cell.stimuli():
        vectors = stimulus.vectors
        assert vectors[0] == cell.null_vector
        output = cell.initial_state.output
        outputs = [output]
        for before, after in zip(vectors, vectors[1:]):
            assert sum(x != y for x, y in zip(before, after)) == 1
            output = cell.next_output(after, output)
            outputs.append(output)

        pin = cell.inputs.index(stimulus.arc.pin)
        start = 0 if stimulus.arc.output_edge == "rise" else 1
        assert vectors[-2][pin] != vectors[-1][pin]
        assert outputs[-2] == start
        assert outputs[-1] == 1 - start
        assert tuple(outputs) == stimulus.outputs


# ----------------------------------------------------------------------------
# Liberty views
# ----------------------------------------------------------------------------
def test_statetable_th22():
    assert liberty.statetable(gate("th22")) == (
        (("L", "L"), "-", "L"),
        (("L", "H"), "-", "N"),
        (("H", "L"), "-", "N"),
        (("H", "H"), "-", "H"))


def test_functions():
    assert liberty.function(gate("inv")) == "!A"
    assert liberty.function(gate("th12")) == "A | B"
    with pytest.raises(ValueError):
        liberty.function(gate("th22"))
    with pytest.raises(ValueError):
        liberty.statetable(gate("th12"))


# ----------------------------------------------------------------------------
# Covering walk
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, length", sorted(WALK_LENGTHS.items()))
def test_walk_length(name, length):
    assert len(covering_walk(gate(name))) == length


@pytest.mark.parametrize("name", RELEASE)
def test_walk_covers_every_edge(name):
    cell = gate(name)
    walk = covering_walk(cell)
    state = cell.initial_state
    assert state.vector == cell.null_vector

    taken = set()
    for step in walk:
        position = cell.inputs.index(step.pin)
        assert step.vector == flip(state.vector, position)
        assert step.output == cell.next_output(step.vector, state.output)
        taken.add((state, step.pin))
        state = State(step.vector, step.output)

    assert taken == {(held, pin) for held in cell.held_states() for pin in cell.inputs}


@pytest.mark.parametrize("name", RELEASE)
def test_walk_meets_lp_bound(name):
    assert len(covering_walk(gate(name))) == lp_minimum_length(gate(name))


@pytest.mark.parametrize("name", ("inv", "th12", "th22"))
def test_walk_matches_brute_force(name):
    assert len(covering_walk(gate(name))) == brute_force_length(gate(name))


def test_walk_is_deterministic():
    assert covering_walk(gate("th34w2")) == covering_walk(gate("th34w2"))


# ----------------------------------------------------------------------------
# Garbled vectors
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vector", [(0, 2), (1,), (0, 0, 0), (0, -1), ("1", 0), ()])
def test_garbled_vector_fails(vector):
    cell = gate("th22")
    with pytest.raises(ValueError, match=r"cell 'th22': vector .* does not match inputs"):
        cell.next_output(vector, 0)
    with pytest.raises(ValueError, match=r"cell 'th22': vector .* does not match inputs"):
        cell.weighted_sum(vector)


# ----------------------------------------------------------------------------
# States that only the keeper holds
# ----------------------------------------------------------------------------
def test_kept_states_and_fighting_changes_of_th22():
    th22 = gate("th22")
    assert [(s.vector, s.output) for s in th22.kept_states(0)] == [((0, 1), 0), ((1, 0), 0)]
    assert [(s.vector, p) for s, p in th22.fighting_changes(0)] == [((0, 1), "A"), ((1, 0), "B")]
    assert [(s.vector, p) for s, p in th22.fighting_changes(1)] == [((0, 1), "B"), ((1, 0), "A")]


@pytest.mark.parametrize("name", ["inv", "th12"])
def test_gates_without_hysteresis_keep_no_state(name):
    model = gate(name)
    assert model.kept_states() == ()
    assert model.probe_walk(0) == ([model.null_vector], [])


@pytest.mark.parametrize("name", ["th22", "th23", "th33", "th34w2"])
@pytest.mark.parametrize("level", [0, 1])
def test_probe_walk_reaches_each_kept_state_and_completes_its_condition(name, level):
    model = gate(name)
    vectors, checks = model.probe_walk(level)
    assert vectors[0] == model.null_vector
    assert len(checks) == len(model.fighting_changes(level))
    output = 0
    outputs = [0]
    for before, after in zip(vectors, vectors[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1
        output = model.next_output(after, output)
        outputs.append(output)
    for k in checks:
        assert outputs[k - 1] == level and outputs[k] == 1 - level
