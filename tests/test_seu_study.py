# Critical-charge study tests

import re

import pytest
from built import EXTRACTED, ROOT, needs

from spoke_gates.characterise import compare, corners
from spoke_gates.seu import bench, search, study, table

TYPICAL, SLOW = corners.load()
STUDY = ROOT / "doc" / "seu" / "study"
TABLES = ROOT / "doc" / "seu"


def striker(upset_fc, cross_fc):
    """A strike that upsets at or above one charge and takes Q past VDD/2 at or above another."""
    charges = []

    def strike_at(charge):
        charges.append(charge)
        return charge >= upset_fc, charge >= min(cross_fc, upset_fc)

    return strike_at, charges


# upset search

@pytest.mark.parametrize("upset_fc", [0.05, 17.3, 29.95])
def test_search_below_30_is_the_ci_search(upset_fc):
    strike_at, _ = striker(upset_fc, 500.0)
    finding = study.study_search(strike_at)
    alone = search.bisect(lambda charge: charge >= upset_fc)
    print(f"upset at {upset_fc} fC: {finding.upset.low} to {finding.upset.high} fC in {finding.upset_runs} runs")
    assert (finding.upset.low, finding.upset.high, finding.upset.charges) == (alone.low, alone.high, alone.charges)
    assert finding.upset_runs == search.runs_needed() == 10


@pytest.mark.parametrize("upset_fc", [30.05, 87.55, 199.95, 200.0])
def test_search_past_30_is_continued_to_200(upset_fc):
    strike_at, charges = striker(upset_fc, 500.0)
    finding = study.study_search(strike_at)
    result = finding.upset
    print(f"upset at {upset_fc} fC: {result.low} to {result.high} fC in {finding.upset_runs} runs")
    assert charges[:2] == [30.0, 200.0]
    assert result.low < upset_fc <= result.high
    assert result.high - result.low <= search.RESOLUTION_FC
    assert finding.upset_runs == 13


def test_search_just_past_200_is_above_200():
    strike_at, charges = striker(200.01, 500.0)
    finding = study.study_search(strike_at)
    print(f"runs at {charges}")
    assert finding.upset.high is None and finding.upset.low == 200.0
    assert charges == [30.0, 200.0]
    assert study.rows([study.Outcome(bench.State(("A", "B"), (1, 0), 1), bench.Strike("Q", "q", "down"),
                                     finding, 0.0)])[0]["critical_fc"] == "above 200"


# transient search

@pytest.mark.parametrize("upset_fc, cross_fc", [(17.3, 16.2), (87.55, 77.2), (250.0, 150.0), (250.0, 30.0),
                                                (87.55, 87.55)])
def test_transient_is_searched_below_the_upset(upset_fc, cross_fc):
    strike_at, _ = striker(upset_fc, cross_fc)
    finding = study.study_search(strike_at)
    low, high = finding.transient_low, finding.transient_high
    print(f"crossing at {cross_fc} fC: {low} to {high} fC after {finding.transient_runs} more runs")
    assert low < cross_fc <= high
    assert finding.transient_runs <= study.TRANSIENT_RUNS
    assert high - low <= search.RESOLUTION_FC or finding.transient_runs == study.TRANSIENT_RUNS


@pytest.mark.parametrize("low, high, text", [(17.1, 17.2, "17.20"), (17.1, 17.2001, "17.10 to 17.20"),
                                             (142.89, 144.22, "142.89 to 144.22"), (200.0, None, "above 200")])
def test_charge_text_gives_an_unresolved_bracket_its_ends(low, high, text):
    assert study.charge_text(low, high, 200.0) == text


def test_no_crossing_up_to_200_leaves_the_transient_above_200():
    strike_at, _ = striker(500.0, 500.0)
    finding = study.study_search(strike_at)
    assert finding.transient_high is None and finding.transient_runs == 0
    assert study.charge_text(finding.transient_low, finding.transient_high, finding.ceiling_fc) == "above 200"


def test_upset_without_crossing_fails():
    with pytest.raises(bench.BenchError, match="never crossed"):
        study.study_search(lambda charge: (charge >= 10.0, False))


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_transient_bracket_takes_the_tightest_ends_in_either_order(order):
    runs = [study.Run(30.0, False, True), study.Run(7.5, False, False), study.Run(15.0, False, True),
            study.Run(11.25, False, False), study.Run(60.0, False, False)][::order]
    assert study.transient_bracket(runs) == (11.25, 15.0)


def test_runs_of_a_search_stay_within_its_limit():
    worst = 0
    for upset in [value / 4 for value in range(1, 1000)]:
        for cross in (upset / 3, upset - 0.02, upset):
            strike_at, charges = striker(upset, cross)
            study.study_search(strike_at)
            worst = max(worst, len(charges))
    print(f"most runs of one search: {worst}, limit {study.RUNS_PER_SEARCH}")
    assert study.RUNS_PER_SEARCH == 20
    assert worst <= study.RUNS_PER_SEARCH


# measures

def test_crossing_follows_the_held_level():
    vdd = TYPICAL.vdd
    high, low = bench.State(("A", "B"), (1, 0), 1), bench.State(("A", "B"), (1, 0), 0)
    assert study.crossed({"qlow": 0.59, "qhigh": 1.2}, high, vdd)
    assert not study.crossed({"qlow": 0.61, "qhigh": 1.2}, high, vdd)
    assert study.crossed({"qlow": 0.0, "qhigh": 0.61}, low, vdd)
    assert not study.crossed({"qlow": 0.0, "qhigh": 0.59}, low, vdd)
    with pytest.raises(bench.BenchError, match="qhigh"):
        study.crossed({"qlow": 0.0}, low, vdd)
    with pytest.raises(bench.BenchError, match="qlow"):
        study.crossed({"qlow": float("nan"), "qhigh": 0.0}, low, vdd)


# study tables

def test_study_table_refuses_garbled_input(tmp_path):
    with pytest.raises(FileNotFoundError, match="make study"):
        study.read(tmp_path / "none.csv")
    header = ",".join(study.COLUMNS)
    cases = {"no header": "A=1 B=0 Q=0,qb,down,17.17,17.1,17.17,10,16.5,16.4,16.5,3\n",
             "garbled": f"{header}\nA=1 B=0 Q=0,qb,down,17.17,seventeen,17.17,10,16.5,16.4,16.5,3\n",
             "empty bracket": f"{header}\nA=1 B=0 Q=0,qb,down,17.17,17.2,17.17,10,16.5,16.4,16.5,3\n",
             "sense": f"{header}\nA=1 B=0 Q=0,qb,sideways,17.17,17.1,17.17,10,16.5,16.4,16.5,3\n",
             "no rows": f"{header}\n"}
    for label, text in cases.items():
        path = tmp_path / f"{label}.csv"
        path.write_text(text)
        with pytest.raises(ValueError):
            study.read(path)
        print(f"{label}: refused")


def study_tables():
    found = sorted(STUDY.glob("*.csv"))
    if not found:
        pytest.fail(f"no study table in {STUDY}; run make study-views")
    return found


def test_study_agrees_with_ci_below_30():
    """At the nominal constants the study's search to 30 fC is the CI search, so the committed
    study tables must give the brackets of the committed CI tables."""
    compared = 0
    for cell_corner in sorted(path for path in TABLES.glob("spk_*.csv")):
        nominal = STUDY / f"{cell_corner.stem}.ta200_tb50.csv"
        ci, own = table.read(cell_corner), study.read(needs(nominal))
        assert set(ci) == set(own), f"{nominal.name} strikes other rows than {cell_corner.name}"
        for key, bracket in ci.items():
            if bracket["high"] is None:
                assert own[key]["low"] >= search.FIRST_FC, f"{nominal.name} {key}"
            else:
                assert (own[key]["low"], own[key]["high"]) == (bracket["low"], bracket["high"]), f"{nominal.name} {key}"
            compared += 1
    print(f"{compared} rows of the CI tables agree with the study")
    assert compared > 0


def test_study_tables_read_back():
    for path in study_tables():
        if path.name == "stage.csv":
            continue
        rows = study.read(path)
        made = path.read_text().splitlines()[2]
        print(f"{path.name}: {len(rows)} rows, {made[2:]}")
        assert re.fullmatch(r"# Made at commit [0-9a-f]{7,}", made)
        assert all(entry["runs"] + entry["transient_runs"] <= study.RUNS_PER_SEARCH for entry in rows.values())


# kit-built C-element

def kit_bench(tmp_path, corner=TYPICAL, storage=study.KIT_STORAGE, like=study.KIT_LIKE):
    kit = {name: str(needs(EXTRACTED / f"{name}.spice")) for name in (bench.DRIVER, *compare.KIT_PARTS)}
    path = compare.kit_c_element(EXTRACTED, tmp_path)
    return bench.make(study.KIT_CELL, corner, path, kit, like=like, storage=storage)


def test_kit_c_element_strikes_the_nodes_inside_its_gates(tmp_path):
    setup = kit_bench(tmp_path)
    labels = [strike.label for strike in setup.strikes]
    print(", ".join(labels))
    assert labels == ["A down", "A up", "B down", "B up", "Q down", "Q up", "hold_n down", "hold_n up",
                      "set_n down", "set_n up", "xhold.net1 down", "xhold.net14 up", "xout.net1 down",
                      "xset.net1 down"]
    assert [state.label for state in setup.states] == ["A=0 B=1 Q=0", "A=0 B=1 Q=1", "A=1 B=0 Q=0", "A=1 B=0 Q=1"]


def test_kit_c_element_needs_a_storage_node_and_a_function(tmp_path):
    with pytest.raises(bench.BenchError, match="no storage node qb"):
        kit_bench(tmp_path, storage="qb")
    with pytest.raises(bench.BenchError, match="nokit_c2_1 is not a catalogue cell"):
        kit_bench(tmp_path, like="nokit_c2_1")


def test_kit_c_element_holds_every_state_with_no_charge(tmp_path):
    setup = kit_bench(tmp_path)
    for index, state in enumerate(setup.states):
        seconds, _ = bench.hold_run(setup, state, tmp_path / f"hold{index}")
        print(f"{state.label}: held, {seconds:.2f} core-seconds")


def test_study_search_refuses_a_seed():
    # the continuation to 200 fC lies on another grid, so a seed from a CI table cannot confirm it
    with pytest.raises(ValueError, match="never seeded"):
        study._search_job((None, None, None, None, None, (17.28515625, 17.34375)))
