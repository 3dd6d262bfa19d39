# Strike testbench tests against ngspice

import re
import resource
from concurrent.futures import ThreadPoolExecutor

import pytest
from built import EXTRACTED, ROOT, needs

from spoke_gates.characterise import corners, run
from spoke_gates.seu import bench, netlist, search, source, table

CASES = ROOT / "tests" / "cases" / "seu"
CELL = "spk_th22_su_1"
TYPICAL, SLOW = corners.load()


def setup(cell=CELL):
    kit = {bench.DRIVER: str(needs(EXTRACTED / f"{bench.DRIVER}.spice"))}
    return bench.make(cell, TYPICAL, needs(EXTRACTED / f"{cell}.spice"), kit)


def pick(bench_setup, state_label, strike_label):
    state = next(state for state in bench_setup.states if state.label == state_label)
    strike = next(strike for strike in bench_setup.strikes if strike.label == strike_label)
    return state, strike


# sense of a strike

START_NS = 0.5
WINDOW = bench.WINDOW_TA * source.TA
END_NS = START_NS + WINDOW * 1e9


def sense_deck(path, strike):
    lines = [f"* 1 fC struck {strike.sense} into a node with one diffusion"]
    lines += bench.own_header(TYPICAL)
    lines += [f".include {path}", "vsupply vdd 0 {vdd}", "vground vss 0 0", ".ic v(x)=0.6", ".param qfc=1"]
    lines += bench.strike_lines(strike, source.TA, source.TB, START_NS, WINDOW)
    lines += [".control",
              f"tran 10p {END_NS + 0.1:g}n 0 10p",
              f"meas tran before find v(x) at={START_NS - 0.01:g}n",
              f"meas tran after find v(x) at={END_NS:g}n",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("kind, sense, shift", [("n", "down", -0.5), ("p", "up", 0.5)])
def test_strike_moves_a_node_the_way_of_its_diffusion(tmp_path, kind, sense, shift):
    path = CASES / f"sense_{kind}.spice"
    kinds = netlist.diffusions(*netlist.read(path))
    senses = bench.senses(kinds["x"])
    assert senses == [sense]

    print(f"striking x {senses[0]} with 1 fC into 2 fF, {kind} diffusion only")
    log = run.simulate(tmp_path / kind, sense_deck(path, bench.Strike("x", "x", senses[0])), "sense")
    found = dict(re.findall(r"^(before|after)\s*=\s*(\S+)", log, re.MULTILINE))
    before, after = float(found["before"]), float(found["after"])
    print(f"x from {before:.4f} V to {after:.4f} V, {after - before:+.4f} V")
    assert before == pytest.approx(0.6, abs=0.01)
    assert after - before == pytest.approx(shift, abs=0.05)


# bisection against a sweep

def test_bisection_agrees_with_a_linear_sweep(tmp_path):
    bench_setup = setup()
    state, strike = pick(bench_setup, "A=1 B=0 Q=0", "qb down")
    _, start = bench.hold_run(bench_setup, state, tmp_path / "hold")

    print(f"searching {CELL} {strike.label} in {state.label} at {TYPICAL.name}")
    result = bench.search_one(bench_setup, state, strike, tmp_path / "search", start).result
    print(f"bracket {result.low:.4f} to {result.high:.4f} fC after {result.runs} runs")
    assert result.upset and result.runs == search.runs_needed()
    assert result.high - result.low <= search.RESOLUTION_FC
    assert result.high > 1.0

    # sweep 1 fC either side of the result in one ngspice process
    session = bench.Session(tmp_path / "sweep", bench.text(bench_setup, state, strike, start), nodes=start.nodes)
    steps = bench.commands(bench_setup, start)
    swept = []
    try:
        for index in range(-10, 11):
            charge = result.high + index * 0.1
            upset = bench.judge(session.strike(charge, steps), state, TYPICAL.vdd)
            print(f"{charge:.4f} fC: {'upset' if upset else 'held'}")
            swept.append((charge, upset))
    except BaseException:
        session.kill()
        raise
    session.close()

    assert len(swept) == 21
    for charge, upset in swept:
        if charge <= result.low:
            assert not upset, charge
        if charge >= result.high:
            assert upset, charge
    assert any(upset for _, upset in swept) and not all(upset for _, upset in swept)


# run ceiling

def test_strike_all_reports_its_ceiling_and_stops_at_it(tmp_path):
    bench_setup = setup()
    reports = []
    print("striking under a ceiling of 4 runs, which the runs with no charge take")
    with pytest.raises(search.CeilingError, match="run ceiling is reached after 0 runs"):
        bench.strike_all(bench_setup, tmp_path, report=reports.append, limit=4)
    print(reports[0])
    assert len(reports) == 1
    assert "12 strikes on 8 nodes in 4 held states, run ceiling 4" in reports[0]
    with pytest.raises(search.CeilingError, match="before the runs with no charge are done"):
        bench.strike_all(bench_setup, tmp_path, report=reports.append, limit=3)


def test_runs_with_no_charge_hold_in_every_state(tmp_path):
    bench_setup = setup()
    for index, state in enumerate(bench_setup.states):
        seconds, start = bench.hold_run(bench_setup, state, tmp_path / f"hold{index}")
        print(f"{state.label}: held with no charge, {seconds:.2f} core-seconds, voltages of "
              f"{len(start.nodes)} nodes saved at {start.time:.4g} ns")
        assert seconds > 0
        assert start.state == state.label
        assert bench.ENTERED - bench.LEAD <= start.time < bench.ENTERED - bench.LEAD + bench.MAX_STEP_PS * 1e-3
        assert {"q", "xdut.qb", bench.METER, "vdd"} <= set(start.nodes)


# core-seconds

def test_core_seconds_agree_with_the_kernel_count(tmp_path):
    setup_of = setup()
    state, strike = pick(setup_of, "A=1 B=0 Q=0", "qb down")
    _, start = bench.hold_run(setup_of, state, tmp_path / "hold")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    outcome = bench.search_one(setup_of, state, strike, tmp_path / "search", start)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    kernel = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{outcome.result.runs} runs: {outcome.seconds:.2f} core-seconds reported, {kernel:.2f} counted by the kernel")
    assert outcome.seconds == pytest.approx(kernel, rel=0.2)


# start from saved voltages

# One node of each release 1 cell: the least upset of its committed typical table, and for the TH23
# the set-stack node whose critical charge lies 0.0004 fC below a grid point of the bisection.
STARTS = [("spk_th22_su_1", "A=1 B=0 Q=0", "set1 down"),
          ("spk_th22_vb_1", "A=0 B=1 Q=0", "set_b down"),
          ("spk_th22_su_st_1", "A=1 B=0 Q=0", "set1 down"),
          ("spk_th23_su_1", "A=1 B=0 C=0 Q=0", "set1 down")]


def test_saved_start_and_entry_give_the_same_bracket(tmp_path):
    def both(case):
        cell, state_label, strike_label = case
        bench_setup = setup(cell)
        state, strike = pick(bench_setup, state_label, strike_label)
        _, start = bench.hold_run(bench_setup, state, tmp_path / cell / "hold")
        entry = bench.search_one(bench_setup, state, strike, tmp_path / cell / "entry")
        saved = bench.search_one(bench_setup, state, strike, tmp_path / cell / "saved", start)
        return case, entry, saved

    with ThreadPoolExecutor(max_workers=len(STARTS)) as pool:
        results = list(pool.map(both, STARTS))
    for (cell, state_label, strike_label), entry, saved in results:
        print(f"{cell} {strike_label} in {state_label}: entry {entry.result.low:.10g} to {entry.result.high:.10g} fC "
              f"in {entry.seconds:.2f} core-seconds, saved start {saved.result.low:.10g} to "
              f"{saved.result.high:.10g} fC in {saved.seconds:.2f} core-seconds")
        assert entry.result.upset
        assert (saved.result.low, saved.result.high) == (entry.result.low, entry.result.high)
        row = table.read(ROOT / "doc" / "seu" / f"{cell}.{TYPICAL.name}.csv")[(state_label, *strike_label.split())]
        assert (row["low"], row["high"]) == (entry.result.low, entry.result.high)


def test_cold_and_seeded_searches_give_the_same_row(tmp_path):
    bench_setup = setup()
    state, strike = pick(bench_setup, "A=1 B=0 Q=0", "qb down")
    _, start = bench.hold_run(bench_setup, state, tmp_path / "hold")
    cold = bench.search_one(bench_setup, state, strike, tmp_path / "cold", start).result
    step = search.grid()
    seeds = {"confirmed": (cold.low, cold.high), "one step low": (cold.low - step, cold.high - step),
             "one step high": (cold.low + step, cold.high + step)}
    for label, seed in seeds.items():
        found = bench.search_one(bench_setup, state, strike, tmp_path / label.replace(" ", "_"), start, seed,
                                 budget=bench.search_budget(seed)).result
        print(f"{label} seed {seed[0]:.10g} to {seed[1]:.10g} fC: {found.low:.10g} to {found.high:.10g} fC "
              f"in {found.runs} runs, confirmed {found.confirmed}")
        assert (found.low, found.high) == (cold.low, cold.high)
        assert found.confirmed == (label == "confirmed")
        assert found.runs == (2 if label == "confirmed" else len(set(found.charges)))
        assert found.runs <= search.MAX_RUNS


@pytest.mark.parametrize("change, message", [
    (lambda nodes: nodes + ("nokit_node",), "none more, nokit_node fewer"),
    (lambda nodes: tuple(node for node in nodes if node != "fanout4"), "fanout4 more, none fewer"),
])
def test_deck_with_other_nodes_than_the_saved_ones_fails(tmp_path, change, message):
    bench_setup = setup()
    state, strike = pick(bench_setup, "A=1 B=0 Q=0", "qb down")
    _, start = bench.hold_run(bench_setup, state, tmp_path / "hold")
    session = bench.Session(tmp_path / "strike", bench.text(bench_setup, state, strike, start),
                            nodes=change(start.nodes))
    try:
        with pytest.raises(bench.BenchError, match=f"nodes differ from those of the saved start voltages: {message}"):
            session.strike(0.0, bench.commands(bench_setup, start))
    finally:
        session.kill()
