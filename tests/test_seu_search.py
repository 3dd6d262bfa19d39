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
