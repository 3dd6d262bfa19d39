# Strike testbench tests

import math
import re
from pathlib import Path

import psutil
import pytest
from built import EXTRACTED, ROOT, needs

from spoke_gates import catalog
from spoke_gates.characterise import corners
from spoke_gates.seu import bench, netlist, search

CASES = ROOT / "tests" / "cases" / "seu"
CELL = "spk_th22_su_1"
TYPICAL, SLOW = corners.load()


def kit():
    return {bench.DRIVER: str(needs(EXTRACTED / f"{bench.DRIVER}.spice"))}


def make(cell=CELL, path=None, corner=TYPICAL):
    return bench.make(cell, corner, path or needs(EXTRACTED / f"{cell}.spice"), kit())


# strikes and held states

def test_th22_strikes_every_node_by_its_diffusions():
    setup = make()
    labels = sorted(strike.label for strike in setup.strikes)
    print(f"{CELL}: {', '.join(labels)}")
    assert labels == sorted(["A down", "A up", "B down", "B up", "Q down", "Q up", "qb down", "qb up",
                             "keep_n down", "keep_p up", "set1 down", "reset1 up"])
    nets = {strike.node: strike.net for strike in setup.strikes}
    assert nets["A"] == "a" and nets["Q"] == "q" and nets["qb"] == "xdut.qb"


def test_th22_holds_two_vectors_at_both_levels():
    setup = make()
    print(f"{CELL}: {', '.join(state.label for state in setup.states)}")
    assert [state.label for state in setup.states] == ["A=0 B=1 Q=0", "A=0 B=1 Q=1", "A=1 B=0 Q=0", "A=1 B=0 Q=1"]


def test_th23_has_six_held_states():
    setup = make("spk_th23_su_1")
    print(f"spk_th23_su_1: {', '.join(state.label for state in setup.states)}")
    assert len(setup.states) == 6
    assert all(sum(state.vector) == 1 for state in setup.states)


def test_inputs_take_both_senses_from_their_drivers():
    path = needs(EXTRACTED / f"{CELL}.spice")

    # check the cell alone, where A reaches only gates
    subckts, _ = netlist.read(path)
    _, top = netlist.parse(f"xdut a b q vdd vss {CELL}")
    alone = netlist.diffusions(subckts, top)
    assert alone["a"] == set() and alone["b"] == set()
    assert bench.senses(alone["a"]) == []
    assert bench.senses(alone["q"]) == ["down", "up"]

    # check the bench, where the second driver's drain is on A
    setup = make()
    senses = [strike.sense for strike in setup.strikes if strike.node == "A"]
    assert senses == ["down", "up"]


def test_senses_follow_the_diffusion_kinds():
    assert bench.senses({"n"}) == ["down"]
    assert bench.senses({"p"}) == ["up"]
    assert bench.senses({"p", "n"}) == ["down", "up"]
    with pytest.raises(bench.BenchError, match="unknown diffusion kind"):
        bench.senses({"n", "nokit"})


# refused benches

def test_node_on_gates_only_fails(monkeypatch):
    cell = "spk_th22_dangle_1"
    monkeypatch.setitem(catalog.CELLS, cell, dict(catalog.CELLS[CELL]))
    with pytest.raises(bench.BenchError, match="node spare touches no diffusion"):
        make(cell, CASES / f"{cell}.spice")


def test_cell_without_a_held_state_fails(monkeypatch):
    # threshold 1 on two inputs sets on every vector but the reset one
    monkeypatch.setitem(catalog.CELLS, CELL, dict(catalog.CELLS[CELL], threshold=1))
    with pytest.raises(bench.BenchError, match="no held state"):
        make()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        make(path=tmp_path / f"{CELL}.spice")
    with pytest.raises(FileNotFoundError, match="not found"):
        bench.make(CELL, TYPICAL, needs(EXTRACTED / f"{CELL}.spice"), {bench.DRIVER: str(tmp_path / "absent.spice")})


def test_netlist_without_the_cell_fails():
    with pytest.raises(bench.BenchError, match=f"no complete .subckt {CELL}"):
        make(path=needs(EXTRACTED / f"{bench.DRIVER}.spice"))


def test_netlist_without_the_cell_raises_bench_error():
    with pytest.raises(bench.BenchError):
        make(path=needs(EXTRACTED / f"{bench.DRIVER}.spice"))


def garbled(text, how):
    lines = text.splitlines()
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    if how == "truncated":
        return "\n".join(lines[:ends // 2]) + "\n"
    if how == "ends dropped":
        inverter = needs(EXTRACTED / f"{bench.DRIVER}.spice").read_text()
        return "\n".join(lines[:ends]) + "\n" + inverter
    # cut the last device after its gate, so that the gate net reads as its model
    device = max(index for index, line in enumerate(lines[:ends]) if line.startswith("X"))
    lines[device] = " ".join(lines[device].split()[:3])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, reason", [
    ("truncated", "no complete .subckt"),
    ("ends dropped", "inside spk_th22_su_1"),
    ("device cut short", "neither a device nor a subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, how, reason):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(garbled(needs(EXTRACTED / f"{CELL}.spice").read_text(), how))
    with pytest.raises(bench.BenchError, match=reason):
        make(path=path)


# judging a run

HELD = bench.State(("A", "B"), (1, 0), 0)
HELD_HIGH = bench.State(("A", "B"), (0, 1), 1)
VDD = TYPICAL.vdd


def figures(**changes):
    found = {"qheld": 0.0, "storeheld": VDD, "qend": 0.0, "storeend": VDD, "points": 1445.0,
             "input_a": VDD, "input_b": 0.0}
    found.update(changes)
    return found


def test_judge_sees_an_upset_and_a_hold():
    assert bench.judge(figures(qend=VDD, storeend=0.0), HELD, VDD) is True
    assert bench.judge(figures(), HELD, VDD) is False
    high = {"qheld": VDD, "storeheld": 0.0, "qend": 0.0, "storeend": VDD, "points": 1445.0,
            "input_a": 0.0, "input_b": VDD}
    assert bench.judge(high, HELD_HIGH, VDD) is True
    assert bench.judge(dict(high, qend=VDD, storeend=0.0), HELD_HIGH, VDD) is False


def test_judge_refuses_an_undecided_end():
    with pytest.raises(bench.BenchError, match="undecided"):
        bench.judge(figures(qend=VDD), HELD, VDD)
    with pytest.raises(bench.BenchError, match="undecided"):
        bench.judge(figures(storeend=0.0), HELD, VDD)


def test_judge_refuses_a_state_not_held_before_the_strike():
    with pytest.raises(bench.BenchError, match="not held"):
        bench.judge(figures(qheld=0.5), HELD, VDD)
    with pytest.raises(bench.BenchError, match="not held"):
        bench.judge(figures(storeheld=0.9), HELD, VDD)
    with pytest.raises(bench.BenchError, match="not held"):
        bench.judge(figures(input_a=0.0, input_b=VDD), HELD_HIGH, VDD)


def test_judge_holds_the_point_budget():
    assert bench.judge(figures(points=bench.POINT_BUDGET), HELD, VDD) is False
    with pytest.raises(bench.BenchError, match="budget"):
        bench.judge(figures(points=bench.POINT_BUDGET + 1), HELD, VDD)


def test_judge_refuses_inputs_off_the_state():
    with pytest.raises(bench.BenchError, match="not entered: A at 0.000 V, B at 1.200 V"):
        bench.judge(figures(input_a=0.0, input_b=VDD), HELD, VDD)


@pytest.mark.parametrize("offset, passes", [(-0.001, True), (0.001, False)])
def test_judge_held_margin_just_inside_and_just_past(offset, passes):
    margin = bench.HELD_MARGIN * VDD + offset
    cases = [figures(qheld=margin), figures(storeheld=VDD - margin), figures(input_a=VDD - margin),
             figures(input_b=margin)]
    for case in cases:
        if passes:
            assert bench.judge(case, HELD, VDD) is False
        else:
            with pytest.raises(bench.BenchError, match="not held|not entered"):
                bench.judge(case, HELD, VDD)


@pytest.mark.parametrize("offset, upset", [(-0.001, False), (0.001, True)])
def test_judge_upset_just_short_of_and_just_past_half_vdd(offset, upset):
    level = VDD / 2 + offset
    assert bench.judge(figures(qend=level, storeend=VDD - level), HELD, VDD) is upset
    assert bench.judge(dict(figures(qheld=VDD, storeheld=0.0, input_a=0.0, input_b=VDD), qend=VDD - level,
                            storeend=level), HELD_HIGH, VDD) is upset


@pytest.mark.parametrize("name", ["qheld", "storeheld", "qend", "storeend", "points", "input_a", "input_b"])
def test_judge_refuses_a_missing_figure(name):
    found = figures()
    del found[name]
    with pytest.raises(bench.BenchError, match=f"printed no {name}"):
        bench.judge(found, HELD, VDD)


def test_judge_refuses_nan_figures():
    with pytest.raises(bench.BenchError):
        bench.judge({name: math.nan for name in figures()}, HELD, VDD)


# ngspice errors

def ngspice_children():
    return {child.pid for child in psutil.Process().children(recursive=True) if child.name() == "ngspice"}


@pytest.fixture
def leftovers():
    """Kill, by pid, any ngspice that a test started and left running."""
    before = ngspice_children()
    yield lambda: ngspice_children() - before
    for pid in ngspice_children() - before:
        process = psutil.Process(pid)
        process.kill()
        process.wait()


def deck(title, lines):
    inverter = needs(EXTRACTED / f"{bench.DRIVER}.spice").resolve()
    return "\n".join([title] + bench.own_header(TYPICAL) + [f".include {inverter}", ".param qfc=0",
                                                              "vsupply vdd 0 {vdd}", "vground vss 0 0",
                                                              "vin a 0 0"] + lines + [".end", ""])


def test_session_with_an_unknown_subcircuit_fails(tmp_path, leftovers):
    print("loading a deck with an instance of nosuchcell")
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.Session(tmp_path / "session", deck("* mystery instance", ["xmystery y a vdd vss nosuchcell"]))


def test_session_that_fails_to_load_leaves_no_ngspice(tmp_path, leftovers):
    with pytest.raises(bench.BenchError):
        bench.Session(tmp_path / "session", deck("* mystery instance", ["xmystery y a vdd vss nosuchcell"]))
    left = leftovers()
    print(f"ngspice left running: {sorted(left)}")
    assert not left


def test_session_with_a_measure_past_the_end_fails(tmp_path, leftovers):
    session = bench.Session(tmp_path / "session", deck("* late measure", [f"xinv y a vdd vss {bench.DRIVER}"]))
    try:
        print("measuring at 2 ns after a 1 ns run")
        with pytest.raises(bench.BenchError, match="out of interval"):
            session.strike(0, ["tran 10p 1n", "meas tran late find v(y) at=2n", "print length(time)"])
        figures = session.strike(0, ["tran 10p 1n", "meas tran qend find v(y) at=0.5n", "print length(time)"])
    finally:
        session.kill()
    assert figures["qend"] == pytest.approx(VDD, abs=0.01)
    assert figures["points"] > 0


# run ceiling of a cell and corner

def fake_search(threshold_fc):
    """A search_one that bisects against a fixed threshold without ngspice."""
    def search_one(setup, state, strike, folder, start=None, seed=None, budget=None):
        if seed is None:
            result = search.bisect(lambda charge: charge >= threshold_fc, budget=budget)
        else:
            result = search.seeded(lambda charge: charge >= threshold_fc, *seed, budget=budget)
        return bench.Outcome(state, strike, result, 0.0)
    return search_one


def fake_holds(setup, state, folder):
    return 0.0, bench.Start(state.label, str(Path(setup.netlist).resolve()), bench.ENTERED - bench.LEAD, (), ())


@pytest.mark.parametrize("spare, passes", [(0, True), (-1, False)])
def test_run_ceiling_just_reached_and_just_passed(monkeypatch, tmp_path, spare, passes):
    setup = make()
    monkeypatch.setattr(bench, "search_one", fake_search(12.34))
    monkeypatch.setattr(bench, "hold_run", fake_holds)
    needed = len(setup.states) * (1 + len(setup.strikes) * search.runs_needed())
    assert bench.ceiling(setup) == len(setup.states) * (1 + len(setup.strikes) * bench.CEILING_PER_SEARCH)
    reports = []
    if passes:
        _, runs, _ = bench.strike_all(setup, tmp_path, report=reports.append, limit=needed + spare)
        assert runs == needed
    else:
        with pytest.raises(search.CeilingError, match="run ceiling is reached"):
            bench.strike_all(setup, tmp_path, report=reports.append, limit=needed + spare)
    print(reports[0])
    assert reports[0].endswith(f"run ceiling {needed + spare}")


def test_strike_all_seeds_each_search_and_reports_what_confirmed(monkeypatch, tmp_path):
    setup = make()
    monkeypatch.setattr(bench, "search_one", fake_search(12.34))
    monkeypatch.setattr(bench, "hold_run", fake_holds)
    cold, _, _ = bench.strike_all(setup, tmp_path / "cold", report=print, limit=10_000)
    seeds = {(outcome.state.label, outcome.strike.node, outcome.strike.sense): (outcome.result.low, outcome.result.high)
             for outcome in cold}
    moved = next(iter(seeds))
    seeds[moved] = (seeds[moved][0] + search.grid(), seeds[moved][1] + search.grid())
    reports = []
    seeded, runs, _ = bench.strike_all(setup, tmp_path / "seeded", report=reports.append, seeds=seeds, limit=10_000)
    print("\n".join(reports))
    assert [(outcome.result.low, outcome.result.high) for outcome in seeded] == \
        [(outcome.result.low, outcome.result.high) for outcome in cold]
    assert sum(not outcome.result.confirmed for outcome in seeded) == 1
    assert runs == len(setup.states) + sum(outcome.result.runs for outcome in seeded)
    assert f"{bench.searches(setup) - 1} of which confirmed their seed and 1 were searched" in reports[1]
    assert reports[2].startswith(f"strike: searched {moved[1]} {moved[2]} in {moved[0]}: ")


@pytest.mark.parametrize("extra, passes", [(0, True), (1, False)])
def test_pool_ceiling_just_reached_and_just_passed(extra, passes):
    setup = make()
    strike = setup.strikes[0]
    room = bench.ceiling(setup) - len(setup.states)
    runs = [search.runs_needed()] * (room // search.runs_needed()) + [room % search.runs_needed() + extra]
    outcomes = [bench.Outcome(HELD, strike, search.Result(0.0, None, [30.0] * count), 0.0) for count in runs]
    if passes:
        total, _ = bench.summarise(setup, outcomes, 0.0, bench.ceiling(setup), print)
        assert total == bench.ceiling(setup)
    else:
        with pytest.raises(search.CeilingError, match="above its ceiling"):
            bench.summarise(setup, outcomes, 0.0, bench.ceiling(setup), print)


class FlippingSession:
    """A session whose run with no charge ends with the cell flipped."""

    def __init__(self, folder, deck_text, nodes=None):
        self.killed = False

    def strike(self, charge, steps):
        return figures(qend=VDD, storeend=0.0)

    def kill(self):
        self.killed = True


def test_state_that_flips_with_no_charge_fails(monkeypatch, tmp_path):
    setup = make()
    monkeypatch.setattr(bench, "Session", FlippingSession)
    state = next(state for state in setup.states if state.vector == (1, 0) and state.q == 0)
    with pytest.raises(bench.BenchError, match="flips with no charge"):
        bench.hold_run(setup, state, tmp_path)


# confirmation of a built table

class ThresholdSession:
    """A session that upsets at or above a fixed charge for qb and for Q, and counts its runs."""
    thresholds = {"qb": 17.3, "q": 100.0}
    runs = []

    def __init__(self, folder, deck_text, nodes=None):
        self.threshold = self.thresholds["qb" if "vmeter xdut.qb" in deck_text else "q"]

    def strike(self, charge, steps):
        ThresholdSession.runs.append(charge)
        flipped = charge >= self.threshold
        return figures(qend=VDD if flipped else 0.0, storeend=0.0 if flipped else VDD)

    def kill(self):
        pass

    def close(self):
        return 0.0


def confirm_setup(monkeypatch):
    setup = make()
    setup.states = [HELD]
    setup.strikes = [bench.Strike("qb", "xdut.qb", "down"), bench.Strike("Q", "q", "up")]
    monkeypatch.setattr(bench, "Session", ThresholdSession)
    monkeypatch.setattr(bench, "hold_run", fake_holds)
    ThresholdSession.runs = []
    return setup


def rows(low, high):
    return {(HELD.label, "qb", "down"): {"low": low, "high": high},
            (HELD.label, "Q", "up"): {"low": 30.0, "high": None}}


@pytest.mark.parametrize("low, high, differ", [
    (17.2852, 17.3438, 0),
    (17.3438, 17.4023, 1),
    (17.2266, 17.2852, 1),
    (0.0, 17.3438, 0),
    (17.2999, 17.3, 0),
    (17.3, 17.3001, 1),
    (17.2998, 17.2999, 1),
])
def test_confirm_finds_a_bracket_that_does_not_hold(monkeypatch, tmp_path, low, high, differ):
    setup = confirm_setup(monkeypatch)
    differing, runs, _ = bench.confirm_all(setup, rows(low, high), tmp_path, report=print)
    assert len(differing) == differ
    assert runs == 1 + (2 if low > 0 else 1) + 1
    assert 30.0 in ThresholdSession.runs


def test_confirm_finds_an_upset_below_30_listed_above(monkeypatch, tmp_path):
    setup = confirm_setup(monkeypatch)
    monkeypatch.setattr(ThresholdSession, "thresholds", {"qb": 17.3, "q": 25.0})
    differing, _, _ = bench.confirm_all(setup, rows(17.2852, 17.3438), tmp_path, report=print)
    assert differing == ["Q up in A=1 B=0 Q=0: an upset at 30 fC"]


def test_confirm_finds_missing_and_extra_rows(monkeypatch, tmp_path):
    setup = confirm_setup(monkeypatch)
    table_rows = rows(17.2852, 17.3438)
    del table_rows[(HELD.label, "Q", "up")]
    table_rows[(HELD.label, "keep_n", "down")] = {"low": 30.0, "high": None}
    differing, _, _ = bench.confirm_all(setup, table_rows, tmp_path, report=print)
    assert differing == ["Q up in A=1 B=0 Q=0: no row in the table",
                         "keep_n down in A=1 B=0 Q=0: in the table but not struck"]


def test_weakest_names_the_least_upset_in_either_order():
    state = bench.State(("A", "B"), (1, 0), 0)
    low = bench.Outcome(state, bench.Strike("qb", "xdut.qb", "down"), search.Result(17.1, 17.2), 0.0)
    high = bench.Outcome(state, bench.Strike("set1", "xdut.set1", "down"), search.Result(18.1, 18.2), 0.0)
    above = bench.Outcome(state, bench.Strike("Q", "q", "up"), search.Result(30.0, None), 0.0)
    for order in ([low, high, above], [above, high, low]):
        assert bench.weakest(order) == "least upset charge 17.20 fC, qb down in A=1 B=0 Q=0"
    assert bench.weakest([above]) == "no upset up to 30 fC"


# decks from saved voltages

SAVED = """* Intermediate Transient Solution
* Circuit: * spk_th22_su_1 struck at a down, a=1 b=0 q=0, typ_1p20v_25c
* Recorded at simulation time: 3.15e-09
.ic v(in_a) = 1.2
.ic v(vdd) = 1.2
.ic v(a) = 1.20001
.ic v(xdut.qb) = 1.19987
.ic v(strike) = 1.20001
"""


def test_read_nodes_gives_the_time_and_every_node(tmp_path):
    path = tmp_path / "start.ic"
    path.write_text(SAVED)
    time, found = bench.read_nodes(path)
    assert time == pytest.approx(3.15)
    assert found == [("in_a", "1.2"), ("vdd", "1.2"), ("a", "1.20001"), ("xdut.qb", "1.19987"), ("strike", "1.20001")]


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("v(xdut.qb) = 1.19987", "v(xdut.qb) = high"), "no number"),
    (lambda text: text.replace("v(xdut.qb) = 1.19987", "v(xdut.qb) = nan"), "no number"),
    (lambda text: text.replace(".ic v(a)", ".nodeset v(a)"), "unreadable line"),
    (lambda text: text + ".ic v(a) = 0\n", "a node twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(".ic")), "no node"),
    (lambda text: text.replace("* Recorded at simulation time: 3.15e-09\n", ""), "0 times"),
    (lambda text: text + "* Recorded at simulation time: 4e-09\n", "2 times"),
    (lambda text: text.replace("3.15e-09", "later"), "no time"),
])
def test_garbled_saved_voltages_fail(tmp_path, change, reason):
    with pytest.raises(bench.BenchError, match="wrote no absent.ic"):
        bench.read_nodes(tmp_path / "absent.ic")
    path = tmp_path / "start.ic"
    path.write_text(change(SAVED))
    with pytest.raises(bench.BenchError, match=reason):
        bench.read_nodes(path)


def test_held_nodes_follow_the_ideal_sources():
    lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0", "vin_a in_a 0 1.2", "vmeter xdut.qb strike 0",
             "istrike strike 0 pwl(0 0)", "xdrive_a1 in_a mid_a vdd vss sg13g2_inv_1", "vtie 0 tied 0",
             "vchain tied chained 0.5"]
    assert bench.held_nodes(lines) == {"vdd", "vss", "in_a", "tied", "chained"}
    assert bench.held_nodes(["vmeter xdut.qb strike 0"]) == set()


def saved_start(setup, state):
    nodes = ["in_a", "in_b", "vdd", "vss", "mid_a", "a", "mid_b", "b", "xdut.qb", "q", bench.METER]
    return bench.Start(state.label, str(Path(setup.netlist).resolve()), 3.15, tuple(nodes),
                       tuple((node, "0.5") for node in nodes))


def test_deck_from_saved_voltages_clamps_every_node_but_the_meter_and_the_held_ones():
    setup = make()
    state = setup.states[2]
    strike = next(strike for strike in setup.strikes if strike.label == "qb down")
    text = bench.text(setup, state, strike, saved_start(setup, state))
    clamped = re.findall(r"^\.ic v\((\S+)\)=0\.5$", text, re.MULTILINE)
    print(clamped)
    assert clamped == ["mid_a", "a", "mid_b", "b", "xdut.qb", "q"]
    assert "vin_a in_a 0 1.2" in text and "vin_b in_b 0 0" in text
    assert "pwl(0 0 1.000000000e-10 " in text
    assert bench.strike_time(saved_start(setup, state)) == pytest.approx(bench.LEAD)
    steps = bench.commands(setup, saved_start(setup, state))
    assert steps[1] == "meas tran qheld find v(q) at=0.1n"
    assert steps[3] == f"meas tran qend find v(q) at={bench.LEAD + bench.WINDOW_TA * setup.ta * 1e9:.6g}n"
    assert bench.commands(setup)[1] == f"meas tran qheld find v(q) at={bench.ENTERED:.6g}n"


def test_deck_refuses_the_voltages_of_another_state_or_netlist(tmp_path):
    setup = make()
    state, other = setup.states[2], setup.states[3]
    strike = setup.strikes[0]
    with pytest.raises(bench.BenchError, match=f"do not belong to {re.escape(other.label)}"):
        bench.text(setup, other, strike, saved_start(setup, state))
    moved = bench.Start(state.label, str(tmp_path / f"{CELL}.spice"), 3.15, (), ())
    with pytest.raises(bench.BenchError, match="do not belong"):
        bench.text(setup, state, strike, moved)
