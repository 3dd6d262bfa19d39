# Source charge check

from pathlib import Path

from spoke_gates.characterise import deck, run
from spoke_gates.seu import source

CELL = "spk_th22_su_1"
CHARGE_FC = 30.0
START_NS = 0.5
# integration window and simulated time after the strike, in ta
INTEGRATE_TA = 20
STOP_TA = 22
MAX_STEP_PS = 10
SETTINGS = (("nominal", source.TA, source.TB), ("ta equal to tb", source.TA, source.TA))


def integral(times, values, start, stop):
    """Trapezoidal integral of sampled values from start to stop, interpolating at both ends."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need at least two samples of equal count")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("sample times do not increase")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the samples "
                         f"({times[0]:g} s to {times[-1]:g} s)")

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                share = (time - times[index - 1]) / (times[index] - times[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, at(stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def text(header, netlist, ports, ta, tb, charge_fc=CHARGE_FC):
    """Deck that feeds the cell from vdd with its inputs low and drives the source into Q through
    a 0 V meter."""
    nets = {port.upper(): port.lower() for port in ports}
    for needed in ("A", "B", "Q", "VDD", "VSS"):
        if needed not in nets:
            raise ValueError(f"{CELL} has no port {needed}")
    shape = source.pwl(charge_fc * 1e-15, ta, tb, start=START_NS * 1e-9, window=STOP_TA * ta)
    stop = START_NS * 1e-9 + STOP_TA * ta
    lines = [f"* {CELL} with the strike source into Q, ta {ta * 1e12:g} ps, tb {tb * 1e12:g} ps"]
    lines += header
    lines += [f".include {Path(netlist).resolve()}",
              "vsupply vdd 0 {vdd}", "vground vss 0 0", "va a 0 0", "vb b 0 0",
              f"xdut {' '.join(nets[port.upper()] for port in ports)} {CELL}",
              "vmeter strike q 0",
              f"istrike 0 strike {shape}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              f"tran {MAX_STEP_PS}p {stop * 1e9:.6g}n 0 {MAX_STEP_PS}p",
              "wrdata source.txt i(vmeter)",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def recover(folder, header, netlist, ta, tb, charge_fc=CHARGE_FC):
    """Charge (fC) that ngspice drove through the meter over 20 ta after the strike."""
    ports = deck.subckt_ports(netlist, CELL)
    run.simulate(folder, text(header, netlist, ports, ta, tb, charge_fc), "source")
    data = run.read_data(Path(folder) / "source.txt", ["time", "i(vmeter)"])
    start = START_NS * 1e-9
    return integral(data["time"], data["i(vmeter)"], start, start + INTEGRATE_TA * ta) * 1e15


def error_pct(recovered_fc, charge_fc=CHARGE_FC):
    return abs(recovered_fc - charge_fc) / charge_fc * 100
