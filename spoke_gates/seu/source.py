# Double-exponential strike source

import math

# collection and track-establishment time constants (s)
TA = 200e-12
TB = 50e-12

# PWL spacing, as fractions of tb over the rise and of ta after it
RISE_SPAN = 10
RISE_STEP = 1 / 5
TAIL_STEP = 1 / 10
# window that the source covers, in ta
WINDOW = 25


def check_constants(ta, tb):
    """Refuse time constants that are not positive, or a track time longer than the collection
    time."""
    if not (ta > 0 and tb > 0) or not (math.isfinite(ta) and math.isfinite(tb)):
        raise ValueError(f"time constants must be positive: ta {ta}, tb {tb}")
    if tb > ta:
        raise ValueError(f"tb {tb * 1e12:g} ps is longer than ta {ta * 1e12:g} ps")


def check_setting(ta, tb):
    """Refuse constants for a strike run with ta below 2 tb."""
    check_constants(ta, tb)
    if ta < 2 * tb * (1 - 1e-9):
        raise ValueError(f"ta {ta * 1e12:g} ps is below 2 tb ({2 * tb * 1e12:g} ps)")


def current(time, charge, ta, tb):
    """Current of a collected charge (C) at a time (s) after the strike, in A."""
    if time <= 0:
        return 0.0
    if ta == tb:
        return charge * time / ta ** 2 * math.exp(-time / ta)
    # expm1 keeps the difference exact when ta is close to tb
    return -charge * math.exp(-time / ta) * math.expm1(-time * (ta - tb) / (ta * tb)) / (ta - tb)


def times(ta, tb, window=None):
    """Breakpoints after the strike: tb/5 apart over the first 10 tb, ta/10 apart after that."""
    check_constants(ta, tb)
    window = WINDOW * ta if window is None else window
    if window < 20 * ta:
        raise ValueError(f"window {window * 1e12:g} ps is shorter than 20 ta")
    rise = round(RISE_SPAN / RISE_STEP)
    found = [index * RISE_STEP * tb for index in range(rise + 1)]
    start = found[-1]
    count = math.ceil((window - start) / (TAIL_STEP * ta))
    found += [start + index * TAIL_STEP * ta for index in range(1, count + 1)]
    return found


def points(charge, ta, tb, start=0.0, window=None):
    """(time, current) pairs of the source for a strike at start (s)."""
    return [(start + time, current(time, charge, ta, tb)) for time in times(ta, tb, window)]


def pwl(charge, ta, tb, start=0.0, window=None, scale=None):
    """ngspice PWL of the source. With scale, charge is the charge per unit of that parameter and
    every current is written as an expression of it, so that alterparam changes the charge."""
    pairs = points(charge, ta, tb, start, window)
    words = []
    if start > 0:
        words.append("0 0")
    for time, value in pairs:
        level = f"{{{scale}*{value:.9e}}}" if scale else f"{value:.9e}"
        words.append(f"{time:.9e} {level}")
    return "pwl(" + " ".join(words) + ")"
