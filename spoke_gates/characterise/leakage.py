# Leakage by state

import re

from spoke_gates.characterise import deck, measure, run

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# The ten digits set for the walks' data files reach print as well, and unset does not take
# them back, so a session sets ngspice's default of six again before its operating points,
# which then print exactly as separate runs do.
PRINT_SETTINGS = ["option numdgt=6"]


def text(cell, corner, netlist, ports, inputs, vector, q):
    """Operating point of one held state, with Q started at its rail so that a hold vector settles
    in the state asked for."""
    instance = deck.connect(cell, ports, inputs)
    vdd = corner.vdd
    lines = deck.preamble(f"{cell} leakage at {corner.name}, inputs {''.join(map(str, vector))}, Q {q}",
                          corner, netlist)
    lines += [f"v{pin.lower()} {pin} 0 {vdd * bit:g}" for pin, bit in zip(inputs, vector)]
    lines += [instance,
              f".nodeset v(Q)={vdd * q:g}",
              "",
              ".control",
              "op",
              "print v(q) i(vsupply) " + " ".join(f"i(v{pin.lower()})" for pin in inputs),
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# Every held state of a cell and corner in one deck, whose input levels and starting Q are
# parameters that each operating point sets.

def level_parameter(pin):
    return f"level_{pin.lower()}"


def levels(corner, inputs, vector, q):
    """Input levels and the starting Q (V) of one held state, by parameter name."""
    found = {level_parameter(pin): corner.vdd * bit for pin, bit in zip(inputs, vector)}
    found[level_parameter("Q")] = corner.vdd * q
    return found


def session_text(cell, corner, netlist, ports, inputs):
    instance = deck.connect(cell, ports, inputs)
    lines = deck.preamble(f"{cell} held states at {corner.name}", corner, netlist)
    lines += [f".param {name}=0" for name in levels(corner, inputs, (0,) * len(inputs), 0)]
    lines += [f"v{pin.lower()} {pin} 0 {{{level_parameter(pin)}}}" for pin in inputs]
    lines += [instance, f".nodeset v(Q)={{{level_parameter('Q')}}}", ".end", ""]
    return "\n".join(lines)


def session_lines(corner, inputs, vector, q):
    lines = [f"alterparam {name}={value:g}" for name, value in levels(corner, inputs, vector, q).items()]
    return lines + ["reset", "op", "print v(q) i(vsupply) " + " ".join(f"i(v{pin.lower()})" for pin in inputs),
                    "destroy all"]


def parse(log, inputs):
    """Printed values of an operating point log, each of them required."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise run.SimulationError(f"unreadable value in: {line.strip()}") from None
    wanted = ["v(q)", "i(vsupply)"] + [f"i(v{pin.lower()})" for pin in inputs]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise run.SimulationError(f"the operating point printed no {', '.join(missing)}")
    return found


def power(values, corner, inputs, vector, q):
    """Supply power and the power of all sources (W), after checking that Q holds its rail."""
    vdd = corner.vdd
    if abs(values["v(q)"] - vdd * q) > measure.START_TOLERANCE * vdd:
        raise measure.MeasureError(f"Q settled at {values['v(q)']:.4g} V, not at {vdd * q:g} V")
    supply = -vdd * values["i(vsupply)"]
    total = supply - sum(vdd * bit * values[f"i(v{pin.lower()})"] for pin, bit in zip(inputs, vector))
    return supply, total
