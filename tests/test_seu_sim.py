# Strike testbench tests against ngspice

import re
import resource

import pytest
from built import EXTRACTED, ROOT, needs

from spoke_gates.characterise import corners, run
from spoke_gates.seu import bench, netlist, search, source

CASES = ROOT / "tests" / "cases" / "seu"
CELL = "spk_th22_su_1"
TYPICAL, SLOW = corners.load()


def setup():
    kit = {bench.DRIVER: str(needs(EXTRACTED / f"{bench.DRIVER}.spice"))}
    return bench.make(CELL, TYPICAL, needs(EXTRACTED / f"{CELL}.spice"), kit)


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
    state = next(state for state in bench_setup.states if state.vector == (1, 0) and state.q == 0)
    strike = next(strike for strike in bench_setup.strikes if strike.label == "qb down")

    print(f"searching {CELL} {strike.label} in {state.label} at {TYPICAL.name}")
    result = bench.search_one(bench_setup, state, strike, tmp_path / "search").result
    print(f"bracket {result.low:.4f} to {result.high:.4f} fC after {result.runs} runs")
    assert result.upset and result.runs == search.runs_needed()
    assert result.high - result.low <= search.RESOLUTION_FC
    assert result.high > 1.0

    # sweep 1 fC either side of the result in one ngspice process
    session = bench.Session(tmp_path / "sweep", bench.text(bench_setup, state, strike))
    steps = bench.commands(bench_setup)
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
        seconds = bench.hold_run(bench_setup, state, tmp_path / f"hold{index}")
        print(f"{state.label}: held with no charge, {seconds:.2f} core-seconds")
        assert seconds > 0


# core-seconds

def test_core_seconds_agree_with_the_kernel_count(tmp_path):
    setup_of = setup()
    state = next(state for state in setup_of.states if state.vector == (1, 0) and state.q == 0)
    strike = next(strike for strike in setup_of.strikes if strike.node == "qb" and strike.sense == "down")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    outcome = bench.search_one(setup_of, state, strike, tmp_path / "search")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    kernel = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{outcome.result.runs} runs: {outcome.seconds:.2f} core-seconds reported, {kernel:.2f} counted by the kernel")
    assert outcome.seconds == pytest.approx(kernel, rel=0.2)
