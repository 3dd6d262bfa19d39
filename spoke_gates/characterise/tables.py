# Liberty tables from walk figures

from dataclasses import dataclass, field

from spoke_gates.characterise import corners, logic

# grid point whose input charges give the pin capacitances
CAPACITANCE_POINT = (1, 1)


class TableError(ValueError):
    pass


@dataclass
class Arc:
    """The tables of one input edge that switches Q, each entry the worst side state's."""
    pin: str
    rising: bool
    when: str
    delay: list
    slew: list
    energy: list


@dataclass
class CellTables:
    cell: str
    corner: corners.Corner
    inputs: tuple
    arcs: list = field(default_factory=list)
    hidden: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)

    @property
    def mean_leakage(self):
        return sum(value for _, value in self.leakage) / len(self.leakage)


def worst(values):
    """Greatest of the side states' values; every side state must have one."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise TableError(f"a side state has no value: {values}")
    return max(values)


def side_condition(sides):
    """Liberty condition that holds in exactly the given side states."""
    terms = [logic.condition(side) for side in sorted(sides)]
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" for term in terms)


def after_state(inputs, figure):
    return logic.vector_after(inputs, figure["pin"], figure["rising"], figure["side"]), figure["q_after"]


def internal_energy(figure, supply_leakage, load, vdd):
    """Supply energy of one step (pJ) less the supply's leakage (W) over its window (ns) and, where
    Q rose, the energy that charging the load (pF) drew."""
    energy = figure["supply_energy"] - supply_leakage * figure["window"] * 1e3
    if figure["switches"] and figure["q_after"] > figure["q_before"]:
        energy -= load * vdd * vdd
    return energy


def build(cell, corner, function, results):
    """Tables of one cell at one corner from its walks and operating points."""
    found = CellTables(cell, corner, function.inputs)
    states = function.states()
    leakage = {}
    for point in results["leakage"]:
        leakage[(tuple(point["vector"]), point["q"])] = point
    missing = [state for state in states if state not in leakage]
    if missing:
        raise TableError(f"{cell} {corner.name}: no leakage for states {missing}")
    found.leakage = [(logic.state_when(function, vector, q), leakage[(vector, q)]["total_w"] * 1e12)
                     for vector, q in states]
    supply = {state: leakage[state]["supply_w"] for state in states}

    rows, columns = len(corners.TRANSITIONS), len(corners.LOADS)
    walks = {(walk["transition_index"], walk["load_index"]): walk["figures"] for walk in results["walks"]}
    absent = [(i, j) for i in range(rows) for j in range(columns) if (i, j) not in walks]
    if absent:
        raise TableError(f"{cell} {corner.name}: no walk at grid points {absent}")

    # arcs: each edge of each input, over every side state that lets it switch Q
    keys = {}
    for edge in function.arcs():
        keys.setdefault((edge.pin, edge.rising), set()).add(edge.side)
    for (pin, rising), sides in sorted(keys.items(), key=lambda item: (item[0][0], not item[0][1])):
        tables = {name: [[None] * columns for _ in range(rows)] for name in ("delay", "slew", "energy")}
        for (i, j), figures in walks.items():
            chosen = [figure for figure in figures
                      if figure["switches"] and figure["pin"] == pin and figure["rising"] == rising]
            seen = {tuple(tuple(pair) for pair in figure["side"]) for figure in chosen}
            if seen != sides:
                raise TableError(f"{cell} {corner.name} point {i},{j}: {pin} {'rise' if rising else 'fall'} "
                                 f"walked side states {sorted(seen)}, expected {sorted(sides)}")
            load = corners.LOADS[j]
            tables["delay"][i][j] = worst(figure["delay"] for figure in chosen)
            tables["slew"][i][j] = worst(figure["slew"] for figure in chosen)
            tables["energy"][i][j] = worst(
                internal_energy(figure, supply[after_state(function.inputs, figure)], load, corner.vdd)
                for figure in chosen)
        found.arcs.append(Arc(pin, rising, side_condition(sides), tables["delay"], tables["slew"],
                              tables["energy"]))

    # hidden power of inputs that move without Q, at the first load column
    for pin in function.inputs:
        for rising in (True, False):
            row = []
            for i in range(rows):
                chosen = [figure for figure in walks[(i, 0)]
                          if not figure["switches"] and figure["pin"] == pin and figure["rising"] == rising]
                if not chosen:
                    raise TableError(f"{cell} {corner.name}: no edge of {pin} without a Q change")
                row.append(worst(
                    internal_energy(figure, supply[after_state(function.inputs, figure)], 0.0, corner.vdd)
                    for figure in chosen))
            found.hidden[(pin, rising)] = row

    # pin capacitance as input charge over swing, rising and falling edges apart
    figures = walks[CAPACITANCE_POINT]
    for pin in function.inputs:
        for rising in (True, False):
            charges = [abs(figure["input_charge"]) for figure in figures
                       if figure["pin"] == pin and figure["rising"] == rising]
            if not charges:
                raise TableError(f"{cell} {corner.name}: no {'rising' if rising else 'falling'} edge of {pin}")
            found.capacitance[(pin, rising)] = sum(charges) / len(charges) / corner.vdd
    return found


def max_capacitance(slow_tables, limit=corners.MAX_TRANSITION):
    """Load (pF) at which the slowest output slew of any arc and input transition first reaches
    limit, by linear interpolation between loads, or the last load when none reaches it."""
    loads = corners.LOADS
    reach = loads[-1]
    for arc in slow_tables.arcs:
        for row in arc.slew:
            if row[0] >= limit:
                raise TableError(f"{slow_tables.cell}: slew {row[0]:.4g} ns at the least load already "
                                 f"reaches {limit} ns")
            for j in range(1, len(loads)):
                if row[j] >= limit:
                    fraction = (limit - row[j - 1]) / (row[j] - row[j - 1])
                    reach = min(reach, loads[j - 1] + fraction * (loads[j] - loads[j - 1]))
                    break
    return reach
