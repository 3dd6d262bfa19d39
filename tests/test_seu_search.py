# Critical-charge search tests

import pytest

from spoke_gates.seu import search


def threshold(level):
    """Fake strike that upsets at level fC and above."""
    return lambda charge: charge >= level


def brackets(result, level, first=search.FIRST_FC):
    """Bracket widths after each run, rebuilt from the charges that the search tried."""
    low, high, widths = 0.0, first, []
    for charge in result.charges[1:]:
        if charge >= level:
            high = charge
        else:
            low = charge
        widths.append(high - low)
    return widths


# bisection

@pytest.mark.parametrize("level", [0.05, 7.3, 12.34, 29.95])
def test_bracket_holds_the_threshold(level):
    result = search.bisect(threshold(level))
    print(f"threshold {level} fC: {result.low:.4f} to {result.high:.4f} fC in {result.runs} runs")
    assert result.upset
    assert result.low < level <= result.high
    assert result.high - result.low <= search.RESOLUTION_FC
    assert result.runs == search.runs_needed()


def test_threshold_at_the_first_charge_upsets_and_is_searched():
    result = search.bisect(threshold(30.0))
    print(f"threshold 30 fC: {result.low:.4f} to {result.high:.4f} fC in {result.runs} runs")
    assert result.charges[0] == 30.0
    assert result.upset and result.high == 30.0
    assert result.runs == search.runs_needed()


def test_threshold_past_the_first_charge_is_above_30_after_one_run():
    result = search.bisect(threshold(30.0001))
    assert not result.upset
    assert result.high is None and result.low == 30.0
    assert result.charges == [30.0]


@pytest.mark.parametrize("level", [0.05, 12.34, 30.0])
def test_last_run_is_the_first_to_reach_the_resolution(level):
    result = search.bisect(threshold(level))
    widths = brackets(result, level)
    print(f"threshold {level} fC: brackets {', '.join(f'{width:.4f}' for width in widths)} fC")
    assert widths[-1] <= 0.1
    assert widths[-2] > 0.1


# run counts

@pytest.mark.parametrize("first, resolution, runs", [
    (30.0, 0.1, 10),
    (25.6, 0.1, 9),
    (25.6001, 0.1, 10),
    (51.2, 0.1, 10),
    (51.2001, 0.1, 11),
    (0.2, 0.1, 2),
    (0.2001, 0.1, 3),
    (8.0, 1.0, 4),
    (8.001, 1.0, 5),
])
def test_runs_needed_just_past_a_power_of_two(first, resolution, runs):
    assert search.runs_needed(first, resolution) == runs


@pytest.mark.parametrize("first, resolution", [
    (30.0, 0.1),
    (25.6001, 0.1),
    (51.2001, 0.1),
    (0.2, 0.1),
    (0.2001, 0.1),
    (8.0, 1.0),
    (8.001, 1.0),
    (25.6, 0.1),
    (51.2, 0.1),
    (25.600000000001, 0.1),
])
def test_runs_needed_matches_the_bisection(first, resolution):
    planned = search.runs_needed(first, resolution)
    taken = search.bisect(threshold(first / 3), first, resolution, limit=100).runs
    print(f"{first!r} fC to {resolution} fC: {planned} runs planned, {taken} taken")
    assert taken == planned


def test_limit_holds_at_a_power_of_two():
    try:
        result = search.bisect(threshold(25.6 / 3), 25.6, 0.1, limit=9)
    except search.CeilingError:
        return
    print(f"25.6 fC to 0.1 fC under a limit of 9: {result.runs} runs")
    assert result.runs <= 9


def test_budget_of_exactly_the_runs_needed_passes():
    result = search.bisect(threshold(12.34), budget=search.runs_needed())
    assert result.runs == 10
    with pytest.raises(search.CeilingError, match="after 9 runs"):
        search.bisect(threshold(12.34), budget=search.runs_needed() - 1)


def test_limit_below_the_runs_needed_fails_before_any_run():
    tried = []

    def upsets(charge):
        tried.append(charge)
        return True

    with pytest.raises(search.CeilingError, match="needs 10 runs"):
        search.bisect(upsets, limit=9)
    assert tried == []
    assert search.bisect(upsets, limit=10).runs == 10


def test_first_and_resolution_must_be_positive():
    for first, resolution in ((0.0, 0.1), (30.0, 0.0), (-30.0, 0.1)):
        with pytest.raises(ValueError, match="must be positive"):
            search.runs_needed(first, resolution)


# least upset charge

def test_least_picks_the_lowest_upset_in_either_order():
    five, three = search.Result(4.9, 5.0), search.Result(2.9, 3.0)
    assert search.least([("a", five), ("b", three)]) == ("b", three)
    assert search.least([("b", three), ("a", five)]) == ("b", three)


def test_least_keeps_the_first_of_a_tie():
    first, second = search.Result(2.9, 3.0), search.Result(2.95, 3.0)
    assert search.least([("first", first), ("second", second)])[0] == "first"
    assert search.least([("second", second), ("first", first)])[0] == "second"


def test_least_skips_what_did_not_upset():
    above = search.Result(30.0, None)
    assert search.least([("x", above), ("y", search.Result(30.0, None))]) is None
    assert search.least([]) is None
    upset = search.Result(11.0, 11.05)
    assert search.least([("x", above), ("y", upset)]) == ("y", upset)


@pytest.mark.parametrize("floor", [30.0, 30.5, -0.1])
def test_floor_must_lie_below_the_first_charge(floor):
    with pytest.raises(ValueError, match="holds no charge"):
        search.bisect(lambda charge: True, first=30.0, floor=floor)


def test_floor_narrows_the_search():
    result = search.bisect(lambda charge: charge >= 87.55, first=200.0, floor=30.0)
    print(f"{result.low} to {result.high} fC in {result.runs} runs")
    assert result.runs == search.runs_needed(170.0) == 12
    assert result.low < 87.55 <= result.high and result.high - result.low <= search.RESOLUTION_FC


# seeded searches

STEP = search.grid()


def counted(level):
    """Fake strike that upsets at level fC and above, with the charges it was given."""
    tried = []

    def upsets(charge):
        tried.append(charge)
        return charge >= level
    return upsets, tried


def test_grid_is_the_spacing_of_the_bisection():
    assert STEP == 30.0 / 512
    cold = search.bisect(threshold(17.3))
    assert all(search.on_grid(charge) for charge in cold.charges)
    assert cold.high - cold.low == STEP
    assert search.on_grid(0.0) and search.on_grid(30.0)
    assert not search.on_grid(17.0) and not search.on_grid(30.0 + STEP) and not search.on_grid(-STEP)


@pytest.mark.parametrize("level", [0.05, 7.3, 17.3, 29.95])
def test_seed_of_the_cold_bracket_confirms_in_two_runs(level):
    cold = search.bisect(threshold(level))
    upsets, tried = counted(level)
    seeded = search.seeded(upsets, cold.low, cold.high)
    print(f"threshold {level} fC: seed {cold.low:g} to {cold.high:g} fC, struck at {tried}")
    assert (seeded.low, seeded.high) == (cold.low, cold.high)
    assert seeded.confirmed
    assert tried == ([cold.high, cold.low] if cold.low > 0 else [cold.high])
    assert seeded.runs == len(tried)


def test_seed_above_30_confirms_in_one_run():
    upsets, tried = counted(31.0)
    seeded = search.seeded(upsets, 30.0, None)
    assert seeded.confirmed and not seeded.upset and seeded.low == 30.0
    assert tried == [30.0]


@pytest.mark.parametrize("shift", [-1, 1])
def test_seed_one_grid_step_off_falls_back_to_the_cold_bracket(shift):
    level = 17.3
    cold = search.bisect(threshold(level))
    upsets, tried = counted(level)
    seeded = search.seeded(upsets, cold.low + shift * STEP, cold.high + shift * STEP)
    print(f"seed moved {shift:+d} step: struck at {tried}, bracket {seeded.low:g} to {seeded.high:g} fC")
    assert not seeded.confirmed
    assert (seeded.low, seeded.high) == (cold.low, cold.high)
    assert len(tried) == len(set(tried)) == seeded.runs <= search.MAX_RUNS


def test_seed_above_30_that_upsets_falls_back_to_the_cold_bracket():
    upsets, tried = counted(22.2)
    seeded = search.seeded(upsets, 30.0, None)
    cold = search.bisect(threshold(22.2))
    assert not seeded.confirmed and (seeded.low, seeded.high) == (cold.low, cold.high)
    assert seeded.runs == cold.runs == len(tried)


def test_seed_of_an_upset_that_now_holds_at_30_gives_above_30():
    upsets, tried = counted(35.0)
    seeded = search.seeded(upsets, 17.28515625, 17.34375)
    assert not seeded.confirmed and not seeded.upset and seeded.low == 30.0
    assert tried == [17.34375, 30.0]


@pytest.mark.parametrize("low, high", [(17.0, 17.05859375), (17.28515625, 17.35), (29.0, None), (-STEP, 0.0)])
def test_seed_off_the_grid_is_refused_before_any_run(low, high):
    upsets, tried = counted(17.3)
    with pytest.raises(ValueError, match="grid"):
        search.seeded(upsets, low, high)
    assert tried == []


def test_seeded_budget_just_reached_and_just_passed():
    # a seed one step too high that the bisection then takes 10 more runs to leave
    level = 17.3
    cold = search.bisect(threshold(level))
    low, high = cold.low + STEP, cold.high + STEP
    needed = search.seeded(threshold(level), low, high).runs
    assert search.seeded(threshold(level), low, high, budget=needed).runs == needed
    with pytest.raises(search.CeilingError, match=f"after {needed - 1} runs"):
        search.seeded(threshold(level), low, high, budget=needed - 1)


def test_checks_of_a_bracket():
    assert search.checks(17.28515625, 17.34375) == [(17.34375, True), (17.28515625, False)]
    assert search.checks(0.0, STEP) == [(STEP, True)]
    assert search.checks(30.0, None) == [(30.0, False)]
