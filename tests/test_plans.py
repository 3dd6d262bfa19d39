# Gate plan tests

from dataclasses import replace

import pytest

from spoke_gates import gates, plans, tech
from spoke_gates.plans import BREAK, Crossing, Device, Pad, Pin, Plan, Track
from spoke_gates.primitives import ParameterError

TH22 = plans.TH22_SU


def with_row(plan, row, index, **changes):
    entries = list(getattr(plan, row))
    entries[index] = replace(entries[index], **changes)
    return replace(plan, **{row: tuple(entries)})


def composed(gate=TH22, fragment=plans.INVERTER, drive=1):
    return plans.compose(gate, fragment, drive)


@pytest.mark.parametrize("drive", [1, 2, 3])
def test_catalogue_plans_compose(drive):
    plan = composed(drive=drive)
    count = sum(device is not None for row in plans.ROWS for device in plans.devices(plan, row)[0])
    print(f"{plan.name}: {len(plan.columns)} columns, {count} devices")
    assert count == 10 + 2 * drive


# Each plan fault must name the plan and what is wrong
FAULTS = {
    "net with no track": (
        lambda: replace(TH22, tracks={net: track for net, track in TH22.tracks.items() if net != "B"}),
        r"plan Sutherland TH22 with inverter X1: net B has no track \(c1, c4 must be joined\)"),
    "device past the last column": (
        lambda: replace(TH22, nmos=TH22.nmos + (Device("VSS", "A", "keep_n", "keeper"),)),
        r"nmos device 5 \(gate A\) has no column, the plan has 5"),
    "gate on another net's column": (
        lambda: with_row(TH22, "pmos", 3, gate="B"),
        r"pmos device 3 has gate B, but column 3 carries A, so gate B has no column there"),
    "region with two nets": (
        lambda: with_row(TH22, "nmos", 4, left="set2"),
        r"nmos diffusion region between columns 3 and 4 has two nets, set1 and set2"),
    "fewer devices than columns": (
        lambda: replace(TH22, pmos=TH22.pmos[:4]),
        r"pmos row gives 4 devices for 5 columns"),
    "unknown size": (
        lambda: with_row(TH22, "nmos", 0, size="huge"),
        r"nmos device 0 has size 'huge'"),
    "supply in the other row": (
        lambda: with_row(with_row(TH22, "nmos", 0, right="VDD"), "nmos", 1, left="VDD"),
        r"VDD region n1 in the nmos row has no crossing to its rail"),
    "crossing to a missing terminal": (
        lambda: replace(TH22, crossings=(Crossing("QB", "n3", "p9"),)),
        r"crossing of QB names terminal p9, which the plan does not have"),
    "crossing off its net": (
        lambda: replace(TH22, crossings=(Crossing("QB", "n3", "p2"),)),
        r"crossing of QB names terminal p2, which is not on net QB"),
    "track of an unused net": (
        lambda: replace(TH22, tracks=dict(TH22.tracks, Z=Track(1.0))),
        r"track for net Z, which the plan does not use"),
    "pin at a missing anchor": (
        lambda: replace(TH22, pins=dict(TH22.pins, A=Pin("c9", 4))),
        r"pin A is anchored at c9, which the plan does not have"),
    "unknown via": (
        lambda: replace(TH22, pins=dict(TH22.pins, A=Pin("c1", 4, "Via9"))),
        r"pin A names via 'Via9'"),
    "pin step that is no whole number": (
        lambda: replace(TH22, pins=dict(TH22.pins, A=Pin("c1", 4, step=0.5))),
        r"pin A moves by step 0.5, which is no whole number of grid columns"),
    "contacts on a missing region": (
        lambda: replace(TH22, contacts={"p12": 1}),
        r"contact count for p12, which is no diffusion region of the plan"),
}


@pytest.mark.parametrize("case", list(FAULTS))
def test_plan_fault(case):
    build, message = FAULTS[case]
    with pytest.raises(ParameterError, match=message) as caught:
        composed(build())
    print(f"{case}: {caught.value}")


def test_break_separates_nets():
    # QX, used once, is a plain end after the break; the QB drain ends the strip before it
    nmos = list(TH22.nmos)
    nmos[3] = Device("QX", "A", "set1", "stack")
    plan = replace(TH22, nmos=tuple(nmos[:3]) + tuple(nmos[3:]))
    with pytest.raises(ParameterError, match=r"has two nets, QB and QX"):
        composed(plan)
    plan = replace(TH22, nmos=tuple(nmos[:3]) + (BREAK,) + tuple(nmos[3:]),
                   crossings=(Crossing("QB", "n3l", "p3"),))
    arrangement = gates.arrange(composed(plan))
    print(f"gap 3 with a break: {arrangement.gaps[3]} nm, regions "
          f"{sorted(terminal for terminal in arrangement.regions if terminal.startswith('n3'))}")
    assert arrangement.gaps[3] == gates.CONTACT_END + tech.nm(tech.ACT_B) + gates.PLAIN_END
    assert {"n3l", "n3r"} <= set(arrangement.regions)
    assert arrangement.regions["n3l"].contacted and not arrangement.regions["n3r"].contacted


def test_too_many_contacts():
    plan = composed(replace(TH22, contacts={"n1": 2}))
    with pytest.raises(ParameterError, match=r"2 contacts do not fit region n1, 0.42 um wide") as caught:
        gates.arrange(plan)
    print(caught.value)


# Width rule of finding 25, worked by hand for spk_th22_su_1:
# contacted ends 0.34, contacted gaps 0.38, the plain set-stack gap widened to
# 0.35 by the A and B pads beside each other, and the gap before the output
# widened to 0.35 + 0.115 by the output pad shifted 0.115 um to the left.
def test_th22_width_rule():
    expected = [340, 380, 380, 380, 350, 465, 340]
    arrangement = gates.arrange(composed())
    rule = sum(expected) + 6 * 130 + 210
    print(f"gaps {arrangement.gaps}, rule width {arrangement.rule_width} nm "
          f"({arrangement.rule_width / 480:.2f} sites), cell {arrangement.width} nm")
    assert arrangement.gaps == expected
    assert arrangement.rule_width == rule == 3625
    assert arrangement.width == 8 * 480


# Two series devices in each row between ends on net Y, with one pad on each column
def pair(left_pad, right_pad, nmos_contacted=False, pmos_contacted=False):
    middle = {"nmos": "mid_n", "pmos": "mid_p"}
    if nmos_contacted:
        middle["nmos"] = "Y"
    if pmos_contacted:
        middle["pmos"] = "Y"
    return Plan(
        name="pair",
        columns=("A", "B"),
        nmos=(Device("Y", "A", middle["nmos"]), Device(middle["nmos"], "B", "VSS")),
        pmos=(Device("Y", "A", middle["pmos"]), Device(middle["pmos"], "B", "VDD")),
        tracks={"Y": Track(2.5)},
        pads={0: left_pad, 1: right_pad},
    )


def middle_gap(plan):
    return gates.arrange(plans.check_plan(plan)).gaps[1]


@pytest.mark.parametrize("left, right, least", [
    (Pad(1.44), Pad(1.92), gates.PAD_TO_GATE),
    (Pad(1.92), Pad(1.44), gates.PAD_TO_GATE),
    (Pad(1.44), Pad(1.915), gates.PAD_TO_PAD),
    (Pad(1.915), Pad(1.44), gates.PAD_TO_PAD),
    (Pad(1.44, shift=0.05), Pad(1.92), gates.PAD_TO_GATE + 50),
    (Pad(1.44), Pad(1.92, shift=-0.05), gates.PAD_TO_GATE + 50),
    (Pad(1.44, shift=0.05), Pad(1.92, shift=-0.08), gates.PAD_TO_GATE + 80),
    (Pad(1.44, shift=0.08), Pad(1.92, shift=-0.05), gates.PAD_TO_GATE + 80),
    (Pad(1.44, shift=-0.05), Pad(1.44), gates.PAD_TO_PAD - 50),
])
def test_pad_gap(left, right, least):
    gap = middle_gap(pair(left, right))
    print(f"pads {left} and {right}: gap {gap} nm, expected {least}")
    assert gap == least


@pytest.mark.parametrize("nmos_contacted, pmos_contacted", [(True, False), (False, True)])
def test_contacted_row_sets_gap(nmos_contacted, pmos_contacted):
    plan = pair(Pad(1.44), Pad(1.92), nmos_contacted, pmos_contacted)
    gap = middle_gap(plan)
    print(f"nmos contacted {nmos_contacted}, pmos contacted {pmos_contacted}: gap {gap} nm")
    assert gap == gates.CONTACT_GAP


def test_plan_length_only_widens():
    plan = pair(Pad(1.44), Pad(1.92))
    wider = replace(plan, lengths={1: 0.40})
    narrower = replace(plan, lengths={1: 0.20})
    print(f"override 0.40 gives {middle_gap(wider)}, override 0.20 gives {middle_gap(narrower)}")
    assert middle_gap(wider) == 400
    assert middle_gap(narrower) == gates.PAD_TO_GATE


# Width rule of finding 25 for the other release 1 cells, worked by hand:
#   spk_th22_vb_1: ends 0.34, gap 1 contacted 0.38, the two breaks 0.34 + 0.21
#     + 0.34, gap 4 contacted 0.38, the output pad's gap 0.35 + 0.115 as in
#     spk_th22_su_1; six gates
#   spk_th22_su_st_1: spk_th22_su_1's gaps up to the output, gap 6 contacted
#     0.38, gap 7 the feedback pad moved 0.645 um left beside a barred column,
#     0.265 + 0.645, and the two ends of the last strips 0.34; nine gates
#   spk_th23_su_1: contacted gaps 0.38, the break 0.89, gap 8 between the B
#     and C pads 0.35, the output pad's gap 0.465; ten gates
#   spk_th33_su_1: no break, every gap between gates has a contacted region in
#     one row or both, so 0.38, and the output pad's gap 0.465; eight gates,
#     4.675 um
#   spk_th23w2_su_1: as spk_th33_su_1, but gap 3 lies between the A pad and
#     the Q pad moved 0.05 um left at 0.34 um below it, 0.35 + 0.05; 4.695 um
WIDTHS = {
    (2, "vb", "inverter", (1, 1)): ([0.34, 0.38, 0.89, 0.89, 0.38, 0.465, 0.34], 6, 10),
    (2, "su", "schmitt", (1, 1)): ([0.34, 0.38, 0.38, 0.38, 0.35, 0.465, 0.38, 0.91, 0.34, 0.34], 9, 12),
    (2, "su", "inverter", (1, 1, 1)): ([0.34, 0.38, 0.38, 0.38, 0.89, 0.38, 0.38, 0.38, 0.35, 0.465, 0.34], 10,
                                       13),
    (3, "su", "inverter", (1, 1, 1)): ([0.34, 0.38, 0.38, 0.38, 0.38, 0.38, 0.38, 0.465, 0.34], 8, 10),
    (2, "su", "inverter", (2, 1, 1)): ([0.34, 0.38, 0.38, 0.40, 0.38, 0.38, 0.38, 0.465, 0.34], 8, 10),
}


@pytest.mark.parametrize("threshold, topology, output, weights", list(WIDTHS))
def test_new_cell_width_rule(threshold, topology, output, weights):
    expected, gate_count, sites = WIDTHS[(threshold, topology, output, weights)]
    arrangement = gates.arrange(gates.check_gate(threshold, weights, topology, output, 1))
    expected = [tech.nm(gap) for gap in expected]
    rule = sum(expected) + gate_count * 130 + 210
    print(f"{topology} {output} {weights}: gaps {arrangement.gaps}, rule width {arrangement.rule_width} nm, "
          f"cell {arrangement.width} nm")
    assert arrangement.gaps == expected
    assert arrangement.rule_width == rule
    assert arrangement.width == sites * 480


def test_gate_pin_wins():
    plan = composed(plans.TH23_SU)
    print(f"Q pin of {plan.name}: {plan.pins['Q']}")
    assert plan.pins["Q"] == plans.TH23_SU.pins["Q"]
    assert composed().pins["Q"] == replace(plans.INVERTER.pins["Q"], anchor="n6")


# A crossing that the renderer cannot draw, with the text of its refusal
VB = plans.TH22_VB
CROSSING_FAULTS = {
    "from a gate column": (Crossing("QB", "c5", "n2l"), r"must start at a diffusion region, not c5"),
    "height off a gate pad": (Crossing("QB", "n2l", "p2l", height=2.1),
                              r"gives a height, which only a crossing to a gate pad takes"),
    "rail of the other supply": (Crossing("VDD", "n0", "vss"), r"crossing of VDD ends on the VSS rail"),
    "gate of another net": (Crossing("QB", "n2l", "c4"), r"names terminal c4, which is not on net QB"),
}


@pytest.mark.parametrize("case", list(CROSSING_FAULTS))
def test_crossing_fault(case):
    crossing, message = CROSSING_FAULTS[case]
    plan = replace(VB, crossings=VB.crossings + (crossing,))
    if crossing.net == "VDD":
        plan = with_row(plan, "nmos", 0, left="VDD")
    with pytest.raises(ParameterError, match=message) as caught:
        composed(plan)
    print(f"{case}: {caught.value}")


# B and C of spk_th33_su_1 move one grid column off the one nearest their gate
@pytest.mark.parametrize("net, step, expected", [
    ("B", -1, (3360, 2100)), ("B", 0, (3840, 2100)), ("B", 1, (4320, 2100)),
    ("C", 1, (1440, 1680)), ("C", 0, (960, 1680)), ("C", -1, (480, 1680)),
])
def test_pin_step(net, step, expected):
    pin = replace(plans.TH33_SU.pins[net], step=step)
    arrangement = gates.arrange(composed(replace(plans.TH33_SU, pins=dict(plans.TH33_SU.pins, **{net: pin}))))
    point = gates.access_point(arrangement, arrangement.plan.pins[net])
    print(f"pin {net} of {arrangement.plan.name} at step {step}: {point}")
    assert point == expected
