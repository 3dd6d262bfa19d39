# ngspice runs

import os
import re
import shutil
import subprocess
from pathlib import Path

import psutil

from spoke_gates import library

# ngspice exits 0 after these, so each log is read for them
FAILURES = re.compile(r"error|timestep too small|singular matrix|failed|aborted|can't|cannot|"
                      r"could not|not found|no such|unknown|fatal|nan\b", re.IGNORECASE)

# pipe-mode prompt, before the echo of each command
PROMPT = re.compile(r"^ngspice \d+ -> ?(.*)$")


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


class Session:
    """One ngspice process in pipe mode on one deck. Each command group ends with an echo of a
    marker, and its output is checked for failures. A group may write its output to a log of its
    own rather than to the session's."""

    def __init__(self, folder, deck_text, name="session", error=SimulationError, binary=None):
        self.error = error
        binary = binary or shutil.which("ngspice")
        if binary is None:
            raise error("ngspice is not on PATH")
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.marks = 0
        self.process = subprocess.Popen([binary, "-p", f"{name}.sp"], cwd=self.folder, env=environment(),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        try:
            self.ask([])
        except BaseException:
            self.kill()
            raise

    def ask(self, lines, log=None):
        """Send commands and return what ngspice printed, failing on any error line."""
        self.marks += 1
        mark = f"end_of_commands_{self.marks}"
        stream, where = (open(log, "w"), Path(log)) if log is not None else (self.log, self.log_path)
        try:
            try:
                self.process.stdin.write("".join(line + "\n" for line in lines + [f"echo {mark}"]))
                self.process.stdin.flush()
            except BrokenPipeError:
                raise self.error(f"ngspice stopped; see {where}") from None
            output = []
            while True:
                line = self.process.stdout.readline()
                if not line:
                    stream.flush()
                    raise self.error(f"ngspice stopped before {mark}; see {where}")
                stream.write(line)
                if line.strip() == mark:
                    break
                prompt = PROMPT.match(line.rstrip("\n"))
                if prompt:
                    rest = prompt.group(1).strip()
                    if rest in lines or rest == f"echo {mark}" or not rest:
                        continue
                    line = rest
                output.append(line.rstrip("\n"))
        finally:
            if stream is not self.log:
                stream.close()
        try:
            check_log("\n".join(output))
        except SimulationError as error:
            raise self.error(f"{error}; see {where}") from None
        return output

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        if not self.log.closed:
            self.log.close()

    def close(self):
        """Quit ngspice and return the core-seconds it used."""
        try:
            times = psutil.Process(self.process.pid).cpu_times()
        except psutil.Error as error:
            self.kill()
            raise self.error(f"the core-seconds of ngspice could not be read: {error}") from None
        seconds = times.user + times.system
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise self.error(f"ngspice exited {code}; see {self.log_path}")
        return seconds
