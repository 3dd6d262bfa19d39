# Threshold-gate parameter tests

import itertools

import pytest

from spoke_gates import catalog, draw, gates, plans
from spoke_gates.primitives import ParameterError

# Gates that must never be drawn, with the text of the refusal
REFUSED = {
    "threshold 0": (0, (1, 1), r"threshold must be a whole number of 1 or more, got 0"),
    "or gate": (1, (1, 1), r"has no hold vector"),
    "weight of 0": (2, (1, 0), r"every weight must be 1 or more"),
    "threshold above weight sum": (4, (1, 1, 1), r"threshold 4 exceeds the weight sum 3"),
}

# Valid gates that no plan draws yet
UNDRAWN = {
    "van Berkel TH23": (2, (1, 1, 1), "vb", "inverter", 1),
    "van Berkel TH33": (3, (1, 1, 1), "vb", "inverter", 1),
    "TH34": (3, (1, 1, 1, 1), "su", "inverter", 1),
    "TH23w2 with B weighted": (2, (1, 2, 1), "su", "inverter", 1),
}

# Composed sets at their catalogue drive: columns, and devices in each row
PLANNED = {
    (2, "su", "inverter", (1, 1)): (("A", "B", "Q", "A", "B", "QB"), 6),
    (2, "vb", "inverter", (1, 1)): (("B", "A", "Q", "B", "A", "QB"), 6),
    (2, "su", "schmitt", (1, 1)): (("A", "B", "Q", "A", "B", "QB", "QB", "Q", "Q"), 8),
    (2, "su", "inverter", (1, 1, 1)): (("A", "C", "B", "Q", "B", "C", "A", "B", "C", "QB"), 10),
    (3, "su", "inverter", (1, 1, 1)): (("A", "C", "B", "Q", "A", "C", "B", "QB"), 8),
    (2, "su", "inverter", (2, 1, 1)): (("B", "C", "A", "Q", "A", "B", "C", "QB"), 8),
}


def vectors(table, state):
    return {vector for vector, value in table.items() if value == state}


@pytest.mark.parametrize("case", list(REFUSED))
def test_refused_parameters(case, tmp_path, monkeypatch, capsys):
    threshold, weights, message = REFUSED[case]
    print(f"{case}: threshold {threshold} on weights {weights}")
    with pytest.raises(ParameterError, match=message) as caught:
        gates.check_gate(threshold, weights, "su", "inverter", 1)
    print(f"  check_gate refused: {caught.value}")

    # run the draw step on a catalogue that holds only this entry
    entry = {"pcell": "ThresholdGate", "threshold": threshold, "weights": ",".join(map(str, weights)),
             "topology": "su", "output": "inverter", "drive": 1}
    monkeypatch.setattr(catalog, "CELLS", {"spk_refused_1": entry})
    status = draw.main(["--out", str(tmp_path / "gds")])
    error = capsys.readouterr().err
    print(f"  draw.main returned {status}: {error.strip()}")
    assert status != 0
    assert "spk_refused_1" in error
    assert list(tmp_path.rglob("*.gds")) == []


@pytest.mark.parametrize("case", list(UNDRAWN))
def test_not_drawn_yet(case):
    print(f"{case}: {UNDRAWN[case]}")
    threshold, weights, topology, output, drive = UNDRAWN[case]
    with pytest.raises(ParameterError, match=r"valid gate that the PCell does not draw yet") as caught:
        gates.check_gate(*UNDRAWN[case])
    print(f"  refused: {caught.value}")
    assert f"topology {topology}, output {output}, drive {drive}" in str(caught.value)


@pytest.mark.parametrize("topology, output, drive, message", [
    ("xx", "inverter", 1, r"topology must be one of su, vb, got 'xx'"),
    ("su", "yy", 1, r"output stage must be one of inverter, schmitt, got 'yy'"),
    ("su", "inverter", 0, r"drive must be a whole number of 1 or more, got 0"),
])
def test_unknown_choices(topology, output, drive, message):
    print(f"topology {topology}, output {output}, drive {drive}")
    with pytest.raises(ParameterError, match=message) as caught:
        gates.check_gate(2, (1, 1), topology, output, drive)
    print(f"  refused: {caught.value}")


@pytest.mark.parametrize("threshold, topology, output, weights", list(PLANNED))
def test_new_sets_accepted(threshold, topology, output, weights):
    columns, per_row = PLANNED[(threshold, topology, output, weights)]
    plan = gates.check_gate(threshold, weights, topology, output, 1)
    counts = [sum(device is not None for device in plans.devices(plan, row)[0]) for row in plans.ROWS]
    print(f"TH{threshold} {topology} {output} {weights}: {plan.name}, columns {' '.join(plan.columns)}, "
          f"devices {counts}")
    assert plan.columns == columns
    assert counts == [per_row, per_row]


def test_schmitt_refused_in_fingers():
    with pytest.raises(ParameterError, match=r"the Schmitt trigger stage has Metal2 crossings or GatPoly bars, "
                                             r"so no plan draws it in 2 fingers at drive 2") as caught:
        gates.check_gate(2, (1, 1), "su", "schmitt", 2)
    print(f"refused: {caught.value}")


def test_planned_sets_accepted():
    plan = gates.check_gate(2, "1,1", "su", "inverter", 1)
    print(f"{plan.name}, columns {' '.join(plan.columns)}")
    assert plan.name == "Sutherland TH22 with inverter X1"
    assert plan.columns == ("A", "B", "Q", "A", "B", "QB")


# Sets that a plan composes but no catalogue cell takes through the drawn checks
UNCHECKED = {
    "Sutherland TH22 X2": (2, (1, 1), "su", "inverter", 2),
    "van Berkel TH22 with Schmitt output": (2, (1, 1), "vb", "schmitt", 1),
    "TH23 with Schmitt output": (2, (1, 1, 1), "su", "schmitt", 1),
    "TH23 X2": (2, (1, 1, 1), "su", "inverter", 2),
    "TH33 with Schmitt output": (3, (1, 1, 1), "su", "schmitt", 1),
    "TH23w2 X2": (2, (2, 1, 1), "su", "inverter", 2),
}


@pytest.mark.parametrize("case", list(UNCHECKED))
def test_unchecked_sets_refused(case):
    threshold, weights, topology, output, drive = UNCHECKED[case]
    assert plans.plan_for(*UNCHECKED[case]) is not None
    with pytest.raises(ParameterError, match=r"valid gate that the PCell does not draw yet, because no catalogue "
                                             r"cell takes it through the drawn checks") as caught:
        gates.check_gate(*UNCHECKED[case])
    print(f"{case}: {caught.value}")
    assert f"topology {topology}, output {output}, drive {drive}" in str(caught.value)


def test_th22_truth_table():
    table = gates.truth_table(2, (1, 1))
    print(f"TH22: {table}")
    assert vectors(table, "hold") == {(0, 1), (1, 0)}
    assert vectors(table, "set") == {(1, 1)}
    assert vectors(table, "reset") == {(0, 0)}


def test_th23_sets_on_any_two():
    table = gates.truth_table(2, (1, 1, 1))
    print(f"TH23: {table}")
    for vector in itertools.product((0, 1), repeat=3):
        expected = "set" if sum(vector) >= 2 else "reset" if sum(vector) == 0 else "hold"
        assert table[vector] == expected, vector


def test_weighted_a():
    table = gates.truth_table(2, (2, 1, 1))
    print(f"TH23w2: {table}")

    # A alone and B with C both reach the threshold
    assert table[(1, 0, 0)] == "set"
    assert table[(0, 1, 1)] == "set"
    assert vectors(table, "hold") == {(0, 1, 0), (0, 0, 1)}
    assert vectors(table, "reset") == {(0, 0, 0)}


def test_weight_spellings_agree():
    text, numbers = gates.parse_weights("1,1"), gates.parse_weights((1, 1))
    print(f"'1,1' -> {text}, (1, 1) -> {numbers}")
    assert text == numbers == (1, 1)
    assert gates.check_gate(2, "1,1", "su", "inverter", 1) == gates.check_gate(2, (1, 1), "su", "inverter", 1)
    assert gates.truth_table(2, text) == gates.truth_table(2, numbers)
