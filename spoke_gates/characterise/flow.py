# Characterisation runs

import dataclasses
import json
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from spoke_gates import catalog, gates
from spoke_gates.characterise import corners, deck, leakage, logic, measure, run

RETRIES = 2


@dataclasses.dataclass(frozen=True)
class Dut:
    """A cell to characterise: its name, extracted netlist and function."""
    cell: str
    netlist: str
    threshold: int
    weights: tuple

    @property
    def function(self):
        return logic.Function(self.threshold, self.weights)


def dut_of(cell, extracted="build/extracted"):
    entry = catalog.CELLS[cell]
    return Dut(cell, str(Path(extracted) / f"{cell}.spice"), entry["threshold"],
               gates.parse_weights(entry["weights"]))


def grid():
    return [(i, j) for i in range(len(corners.TRANSITIONS)) for j in range(len(corners.LOADS))]


def walk_folder(transition_index, load_index):
    return f"walk_{transition_index}_{load_index}"


def walk_point(session, dut, corner, transition_index, load_index):
    """One walk at one grid point in the session of its cell and corner, run again with longer
    windows while Q has not settled. Its log and data file go in a folder of its own."""
    transition, load = corners.TRANSITIONS[transition_index], corners.LOADS[load_index]
    folder = session.folder / walk_folder(transition_index, load_index)
    place = f"{dut.cell} {corner.name} at {transition} ns, {load} pF in {folder}"
    scale = 1.0
    for attempt in range(RETRIES + 1):
        plan = deck.plan(dut.function, dut.cell, corner, transition, load, settle_scale=scale)
        lines, columns = deck.session_lines(plan, f"{folder.name}/walk.txt")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        try:
            session.ask(lines, log=folder / "walk.log")
            data = run.read_data(folder / "walk.txt", columns)
            figures = measure.walk(data, plan)
        except measure.SettleError as error:
            if attempt == RETRIES:
                raise measure.SettleError(f"{place}, after {attempt + 1} runs: {error}") from None
            scale *= 2
            continue
        except (run.SimulationError, measure.MeasureError) as error:
            raise type(error)(f"{place}: {error}") from None
        return {"transition_index": transition_index, "load_index": load_index, "attempts": attempt + 1,
                "points": len(data["time"]), "figures": [dataclasses.asdict(figure) for figure in figures]}


def state_folder(vector, q):
    return "leak_" + "".join(map(str, vector)) + f"_q{q}"


def leakage_job(dut, corner, vector, q, folder):
    function = dut.function
    ports = deck.subckt_ports(dut.netlist, dut.cell)
    text = leakage.text(dut.cell, corner, dut.netlist, ports, function.inputs, vector, q)
    log = run.simulate(folder, text, "leakage")
    values = leakage.parse(log, function.inputs)
    supply, total = leakage.power(values, corner, function.inputs, vector, q)
    return {"vector": list(vector), "q": q, "supply_w": supply, "total_w": total}


def state_point(session, dut, corner, vector, q):
    """The operating point of one held state in the session of its cell and corner, with its log
    in a folder of its own."""
    inputs = dut.function.inputs
    folder = session.folder / state_folder(vector, q)
    folder.mkdir()
    try:
        output = session.ask(leakage.session_lines(corner, inputs, vector, q), log=folder / "leakage.log")
        values = leakage.parse("\n".join(output), inputs)
        supply, total = leakage.power(values, corner, inputs, vector, q)
    except (run.SimulationError, measure.MeasureError) as error:
        raise type(error)(f"{dut.cell} {corner.name}, inputs {''.join(map(str, vector))} and Q {q} "
                          f"in {folder}: {error}") from None
    return {"vector": list(vector), "q": q, "supply_w": supply, "total_w": total}


def cell_session(dut, corner, folder, points=None):
    """Every walk of a cell and corner, by default the whole grid, and then the operating point of
    every held state, in one ngspice session. Returns the walks, the operating points and the
    core-seconds of the session."""
    points = points or grid()
    ports = deck.subckt_ports(dut.netlist, dut.cell)
    first = deck.plan(dut.function, dut.cell, corner, corners.TRANSITIONS[points[0][0]], corners.LOADS[points[0][1]])
    try:
        session = run.Session(folder, deck.session_text(first, dut.netlist, ports), "walks")
    except run.SimulationError as error:
        raise run.SimulationError(f"{dut.cell} {corner.name} in {folder}: {error}") from None
    try:
        session.ask(deck.OUTPUT_SETTINGS)
        walks = [walk_point(session, dut, corner, i, j) for i, j in points]

        # held states, on a deck of their own
        states = leakage.session_text(dut.cell, corner, dut.netlist, ports, dut.function.inputs)
        (session.folder / "states.sp").write_text(states)
        session.ask(leakage.PRINT_SETTINGS + ["source states.sp"])
        leaks = [state_point(session, dut, corner, vector, q) for vector, q in dut.function.states()]
    except BaseException:
        session.kill()
        raise
    return walks, leaks, session.close()


def cell_job(dut, corner, folder):
    started = time.time()
    walks, leaks, seconds = cell_session(dut, corner, folder)
    return {"walks": walks, "leakage": leaks, "core_seconds": round(seconds, 3),
            "seconds": round(time.time() - started, 3)}


def workers():
    return len(os.sched_getaffinity(0))


def walk_length(dut):
    return len(dut.function.walk())


def jobs_of(duts, corner_list, root):
    """One job per cell and corner, the longest walks first so that the pool does not wait on
    them at the end."""
    jobs = [(dut, corner, str(Path(root) / corner.name / dut.cell)) for corner in corner_list for dut in duts]
    return sorted(jobs, key=lambda job: -walk_length(job[0]))


def characterise(duts, corner_list, root, processes=None):
    """Every cell and corner's session on a pool of one worker per core."""
    jobs = jobs_of(duts, corner_list, root)
    processes = processes or workers()
    print(f"characterise: {len(jobs)} ngspice sessions of {len(grid())} walks each on {processes} workers",
          flush=True)
    results = {corner.name: {} for corner in corner_list}
    started = time.time()
    with ProcessPoolExecutor(max_workers=processes) as pool:
        running = {pool.submit(cell_job, *job): job for job in jobs}
        for done, future in enumerate(as_completed(running), 1):
            dut, corner, _ = running[future]
            try:
                result = future.result()
            except BaseException:
                for waiting in running:
                    waiting.cancel()
                raise
            results[corner.name][dut.cell] = result
            again = sum(walk["attempts"] > 1 for walk in result["walks"])
            print(f"characterise: {dut.cell} at {corner.name}: {len(result['walks'])} walks ({again} run again) "
                  f"and {len(result['leakage'])} operating points in {result['seconds']:.1f} s, "
                  f"{done} of {len(jobs)} sessions done", flush=True)
    seconds = sum(result["core_seconds"] for cells in results.values() for result in cells.values())
    print(f"characterise: {time.time() - started:.0f} s wall time, {seconds:.0f} core-seconds of ngspice", flush=True)
    return {corner.name: {dut.cell: results[corner.name][dut.cell] for dut in duts} for corner in corner_list}


def save(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1) + "\n")
