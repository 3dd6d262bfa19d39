# Characteriser tests without simulation

import copy
import itertools
import re
from pathlib import Path

import pytest

from spoke_gates import catalog
from spoke_gates.characterise import compare, corners, deck, flow, leakage, liberty, logic, measure, run, tables, verilog

TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = corners.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
TH22 = logic.Function(2, (1, 1))
TH23 = logic.Function(2, (1, 1, 1))


# functions and walks

def test_statetable_of_th22_is_the_c_element():
    assert TH22.statetable() == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]


@pytest.mark.parametrize("name", list(catalog.CELLS))
def test_walk_starts_at_reset_and_takes_every_arc(name):
    function = logic.Function.of_cell(name)
    edges = function.walk()
    state = ((0,) * len(function.inputs), 0)
    for edge in edges:
        assert (edge.before, edge.q_before) == state
        state = (edge.after, edge.q_after)
    walked = {edge.key() for edge in edges if edge.switches}
    assert walked == {edge.key() for edge in function.arcs()}
    hidden = {(edge.pin, edge.rising) for edge in edges if not edge.switches}
    assert hidden == set(itertools.product(function.inputs, (True, False)))


def test_th23_rising_arcs_have_two_side_states():
    sides = {}
    for edge in TH23.arcs():
        sides.setdefault((edge.pin, edge.rising), set()).add(edge.side)
    assert sides[("A", True)] == {(("B", 1), ("C", 0)), (("B", 0), ("C", 1))}
    assert sides[("A", False)] == {(("B", 0), ("C", 0))}
    assert tables.side_condition(sides[("A", True)]) == "(!B&C)|(B&!C)"


def test_held_states_take_both_levels():
    assert TH22.states() == [((0, 0), 0), ((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 0), 1), ((1, 1), 1)]
    assert logic.state_when(TH22, (1, 0), 1) == "A&!B&Q"


# corners

def test_corners_of_the_specification():
    names = [corner.name for corner in corners.load()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C"]


def test_corner_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.load(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \"nokit\"\nvdd = 1.2\n")
    with pytest.raises(ValueError, match="no 'process'"):
        corners.load(garbled)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text("[[corner]]\nname = \"x\"\nprocess = \"qq\"\nvdd = 1.2\ntemp = 25\n")
    with pytest.raises(ValueError, match="no model section"):
        corners.load(unknown)


# decks

def test_ramp_is_the_transition_over_the_slew_thresholds():
    assert deck.ramp_time(0.0966) == pytest.approx(0.161)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck.subckt_ports(tmp_path / "spk_th22_su_1.spice", "spk_th22_su_1")


@pytest.mark.parametrize("text", ["", "* nothing here\n", ".subckt spk_th22_su_1 A B Q VDD VSS\nX0 a b\n",
                                  ".subckt other A B Q VDD VSS\n.ends\n"])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "spk_th22_su_1.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        deck.subckt_ports(path, "spk_th22_su_1")


def test_deck_refuses_a_cell_without_its_ports(tmp_path):
    walk = deck.plan(TH22, "spk_th22_su_1", TYPICAL, 0.0966, 0.0234)
    with pytest.raises(ValueError, match="no port B"):
        deck.text(walk, tmp_path / "x.spice", ["A", "Q", "VDD", "VSS"])


def test_deck_sets_one_thread_and_steps_from_the_output_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit\n")
    assert run.spiceinit().rstrip().endswith("set num_threads=1")
    fast = deck.plan(TH22, "spk_th22_su_1", TYPICAL, 0.0186, 0.001)
    slow = deck.plan(TH22, "spk_th22_su_1", TYPICAL, 0.0186, 0.3)
    assert fast.max_step < slow.max_step
    assert fast.max_step <= deck.expected_edge("tt", 0.0186, 0.001) / 10
    with pytest.raises(ValueError, match="no output edge estimate"):
        deck.expected_edge("ff", 0.0186, 0.001)


def test_runs_name_the_kit_whatever_the_machine_default(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert run.environment()["PDK"] == "ihp-sg13g2"


# ngspice logs and data

def test_clean_log_passes():
    run.check_log("Circuit: spk_th22_su_1 walk\nNo. of Data Rows : 2926\nngspice-45 done\n"
                  "Note: Starting dynamic gmin stepping\n")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
                                  "meas tran tdelay failed!", "Error: no such vector v(qb)",
                                  "Error on line 12 : unknown subckt"])
def test_failing_log_fails(line):
    with pytest.raises(run.SimulationError):
        run.check_log(f"Circuit: spk_th22_su_1 walk\n{line}\nngspice-45 done\n")


def test_missing_or_garbled_data_fails(tmp_path):
    columns = ["time", "v(q)"]
    with pytest.raises(run.SimulationError, match="wrote no"):
        run.read_data(tmp_path / "walk.txt", columns)
    path = tmp_path / "walk.txt"
    for text in ["", "time v(q)\n", "time v(x)\n0 0\n1 1\n", "time v(q)\n0 0\n1e-9 nan-ish\n",
                 "time v(q)\n0 0\n1e-9\n"]:
        path.write_text(text)
        with pytest.raises(run.SimulationError):
            run.read_data(path, columns)
    path.write_text("time v(q)\n0 0\n1e-9 1.2\n")
    assert run.read_data(path, columns)["v(q)"] == [0.0, 1.2]


# measurements

def test_crossing_interpolates():
    assert measure.crossing([0, 1, 2], [0, 0, 1.2], 0.6, 0, 2, True) == pytest.approx(1.5)
    assert measure.crossing([0, 1, 2], [1.2, 1.2, 0], 0.6, 0, 2, False) == pytest.approx(1.5)


def test_output_that_never_crosses_fails():
    # just short of the threshold, and then just past it
    times = [0.0, 1.0, 2.0]
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.crossing(times, [0.0, 0.59, 0.599], 0.6, 0, 2, True)
    assert measure.crossing(times, [0.0, 0.59, 0.601], 0.6, 0, 2, True) > 1.0
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.crossing(times, [0.0, 0.59, 0.601], 0.6, 0, 2, False)


def test_integral_is_trapezoidal_over_a_window():
    assert measure.integral([0, 1, 2, 3], [0, 2, 2, 0], 0.5, 2.5) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.integral([0, 1], [0, 1], 0.5, 2.0)


def synthetic_walk(q_start=0.0, q_rise_to=1.2, vdd=1.2):
    """A one-edge walk (A rises with B high) and waveforms with Q rising 50 ps after A."""
    plan = deck.Walk("spk_th22_su_1", TYPICAL, 0.06, 0.001, inputs=("A", "B"))
    plan.steps = [deck.Step("A", True, 1.0, 0.1, 2.0, 0, 1, (("B", 1),), True)]
    plan.stop = 2.0
    times = [0.0, 0.5, 1.0, 1.05, 1.1, 1.15, 1.2, 2.0]
    a = [0.0, 0.0, 0.0, 0.6, vdd, vdd, vdd, vdd]
    q = [q_start, q_start, q_start, q_start, q_start, 0.6, q_rise_to, q_rise_to]
    data = {"time": [time * 1e-9 for time in times], "v(q)": q, "v(a)": a, "v(b)": [vdd] * len(times),
            "i(vsupply)": [0.0] * len(times), "i(va)": [0.0] * len(times), "i(vb)": [0.0] * len(times)}
    return data, plan


def test_walk_measures_delay_and_slew():
    data, plan = synthetic_walk()
    figure = measure.walk(data, plan)[0]
    assert figure.delay == pytest.approx(0.1)
    assert figure.slew == pytest.approx(0.06)


@pytest.mark.parametrize("start, fails", [(0.0, False), (0.119, False), (0.121, True), (0.52, True)])
def test_walk_started_off_its_rail_fails(start, fails):
    data, plan = synthetic_walk(q_start=start)
    if fails:
        with pytest.raises(measure.MeasureError, match="before the first edge"):
            measure.walk(data, plan)
    else:
        measure.walk(data, plan)


@pytest.mark.parametrize("final, fails", [(1.2, False), (1.141, False), (1.139, True)])
def test_walk_that_has_not_settled_fails(final, fails):
    data, plan = synthetic_walk(q_rise_to=final)
    if fails:
        with pytest.raises(measure.MeasureError, match="not settled"):
            measure.walk(data, plan)
    else:
        measure.walk(data, plan)


def test_walk_cut_short_fails():
    data, plan = synthetic_walk()
    plan.stop = 3.0
    with pytest.raises(measure.MeasureError, match="stopped"):
        measure.walk(data, plan)


# operating points

def test_leakage_parse_requires_every_value():
    log = "v(q) = 1.2e+00\ni(vsupply) = -1.0e-10\ni(va) = -2.0e-11\n"
    with pytest.raises(run.SimulationError, match="i\\(vb\\)"):
        leakage.parse(log, ("A", "B"))
    values = leakage.parse(log + "i(vb) = 1.0e-11\n", ("A", "B"))
    supply, total = leakage.power(values, TYPICAL, ("A", "B"), (1, 0), 1)
    assert supply == pytest.approx(1.2e-10)
    assert total == pytest.approx(1.2e-10 + 1.2 * 2.0e-11)


@pytest.mark.parametrize("level, fails", [(1.2, False), (1.081, False), (1.079, True), (0.52, True)])
def test_leakage_state_off_its_rail_fails(level, fails):
    values = {"v(q)": level, "i(vsupply)": -1e-10, "i(va)": 0.0, "i(vb)": 0.0}
    if fails:
        with pytest.raises(measure.MeasureError):
            leakage.power(values, TYPICAL, ("A", "B"), (1, 0), 1)
    else:
        leakage.power(values, TYPICAL, ("A", "B"), (1, 0), 1)


# tables

def figure(pin, rising, side, switches, q_before, q_after, delay=0.1, slew=0.05, energy=0.01, charge=0.005,
           window=1.0):
    return {"pin": pin, "rising": rising, "side": [list(pair) for pair in side], "switches": switches,
            "q_before": q_before, "q_after": q_after, "delay": delay, "slew": slew, "supply_energy": energy,
            "input_charge": charge if rising else -charge, "window": window}


def th23_results(first_delay, second_delay):
    """Every grid point's figures for TH23, where A rising has two side states."""
    walks = []
    for i, j in itertools.product(range(7), range(7)):
        figures = []
        for edge in TH23.walk():
            delay = 0.2
            if edge.switches and edge.pin == "A" and edge.rising:
                delay = first_delay if edge.side == (("B", 1), ("C", 0)) else second_delay
            figures.append(figure(edge.pin, edge.rising, edge.side, edge.switches, edge.q_before, edge.q_after,
                                  delay=delay if edge.switches else None, slew=delay if edge.switches else None))
        walks.append({"transition_index": i, "load_index": j, "figures": figures})
    leaks = [{"vector": list(vector), "q": q, "supply_w": 1e-10, "total_w": 1.5e-10} for vector, q in TH23.states()]
    return {"walks": walks, "leakage": leaks}


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_arc_takes_its_slowest_side_state(first, second):
    built = tables.build("spk_th23_su_1", TYPICAL, TH23, th23_results(first, second))
    arc = next(arc for arc in built.arcs if arc.pin == "A" and arc.rising)
    assert arc.when == "(!B&C)|(B&!C)"
    assert arc.delay[3][3] == pytest.approx(0.4)
    assert arc.slew[3][3] == pytest.approx(0.4)


@pytest.mark.parametrize("values", [[0.1, 0.3], [0.3, 0.1]])
def test_worst_is_the_greatest_in_either_order(values):
    assert tables.worst(values) == 0.3


def test_worst_of_a_missing_value_fails():
    with pytest.raises(tables.TableError):
        tables.worst([0.1, None])
    with pytest.raises(tables.TableError):
        tables.worst([])


def test_missing_grid_point_or_state_fails():
    results = th23_results(0.3, 0.4)
    short = copy.deepcopy(results)
    short["walks"].pop()
    with pytest.raises(tables.TableError, match="no walk"):
        tables.build("spk_th23_su_1", TYPICAL, TH23, short)
    short = copy.deepcopy(results)
    short["leakage"].pop()
    with pytest.raises(tables.TableError, match="no leakage"):
        tables.build("spk_th23_su_1", TYPICAL, TH23, short)


def test_internal_energy_takes_the_load_off_a_rising_output_only():
    rising = figure("A", True, (("B", 1),), True, 0, 1, energy=0.2, window=2.0)
    falling = figure("A", False, (("B", 0),), True, 1, 0, energy=0.02, window=2.0)
    # 0.1 pF charged to 1.2 V takes 0.144 pJ from the supply, and 10 uW over 2 ns is 0.02 pJ
    assert tables.internal_energy(rising, 1e-5, 0.1, 1.2) == pytest.approx(0.2 - 0.144 - 0.02)
    assert tables.internal_energy(falling, 1e-5, 0.1, 1.2) == pytest.approx(0.02 - 0.02)


def slow_tables(*rows):
    built = tables.CellTables("spk_th22_su_st_1", SLOW, ("A", "B"))
    for row in rows:
        built.arcs.append(tables.Arc("A", True, "B", [row], [row], [row]))
    return built


def test_max_capacitance_interpolates_where_the_slew_reaches_the_limit():
    # 2.0 ns at 180 fF and 3.0 ns at 300 fF reach 2.5074 ns at 240.9 fF
    row = [0.1, 0.3, 0.5, 0.8, 1.2, 2.0, 3.0]
    assert tables.max_capacitance(slow_tables(row)) == pytest.approx(0.18 + 0.5074 * 0.12)


@pytest.mark.parametrize("last, expected", [(2.5073, 0.3), (2.5075, pytest.approx(0.3, abs=1e-4))])
def test_max_capacitance_just_short_of_and_just_past_the_limit(last, expected):
    row = [0.1, 0.3, 0.5, 0.8, 1.2, 2.0, last]
    reach = tables.max_capacitance(slow_tables(row))
    assert reach == expected
    if last > corners.MAX_TRANSITION:
        assert reach < 0.3


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_takes_the_least_load_of_all_arcs(order):
    early = [0.1, 0.3, 0.5, 0.8, 1.2, 2.6, 3.0]
    late = [0.1, 0.3, 0.5, 0.8, 1.2, 2.0, 3.0]
    rows = (early, late) if order == 0 else (late, early)
    assert tables.max_capacitance(slow_tables(*rows)) < 0.18


def test_max_capacitance_reached_at_the_least_load_fails():
    with pytest.raises(tables.TableError, match="least load"):
        tables.max_capacitance(slow_tables([2.6] * 7))


# views

def test_lef_area_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        liberty.lef_area(tmp_path / "absent.lef")
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(ValueError, match="SIZE"):
        liberty.lef_area(path)
    path.write_text("MACRO cell\n  SIZE 3.84 BY 3.78 ;\nEND cell\n")
    assert liberty.lef_area(path) == pytest.approx(14.5152)


def flat_tables(cell, corner, value_of):
    built = tables.CellTables(cell, corner, ("A", "B"))
    for pin, rising in itertools.product(("A", "B"), (True, False)):
        grid = [[value_of(i, j) for j in range(7)] for i in range(7)]
        built.arcs.append(tables.Arc(pin, rising, "B" if pin == "A" else "A", grid, grid, grid))
    return built


def test_specify_takes_the_stated_point_of_the_typical_tables():
    typical = flat_tables("spk_th22_su_1", TYPICAL, lambda i, j: 0.1 * (i + j + 1))
    slow = flat_tables("spk_th22_su_1", SLOW, lambda i, j: 0.15 * (i + j + 1))
    delays = verilog.path_delays(typical, [slow])
    assert delays == [("A", 0.7, 0.7), ("B", 0.7, 0.7)]


@pytest.mark.parametrize("slow_least, fails", [(0.699, False), (0.701, True)])
def test_specify_delay_outside_a_corner_range_fails(slow_least, fails):
    typical = flat_tables("spk_th22_su_1", TYPICAL, lambda i, j: 0.1 * (i + j + 1))
    slow = flat_tables("spk_th22_su_1", SLOW, lambda i, j: slow_least + 0.1 * (i + j))
    if fails:
        with pytest.raises(verilog.SpecifyError, match="outside"):
            verilog.path_delays(typical, [slow])
    else:
        verilog.path_delays(typical, [slow])


def test_model_gets_a_specify_block_before_endmodule():
    body = "module spk_th22_su_1 (A, B, Q);\n  input A, B;\n  output Q;\nendmodule\n"
    text = verilog.model(body, "spk_th22_su_1", [("A", 0.3, 0.25), ("B", 0.31, 0.26)], "typ_1p20V_25C")
    assert text.splitlines()[0].startswith("// spk_th22_su_1: generated by")
    assert "(A => Q) = (0.300, 0.250);" in text
    assert text.index("endspecify") < text.index("endmodule")
    with pytest.raises(verilog.SpecifyError, match="no module"):
        verilog.model("module other (A);\nendmodule\n", "spk_th22_su_1", [], "typ_1p20V_25C")


def test_library_text_has_the_statetable_and_state_function():
    built = flat_tables("spk_th22_su_1", TYPICAL, lambda i, j: 0.1 * (i + j + 1))
    built.leakage = [("!A&!B&!Q", 140.0), ("A&B&Q", 142.0)]
    built.capacitance = {(pin, rising): 0.004 for pin in ("A", "B") for rising in (True, False)}
    built.hidden = {(pin, rising): [0.001] * 7 for pin in ("A", "B") for rising in (True, False)}
    text = liberty.library(TYPICAL, [(built, TH22, 14.5152, 0.3)])
    assert 'statetable ("A B", "IQ")' in text
    assert 'state_function : "IQ";' in text
    assert "cell_leakage_power : 141;" in text
    assert text.count("{") == text.count("}")
    compact = "".join(text.replace("\\\n", "").split())
    assert 'values("0.001,0.001,0.001,0.001,0.001,0.001,0.001");' in compact


# retries

class FakeSession:
    """Takes command groups without ngspice and writes each walk's data file as a script says."""

    def __init__(self, folder, write=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.asked = []
        self.write = write

    def ask(self, lines, log=None):
        self.asked.append(lines)
        Path(log).write_text("".join(f"ngspice -> {line}\n" for line in lines))
        data = next((line.split()[1] for line in lines if line.startswith("wrdata ")), None)
        if self.write and data:
            self.write(self.folder / data, lines)
        return []


def th22_dut(tmp_path):
    netlist = tmp_path / "spk_th22_su_1.spice"
    netlist.write_text(".subckt spk_th22_su_1 A B Q VDD VSS\n.ends\n")
    return flow.Dut("spk_th22_su_1", str(netlist), 2, (1, 1))


def test_walk_that_never_settles_is_run_three_times_and_fails(tmp_path, monkeypatch):
    scales = []
    original = deck.plan

    def plan(*arguments, settle_scale=1.0):
        scales.append(settle_scale)
        return original(*arguments, settle_scale=settle_scale)

    def unsettled(data, walk_plan):
        raise measure.SettleError("step 2 (A rise) has not settled: Q is 0.9 V")

    monkeypatch.setattr(deck, "plan", plan)
    monkeypatch.setattr(run, "read_data", lambda path, columns: {})
    monkeypatch.setattr(measure, "walk", unsettled)
    session = FakeSession(tmp_path / "session")
    with pytest.raises(measure.SettleError, match="after 3 runs"):
        flow.walk_point(session, th22_dut(tmp_path), TYPICAL, 0, 0)
    assert scales == [1.0, 2.0, 4.0]
    assert len(session.asked) == 3


def test_walk_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    def no_crossing(data, walk_plan):
        raise measure.MeasureError("no rise through 0.6 between 1 and 2")

    monkeypatch.setattr(run, "read_data", lambda path, columns: {})
    monkeypatch.setattr(measure, "walk", no_crossing)
    session = FakeSession(tmp_path / "session")
    with pytest.raises(measure.MeasureError, match="no rise"):
        flow.walk_point(session, th22_dut(tmp_path), TYPICAL, 0, 0)
    assert len(session.asked) == 1


# sessions

def data_writer(broken, text):
    """Data files with two good rows, and the text given at the grid point named broken."""
    def write(path, lines):
        if path.parent.name == broken:
            if text is not None:
                path.write_text(text)
            return
        path.write_text("time v(q) v(a) v(b) i(vsupply) i(va) i(vb)\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0\n")
    return write


@pytest.mark.parametrize("text, error", [(None, "wrote no walk.txt"),
                                         ("time v(q) v(a) v(b) i(vsupply) i(va) i(vb)\n0 0 0 0 0 0 nan-ish\n",
                                          "not numeric"),
                                         ("time v(q) v(a) v(b) i(vsupply) i(va) i(vb)\n0 0 0 0 0 0 0\n", "1 time points")])
def test_point_with_a_missing_garbled_or_short_data_file_names_itself(tmp_path, monkeypatch, text, error):
    monkeypatch.setattr(measure, "walk", lambda data, walk_plan: [])
    session = FakeSession(tmp_path / "session", data_writer("walk_1_2", text))
    dut = th22_dut(tmp_path)
    flow.walk_point(session, dut, TYPICAL, 0, 0)
    with pytest.raises(run.SimulationError, match=error) as raised:
        flow.walk_point(session, dut, TYPICAL, 1, 2)
    print(raised.value)
    message = str(raised.value)
    assert message.startswith("spk_th22_su_1 typ_1p20V_25C at 0.0966 ns, 0.039 pF in ")
    assert str(session.folder / "walk_1_2") in message

    # the good point kept its own log and data, which name no other point
    good = session.folder / "walk_0_0"
    assert "walk_0_0/walk.txt" in (good / "walk.log").read_text()
    assert "walk_1_2" not in (good / "walk.log").read_text()
    assert run.read_data(good / "walk.txt", ["time", "v(q)", "v(a)", "v(b)", "i(vsupply)", "i(va)", "i(vb)"])


def test_session_commands_set_every_parameter_of_the_deck(tmp_path):
    netlist = th22_dut(tmp_path).netlist
    ports = ["A", "B", "Q", "VDD", "VSS"]
    first = deck.plan(TH22, "spk_th22_su_1", TYPICAL, 0.0186, 0.001)
    text = deck.session_text(first, netlist, ports)
    declared = set(re.findall(r"^\.param (\w+)=", text, re.MULTILINE))
    used = set(re.findall(r"\{(\w+)\}", text))
    assert declared == used

    # a later walk sets each of them to the time its own deck would give
    later = deck.plan(TH22, "spk_th22_su_1", TYPICAL, 2.5074, 0.3, settle_scale=2.0)
    lines, columns = deck.session_lines(later, "walk_6_6/walk.txt")
    altered = dict(line.split()[1].split("=") for line in lines if line.startswith("alterparam "))
    assert set(altered) == declared
    assert lines[len(altered)] == "reset"
    for pin in TH22.inputs:
        for number, (time, _) in enumerate(deck.pwl_points(later, pin, TYPICAL.vdd)[1:], 1):
            assert float(altered[deck.time_parameter(pin, number)]) == pytest.approx(time * 1e-9, rel=1e-8)
    assert float(altered[deck.LOAD_PARAMETER]) == pytest.approx(0.3e-12)
    batch, batch_columns = deck.text(later, netlist, ports, data="walk_6_6/walk.txt")
    assert columns == batch_columns
    assert [line for line in lines if line.startswith(("tran ", "wrdata "))] == \
        [line for line in batch.splitlines() if line.startswith(("tran ", "wrdata "))]


def test_state_commands_set_every_parameter_of_the_deck(tmp_path):
    netlist = th22_dut(tmp_path).netlist
    text = leakage.session_text("spk_th22_su_1", SLOW, netlist, ["A", "B", "Q", "VDD", "VSS"], TH22.inputs)
    declared = set(re.findall(r"^\.param (\w+)=", text, re.MULTILINE))
    assert declared == set(re.findall(r"\{(\w+)\}", text)) == {"level_a", "level_b", "level_q"}
    lines = leakage.session_lines(SLOW, TH22.inputs, (1, 0), 1)
    altered = dict(line.split()[1].split("=") for line in lines if line.startswith("alterparam "))
    assert altered == {"level_a": "1.08", "level_b": "0", "level_q": "1.08"}


@pytest.mark.parametrize("order", [0, 1])
def test_longest_walks_go_first_in_either_order(tmp_path, order):
    short = flow.Dut("spk_th22_su_1", "th22.spice", 2, (1, 1))
    long = flow.Dut("spk_th23_su_1", "th23.spice", 2, (1, 1, 1))
    duts = [short, long] if order == 0 else [long, short]
    jobs = flow.jobs_of(duts, [TYPICAL, SLOW], tmp_path)
    assert [job[0].cell for job in jobs] == ["spk_th23_su_1"] * 2 + ["spk_th22_su_1"] * 2
    assert {job[2] for job in jobs} == {str(tmp_path / corner.name / dut.cell) for corner in (TYPICAL, SLOW)
                                        for dut in duts}


# comparison rows

def edge_figures(first_rise, second_rise):
    """TH22 walk figures with the two rising arcs at the delays given."""
    rises = iter([first_rise, second_rise])
    found = []
    for edge in TH22.walk():
        delay = None
        if edge.switches:
            delay = next(rises) if edge.q_after else 0.2
        found.append(measure.EdgeFigures(edge.pin, edge.rising, edge.side, edge.switches, edge.q_before,
                                         edge.q_after, delay, 0.05 if edge.switches else None, 0.01, 0.0048,
                                         1.0))
    return found


@pytest.mark.parametrize("first, second", [(0.12, 0.13), (0.13, 0.12)])
def test_comparison_takes_the_slowest_arc(first, second):
    powers = {state: (1e-10, 1.5e-10) for state in TH22.states()}
    row = compare.summary("spk_th22_su_1", edge_figures(first, second), powers, TH22, 1.2)
    assert row["rise_ns"] == 0.13
    assert row["fall_ns"] == 0.2
    assert row["input_pf"] == pytest.approx(0.004)
    assert row["leakage_pw"] == pytest.approx(150)


def test_comparison_without_a_falling_output_fails():
    powers = {state: (1e-10, 1.5e-10) for state in TH22.states()}
    figures = [figure for figure in edge_figures(0.1, 0.1) if not figure.switches or figure.q_after]
    with pytest.raises(measure.MeasureError, match="no falling"):
        compare.summary("spk_th22_su_1", figures, powers, TH22, 1.2)
