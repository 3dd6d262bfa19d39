# Strike testbench

import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from spoke_gates import catalog
from spoke_gates.characterise import deck, logic, run
from spoke_gates.seu import netlist, search, source

DRIVER = "sg13g2_inv_1"
LOADS = {1: "sg13g2_inv_1", 2: "sg13g2_inv_2"}
FANOUT = 4
STORAGE = "qb"
DUT = "xdut"
METER = "strike"

# entry of a held state, then the strike (ns)
FIRST_EDGE = 0.2
SECOND_EDGE = 1.2
RAMP = 0.05
SETTLE = 2.0
ENTERED = SECOND_EDGE + RAMP + SETTLE
# A strike deck starts from voltages saved this long before ENTERED and strikes as long after
# t = 0, so that the cell has settled exactly as long as in the entry. A strike right at the
# release of the .ic clamps met the set-stack node of spk_th23_su_1 0.0007 fC off the entry's
# figure, and a node still settling moves by up to 0.03 fC per ns.
LEAD = 0.1
WINDOW_TA = 20
MAX_STEP_PS = 10
# accepted time points of one run
POINT_BUDGET = 3000
# Runs that the searches of a cell and corner may average. Release 1 measured 1.5 to 2.6, and at
# 8 the worst case of release 2's searches in CI would pass the 60 minutes of the requirement on
# 2 cores (the plan's section Budgets).
CEILING_PER_SEARCH = 4
# inputs, Q and the storage node must lie this close to their levels at the strike time
HELD_MARGIN = 0.1


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Strike:
    """One node struck one way: its name in the cell, its net in the bench, and the sense."""
    node: str
    net: str
    sense: str

    @property
    def label(self):
        return f"{self.node} {self.sense}"


@dataclass(frozen=True)
class State:
    inputs: tuple
    vector: tuple
    q: int

    @property
    def label(self):
        return " ".join(f"{name}={bit}" for name, bit in zip(self.inputs, self.vector)) + f" Q={self.q}"


@dataclass
class Corner:
    name: str
    vdd: float
    header: list


@dataclass
class Bench:
    """Everything a strike deck of one cell at one corner needs."""
    cell: str
    corner: Corner
    netlist: str
    kit: dict
    ports: list
    inputs: tuple
    ta: float = source.TA
    tb: float = source.TB
    load: str = LOADS[1]
    storage: str = STORAGE
    strikes: list = field(default_factory=list)
    states: list = field(default_factory=list)


@dataclass(frozen=True)
class Start:
    """Node voltages that the run of a state with no charge reached shortly before the strike:
    the time (ns), every node that ngspice listed and its value."""
    state: str
    netlist: str
    time: float
    nodes: tuple
    voltages: tuple


def own_header(corner):
    """Models, temperature and supply parameter of a corner, as signoff's header gives them."""
    return [f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def signoff_header(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"signoff header {path} not found")
    return [f".include {path.resolve()}"]


def held_states(cell, function=None):
    """Every input vector on which the cell holds, with Q at 0 and at 1."""
    function = function or logic.Function.of_cell(cell)
    found = [State(function.inputs, vector, q) for vector, action in sorted(function.table.items())
             if action == "hold" for q in (0, 1)]
    if not found:
        raise BenchError(f"{cell} has no held state to strike")
    return found


def instance(name, cell, ports, nets):
    try:
        return deck.instance(name, cell, ports, nets)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def circuit(bench):
    """Drivers, cell and load of the bench, without models or strike."""
    driver_ports = deck.subckt_ports(bench.kit[DRIVER], DRIVER)
    load_cell = bench.load
    load_ports = deck.subckt_ports(bench.kit[load_cell], load_cell)
    lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
    for pin in bench.inputs:
        net = pin.lower()
        lines += [instance(f"xdrive_{net}1", DRIVER, driver_ports, {"A": f"in_{net}", "Y": f"mid_{net}",
                                                                     "VDD": "vdd", "VSS": "vss"}),
                  instance(f"xdrive_{net}2", DRIVER, driver_ports, {"A": f"mid_{net}", "Y": net,
                                                                     "VDD": "vdd", "VSS": "vss"})]
    lines.append(instance(DUT, bench.cell, bench.ports, {port.upper(): port.lower() for port in bench.ports}))
    for number in range(1, FANOUT + 1):
        lines.append(instance(f"xload{number}", load_cell, load_ports, {"A": "q", "Y": f"fanout{number}",
                                                                        "VDD": "vdd", "VSS": "vss"}))
    return lines


def includes(bench):
    kit_cells = dict.fromkeys((DRIVER, bench.load))
    paths = [bench.netlist] + [bench.kit[name] for name in kit_cells]
    return [f".include {Path(path).resolve()}" for path in paths]


def senses(kinds):
    """Strike senses of a node from the diffusions on it: an n diffusion collects electrons and
    pulls the node down, a p diffusion collects holes and pushes it up."""
    unknown = set(kinds) - {"n", "p"}
    if unknown:
        raise BenchError(f"unknown diffusion kind {' '.join(sorted(unknown))}")
    return [sense for kind, sense in (("n", "down"), ("p", "up")) if kind in kinds]


def strikes_of(bench):
    """Every net of the cell but the supplies, struck down for each n diffusion on it in the bench
    and up for each p diffusion."""
    subckts, _ = netlist.read(bench.netlist)
    if bench.cell.lower() not in subckts:
        raise BenchError(f"{bench.netlist} holds no .subckt {bench.cell}")
    cell = subckts[bench.cell.lower()]
    text = "\n".join(Path(path).read_text() for path in dict.fromkeys([bench.netlist, *bench.kit.values()]))
    all_subckts, _ = netlist.parse(text, "bench")
    _, top = netlist.parse("\n".join(circuit(bench)), "bench")
    kinds = netlist.diffusions(all_subckts, top)
    names = {port.lower(): port for port in bench.ports}

    # order ports as the cell lists them, then internal nets by name, those of a cell built from
    # subcircuits under their instance path
    inside = f"{DUT}."
    ordered = [net for net in cell.ports] + sorted(net[len(inside):] for net in kinds if net.startswith(inside))
    found = []
    for net in ordered:
        if netlist.is_supply(net):
            continue
        bench_net = net if net in cell.ports else f"{DUT}.{net}"
        directions = senses(kinds.get(bench_net, set()))
        if not directions:
            raise BenchError(f"{bench.cell}: node {names.get(net, net)} touches no diffusion in the bench, "
                             f"so it has no strike")
        found += [Strike(names.get(net, net), bench_net, sense) for sense in directions]
    if not found:
        raise BenchError(f"{bench.cell} has no node to strike")
    return found


def make(cell, corner, netlist_path, kit, header=None, ta=source.TA, tb=source.TB, like=None, storage=STORAGE):
    """A bench with its node list and held states, built before any run. A cell from outside the
    catalogue is struck with the function and drive of the catalogue cell that like names."""
    source.check_setting(ta, tb)
    entry = catalog.CELLS.get(like or cell)
    if entry is None:
        raise BenchError(f"{like or cell} is not a catalogue cell")
    load = LOADS[entry["drive"]]
    missing = [name for name in (DRIVER, load) if name not in kit]
    if missing:
        raise BenchError(f"no netlist given for {' '.join(missing)}")
    for path in [netlist_path, *kit.values()]:
        if not Path(path).is_file():
            raise FileNotFoundError(f"netlist {path} not found; run signoff extract first")
    try:
        ports = deck.subckt_ports(netlist_path, cell)
    except ValueError as error:
        raise BenchError(str(error)) from None
    function = logic.Function.of_cell(like or cell)
    missing = [port for port in (*function.inputs, "Q", "VDD", "VSS") if port not in {p.upper() for p in ports}]
    if missing:
        raise BenchError(f"{cell} in {netlist_path} has no port {' '.join(missing)}")
    bench = Bench(cell, Corner(corner.name, corner.vdd, header or own_header(corner)), str(netlist_path),
                  dict(kit), ports, function.inputs, ta, tb, load, storage)
    try:
        bench.strikes = strikes_of(bench)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    bench.states = held_states(cell, function)
    if not any(strike.net == f"{DUT}.{storage}" for strike in bench.strikes):
        raise BenchError(f"{cell} has no storage node {storage}")
    return bench


def input_source(pin, state, vdd):
    """Ideal source of one input: from the reset vector, all inputs high then the hold vector for
    Q=1, or the hold vector's high inputs for Q=0."""
    final = state.vector[state.inputs.index(pin)]
    points = [(0.0, 0.0)]
    if state.q:
        points += [(FIRST_EDGE, 0.0), (FIRST_EDGE + RAMP, vdd)]
        if not final:
            points += [(SECOND_EDGE, vdd), (SECOND_EDGE + RAMP, 0.0)]
    elif final:
        points += [(SECOND_EDGE, 0.0), (SECOND_EDGE + RAMP, vdd)]
    return f"vin_{pin.lower()} in_{pin.lower()} 0 pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def strike_lines(strike, ta, tb, start_ns, window_s):
    """The source through a 0 V meter whose current is the charge collected from the node:
    out of it for a down strike, into it for an up strike."""
    shape = source.pwl(1e-15, ta, tb, start=start_ns * 1e-9, window=window_s, scale="qfc")
    if strike.sense == "down":
        return [f"vmeter {strike.net} {METER} 0", f"istrike {METER} 0 {shape}"]
    if strike.sense == "up":
        return [f"vmeter {METER} {strike.net} 0", f"istrike 0 {METER} {shape}"]
    raise BenchError(f"unknown strike sense {strike.sense}")


def strike_time(start):
    """Strike time (ns) of a deck: after the entry, or from saved voltages as long after t = 0 as
    they were saved before the entry's strike."""
    return ENTERED if start is None else ENTERED - start.time


def stop_time(bench, start):
    return strike_time(start) + WINDOW_TA * bench.ta * 1e9


def held_nodes(lines):
    """Nodes that ideal voltage sources hold: those tied to ground by one, and on through others."""
    sources = []
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0].lower().startswith("v"):
            sources.append((words[1].lower(), words[2].lower()))
    held = {"0"}
    grown = True
    while grown:
        grown = False
        for first, second in sources:
            for node, other in ((first, second), (second, first)):
                if other in held and node not in held:
                    held.add(node)
                    grown = True
    return held - {"0"}


def text(bench, state, strike, start=None):
    """The strike deck of a node in a held state: entered from the reset vector, or, given the
    start voltages of the state, held at its vector from t = 0 with .ic on every node but the
    strike meter's and those that ideal sources hold."""
    window = WINDOW_TA * bench.ta
    lines = [f"* {bench.cell} struck at {strike.label}, {state.label}, {bench.corner.name}"]
    lines += bench.corner.header + includes(bench)
    lines += [".param qfc=0", ""]
    if start is None:
        lines += [input_source(pin, state, bench.corner.vdd) for pin in bench.inputs]
    else:
        if start.state != state.label or start.netlist != str(Path(bench.netlist).resolve()):
            raise BenchError(f"the start voltages of {start.state} from {start.netlist} do not belong to "
                             f"{state.label} of {bench.netlist}")
        lines += [f"vin_{pin.lower()} in_{pin.lower()} 0 {bit * bench.corner.vdd:g}"
                  for pin, bit in zip(bench.inputs, state.vector)]
    lines += circuit(bench)
    source_lines = strike_lines(strike, bench.ta, bench.tb, strike_time(start), window)
    if start is not None:
        skipped = held_nodes(lines + source_lines) | {METER}
        lines += [f".ic v({node})={value}" for node, value in start.voltages if node not in skipped]
    lines += source_lines
    lines += [".end", ""]
    return "\n".join(lines)


def commands(bench, start=None):
    """Run and measures of one strike."""
    storage = f"v({DUT}.{bench.storage})"
    step = f"{MAX_STEP_PS}p"
    at, stop = strike_time(start), stop_time(bench, start)
    lines = [f"tran {step} {stop + 0.01:.6g}n 0 {step}",
             f"meas tran qheld find v(q) at={at:.6g}n",
             f"meas tran storeheld find {storage} at={at:.6g}n",
             f"meas tran qend find v(q) at={stop:.6g}n",
             f"meas tran storeend find {storage} at={stop:.6g}n"]
    lines += [f"meas tran input_{pin.lower()} find v({pin.lower()}) at={at:.6g}n" for pin in bench.inputs]
    return lines + ["print length(time)"]


NODE_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
RECORDED = re.compile(r"^\* Recorded at simulation time: (\S+)$")


def read_nodes(path):
    """The time (ns) and the (node, value) pairs of a file that ngspice's wrnodev wrote, refusing
    any other line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    found, times = [], []
    for line in path.read_text().splitlines():
        recorded = RECORDED.match(line)
        if recorded:
            try:
                times.append(float(recorded.group(1)) * 1e9)
            except ValueError:
                raise BenchError(f"{path.name}: no time in {line.strip()}") from None
            continue
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise BenchError(f"{path.name}: unreadable line {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path.name}: no number in {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path.name}: no number in {line.strip()}")
        found.append((match.group(1).lower(), match.group(2)))
    names = [node for node, _ in found]
    if not found or len(set(names)) != len(names):
        raise BenchError(f"{path.name} lists {'no node' if not found else 'a node twice'}")
    if len(times) != 1 or not math.isfinite(times[0]):
        raise BenchError(f"{path.name} gives {len(times)} times, not one")
    return times[0], found


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")
POINTS = re.compile(r"^\s*length\(time\)\s*=\s*(\S+)")


def judge(figures, state, vdd):
    """True when Q ends on the wrong side of VDD/2 and the storage node agrees, False when both
    hold; anything else fails."""
    inputs = {f"input_{pin.lower()}": bit for pin, bit in zip(state.inputs, state.vector)}
    needed = ("qheld", "storeheld", "qend", "storeend", "points", *inputs)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"the run printed no {' '.join(missing)}")
    unreadable = [name for name in needed if not math.isfinite(figures[name])]
    if unreadable:
        raise BenchError(f"the run printed no number for {' '.join(unreadable)}")
    if figures["points"] > POINT_BUDGET:
        raise BenchError(f"the run took {figures['points']:.0f} time points, above its budget of {POINT_BUDGET}")
    wrong = [name for name, bit in inputs.items() if abs(figures[name] - bit * vdd) > HELD_MARGIN * vdd]
    if wrong:
        raise BenchError(f"state {state.label} was not entered: " +
                         ", ".join(f"{name[6:].upper()} at {figures[name]:.3f} V" for name in wrong))
    rail, other = (vdd, 0.0) if state.q else (0.0, vdd)
    if abs(figures["qheld"] - rail) > HELD_MARGIN * vdd or abs(figures["storeheld"] - other) > HELD_MARGIN * vdd:
        raise BenchError(f"state {state.label} was not held before the strike: Q {figures['qheld']:.3f} V, "
                         f"storage node {figures['storeheld']:.3f} V")
    half = vdd / 2
    q_flipped = (figures["qend"] < half) if state.q else (figures["qend"] > half)
    storage_flipped = (figures["storeend"] > half) if state.q else (figures["storeend"] < half)
    if q_flipped != storage_flipped:
        raise BenchError(f"undecided at the end of the window: Q {figures['qend']:.3f} V, "
                         f"storage node {figures['storeend']:.3f} V")
    return q_flipped


class Session(run.Session):
    """One ngspice process in pipe mode, holding one strike deck. Given the nodes of the saved
    start voltages, the first run checks that the deck has exactly those nodes."""

    def __init__(self, folder, deck_text, binary=None, nodes=None):
        self.nodes = None if nodes is None else sorted(nodes)
        super().__init__(folder, deck_text, "strike", BenchError, binary)

    def strike(self, charge, commands):
        output = self.ask([f"alterparam qfc={charge:.10g}", "reset"] + commands)
        if self.nodes is not None:
            self.check_nodes()
        figures = {}
        for line in output:
            points = POINTS.match(line)
            match = points or FIGURE.match(line)
            if not match:
                continue
            name, value = ("points", points.group(1)) if points else (match.group(1), match.group(2))
            try:
                figures[name] = float(value)
            except ValueError:
                raise BenchError(f"unreadable figure: {line.strip()}") from None
        return figures

    def check_nodes(self):
        """Fail when the deck's nodes are not those of the saved start voltages."""
        self.ask(["wrnodev nodes.ic"])
        found = sorted(node for node, _ in read_nodes(self.folder / "nodes.ic")[1])
        if found != self.nodes:
            extra = sorted(set(found) - set(self.nodes))
            missing = sorted(set(self.nodes) - set(found))
            raise BenchError(f"the deck's nodes differ from those of the saved start voltages: "
                             f"{' '.join(extra) or 'none'} more, {' '.join(missing) or 'none'} fewer")
        self.nodes = None


@dataclass
class Outcome:
    state: State
    strike: Strike
    result: search.Result
    seconds: float


def in_session(folder, deck_text, action, where, nodes=None):
    """action(session) in one ngspice process, which is killed on any failure. A failure of the
    bench or of its run ceiling names where it happened. Returns what action gave and the
    core-seconds of the process."""
    session = Session(folder, deck_text, nodes=nodes)
    try:
        value = action(session)
    except (BenchError, search.CeilingError) as error:
        session.kill()
        raise type(error)(f"{where}: {error}") from None
    except BaseException:
        session.kill()
        raise
    return value, session.close()


def label_of(bench, state, strike=None):
    return f"{bench.cell} {bench.corner.name}, " + (f"{strike.label} in " if strike else "") + state.label


def search_one(bench, state, strike, folder, start=None, seed=None, budget=None):
    """The critical-charge search of one node in one held state, in one ngspice process: from the
    start voltages of the state where given, else from the entry. A seed (low, high) is the
    committed bracket, struck at its ends before any bisection."""
    steps = commands(bench, start)

    def upsets(session):
        return lambda charge: judge(session.strike(charge, steps), state, bench.corner.vdd)

    def find(session):
        if seed is None:
            return search.bisect(upsets(session), budget=budget)
        return search.seeded(upsets(session), *seed, budget=budget)

    result, seconds = in_session(folder, text(bench, state, strike, start), find,
                                 f"{label_of(bench, state, strike)}, allowed {budget} runs",
                                 nodes=None if start is None else start.nodes)
    return Outcome(state, strike, result, seconds)


def hold_run(bench, state, folder):
    """A run of the state with no charge, in which the cell must hold to the end of the window.
    The run pauses at its first time point from LEAD before the strike to save every node
    voltage. Returns its core-seconds and the start voltages."""
    steps = commands(bench)

    def hold(session):
        run = [f"stop when time >= {ENTERED - LEAD:.6g}n", steps[0], "wrnodev start.ic", "delete all", "resume"]
        figures = session.strike(0.0, run + steps[1:])
        if judge(figures, state, bench.corner.vdd):
            raise BenchError("the cell flips with no charge")
        saved, found = read_nodes(Path(folder) / "start.ic")
        if not ENTERED - LEAD - 1e-6 <= saved < ENTERED:
            raise BenchError(f"the voltages were saved at {saved:.6g} ns, not from {ENTERED - LEAD:.6g} ns "
                             f"before the strike at {ENTERED:.6g} ns")
        return saved, found

    (saved, found), seconds = in_session(folder, text(bench, state, bench.strikes[0]), hold, label_of(bench, state))
    start = Start(state.label, str(Path(bench.netlist).resolve()), saved, tuple(node for node, _ in found),
                  tuple(found))
    return seconds, start


def searches(bench):
    return len(bench.states) * len(bench.strikes)


def ceiling(bench):
    """Runs of one cell and corner at most: a run with no charge per state and the searches."""
    return len(bench.states) + searches(bench) * CEILING_PER_SEARCH


def search_budget(seed):
    """Runs of one search at most: the bisection, and the two ends of a seed before it."""
    return search.runs_needed() + (0 if seed is None else search.SEED_RUNS)


def announce(bench, limit, report):
    report(f"strike: {bench.cell} at {bench.corner.name}: {len(bench.strikes)} strikes on "
           f"{len({strike.node for strike in bench.strikes})} nodes in {len(bench.states)} held states, "
           f"run ceiling {limit}")


def summarise(bench, outcomes, seconds, limit, report):
    runs = len(bench.states) + sum(outcome.result.runs for outcome in outcomes)
    if runs > limit:
        raise search.CeilingError(f"{bench.cell} at {bench.corner.name} took {runs} runs, above its ceiling "
                                  f"of {limit}")
    seconds += sum(outcome.seconds for outcome in outcomes)
    confirmed = sum(outcome.result.confirmed for outcome in outcomes)
    report(f"strike: {bench.cell} at {bench.corner.name}: {runs} runs, {len(bench.states)} of them with no "
           f"charge and the rest in {len(outcomes)} searches, {confirmed} of which confirmed their seed and "
           f"{len(outcomes) - confirmed} were searched, {seconds:.1f} core-seconds of ngspice, {weakest(outcomes)}")
    for outcome in outcomes:
        if not outcome.result.confirmed:
            result = outcome.result
            bracket = f"{result.low:.10g} to {result.high:.10g} fC" if result.upset else f"above {result.low:g} fC"
            report(f"strike: searched {outcome.strike.label} in {outcome.state.label}: {bracket} "
                   f"in {result.runs} runs")
    return runs, seconds


def seed_of(seeds, state, strike):
    if not seeds:
        return None
    return seeds.get((state.label, strike.node, strike.sense))


def strike_all(bench, work, report=print, limit=None, seeds=None):
    """Every node in every held state, one after another, within the run ceiling. Each search
    strikes the ends of its seed first where seeds give one."""
    limit = ceiling(bench) if limit is None else limit
    announce(bench, limit, report)
    started, seconds, starts = time.time(), 0.0, []
    for state_index, state in enumerate(bench.states):
        if state_index >= limit:
            raise search.CeilingError(f"{bench.cell} at {bench.corner.name}: the run ceiling of {limit} is "
                                      f"reached before the runs with no charge are done")
        used, start = hold_run(bench, state, Path(work) / f"state{state_index}_hold")
        seconds += used
        starts.append(start)

    outcomes, runs = [], len(bench.states)
    for state_index, state in enumerate(bench.states):
        for strike_index, strike in enumerate(bench.strikes):
            folder = Path(work) / f"state{state_index}_strike{strike_index}"
            seed = seed_of(seeds, state, strike)
            outcome = search_one(bench, state, strike, folder, starts[state_index], seed,
                                 budget=min(limit - runs, search_budget(seed)))
            outcomes.append(outcome)
            runs += outcome.result.runs
    runs, seconds = summarise(bench, outcomes, seconds, limit, report)
    report(f"strike: {bench.cell} at {bench.corner.name}: {time.time() - started:.1f} s wall time")
    return outcomes, runs, seconds


def _hold_job(arguments):
    return hold_run(*arguments)


def _search_job(arguments):
    bench, state, strike, folder, start, seed = arguments
    return search_one(bench, state, strike, folder, start, seed, budget=search_budget(seed))


def pool(benches, folders, workers, search_job, report, label, seeds=None):
    """The runs with no charge and then every search of several benches on a pool of workers,
    each search from the start voltages of its state and with its seed, where seeds give one.
    Returns the core-seconds of the runs with no charge and the outcomes, by bench."""
    holds = [(index, state_index, (bench, state, str(folders[index] / f"state{state_index}_hold")))
             for index, bench in enumerate(benches) for state_index, state in enumerate(bench.states)]
    report(f"{label}: {len(holds)} runs with no charge and {sum(map(searches, benches))} searches on "
           f"{workers} workers")
    seconds = [0.0 for _ in benches]
    found = [[] for _ in benches]
    starts = {}
    with ProcessPoolExecutor(max_workers=workers) as executor:
        for (index, state_index, _), (used, start) in zip(holds, executor.map(_hold_job, (job for *_, job in holds))):
            seconds[index] += used
            starts[(index, state_index)] = start
        jobs = [(index, (bench, state, strike, str(folders[index] / f"state{state_index}_strike{strike_index}"),
                         starts[(index, state_index)], seed_of(seeds[index] if seeds else None, state, strike)))
                for index, bench in enumerate(benches) for state_index, state in enumerate(bench.states)
                for strike_index, strike in enumerate(bench.strikes)]
        for done, ((index, _), outcome) in enumerate(zip(jobs, executor.map(search_job, (job for _, job in jobs))), 1):
            found[index].append(outcome)
            if done % 100 == 0 or done == len(jobs):
                report(f"{label}: {done} of {len(jobs)} searches done")
    return seconds, found


def strike_many(benches, work, workers, report=print, seeds=None):
    """Every search of several benches on a pool of one worker per core, each seeded from its
    bench's entry of seeds where given."""
    started = time.time()
    folders = [Path(work) / bench.cell / bench.corner.name for bench in benches]
    for bench in benches:
        announce(bench, ceiling(bench), report)
    seconds, found = pool(benches, folders, workers, _search_job, report, "strike", seeds)
    for index, bench in enumerate(benches):
        summarise(bench, found[index], seconds[index], ceiling(bench), report)
    report(f"strike: {time.time() - started:.1f} s wall time")
    return found


def rows_of(differing):
    """The rows that the disagreements of a confirmation name."""
    return {line.split(":")[0] for line in differing}


def confirm_all(bench, rows, work, report=print):
    """Strike every node in every held state at the ends of the bracket that a table gives it:
    the upper end must upset and the lower end must not, and a node above 30 fC must hold at
    30 fC. Returns a line for each disagreement, which names its row before a colon, the runs and
    the core-seconds."""
    limit = len(bench.states) + 2 * searches(bench)
    announce(bench, limit, report)
    seconds, runs, differing, starts = 0.0, 0, [], []
    for state_index, state in enumerate(bench.states):
        used, start = hold_run(bench, state, Path(work) / f"state{state_index}_hold")
        seconds += used
        starts.append(start)
        runs += 1
    keys = set()
    for state_index, state in enumerate(bench.states):
        start = starts[state_index]
        for strike_index, strike in enumerate(bench.strikes):
            key = (state.label, strike.node, strike.sense)
            keys.add(key)
            row = rows.get(key)
            if row is None:
                differing.append(f"{strike.label} in {state.label}: no row in the table")
                continue
            session = Session(Path(work) / f"state{state_index}_strike{strike_index}",
                              text(bench, state, strike, start), nodes=start.nodes)
            try:
                for charge_fc, expected in search.checks(row["low"], row["high"]):
                    runs += 1
                    if runs > limit:
                        raise search.CeilingError(f"{bench.cell} at {bench.corner.name}: the run ceiling of "
                                                  f"{limit} is reached")
                    if judge(session.strike(charge_fc, commands(bench, start)), state, bench.corner.vdd) != expected:
                        differing.append(f"{strike.label} in {state.label}: "
                                         f"{'no upset' if expected else 'an upset'} at {charge_fc:g} fC")
            except BaseException:
                session.kill()
                raise
            seconds += session.close()
    differing += [f"{node} {sense} in {label}: in the table but not struck" for label, node, sense in
                  sorted(set(rows) - keys)]
    rows_differing = len(rows_of(differing))
    report(f"strike: {bench.cell} at {bench.corner.name}: {runs} runs confirming {len(keys)} rows, "
           f"{seconds:.1f} core-seconds of ngspice, {rows_differing} rows differ")
    for line in differing:
        report(f"strike: differs: {line}")
    return differing, runs, seconds


def weakest(outcomes):
    """The least upset charge of a set of searches, in words."""
    found = search.least((outcome, outcome.result) for outcome in outcomes)
    if found is None:
        return f"no upset up to {search.FIRST_FC:g} fC"
    outcome, result = found
    return f"least upset charge {result.high:.2f} fC, {outcome.strike.label} in {outcome.state.label}"
