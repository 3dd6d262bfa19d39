# Critical-charge study

import csv
import io
import math
import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from spoke_gates import catalog
from spoke_gates.characterise import compare, corners
from spoke_gates.seu import bench, search, source, table

# searches that hold at 30 fC go on to this charge
EXTENDED_FC = 200.0
# runs of the transient search after the upset search
TRANSIENT_RUNS = 7
# runs of one search at most: the search to 30 fC or its continuation to 200 fC, then the
# transient search
RUNS_PER_SEARCH = max(search.runs_needed(), 1 + search.runs_needed(EXTENDED_FC - search.FIRST_FC)) + TRANSIENT_RUNS

SWEEP_CELLS = ("spk_th22_su_1", "spk_th22_su_st_1")
SETTINGS = (("nominal", source.TA, source.TB),
            ("ta halved", source.TA / 2, source.TB),
            ("ta doubled", source.TA * 2, source.TB),
            ("tb halved", source.TA, source.TB / 2),
            ("tb doubled", source.TA, source.TB * 2))

# the kit-built C-element holds its state on the o21ai output, the inverse of Q in every held state
KIT_CELL = compare.KIT_C_ELEMENT
KIT_LIKE = "spk_th22_su_1"
KIT_STORAGE = "hold_n"

COLUMNS = ("state", "node", "strike", "critical_fc", "low_fc", "high_fc", "runs",
           "transient_fc", "transient_low_fc", "transient_high_fc", "transient_runs")


@dataclass
class Run:
    charge: float
    upset: bool
    crossed: bool


@dataclass
class Finding:
    """Upset and transient search of one node struck one way in one held state."""
    upset: search.Result
    runs: list = field(default_factory=list)
    transient_low: float = 0.0
    transient_high: float | None = None
    transient_runs: int = 0

    @property
    def upset_runs(self):
        return len(self.runs) - self.transient_runs

    @property
    def ceiling_fc(self):
        """The greatest charge that the upset search struck."""
        return max(run.charge for run in self.runs[:self.upset_runs])


def crossed(figures, state, vdd):
    """True when Q went past VDD/2 at any time after the strike."""
    for name in ("qlow", "qhigh"):
        if name not in figures or not math.isfinite(figures[name]):
            raise bench.BenchError(f"the run printed no number for {name}")
    return figures["qlow"] < vdd / 2 if state.q else figures["qhigh"] > vdd / 2


def transient_bracket(runs):
    """The tightest bracket of the transient charge that a set of runs gives: the least charge
    that took Q past VDD/2, and the greatest below it that did not."""
    high = min((run.charge for run in runs if run.crossed), default=None)
    low = max((run.charge for run in runs if not run.crossed and (high is None or run.charge < high)),
              default=0.0)
    return low, high


def study_search(strike_at, resolution=search.RESOLUTION_FC, transient_runs=TRANSIENT_RUNS):
    """The upset search to 30 fC, continued from 30 fC to 200 fC where nothing upset, then the
    transient search from the bracket that the upset runs left. strike_at(charge) runs one strike
    and returns (upset, crossed)."""
    runs = []

    def upsets(charge):
        upset, went = strike_at(charge)
        if upset and not went:
            raise bench.BenchError(f"Q ended upset at {charge:g} fC but never crossed VDD/2")
        runs.append(Run(charge, bool(upset), bool(went)))
        return upset

    result = search.bisect(upsets)
    if not result.upset:
        more = search.bisect(upsets, first=EXTENDED_FC, floor=search.FIRST_FC)
        result = search.Result(more.low, more.high, result.charges + more.charges)
    finding = Finding(result, runs)

    # bisect the transient bracket in the runs left
    low, high = transient_bracket(runs)
    for _ in range(transient_runs):
        if high is None or high - low <= resolution:
            break
        middle = (low + high) / 2
        _, went = strike_at(middle)
        runs.append(Run(middle, False, bool(went)))
        finding.transient_runs += 1
        if went:
            high = middle
        else:
            low = middle
    finding.transient_low, finding.transient_high = low, high
    return finding


def commands(setup, start=None):
    """The strike run's measures and the extremes of Q after the strike."""
    at, stop = bench.strike_time(start), bench.stop_time(setup, start)
    extra = [f"meas tran qlow min v(q) from={at:.6g}n to={stop:.6g}n",
             f"meas tran qhigh max v(q) from={at:.6g}n to={stop:.6g}n"]
    lines = bench.commands(setup, start)
    return lines[:-1] + extra + lines[-1:]


@dataclass
class Outcome:
    state: bench.State
    strike: bench.Strike
    finding: Finding
    seconds: float


def search_one(setup, state, strike, folder, start=None):
    steps = commands(setup, start)

    def find(session):
        count = [0]

        def strike_at(charge):
            count[0] += 1
            if count[0] > RUNS_PER_SEARCH:
                raise search.CeilingError(f"a search would pass {RUNS_PER_SEARCH} runs")
            figures = session.strike(charge, steps)
            return bench.judge(figures, state, setup.corner.vdd), crossed(figures, state, setup.corner.vdd)

        return study_search(strike_at)

    finding, seconds = bench.in_session(folder, bench.text(setup, state, strike, start), find,
                                        f"{setup.cell} {setup.corner.name} ta {setup.ta * 1e12:g} ps "
                                        f"tb {setup.tb * 1e12:g} ps, {strike.label} in {state.label}",
                                        nodes=None if start is None else start.nodes)
    return Outcome(state, strike, finding, seconds)


def _search_job(arguments):
    # the study's searches are never seeded, because their continuation lies on another grid
    setup, state, strike, folder, start, seed = arguments
    if seed is not None:
        raise ValueError("a study search is never seeded")
    return search_one(setup, state, strike, folder, start)


def setting_label(setup):
    return f"ta{setup.ta * 1e12:g}_tb{setup.tb * 1e12:g}"


def name(setup):
    return f"{setup.cell}.{setup.corner.name}.{setting_label(setup)}.csv"


def charge_text(low, high, ceiling, resolution=search.RESOLUTION_FC):
    """A charge to 0.01 fC where its bracket is resolved, else the bracket's ends."""
    if high is None:
        return f"above {ceiling:g}"
    if high - low > resolution:
        return f"{low:.2f} to {high:.2f}"
    return f"{high:.2f}"


def rows(outcomes):
    found = []
    for outcome in outcomes:
        finding, result = outcome.finding, outcome.finding.upset
        ceiling = finding.ceiling_fc
        found.append({"state": outcome.state.label,
                      "node": outcome.strike.node,
                      "strike": outcome.strike.sense,
                      "critical_fc": charge_text(result.low, result.high, ceiling),
                      "low_fc": f"{result.low:.10g}",
                      "high_fc": f"{result.high:.10g}" if result.upset else "",
                      "runs": finding.upset_runs,
                      "transient_fc": charge_text(finding.transient_low, finding.transient_high, ceiling),
                      "transient_low_fc": f"{finding.transient_low:.10g}",
                      "transient_high_fc": "" if finding.transient_high is None else f"{finding.transient_high:.10g}",
                      "transient_runs": finding.transient_runs})
    return found


def commit():
    """The commit of the tree that runs the study, marked when the tree has changes."""
    root = Path(__file__).resolve().parents[2]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit (the tree is not a git checkout)"
    return f"commit {head}" + (" with uncommitted changes" if changes else "")


def text(setup, outcomes, made=None):
    stream = io.StringIO()
    stream.write(f"# Critical and transient charge of {setup.cell} at {setup.corner.name}, ta {setup.ta * 1e12:g} ps, "
                 f"tb {setup.tb * 1e12:g} ps, load four {setup.load}, searched to {search.FIRST_FC:g} fC and "
                 f"continued to {EXTENDED_FC:g} fC\n")
    stream.write("# Generated by python -m spoke_gates.seu study (make study) and copied here by make study-views\n")
    stream.write(f"# Made at {made or commit()}\n")
    writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows(outcomes))
    return stream.getvalue()


def write(setup, outcomes, folder, made=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name(setup)
    path.write_text(text(setup, outcomes, made))
    return path


def read(path):
    """Rows of a study table by state, node and sense, with the charges as numbers (None above
    the search)."""
    found = {}
    for number, row in enumerate(table.csv_rows(path, COLUMNS, "run make study first"), 2):
        try:
            key = (row["state"], row["node"], row["strike"])
            entry = {"low": float(row["low_fc"]),
                     "high": float(row["high_fc"]) if row["high_fc"] else None,
                     "runs": int(row["runs"]),
                     "transient_low": float(row["transient_low_fc"]),
                     "transient_high": float(row["transient_high_fc"]) if row["transient_high_fc"] else None,
                     "transient_runs": int(row["transient_runs"])}
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: row {number} is garbled") from None
        if key in found or key[2] not in ("up", "down") or not key[0] or not key[1]:
            raise ValueError(f"{path}: row {number} is garbled or repeated")
        if entry["high"] is not None and not entry["low"] < entry["high"]:
            raise ValueError(f"{path}: row {number} holds an empty bracket")
        found[key] = entry
    if not found:
        raise ValueError(f"{path} holds no row")
    return found


def benches(extracted, work):
    """Every bench of the study: each catalogue cell and the kit-built C-element at every corner,
    and the sweep of the constants on two cells at the typical corner."""
    extracted = Path(extracted)
    kit = {path.stem: str(path) for path in sorted(extracted.glob("sg13g2_*.spice"))}
    kit_netlist = compare.kit_c_element(extracted, Path(work) / "netlists")
    found = []
    for corner in corners.load():
        for cell in catalog.CELLS:
            found.append(bench.make(cell, corner, extracted / f"{cell}.spice", kit))
        found.append(bench.make(KIT_CELL, corner, kit_netlist, kit, like=KIT_LIKE, storage=KIT_STORAGE))
    typical = next(corner for corner in corners.load() if corner.process == "tt")
    for label, ta, tb in SETTINGS[1:]:
        for cell in SWEEP_CELLS:
            found.append(bench.make(cell, typical, extracted / f"{cell}.spice", kit, ta=ta, tb=tb))
    return found


def ceiling(setup):
    return len(setup.states) + bench.searches(setup) * RUNS_PER_SEARCH


def run_all(setups, work, workers, report=print):
    """Every search of the study on a pool of one worker per core."""
    started = time.time()
    folders = [Path(work) / f"{setup.cell}.{setup.corner.name}.{setting_label(setup)}" for setup in setups]
    for setup in setups:
        report(f"study: {setup.cell} at {setup.corner.name}, ta {setup.ta * 1e12:g} ps, tb {setup.tb * 1e12:g} ps: "
               f"{len(setup.strikes)} strikes in {len(setup.states)} held states, run ceiling {ceiling(setup)}")
    seconds, found = bench.pool(setups, folders, workers, _search_job, report, "study")
    total = 0
    for index, setup in enumerate(setups):
        runs = len(setup.states) + sum(len(outcome.finding.runs) for outcome in found[index])
        total += runs
        used = seconds[index] + sum(outcome.seconds for outcome in found[index])
        report(f"study: {setup.cell} at {setup.corner.name}, {setting_label(setup)}: {runs} runs, "
               f"{used:.1f} core-seconds of ngspice")
    report(f"study: {total} runs in all, {time.time() - started:.1f} s wall time on {workers} workers")
    return found, total


def workers():
    return len(os.sched_getaffinity(0))
