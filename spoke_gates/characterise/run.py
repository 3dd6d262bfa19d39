# ngspice runs

import os
import re
import shutil
import subprocess
from pathlib import Path

from spoke_gates import library

# ngspice exits 0 after these, so each log is read for them
FAILURES = re.compile(r"error|timestep too small|singular matrix|failed|aborted|can't|cannot|"
                      r"could not|not found|no such|unknown|fatal|nan\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def spiceinit():
    """The kit's .spiceinit with one thread per run, because ngspice otherwise starts two OpenMP
    threads and eight runs side by side slow down tenfold."""
    path = Path(library.kit_root()) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise FileNotFoundError(f"the kit's {path} not found")
    return path.read_text() + "\nset num_threads=1\n"


def environment():
    env = dict(os.environ)
    env["PDK"] = library.KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def check_log(log):
    """Raise on any line of an ngspice log that reports a failure."""
    bad = [line.strip() for line in log.splitlines() if FAILURES.search(line)]
    if bad:
        raise SimulationError("ngspice reported: " + " | ".join(bad[:5]))


def read_data(path, columns):
    """Rows of a wrdata file with a header, every named column present and every value a number."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0].split()]
    if header != [name.lower() for name in columns]:
        raise SimulationError(f"{path.name} has columns {header}, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns):
            raise SimulationError(f"{path.name} line {number} has {len(words)} values, expected {len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path.name} line {number} is not numeric: {line.strip()}") from None
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds {len(rows)} time points")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def simulate(folder, deck, name="walk"):
    """Run one deck in its own folder and return the text of its log."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run([binary, "-b", f"{name}.sp"], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {folder}")
    check_log(log)
    return log
