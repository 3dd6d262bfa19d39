# Strike source tests

import math
import re

import pytest
from built import EXTRACTED, needs

from spoke_gates.characterise import corners
from spoke_gates.seu import bench, charge, source

TYPICAL, SLOW = corners.load()
TA, TB = source.TA, source.TB
Q = 30e-15


def pwl_pairs(text, qfc=1.0):
    """(time, current) pairs of a pwl() source, with {qfc*value} levels scaled by qfc."""
    body = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    pairs = []
    for time, level in zip(body[0::2], body[1::2]):
        scaled = re.fullmatch(r"\{qfc\*(\S+)\}", level)
        pairs.append((float(time), float(scaled.group(1)) * qfc if scaled else float(level)))
    return pairs


def trapezoids(pairs):
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(pairs, pairs[1:]))


# formula

def test_current_at_ta_matches_a_hand_calculation():
    # 30 fC / 150 ps = 200 uA, times e^-1 - e^-4 = 0.3678794 - 0.0183156 = 0.3495638, gives 69.9128 uA
    assert source.current(TA, Q, TA, TB) * 1e6 == pytest.approx(69.9128, rel=1e-5)
    assert source.current(0.0, Q, TA, TB) == 0.0
    assert source.current(-TB, Q, TA, TB) == 0.0


def test_equal_constants_take_the_limit_form():
    # 30 fC / 200 ps = 150 uA, times e^-1 = 0.3678794, gives 55.1819 uA at t = ta
    assert source.current(TA, Q, TA, TA) * 1e6 == pytest.approx(55.1819, rel=1e-5)
    # 2 x 150 uA x e^-2 = 300 uA x 0.1353353 = 40.6006 uA at t = 2 ta
    assert source.current(2 * TA, Q, TA, TA) * 1e6 == pytest.approx(40.6006, rel=1e-5)

    # compare with the general form just off the limit
    for time in (TB / 5, TB, TA, 5 * TA):
        limit = source.current(time, Q, TB, TB)
        general = source.current(time, Q, TB * (1 + 1e-6), TB)
        print(f"t {time * 1e12:g} ps: limit {limit * 1e6:.6f} uA, general {general * 1e6:.6f} uA")
        assert general == pytest.approx(limit, rel=1e-5, abs=0)


# breakpoints

@pytest.mark.parametrize("ta, tb", [(TA, TB), (300e-12, 70e-12), (TA, TA)])
def test_breakpoints_are_fine_over_the_rise_and_coarse_after(ta, tb):
    ta_ps, tb_ps = ta * 1e12, tb * 1e12
    found = [time * 1e12 for time in source.times(ta, tb)]
    steps = [later - earlier for earlier, later in zip(found, found[1:])]
    print(f"ta {ta_ps:g} ps, tb {tb_ps:g} ps: {len(found)} breakpoints to {found[-1]:g} ps")
    assert found[0] == 0.0
    assert steps[:50] == pytest.approx([tb_ps / 5] * 50, rel=1e-9, abs=0)
    assert found[50] == pytest.approx(10 * tb_ps, rel=1e-9, abs=0)
    assert steps[50:] == pytest.approx([ta_ps / 10] * len(steps[50:]), rel=1e-9, abs=0)
    assert source.WINDOW * ta_ps * (1 - 1e-12) <= found[-1] < source.WINDOW * ta_ps + ta_ps / 10


def test_window_below_20_ta_is_refused():
    assert source.times(TA, TB, 20 * TA)[-1] * 1e12 == pytest.approx(20 * TA * 1e12, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="shorter than 20 ta"):
        source.times(TA, TB, 20 * TA * (1 - 1e-6))


# charge of the PWL

@pytest.mark.parametrize("ta, tb", [(TA, TB), (TA, TA)])
def test_pwl_trapezoids_hold_the_charge(ta, tb):
    plain = trapezoids(pwl_pairs(source.pwl(Q, ta, tb, start=0.5e-9))) * 1e15
    scaled = trapezoids(pwl_pairs(source.pwl(1e-15, ta, tb, start=0.5e-9, scale="qfc"), qfc=30)) * 1e15
    print(f"ta {ta * 1e12:g} ps, tb {tb * 1e12:g} ps: {plain:.4f} fC, {scaled:.4f} fC through qfc")
    assert plain == pytest.approx(30.0, rel=0.01)
    assert scaled == pytest.approx(30.0, rel=0.01)


# settings

def test_ta_of_exactly_two_tb_is_the_least_accepted():
    source.check_setting(2 * TB, TB)
    with pytest.raises(ValueError, match="below 2 tb"):
        source.check_setting(2 * TB * 0.999, TB)


def test_tb_longer_than_ta_is_refused():
    with pytest.raises(ValueError, match="longer than ta"):
        source.check_constants(TB, TA)
    with pytest.raises(ValueError, match="longer than ta"):
        source.check_setting(TB, TA)
    with pytest.raises(ValueError, match="longer than ta"):
        source.times(TB, TA)


@pytest.mark.parametrize("ta, tb", [(0.0, TB), (TA, 0.0), (-TA, TB), (math.inf, TB), (math.nan, TB)])
def test_constants_that_are_not_positive_are_refused(ta, tb):
    with pytest.raises(ValueError, match="must be positive"):
        source.check_constants(ta, tb)


# trapezoid integral

def test_integral_of_a_triangle():
    # base 2 s and height 1 A gives 1 C; from 0.5 s to 1.5 s, 2 x 0.5 x (0.5 + 1) / 2 = 0.75 C
    assert charge.integral([0, 1, 2], [0, 1, 0], 0, 2) == pytest.approx(1.0)
    assert charge.integral([0, 1, 2], [0, 1, 0], 0.5, 1.5) == pytest.approx(0.75)
    assert charge.integral([0, 1, 2], [0, 1, 0], 0, 1.5) == pytest.approx(0.875)


@pytest.mark.parametrize("times, values, start, stop, reason", [
    ([0, 1, 2], [0, 1], 0, 2, "equal count"),
    ([0], [0], 0, 0, "two samples"),
    ([0, 2, 1], [0, 1, 0], 0, 1, "do not increase"),
    ([0, 1, 1], [0, 1, 0], 0, 1, "do not increase"),
    ([0, 1, 2], [0, 1, 0], -0.1, 2, "outside the samples"),
    ([0, 1, 2], [0, 1, 0], 0, 2.1, "outside the samples"),
    ([0, 1, 2], [0, 1, 0], 1.5, 0.5, "outside the samples"),
])
def test_integral_refuses_garbled_samples(times, values, start, stop, reason):
    with pytest.raises(ValueError, match=reason):
        charge.integral(times, values, start, stop)


# source through ngspice

def test_source_charge_recovered_through_ngspice(tmp_path):
    netlist = needs(EXTRACTED / f"{charge.CELL}.spice")
    header = bench.own_header(TYPICAL)
    for label, ta, tb in (("nominal", TA, TB), ("ta equal to tb", TA, TA)):
        print(f"recovering the source charge, {label}, ta {ta * 1e12:g} ps, tb {tb * 1e12:g} ps")
        recovered = charge.recover(tmp_path / label.replace(" ", "_"), header, netlist, ta, tb)
        print(f"{label}: {recovered:.4f} fC, {charge.error_pct(recovered):.3f} % off 30 fC")
        assert charge.error_pct(recovered) < 1.0, f"{label}: {recovered:.4f} fC recovered, not within 1% of 30 fC"
        # fail a source that gives half its charge
        assert abs(recovered - 15.0) > 0.01 * 15.0, label
