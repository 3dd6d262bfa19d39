# Waveform measurements

import bisect
from dataclasses import dataclass

from spoke_gates.characterise import corners

START_TOLERANCE = 0.10
SETTLE_TOLERANCE = 0.05


class MeasureError(ValueError):
    pass


class SettleError(MeasureError):
    """Q had not reached its rail when a step's window ended."""


@dataclass
class EdgeFigures:
    """What one walk step gave, in ns, pJ and pC."""
    pin: str
    rising: bool
    side: tuple
    switches: bool
    q_before: int
    q_after: int
    delay: float
    slew: float
    supply_energy: float
    input_charge: float
    window: float


def crossing(times, values, level, start, stop, rising):
    """First time in [start, stop] at which values pass level in the given sense."""
    first = max(bisect.bisect_left(times, start), 1)
    last = bisect.bisect_right(times, stop)
    for index in range(first, min(last + 1, len(times))):
        before, after = values[index - 1], values[index]
        passed = before < level <= after if rising else before > level >= after
        if passed:
            fraction = (level - before) / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:.4g} between {start:.4g} and {stop:.4g}")


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:.4g} lies outside the run ({times[0]:.4g} to {times[-1]:.4g})")
    index = bisect.bisect_left(times, time)
    if times[index] == time or index == 0:
        return values[index]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def integral(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} lies outside the run")
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points = [(start, value_at(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last)]
    points.append((stop, value_at(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def check_level(times, values, time, target, vdd, tolerance, what, error=MeasureError):
    level = value_at(times, values, time)
    if abs(level - target) > tolerance * vdd:
        raise error(f"{what}: Q is {level:.4g} V at {time:.4g} ns, more than {tolerance:.0%} "
                    f"of {vdd:g} V from {target:g} V")


def walk(data, walk_plan, low=corners.SLEW_LOW, high=corners.SLEW_HIGH, middle=corners.DELAY_LEVEL):
    """Figures of every step of a walk from its waveforms (time in s, as ngspice writes)."""
    vdd = walk_plan.corner.vdd
    times = [time * 1e9 for time in data["time"]]
    q = data["v(q)"]
    if times[-1] < walk_plan.stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {times[-1]:.4g} ns, before {walk_plan.stop:.4g} ns")
    first = walk_plan.steps[0]
    check_level(times, q, first.start, first.q_before * vdd, vdd, START_TOLERANCE, "before the first edge")

    supply_current = data["i(vsupply)"]
    figures = []
    for number, step in enumerate(walk_plan.steps, 1):
        what = f"step {number} ({step.pin} {'rise' if step.rising else 'fall'})"
        check_level(times, q, step.end, step.q_after * vdd, vdd, SETTLE_TOLERANCE, f"{what} has not settled",
                    SettleError)
        delay = slew = None
        q_rising = step.q_after > step.q_before
        if step.switches:
            pin_values = data[f"v({step.pin.lower()})"]
            input_middle = crossing(times, pin_values, middle * vdd, step.start, step.end, step.rising)
            output_middle = crossing(times, q, middle * vdd, step.start, step.end, q_rising)
            first_level, second_level = (low, high) if q_rising else (high, low)
            edge_start = crossing(times, q, first_level * vdd, step.start, step.end, q_rising)
            edge_stop = crossing(times, q, second_level * vdd, edge_start, step.end, q_rising)
            delay = output_middle - input_middle
            slew = edge_stop - edge_start

        # supply energy and the charge that the input source gave
        energy = -vdd * integral(times, supply_current, step.start, step.end) * 1e-9 * 1e12
        charge = -integral(times, data[f"i(v{step.pin.lower()})"], step.start, step.end) * 1e-9 * 1e12
        figures.append(EdgeFigures(step.pin, step.rising, step.side, step.switches, step.q_before,
                                   step.q_after, delay, slew, energy, charge, step.end - step.start))
    return figures
