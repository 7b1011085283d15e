# ----------------------------------------------------------------------------
# walk.py: shortest input walk covering every change
# ----------------------------------------------------------------------------
from __future__ import annotations

from collections import deque

import numpy as np
from scipy.optimize import linear_sum_assignment

from tethra.gates import Gate, Step


# ----------------------------------------------------------------------------
# Covering walk
# ----------------------------------------------------------------------------
def covering_walk(gate: Gate) -> list[Step]:
    """Shortest walk from NULL taking every single-input change of every held state.

    Solved exactly as an open directed Chinese-postman problem: the degree
    surplus of the state graph is balanced by the cheapest assignment of
    shortest paths, over every possible end state.
    """
    states = gate.held_states()
    index = {state: number for number, state in enumerate(states)}
    start = index[gate.initial_state]
    successors = [[index[gate.transition(state, pin)] for pin in gate.inputs]
                  for state in states]
    distance, parent = _shortest_paths(successors)
    if (distance < 0).any():
        raise RuntimeError(f"cell {gate.name!r}: state graph is not strongly connected")

    # degree surplus
    fanin = np.zeros(len(states), dtype=int)
    for row in successors:
        for target in row:
            fanin[target] += 1
    surplus = fanin - len(gate.inputs)

    # cheapest balancing over every end node
    best = None
    for end in range(len(states)):
        balance = surplus.copy()
        balance[start] += 1
        balance[end] -= 1
        sources = [node for node in range(len(states)) for _ in range(max(balance[node], 0))]
        sinks = [node for node in range(len(states)) for _ in range(max(-balance[node], 0))]
        pairs, cost = [], 0
        if sources:
            matrix = distance[np.ix_(sources, sinks)]
            rows, columns = linear_sum_assignment(matrix)
            cost = int(matrix[rows, columns].sum())
            pairs = [(sources[r], sinks[c]) for r, c in zip(rows, columns)]
        if best is None or cost < best[0]:
            best = (cost, end, pairs)
    cost, end, pairs = best

    # edge multiplicities
    count = [[1] * len(gate.inputs) for _ in states]
    for source, sink in pairs:
        node = sink
        while node != source:
            previous, pin = parent[source][node]
            count[previous][pin] += 1
            node = previous

    # Hierholzer, lowest pin first
    remaining = [deque(pin for pin in range(len(gate.inputs)) for _ in range(count[node][pin]))
                 for node in range(len(states))]
    stack = [(start, -1)]
    path = []
    while stack:
        node, _ = stack[-1]
        if remaining[node]:
            pin = remaining[node].popleft()
            stack.append((successors[node][pin], pin))
        else:
            path.append(stack.pop())
    path.reverse()

    expected = len(states) * len(gate.inputs) + cost
    if len(path) - 1 != expected or path[-1][0] != end:
        raise RuntimeError(f"cell {gate.name!r}: Euler path construction failed")
    return [Step(gate.inputs[pin], states[node].vector, states[node].output)
            for node, pin in path[1:]]


# ----------------------------------------------------------------------------
# Graph search
# ----------------------------------------------------------------------------
def _shortest_paths(successors: list[list[int]]) -> tuple[np.ndarray, list[dict]]:
    size = len(successors)
    distance = np.full((size, size), -1, dtype=int)
    parent: list[dict] = []
    for source in range(size):
        distance[source, source] = 0
        tree = {}
        queue = deque([source])
        while queue:
            node = queue.popleft()
            for pin, target in enumerate(successors[node]):
                if distance[source, target] < 0:
                    distance[source, target] = distance[source, node] + 1
                    tree[target] = (node, pin)
                    queue.append(target)
        parent.append(tree)
    return distance, parent
