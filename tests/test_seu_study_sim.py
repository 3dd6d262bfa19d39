# Critical-charge study tests against ngspice

import re

import pytest
from built import EXTRACTED, ROOT, needs

from spoke_gates.characterise import corners, run
from spoke_gates.seu import bench, source, stage, study

TYPICAL, SLOW = corners.load()
STUDY = ROOT / "doc" / "seu" / "study"
CELL = "spk_th22_su_1"
SCHMITT = "spk_th22_su_st_1"
# a bracket end moved this far must still hold or upset: far below a factor of 2, far above the
# difference between the PWL and ngspice's own EXP source
MARGIN = 0.03


def setup(cell=CELL):
    kit = {bench.DRIVER: str(needs(EXTRACTED / f"{bench.DRIVER}.spice"))}
    return bench.make(cell, TYPICAL, needs(EXTRACTED / f"{cell}.spice"), kit)


def exp_deck(bench_setup, state, strike, start):
    """The strike deck with ngspice's EXP source in place of the library's PWL."""
    at = bench.strike_time(start) * 1e-9
    peak = f"{{qfc*1e-15/{(bench_setup.ta - bench_setup.tb):.6g}}}"
    shape = f"exp(0 {peak} {at:.6g} {bench_setup.tb:.6g} {at:.6g} {bench_setup.ta:.6g})"
    text = bench.text(bench_setup, state, strike, start)
    lines = [f"istrike strike 0 {shape}" if line.startswith("istrike strike 0 ") else
             f"istrike 0 strike {shape}" if line.startswith("istrike 0 strike ") else line
             for line in text.splitlines()]
    assert sum(line.startswith("istrike") and "exp(" in line for line in lines) == 1
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cell", [CELL, SCHMITT])
def test_q_charges_hold_under_the_exp_source(tmp_path, cell):
    """Q struck down in A=1 B=0 Q=1: the study's upset and transient brackets, each end moved
    outward by 3%, under a second implementation of the double exponential."""
    bench_setup = setup(cell)
    state = next(state for state in bench_setup.states if state.label == "A=1 B=0 Q=1")
    strike = next(strike for strike in bench_setup.strikes if strike.label == "Q down")
    row = study.read(needs(STUDY / f"{cell}.{TYPICAL.name}.ta200_tb50.csv"))[(state.label, "Q", "down")]
    assert row["high"] is not None and row["transient_high"] is not None

    _, start = bench.hold_run(bench_setup, state, tmp_path / "hold")
    session = bench.Session(tmp_path / "exp", exp_deck(bench_setup, state, strike, start), nodes=start.nodes)
    steps = study.commands(bench_setup, start)
    try:
        def outcome(charge):
            figures = session.strike(charge, steps)
            return bench.judge(figures, state, TYPICAL.vdd), study.crossed(figures, state, TYPICAL.vdd)

        checks = [("upset", row["high"] * (1 + MARGIN), (True, True)),
                  ("hold", row["low"] * (1 - MARGIN), (False, True)),
                  ("crossing", row["transient_high"] * (1 + MARGIN), (False, True)),
                  ("no crossing", row["transient_low"] * (1 - MARGIN), (False, False))]
        for label, charge, expected in checks:
            found = outcome(charge)
            print(f"{cell}: {label} at {charge:.2f} fC: upset {found[0]}, crossed {found[1]}")
            assert found == expected, label
    finally:
        session.kill()


# output stages

def inverter_drive(tmp_path, corner):
    """Pull-down and pull-up current of the kit's sg13g2_inv_1 at Y = VDD/2, whose devices have the
    widths of the library's X1 output inverter."""
    path = needs(EXTRACTED / "sg13g2_inv_1.spice")
    lines = ["* sg13g2_inv_1 drive"] + bench.own_header(corner)
    lines += [f".include {path}", "vsupply vdd 0 {vdd}", "vground vss 0 0", "va a 0 0",
              f"vy y 0 {corner.vdd / 2:g}", "xinv y a vdd vss sg13g2_inv_1", ".control",
              f"dc va 0 {corner.vdd:g} {corner.vdd:g}", "let pull_up = i(vy)[0]", "let pull_down = i(vy)[1]",
              "print pull_up pull_down", ".endc", ".end", ""]
    log = run.simulate(tmp_path / "inverter", "\n".join(lines), "drive")
    found = dict(re.findall(r"^(pull_up|pull_down)\s*=\s*(\S+)", log, re.MULTILINE))
    return -float(found["pull_down"]) * 1e6, float(found["pull_up"]) * 1e6


@pytest.mark.parametrize("corner", [TYPICAL, SLOW], ids=lambda corner: corner.name)
def test_output_inverter_drives_as_the_kit_inverter(tmp_path, corner):
    row = stage.measure(CELL, needs(EXTRACTED / f"{CELL}.spice"), corner, tmp_path / "cell")
    down, up = inverter_drive(tmp_path, corner)
    print(f"{CELL}: {row['pull_down_ua']} and {row['pull_up_ua']} uA, sg13g2_inv_1 {down:.1f} and {up:.1f} uA")
    assert float(row["pull_down_ua"]) == pytest.approx(down, rel=0.02)
    assert float(row["pull_up_ua"]) == pytest.approx(up, rel=0.02)
    assert abs(float(row["hysteresis_mv"])) < 2.0


def test_schmitt_stage_has_half_the_drive_and_opens_a_window(tmp_path):
    plain = stage.measure(CELL, needs(EXTRACTED / f"{CELL}.spice"), TYPICAL, tmp_path / "plain")
    schmitt = stage.measure(SCHMITT, needs(EXTRACTED / f"{SCHMITT}.spice"), TYPICAL, tmp_path / "schmitt")
    print(f"{SCHMITT}: {schmitt}")
    for column in ("pull_down_ua", "pull_up_ua"):
        assert 0.3 < float(schmitt[column]) / float(plain[column]) < 0.7
    assert float(schmitt["qb_at_q_fall_v"]) > TYPICAL.vdd / 2 > float(schmitt["qb_at_q_rise_v"])
    assert float(schmitt["hysteresis_mv"]) > 100.0


def test_stage_refuses_a_swapped_drive(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "simulate", lambda folder, deck, name: "pull_up = -1.0e-04\npull_down = 2.0e-04\n")
    with pytest.raises(stage.StageError, match="not up and then down"):
        stage.measure(CELL, needs(EXTRACTED / f"{CELL}.spice"), TYPICAL, tmp_path)


def test_stage_refuses_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "simulate", lambda folder, deck, name: "pull_up = 1.0e-04\n")
    with pytest.raises(stage.StageError, match="printed no pull_down"):
        stage.measure(CELL, needs(EXTRACTED / f"{CELL}.spice"), TYPICAL, tmp_path)


def test_exposed_port_needs_an_internal_net():
    text = ".subckt spk_th22_su_1 A B Q VDD VSS\nX0 qb Q keep_n VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n"
    assert stage.exposed(text, CELL, "qb").splitlines()[0] == ".subckt spk_th22_su_1 A B Q VDD VSS qb"
    with pytest.raises(stage.StageError, match="no net qbx"):
        stage.exposed(text, CELL, "qbx")
    with pytest.raises(stage.StageError, match="already"):
        stage.exposed(text, CELL, "Q")
    with pytest.raises(stage.StageError, match="no .subckt nokit_inv_1"):
        stage.exposed(text, "nokit_inv_1", "qb")


def test_source_constants_of_the_sweep_keep_ta_at_least_2_tb():
    for label, ta, tb in study.SETTINGS:
        source.check_setting(ta, tb)
        print(f"{label}: ta {ta * 1e12:g} ps, tb {tb * 1e12:g} ps")
    assert len(study.SETTINGS) == 5
    assert {(ta / source.TA, tb / source.TB) for _, ta, tb in study.SETTINGS} == {(1, 1), (0.5, 1), (2, 1), (1, 0.5),
                                                                                  (1, 2)}
