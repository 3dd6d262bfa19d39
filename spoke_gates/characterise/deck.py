# Walk decks

import re
from dataclasses import dataclass, field
from pathlib import Path

from spoke_gates.characterise import corners

SUPPLY, GROUND = "VDD", "VSS"

# Expected output edge (20% to 80%) as ps, plus ps per fF of load, plus a share of the input
# transition, per corner process. The low estimate sets the maximum step, the high one the time
# left for Q to settle.
EDGE_LOW = {"tt": (15.0, 2.5, 0.02), "ss": (20.0, 3.5, 0.02)}
EDGE_HIGH = {"tt": (60.0, 9.0, 0.1), "ss": (90.0, 14.0, 0.1)}
STEPS_PER_EDGE = 10
LEAD_NS = 0.3
HIDDEN_SETTLE_NS = 0.3


@dataclass
class Step:
    pin: str
    rising: bool
    start: float
    ramp: float
    end: float
    q_before: int
    q_after: int
    side: tuple
    switches: bool


@dataclass
class Walk:
    cell: str
    corner: corners.Corner
    transition: float
    load: float
    steps: list = field(default_factory=list)
    max_step: float = 0.0
    stop: float = 0.0
    inputs: tuple = ()


def subckt_ports(netlist, cell):
    """Port names of the cell's .subckt line, refusing a netlist without one."""
    path = Path(netlist)
    if not path.is_file():
        raise FileNotFoundError(f"extracted netlist {path} not found; run signoff extract first")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match or not re.search(r"^\.ends\b", text, re.IGNORECASE | re.MULTILINE):
        raise ValueError(f"{path} holds no complete .subckt {cell}")
    ports = match.group(1).split()
    if not ports:
        raise ValueError(f"{path}: .subckt {cell} has no ports")
    return ports


def ramp_time(transition):
    """Full swing time of a straight ramp whose 20% to 80% time is the table's transition."""
    return transition / (corners.SLEW_HIGH - corners.SLEW_LOW)


def expected_edge(process, transition, load, high=False):
    """Output edge in ns at an input transition (ns) and load (pF)."""
    estimates = EDGE_HIGH if high else EDGE_LOW
    if process not in estimates:
        raise ValueError(f"no output edge estimate for process {process}; characterise that corner first")
    base, per_ff, share = estimates[process]
    return (base + per_ff * load * 1e3) * 1e-3 + share * transition


def plan(function, cell, corner, transition, load, settle_scale=1.0):
    """Times of every edge of the function's walk at one grid point (ns)."""
    walk = Walk(cell, corner, transition, load, inputs=function.inputs)
    ramp = ramp_time(transition)
    settle = settle_scale * (0.1 + 3 * expected_edge(corner.process, transition, load, high=True))
    time = LEAD_NS
    for edge in function.walk():
        end = time + ramp + (settle if edge.switches else settle_scale * HIDDEN_SETTLE_NS)
        walk.steps.append(Step(edge.pin, edge.rising, time, ramp, end, edge.q_before, edge.q_after,
                               edge.side, edge.switches))
        time = end
    walk.stop = time
    walk.max_step = expected_edge(corner.process, transition, load) / STEPS_PER_EDGE
    return walk


def pwl_points(walk, pin, vdd):
    """Times (ns) and levels of one input's source."""
    points = [(0.0, 0.0)]
    level = 0.0
    for step in walk.steps:
        if step.pin != pin:
            continue
        target = vdd if step.rising else 0.0
        points += [(step.start, level), (step.start + step.ramp, target)]
        level = target
    points.append((walk.stop + 1.0, level))
    return points


def pwl(walk, pin, vdd):
    return " ".join(f"{time:.9g}n {value:.6g}" for time, value in pwl_points(walk, pin, vdd))


def instance(name, cell, ports, nets):
    """Instance line of a subcircuit with its ports joined to nets by upper-case port name."""
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise ValueError(f"{cell} port {' '.join(missing)} is not connected")
    return f"{name} {' '.join(nets[port.upper()] for port in ports)} {cell}"


def connect(cell, ports, inputs):
    """Instance nets of the cell's ports, refusing a cell that lacks an input, Q or a supply."""
    names = {port.upper(): port for port in ports}
    for needed in tuple(inputs) + ("Q", SUPPLY, GROUND):
        if needed not in names:
            raise ValueError(f"{cell} has no port {needed} (ports {' '.join(ports)})")
    return f"xdut {' '.join(names[port.upper()] for port in ports)} {cell}"


def preamble(title, corner, netlist):
    """Title, models, netlist, temperature and supplies of a deck."""
    return [title,
            f".lib cornerMOSlv.lib {corner.section}",
            f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}",
            "",
            "* supplies and inputs",
            f"vsupply {SUPPLY} 0 {corner.vdd:g}",
            f"vground {GROUND} 0 0"]


def vectors(walk, probes=()):
    found = ["v(q)"] + [f"v({pin.lower()})" for pin in walk.inputs] + ["i(vsupply)"]
    return found + [f"i(v{pin.lower()})" for pin in walk.inputs] + list(probes)


def run_lines(walk, data, probes=()):
    """Transient and data file of a walk."""
    step = f"{walk.max_step:.6g}n"
    return [f"tran {step} {walk.stop + 10 * walk.max_step:.6g}n 0 {step}",
            f"wrdata {data} {' '.join(vectors(walk, probes))}"]


OUTPUT_SETTINGS = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]


def text(walk, netlist, ports, load_lines=None, probes=(), data="walk.txt"):
    """ngspice deck of a walk; load_lines replace the load capacitor (for a gate load), and probes
    name more vectors to write."""
    instance = connect(walk.cell, ports, walk.inputs)
    lines = preamble(f"{walk.cell} walk at {walk.corner.name}, transition {walk.transition * 1e3:.4g} ps, "
                     f"load {walk.load * 1e3:.4g} fF", walk.corner, netlist)
    for pin in walk.inputs:
        lines.append(f"v{pin.lower()} {pin} 0 pwl({pwl(walk, pin, walk.corner.vdd)})")
    lines += ["", "* cell and load", instance]
    lines += load_lines if load_lines is not None else [f"cload Q 0 {walk.load * 1e3:.6g}f"]
    lines += ["", ".control"] + OUTPUT_SETTINGS + run_lines(walk, data, probes) + ["quit", ".endc", ".end", ""]
    return "\n".join(lines), ["time"] + vectors(walk, probes)


# Every walk of a cell and corner moves the same pins in the same order, so one deck holds them
# all, with the source times and the load as parameters that each walk sets.

LOAD_PARAMETER = "load"


def time_parameter(pin, number):
    return f"t_{pin.lower()}{number}"


def parameters(walk):
    """Source times (s) and load (F) of a walk, by parameter name."""
    found = {}
    for pin in walk.inputs:
        for number, (time, _) in enumerate(pwl_points(walk, pin, walk.corner.vdd)[1:], 1):
            found[time_parameter(pin, number)] = time * 1e-9
    found[LOAD_PARAMETER] = walk.load * 1e-12
    return found


def session_text(walk, netlist, ports):
    """Deck of every walk of the cell and corner that walk belongs to, set to that walk."""
    instance = connect(walk.cell, ports, walk.inputs)
    lines = preamble(f"{walk.cell} walks at {walk.corner.name}", walk.corner, netlist)
    lines += [f".param {name}={value:.9g}" for name, value in parameters(walk).items()]
    for pin in walk.inputs:
        points = pwl_points(walk, pin, walk.corner.vdd)
        times = ["0"] + [f"{{{time_parameter(pin, number)}}}" for number in range(1, len(points))]
        source = " ".join(f"{time} {value:.6g}" for time, (_, value) in zip(times, points))
        lines.append(f"v{pin.lower()} {pin} 0 pwl({source})")
    lines += ["", "* cell and load", instance, f"cload Q 0 {{{LOAD_PARAMETER}}}", ".end", ""]
    return "\n".join(lines)


def session_lines(walk, data):
    """Commands that set the session's deck to a walk, run it and write its data file. The run's
    vectors are destroyed after they are written, so the session does not grow."""
    lines = [f"alterparam {name}={value:.9g}" for name, value in parameters(walk).items()]
    return lines + ["reset"] + run_lines(walk, data) + ["destroy all"], ["time"] + vectors(walk)
