# Cell function and walks

from collections import deque
from dataclasses import dataclass

from spoke_gates import catalog, gates


@dataclass(frozen=True)
class Edge:
    """One input edge of a walk: the vector and Q before it, and what Q does."""
    inputs: tuple
    index: int
    before: tuple
    q_before: int
    q_after: int

    @property
    def pin(self):
        return self.inputs[self.index]

    @property
    def rising(self):
        return self.before[self.index] == 0

    @property
    def after(self):
        return tuple(bit ^ (position == self.index) for position, bit in enumerate(self.before))

    @property
    def switches(self):
        return self.q_before != self.q_after

    @property
    def side(self):
        """The other inputs, as name and level."""
        return tuple((name, bit) for position, (name, bit) in enumerate(zip(self.inputs, self.before))
                     if position != self.index)

    def key(self):
        """The arc or hidden edge that this edge is an instance of."""
        return (self.pin, self.rising, self.side, self.switches)


class Function:
    """Set, reset and hold of a threshold gate with hysteresis, over named inputs."""

    def __init__(self, threshold, weights):
        self.weights = tuple(weights)
        self.inputs = gates.INPUT_NAMES[:len(self.weights)]
        self.table = gates.truth_table(threshold, self.weights)

    @classmethod
    def of_cell(cls, name):
        entry = catalog.CELLS[name]
        return cls(entry["threshold"], gates.parse_weights(entry["weights"]))

    def next_q(self, vector, q):
        action = self.table[tuple(vector)]
        return 1 if action == "set" else 0 if action == "reset" else q

    def states(self):
        """Every (vector, Q) that the cell can hold, in a fixed order."""
        found = []
        for vector, action in sorted(self.table.items()):
            levels = (1,) if action == "set" else (0,) if action == "reset" else (0, 1)
            found += [(vector, q) for q in levels]
        return found

    def statetable(self):
        """Rows of a Liberty statetable with one internal node."""
        level = {0: "L", 1: "H"}
        rows = []
        for vector, action in sorted(self.table.items()):
            after = {"set": "H", "reset": "L", "hold": "N"}[action]
            rows.append(" ".join(level[bit] for bit in vector) + " : - : " + after)
        return rows

    def edge(self, vector, q, index):
        """The edge of input index from (vector, Q), and the state after it."""
        after = list(vector)
        after[index] ^= 1
        edge = Edge(self.inputs, index, tuple(vector), q, self.next_q(after, q))
        return edge, (tuple(after), edge.q_after)

    def arcs(self):
        """Every input edge that switches Q, from every state that allows it."""
        found = []
        for vector, q in self.states():
            for index in range(len(self.inputs)):
                edge, _ = self.edge(vector, q, index)
                if edge.switches:
                    found.append(edge)
        return found

    def walk(self):
        """Edges from the reset vector that take every arc, and every input up and down once
        without a Q change, each target reached by the shortest path from where the last ended."""
        targets = {edge.key() for edge in self.arcs()}
        targets |= {(name, rising, None, False) for name in self.inputs for rising in (True, False)}
        state = ((0,) * len(self.inputs), 0)
        edges = []
        while targets:
            path = self._shortest(state, targets)
            if path is None:
                raise ValueError(f"no walk reaches {sorted(targets, key=str)}")
            for edge, state in path:
                edges.append(edge)
                targets -= {edge.key(), edge.key()[:2] + (None, edge.switches)}
        return edges

    def _shortest(self, start, targets):
        seen = {start}
        queue = deque([(start, [])])
        while queue:
            (vector, q), path = queue.popleft()
            for index in range(len(self.inputs)):
                edge, after = self.edge(vector, q, index)
                step = path + [(edge, after)]
                if edge.key() in targets or edge.key()[:2] + (None, edge.switches) in targets:
                    return step
                if after not in seen:
                    seen.add(after)
                    queue.append((after, step))
        return None


def vector_after(inputs, pin, rising, side):
    """Input vector after an edge of pin, from the side inputs' levels."""
    levels = {name: bit for name, bit in side}
    levels[pin] = 1 if rising else 0
    return tuple(levels[name] for name in inputs)


def condition(levels):
    """Liberty condition of (name, level) pairs, such as 'B&!C'."""
    return "&".join(name if bit else "!" + name for name, bit in levels)


def state_when(function, vector, q):
    """Liberty condition of a held state, over the inputs and Q."""
    return condition(list(zip(function.inputs, vector)) + [("Q", q)])
