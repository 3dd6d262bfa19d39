# Characterisation runs

import dataclasses
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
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


def walk_job(dut, corner, transition_index, load_index, folder, load_lines=None):
    """One walk at one grid point, run again with longer windows while Q has not settled."""
    function = dut.function
    ports = deck.subckt_ports(dut.netlist, dut.cell)
    transition, load = corners.TRANSITIONS[transition_index], corners.LOADS[load_index]
    scale = 1.0
    for attempt in range(RETRIES + 1):
        plan = deck.plan(function, dut.cell, corner, transition, load, settle_scale=scale)
        text, columns = deck.text(plan, dut.netlist, ports, load_lines=load_lines)
        run.simulate(folder, text)
        data = run.read_data(Path(folder) / "walk.txt", columns)
        try:
            figures = measure.walk(data, plan)
        except measure.SettleError as error:
            if attempt == RETRIES:
                raise measure.SettleError(f"{dut.cell} {corner.name} at {transition} ns, {load} pF, "
                                          f"after {attempt + 1} runs: {error}") from None
            scale *= 2
            continue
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


def _call(job):
    kind, arguments = job
    started = time.time()
    result = (walk_job if kind == "walk" else leakage_job)(*arguments)
    result["seconds"] = round(time.time() - started, 3)
    return result


def workers():
    return len(os.sched_getaffinity(0))


def jobs_of(duts, corner_list, root):
    """Every run, the longest walks (slow input edges into small loads) first so that the pool
    does not wait on them at the end."""
    walks, leaks = [], []
    for corner in corner_list:
        for dut in duts:
            base = Path(root) / corner.name / dut.cell
            for vector, q in dut.function.states():
                leaks.append(((corner.name, dut.cell, "leakage"),
                              ("leakage", (dut, corner, vector, q, str(base / state_folder(vector, q))))))
            for transition_index in range(len(corners.TRANSITIONS)):
                for load_index in range(len(corners.LOADS)):
                    folder = base / f"walk_{transition_index}_{load_index}"
                    walks.append(((-transition_index, load_index), ((corner.name, dut.cell, "walk"),
                                  ("walk", (dut, corner, transition_index, load_index, str(folder))))))
    walks.sort(key=lambda item: item[0])
    return [job for _, job in walks] + leaks


def characterise(duts, corner_list, root, processes=None):
    """Run every walk and leakage point of every cell and corner on a pool of one worker per core."""
    jobs = jobs_of(duts, corner_list, root)
    processes = processes or workers()
    print(f"characterise: {len(jobs)} ngspice runs on {processes} workers", flush=True)
    results = {corner.name: {dut.cell: {"walks": [], "leakage": []} for dut in duts} for corner in corner_list}
    started = time.time()
    with ProcessPoolExecutor(max_workers=processes) as pool:
        for done, ((corner_name, cell, kind), result) in enumerate(
                zip((key for key, _ in jobs), pool.map(_call, (job for _, job in jobs))), 1):
            results[corner_name][cell]["walks" if kind == "walk" else "leakage"].append(result)
            if done % 50 == 0 or done == len(jobs):
                print(f"characterise: {done} of {len(jobs)} runs done", flush=True)
    print(f"characterise: {time.time() - started:.0f} s wall time", flush=True)
    return results


def save(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1) + "\n")
