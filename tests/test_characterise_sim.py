# Characteriser tests against ngspice

import itertools
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import libread
import psutil
import pytest
from built import EXTRACTED, ROOT, needs

from spoke_gates import catalog
from spoke_gates.characterise import compare, corners, deck, flow, measure, run, verilog

LIB = ROOT / "build" / "lib"
CELL = "spk_th22_su_1"
TYPICAL, SLOW = corners.load()


def cell_of(corner, cell):
    path = needs(LIB / corner.name / f"spoke_gates_{corner.name}.lib")
    return libread.parse(path.read_text()).one("cell", cell)


def walk_at(dut, corner, transition, load, folder, max_step=None, load_lines=None, probes=()):
    plan = deck.plan(dut.function, dut.cell, corner, transition, load)
    if max_step is not None:
        plan.max_step = max_step
    text, columns = deck.text(plan, dut.netlist, deck.subckt_ports(dut.netlist, dut.cell),
                              load_lines=load_lines, probes=probes)
    run.simulate(folder, text)
    data = run.read_data(Path(folder) / "walk.txt", columns)
    return plan, data, measure.walk(data, plan)


# time step

POINTS = [(0, 0), (6, 0), (2, 5)]


@pytest.mark.parametrize("corner", corners.load(), ids=lambda corner: corner.name)
def test_time_step_agrees_with_a_half_picosecond_reference(tmp_path, corner):
    dut = flow.dut_of(CELL, EXTRACTED)
    needs(dut.netlist)

    def both(point):
        i, j = point
        print(f"walking {CELL} at {corner.name}, {corners.TRANSITIONS[i]} ns, {corners.LOADS[j]} pF and at a "
              f"0.5 ps step")
        _, _, normal = walk_at(dut, corner, corners.TRANSITIONS[i], corners.LOADS[j], tmp_path / f"n{i}{j}")
        _, _, reference = walk_at(dut, corner, corners.TRANSITIONS[i], corners.LOADS[j], tmp_path / f"r{i}{j}",
                                  max_step=0.0005)
        return point, normal, reference

    with ThreadPoolExecutor(max_workers=len(POINTS) * 2) as pool:
        results = list(pool.map(both, POINTS))
    worst = 0.0
    for point, normal, reference in results:
        for ours, exact in zip(normal, reference):
            if ours.switches:
                worst = max(worst, abs(ours.delay / exact.delay - 1), abs(ours.slew / exact.slew - 1))
                assert ours.delay == pytest.approx(exact.delay, rel=0.01), point
                assert ours.slew == pytest.approx(exact.slew, rel=0.01), point
    print(f"{corner.name}: worst departure from the 0.5 ps reference {worst:.3%}")


# internal power against the load's charge

def test_internal_energy_matches_a_hand_calculation(tmp_path):
    # At 96.6 ps and 108 fF, the supply gives a rising Q the load's C V^2 (155.5 fJ) plus the
    # cell's own charge, so a lost or halved load term moves the entry by 78 fJ or more.
    dut = flow.dut_of(CELL, EXTRACTED)
    i, j = 1, 4
    load = corners.LOADS[j]
    lines = ["vmeter Q qload 0", f"cload qload 0 {load * 1e3:g}f"]
    plan, data, figures = walk_at(dut, TYPICAL, corners.TRANSITIONS[i], load, tmp_path / "walk",
                                  load_lines=lines, probes=["i(vmeter)"])
    times = [time * 1e9 for time in data["time"]]
    output = cell_of(TYPICAL, CELL).one("pin", "Q")

    checked = 0
    for step, figure in zip(plan.steps, figures):
        if not figure.switches or figure.pin != "A":
            continue
        load_charge = measure.integral(times, data["i(vmeter)"], step.start, step.end) * 1e6
        supply = -TYPICAL.vdd * measure.integral(times, data["i(vsupply)"], step.start, step.end) * 1e6
        expected = supply - (TYPICAL.vdd * load_charge if figure.q_after else 0.0)
        print(f"A {'rise' if figure.rising else 'fall'}: supply {supply:.2f} fJ, load charge "
              f"{load_charge:.2f} fC, internal by hand {expected:.2f} fJ")
        if figure.q_after:
            assert load_charge == pytest.approx(load * 1e3 * TYPICAL.vdd, rel=0.02)
        edge = "rise_power" if figure.rising else "fall_power"
        written = [power.one(edge).values()[i][j] * 1e3 for power in output.find("internal_power", related_pin="A")
                   if power.find(edge)]
        assert len(written) == 1
        # the leakage over the window, left in by hand, is below 0.01 fJ here
        assert abs(written[0] - expected) <= 0.02 * abs(expected) + 0.05, (edge, written[0], expected)
        checked += 1
    assert checked == 2


# max_capacitance against a second simulation

def test_slow_slew_at_max_capacitance_is_the_kit_max_transition(tmp_path):
    cell = "spk_th22_su_st_1"
    reach = float(cell_of(SLOW, cell).one("pin", "Q").attributes["max_capacitance"])
    print(f"{cell} max_capacitance {reach * 1e3:.1f} fF at {SLOW.name}")
    assert reach < corners.LOADS[-1]
    dut = flow.dut_of(cell, EXTRACTED)
    _, _, figures = walk_at(dut, SLOW, corners.MAX_TRANSITION, reach, tmp_path / "walk")
    worst = max(figure.slew for figure in figures if figure.switches)
    assert worst == pytest.approx(corners.MAX_TRANSITION, rel=0.03)


# sessions against separate runs

def test_session_gives_the_figures_of_separate_runs(tmp_path):
    dut = flow.dut_of(CELL, EXTRACTED)
    needs(dut.netlist)
    points = [(0, 0), (4, 2)]
    print(f"walking {CELL} at {points} in one session and in separate runs")
    walks, states, seconds = flow.cell_session(dut, SLOW, tmp_path / "session", points)
    print(f"session: {seconds:.2f} core-seconds")
    for walk in walks:
        i, j = walk["transition_index"], walk["load_index"]
        _, _, alone = walk_at(dut, SLOW, corners.TRANSITIONS[i], corners.LOADS[j], tmp_path / f"alone{i}{j}")
        for ours, theirs in zip(walk["figures"], alone):
            for name in ("delay", "slew", "supply_energy", "input_charge"):
                if ours[name] is not None:
                    assert ours[name] == pytest.approx(getattr(theirs, name), rel=1e-6), (i, j, name)
    for state in states:
        vector, q = tuple(state["vector"]), state["q"]
        alone = flow.leakage_job(dut, SLOW, vector, q, str(tmp_path / flow.state_folder(vector, q)))
        assert (state["supply_w"], state["total_w"]) == (alone["supply_w"], alone["total_w"]), vector
    assert len(states) == len(dut.function.states())


# failures in ngspice

def ngspice_children():
    return {child.pid for child in psutil.Process().children(recursive=True) if child.name() == "ngspice"}


def broken_at(transition, change):
    """session_lines with the commands of one input transition changed."""
    original = deck.session_lines

    def lines_of(walk, data):
        lines, columns = original(walk, data)
        return (change(lines) if walk.transition == transition else lines), columns
    return lines_of


def unknown_vector(lines):
    return [line + " v(nosuchnode)" if line.startswith("wrdata ") else line for line in lines]


def stopped_early(lines):
    return [re.sub(r"^tran (\S+) \S+", r"tran \1 1n", line) for line in lines]


@pytest.mark.parametrize("change, error", [(unknown_vector, run.SimulationError),
                                           (stopped_early, measure.MeasureError)])
def test_failing_point_of_a_session_names_itself(tmp_path, monkeypatch, change, error):
    dut = flow.dut_of(CELL, EXTRACTED)
    needs(dut.netlist)
    before = ngspice_children()
    monkeypatch.setattr(deck, "session_lines", broken_at(corners.TRANSITIONS[1], change))
    print(f"walking {CELL} at 18.6 ps and then at 96.6 ps with the commands changed by {change.__name__}")
    with pytest.raises(error) as raised:
        flow.cell_session(dut, TYPICAL, tmp_path / "session", [(0, 0), (1, 2)])
    message = str(raised.value)
    print(message)
    failed = tmp_path / "session" / "walk_1_2"
    assert message.startswith(f"{CELL} {TYPICAL.name} at 0.0966 ns, 0.039 pF in {failed}: ")
    assert not ngspice_children() - before

    # the point before it has a clean log and full data of its own
    good = tmp_path / "session" / "walk_0_0"
    log = (good / "walk.log").read_text()
    run.check_log(log)
    assert "walk_1_2" not in log and "walk_0_0/walk.txt" in log
    plan = deck.plan(dut.function, CELL, TYPICAL, corners.TRANSITIONS[0], corners.LOADS[0])
    _, columns = deck.session_lines(plan, "walk.txt")
    measure.walk(run.read_data(good / "walk.txt", columns), plan)
    assert "walk_1_2/walk.txt" in (failed / "walk.log").read_text()


def test_netlist_that_ngspice_refuses_fails(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} A B Q VDD VSS\nX0 Q A VSS VSS nokit_nmos w=1u l=0.13u\n.ends {CELL}\n")
    dut = flow.Dut(CELL, str(netlist), 2, (1, 1))
    with pytest.raises(run.SimulationError, match=f"{CELL} {TYPICAL.name}"):
        flow.cell_session(dut, TYPICAL, tmp_path / "session", [(0, 0)])


def test_missing_extracted_netlist_fails(tmp_path):
    dut = flow.Dut(CELL, str(tmp_path / "absent.spice"), 2, (1, 1))
    with pytest.raises(FileNotFoundError):
        flow.cell_session(dut, TYPICAL, tmp_path / "session", [(0, 0)])


# comparison table against the Liberty tables

def interpolate(row, load):
    loads = corners.LOADS
    for j in range(1, len(loads)):
        if load <= loads[j]:
            fraction = (load - loads[j - 1]) / (loads[j] - loads[j - 1])
            return row[j - 1] + fraction * (row[j] - row[j - 1])
    raise ValueError(load)


def test_fo4_figures_agree_with_the_liberty_tables():
    table = json.loads(needs(ROOT / "build" / "compare" / "table.json").read_text())
    row = next(row for row in table["rows"] if row["cell"] == CELL)
    group = cell_of(TYPICAL, CELL)
    output = group.one("pin", "Q")
    # four inv_1 inputs, from the kit's typical Liberty
    load = compare.FANOUT * 0.00286745
    i = corners.TRANSITIONS.index(compare.TRANSITION)

    def worst(kind, edge):
        return max(interpolate(timing.one(edge).values()[i], load)
                   for timing in output.find(kind) if timing.find(edge))

    rise, fall = worst("timing", "cell_rise"), worst("timing", "cell_fall")
    print(f"FO4 rise {row['rise_ns'] * 1e3:.1f} ps against {rise * 1e3:.1f} ps from Liberty, "
          f"fall {row['fall_ns'] * 1e3:.1f} ps against {fall * 1e3:.1f} ps")
    assert row["rise_ns"] == pytest.approx(rise, rel=0.05)
    assert row["fall_ns"] == pytest.approx(fall, rel=0.05)

    assert row["leakage_pw"] == pytest.approx(float(group.attributes["cell_leakage_power"]), rel=0.01)
    capacitances = [float(group.one("pin", pin).attributes["capacitance"]) for pin in ("A", "B")]
    assert row["input_pf"] == pytest.approx(sum(capacitances) / len(capacitances), rel=0.05)

    # energy per transition: internal energy of a rise and a fall, and half the load's C V^2
    energies = [interpolate(power.groups[0].values()[i], load) for power in output.find("internal_power")]
    expected = sum(energies) / len(energies) + load * TYPICAL.vdd ** 2 / 2
    print(f"energy per transition {row['energy_pj'] * 1e3:.2f} fJ against {expected * 1e3:.2f} fJ")
    assert row["energy_pj"] == pytest.approx(expected, rel=0.10)


# committed views

def committed_cell(corner, cell):
    path = needs(ROOT / "lib" / corner.name / f"spoke_gates_{corner.name}.lib")
    return libread.parse(path.read_text()).one("cell", cell)


@pytest.mark.parametrize("cell", list(catalog.CELLS))
def test_specify_delays_are_the_stated_table_entries(cell):
    text = needs(ROOT / "verilog" / f"{cell}.v").read_text()
    i, j = verilog.SPECIFY_POINT
    assert f"tables at {corners.TRANSITIONS[i] * 1e3:g} ps and {corners.LOADS[j] * 1e3:g} fF" in text
    output = committed_cell(TYPICAL, cell).one("pin", "Q")
    found = re.findall(r"\((\w+) => Q\) = \(([0-9.]+), ([0-9.]+)\);", text)
    assert sorted(pin for pin, _, _ in found) == sorted(timing.attributes["related_pin"]
                                                         for timing in output.find("timing", timing_sense="positive_unate")
                                                         if timing.find("cell_rise"))
    for pin, rise, fall in found:
        for edge, value in (("cell_rise", rise), ("cell_fall", fall)):
            entries = [timing.one(edge).values()[i][j] for timing in output.find("timing", related_pin=pin)
                       if timing.find(edge)]
            assert len(entries) == 1
            assert float(value) == pytest.approx(entries[0], abs=0.0005), (pin, edge)


@pytest.mark.parametrize("cell", list(catalog.CELLS))
def test_max_capacitance_is_the_slow_corner_figure_at_both_corners(cell):
    values = {corner.name: float(committed_cell(corner, cell).one("pin", "Q").attributes["max_capacitance"])
              for corner in (TYPICAL, SLOW)}
    assert values[TYPICAL.name] == values[SLOW.name]


def test_readme_comparison_table_is_the_one_just_made():
    made = needs(ROOT / "build" / "compare" / "table.md").read_text().splitlines()
    titles = {construction.name: construction.title for construction in compare.CONSTRUCTIONS}
    rows = [re.sub(r"^\| (\w+) \|", lambda match: f"| {titles.get(match.group(1), match.group(1))} |", line)
            for line in made[2:]]
    readme = (ROOT / "README.md").read_text().splitlines()
    for row in rows:
        assert row in readme, f"README lacks: {row}"

    # the README's table holds those rows only, in the same order
    assert made[0] in readme, "README lacks the comparison table's header"
    start = readme.index(made[0]) + 2
    table = list(itertools.takewhile(lambda line: line.startswith("|"), readme[start:]))
    print(f"{len(rows)} rows made, {len(table)} rows in the README")
    assert table == rows
