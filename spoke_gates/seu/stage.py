# Output-stage drive and hysteresis

import csv
import io
import re
from pathlib import Path

from spoke_gates import catalog
from spoke_gates.characterise import corners, deck, run
from spoke_gates.seu import bench

# QB sweep of the hysteresis run: at 100 ns the plain inverter still showed 5 mV of lag
SWEEP_NS = 1000.0
STEP_NS = 0.5

COLUMNS = ("cell", "corner", "pull_down_ua", "pull_up_ua", "qb_at_q_fall_v", "qb_at_q_rise_v", "hysteresis_mv")

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)", re.IGNORECASE)


class StageError(RuntimeError):
    pass


def exposed(text, cell, net):
    """The netlist with an internal net of the cell added to its .subckt ports, so that a source
    can drive it."""
    pattern = re.compile(rf"^(\.subckt\s+{re.escape(cell)}\s+[^\n]*)$", re.IGNORECASE | re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise StageError(f"the netlist holds no .subckt {cell}")
    if net.lower() in [word.lower() for word in match.group(1).split()[2:]]:
        raise StageError(f"{net} is a port of {cell} already")
    body = text[match.end():].split(".ends", 1)[0]
    if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", body, re.IGNORECASE):
        raise StageError(f"{cell} has no net {net}")
    return text[:match.start()] + match.group(1) + f" {net}" + text[match.end():]


def cell_lines(cell, netlist, folder):
    """Include and instance of the cell with its storage node as a port."""
    path = Path(folder) / f"{cell}.exposed.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).is_file():
        raise FileNotFoundError(f"netlist {netlist} not found; run signoff extract first")
    path.write_text(exposed(Path(netlist).read_text(), cell, bench.STORAGE))
    ports = deck.subckt_ports(path, cell)
    nets = {port.upper(): port.lower() for port in ports}
    return [f".include {path.resolve()}", deck.instance("xdut", cell, ports, nets)]


def header(corner):
    """Models, supplies and every input low. The stacks and keeper then fight only the ideal source
    on QB, so the inputs set no figure."""
    return bench.own_header(corner) + ["vsupply vdd 0 {vdd}", "vground vss 0 0", "va a 0 0", "vb b 0 0",
                                       "vc c 0 0"]


def drive_deck(cell, netlist, corner, folder):
    """Q held at VDD/2 while QB is at one rail and then the other."""
    lines = [f"* {cell} output stage drive at {corner.name}"] + header(corner) + cell_lines(cell, netlist, folder)
    lines += ["vqb qb 0 0", f"vq q 0 {corner.vdd / 2:g}", ".control",
              f"dc vqb 0 {corner.vdd:g} {corner.vdd:g}",
              "let pull_up = i(vq)[0]", "let pull_down = i(vq)[1]",
              "print pull_up pull_down", ".endc", ".end", ""]
    return "\n".join(lines)


def hysteresis_deck(cell, netlist, corner, folder):
    """QB swept slowly up and down with Q free."""
    top, end = SWEEP_NS, 2 * SWEEP_NS + 1
    lines = [f"* {cell} output stage hysteresis at {corner.name}"] + header(corner)
    lines += cell_lines(cell, netlist, folder)
    lines += [f"vqb qb 0 pwl(0 0 1n 0 {top + 1:g}n {corner.vdd:g} {top + 1.001:g}n {corner.vdd:g} "
              f"{end:g}n 0)", ".control",
              f"tran {STEP_NS:g}n {end:g}n 0 {STEP_NS:g}n",
              f"meas tran qb_at_q_fall find v(qb) when v(q)={corner.vdd / 2:g} fall=1",
              f"meas tran qb_at_q_rise find v(qb) when v(q)={corner.vdd / 2:g} rise=1",
              ".endc", ".end", ""]
    return "\n".join(lines)


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise StageError(f"unreadable figure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise StageError(f"the run printed no {' '.join(missing)}")
    return found


def measure(cell, netlist, corner, folder):
    """Pull-down and pull-up current (A) at Q = VDD/2, and the QB levels (V) at which Q falls and
    rises."""
    folder = Path(folder)
    drive = figures(run.simulate(folder / "drive", drive_deck(cell, netlist, corner, folder), "drive"),
                    ("pull_up", "pull_down"))
    # current into the Q source is the stage pushing charge into Q
    if not drive["pull_up"] > 0 > drive["pull_down"]:
        raise StageError(f"{cell} at {corner.name}: the stage pushes {drive['pull_up']:.3g} A with QB low and "
                         f"{drive['pull_down']:.3g} A with QB high, not up and then down")
    levels = figures(run.simulate(folder / "hysteresis", hysteresis_deck(cell, netlist, corner, folder),
                                  "hysteresis"), ("qb_at_q_fall", "qb_at_q_rise"))
    return {"cell": cell, "corner": corner.name,
            "pull_down_ua": f"{-drive['pull_down'] * 1e6:.1f}",
            "pull_up_ua": f"{drive['pull_up'] * 1e6:.1f}",
            "qb_at_q_fall_v": f"{levels['qb_at_q_fall']:.4f}",
            "qb_at_q_rise_v": f"{levels['qb_at_q_rise']:.4f}",
            "hysteresis_mv": f"{(levels['qb_at_q_fall'] - levels['qb_at_q_rise']) * 1e3:.1f}"}


def measure_all(extracted, work):
    rows = []
    for corner in corners.load():
        for cell in catalog.CELLS:
            print(f"stage: {cell} at {corner.name}")
            rows.append(measure(cell, Path(extracted) / f"{cell}.spice", corner, Path(work) / cell / corner.name))
    return rows


def write(rows, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stream = io.StringIO()
    stream.write("# Output-stage drive at Q = VDD/2 with QB at each rail, and the QB levels at which Q crosses "
                 "VDD/2 on a slow sweep\n")
    stream.write("# Generated by python -m spoke_gates.seu stage (make study) and copied here by make study-views\n")
    writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path = folder / "stage.csv"
    path.write_text(stream.getvalue())
    return path
