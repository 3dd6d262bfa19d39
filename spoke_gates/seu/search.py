# Critical-charge search

import math
from dataclasses import dataclass, field

FIRST_FC = 30.0
RESOLUTION_FC = 0.1
MAX_RUNS = 12
# ends of a committed bracket, struck before any bisection
SEED_RUNS = 2


class CeilingError(RuntimeError):
    pass


@dataclass
class Result:
    """Outcome of one search: no upset at the first charge (high is None), or the bracket that
    holds the critical charge."""
    low: float
    high: float | None
    charges: list = field(default_factory=list)
    confirmed: bool = False

    @property
    def runs(self):
        return len(self.charges)

    @property
    def upset(self):
        return self.high is not None


def halvings(first=FIRST_FC, resolution=RESOLUTION_FC):
    """Halvings of the bracket from the first charge down to the resolution or less."""
    if not (first > 0 and resolution > 0) or not math.isfinite(first / resolution):
        raise ValueError(f"first charge {first} fC and resolution {resolution} fC must be positive")
    count = 0
    # halving a float is exact, so this is the width that the search reaches
    while first / 2 ** count > resolution:
        count += 1
    return count


def runs_needed(first=FIRST_FC, resolution=RESOLUTION_FC):
    """Runs of a search that upsets at its first charge: that run and every halving."""
    return 1 + halvings(first, resolution)


def bisect(upsets, first=FIRST_FC, resolution=RESOLUTION_FC, limit=MAX_RUNS, budget=None, floor=0.0):
    """Least charge (fC) that upsets, by bisection from floor, a charge known to hold, to the first
    charge. upsets(charge) runs one strike. budget, when given, is the number of runs left to the
    cell and corner."""
    if not 0 <= floor < first:
        raise ValueError(f"a search from {floor:g} fC to {first:g} fC holds no charge")
    planned = runs_needed(first - floor, resolution)
    if planned > limit:
        raise CeilingError(f"a search from {floor:g} fC to {first:g} fC at {resolution:g} fC needs {planned} runs, "
                           f"above the limit of {limit}")
    result = Result(floor, None)

    def run(charge):
        if budget is not None and result.runs >= budget:
            raise CeilingError(f"the run ceiling is reached after {result.runs} runs of this search")
        result.charges.append(charge)
        return bool(upsets(charge))

    if not run(first):
        result.low = first
        return result
    result.high = first
    # count the halvings rather than compare float widths, which can round one step late
    for _ in range(planned - 1):
        middle = (result.low + result.high) / 2
        if run(middle):
            result.high = middle
        else:
            result.low = middle
    return result


def grid(first=FIRST_FC, resolution=RESOLUTION_FC):
    """Spacing of the charges that a bisection from 0 fC to the first charge can strike."""
    return first / 2 ** halvings(first, resolution)


def on_grid(charge, first=FIRST_FC, resolution=RESOLUTION_FC):
    """True for a charge that the bisection strikes or ends on. The spacing is a power of two
    times the first charge, so dividing by it is exact on the grid."""
    return 0 <= charge <= first and (charge / grid(first, resolution)).is_integer()


def checks(low, high, first=FIRST_FC):
    """Strikes that confirm a bracket, with the outcome each must give: the upper end upsets and
    the lower end holds, or the first charge holds where nothing upset. A lower end of 0 fC is the
    run with no charge, which holds by then."""
    if high is None:
        return [(first, False)]
    return [(high, True)] + ([(low, False)] if low > 0 else [])


def seeded(upsets, low, high, limit=MAX_RUNS, budget=None):
    """The bracket (low, high) confirmed by striking its ends, or else the bisection from 0 fC,
    which takes any charge already struck from the strikes at the ends. A confirmed bracket is the
    one that the bisection gives, because both lie on its grid and the upset is monotonic."""
    if not (on_grid(low) and (high is None or on_grid(high))):
        raise ValueError(f"seed {low:g} fC to {high} fC does not lie on the bisection's grid")
    struck = {}

    def run(charge):
        if charge not in struck:
            if len(struck) >= limit or (budget is not None and len(struck) >= budget):
                raise CeilingError(f"the run ceiling is reached after {len(struck)} runs of this search")
            struck[charge] = bool(upsets(charge))
        return struck[charge]

    if all(run(charge) == expected for charge, expected in checks(low, high)):
        return Result(low, high, list(struck), confirmed=True)
    found = bisect(run, limit=limit)
    return Result(found.low, found.high, list(struck))


def least(results):
    """The result with the least upset charge, or None when nothing upset. Ties keep the first."""
    found = None
    for key, result in results:
        if result.upset and (found is None or result.high < found[1].high):
            found = (key, result)
    return found
