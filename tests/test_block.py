# Pipeline stage testbench tests

import shutil
import subprocess
from pathlib import Path

import pytest

from spoke_gates import blocktb

ROOT = Path(__file__).resolve().parents[1]
STRUCTURAL = ROOT / "block" / "pipeline_stage.v"
ROUTED = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "spk_pipeline_stage" / "base" / "6_final.v"
MODELS = ROOT / "verilog"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def structural(tmp_path_factory):
    work = tmp_path_factory.mktemp("structural")
    print(f"compiling {STRUCTURAL.name}")
    return blocktb.compile_bench(str(STRUCTURAL), str(MODELS), str(work)), work


def planted(name, tmp_path):
    """A copy of the stage with one deliberate bug, from tests/faults."""
    copy = tmp_path / "planted"
    (copy / "block").mkdir(parents=True)
    shutil.copy(STRUCTURAL, copy / "block")
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    return copy / "block" / "pipeline_stage.v"


# both netlists, every case
@pytest.mark.parametrize("netlist", [STRUCTURAL, ROUTED], ids=["structural", "routed"])
def test_stage_passes(netlist, tmp_path):
    print(f"running {netlist}")
    assert netlist.is_file(), f"{netlist} missing: run make block"
    failures = blocktb.run(str(netlist), str(MODELS), str(tmp_path))
    assert failures == {case: None for case in blocktb.CASES}


# planted bugs: the cases that must fail each, and the first error they report
ALL_CASES = set(blocktb.CASES)
PLANTED = {
    "block_incomplete_tree": ({"late_bit2"}, "ko fell before the word was complete"),
    "block_incomplete_bit0": ({"late_bit0"}, "ko fell before the word was complete"),
    "block_crossed_rail": (ALL_CASES, "both rails high"),
    "block_no_registers": ({"slow_consumer"}, "register output rose while ki low"),
    "block_plain_majority": (ALL_CASES, "m_t fell before its rails were null"),
}


@pytest.mark.parametrize("name", list(PLANTED))
def test_planted_bug_caught(name, tmp_path):
    cases, message = PLANTED[name]
    netlist = planted(name, tmp_path)
    failures = blocktb.run(str(netlist), str(MODELS), str(tmp_path / "run"))
    for case, failure in failures.items():
        print(f"{name} {case}: {failure or 'PASS'}")
    assert {case for case, failure in failures.items() if failure} == cases
    for case in cases:
        assert message in failures[case]


@pytest.mark.xfail(run=False, strict=True, reason="listed miss: a zero-delay loop holds vvp at one time step, "
                   "where the testbench's limit of simulated time never comes, and the runner has no "
                   "count limit that ends it")
def test_zero_delay_loop_fails(tmp_path):
    netlist = planted("block_zero_delay_loop", tmp_path)
    image = blocktb.compile_bench(str(netlist), str(MODELS), str(tmp_path / "run"))
    status, lines = blocktb.run_case(image, "tokens", str(tmp_path / "run"))
    with pytest.raises(blocktb.BenchError):
        blocktb.judge(status, lines, "tokens")


# limits of the case
def test_fewest_tokens(structural):
    image, work = structural
    status, lines = blocktb.run_case(image, "tokens", str(work / "sixteen"), tokens=16)
    assert blocktb.judge(status, lines, "tokens", tokens=16) == 16
    status, lines = blocktb.run_case(image, "tokens", str(work / "fifteen"), tokens=15)
    with pytest.raises(blocktb.BenchError, match="15 tokens asked for"):
        blocktb.judge(status, lines, "tokens", tokens=15)


def test_late_bit_beyond_the_stage(structural, monkeypatch):
    image, work = structural
    monkeypatch.setitem(blocktb.CASES, "late_bit4", {"late": 4, "consumer_ps": blocktb.CONSUMER_PS})
    status, lines = blocktb.run_case(image, "late_bit4", str(work / "late4"))
    with pytest.raises(blocktb.BenchError, match="late bit 4 is no bit of the stage"):
        blocktb.judge(status, lines, "late_bit4")


def test_time_limit(structural):
    image, work = structural
    status, lines = blocktb.run_case(image, "tokens", str(work / "full"))
    finish = next(blocktb.FINISH.match(line) for line in lines if blocktb.FINISH.match(line))
    needed_ns = int(finish.group("ps")) / 1000
    print(f"the tokens case ends at {needed_ns} ns")

    # just enough, then just short
    enough = int(needed_ns) + 1
    status, lines = blocktb.run_case(image, "tokens", str(work / "enough"), limit_ns=enough)
    assert blocktb.judge(status, lines, "tokens", limit_ns=enough) == blocktb.TOKENS
    short = int(needed_ns) - 1
    status, lines = blocktb.run_case(image, "tokens", str(work / "short"), limit_ns=short)
    with pytest.raises(blocktb.BenchError, match=f"time limit of {short} ns reached after 19 of 20 tokens"):
        blocktb.judge(status, lines, "tokens", limit_ns=short)


def test_unknown_case(structural):
    image, work = structural
    with pytest.raises(blocktb.BenchError, match="unknown case"):
        blocktb.run_case(image, "early_majority", str(work))


# missing and garbled inputs
def test_missing_netlist(tmp_path):
    with pytest.raises(blocktb.BenchError, match="missing"):
        blocktb.compile_bench(str(tmp_path / "none.v"), str(MODELS), str(tmp_path))


def test_missing_models(tmp_path):
    with pytest.raises(blocktb.BenchError, match="missing"):
        blocktb.compile_bench(str(STRUCTURAL), str(tmp_path / "none"), str(tmp_path))
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(blocktb.BenchError, match="no cell models"):
        blocktb.compile_bench(str(STRUCTURAL), str(empty), str(tmp_path))


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(blocktb.BenchError, match="missing"):
        blocktb.compile_bench(str(STRUCTURAL), str(MODELS), str(tmp_path))


def test_garbled_netlist(tmp_path):
    text = STRUCTURAL.read_text()
    garbled = tmp_path / "garbled_stage.v"
    garbled.write_text(text[:text.index(".B(ki)") + len(".B(ki)")] + "\n")
    with pytest.raises(blocktb.BenchError, match="iverilog: .* error"):
        blocktb.compile_bench(str(garbled), str(MODELS), str(tmp_path))


def test_notice_outside_kit_refused(tmp_path):
    netlist = tmp_path / "stage.v"
    netlist.write_text(STRUCTURAL.read_text() + (CASES / "ifnone_edge_path.v").read_text())
    with pytest.raises(blocktb.BenchError, match="sorry: ifnone"):
        blocktb.compile_bench(str(netlist), str(MODELS), str(tmp_path))


# the judge of a run's output
GOOD = [
    "tb: case tokens 20 seed 1 late bit -1 consumer 500 ps limit 2000 ns",
    "tb: cleared at 20.000 ns",
    "tb: token 0 word 0000 majority 0 at 21.220 ns",
    "tb: PASS: 20 tokens, 0 errors",
    "/work/block/tb_pipeline_stage.v:146: $finish called at 102136 (1ps)",
]


def test_judge_passes_a_clean_run():
    assert blocktb.judge(0, GOOD, "tokens") == 20


@pytest.mark.parametrize("lines, message", [
    (GOOD[:2] + ["tb: ERROR at 3.000 ns: wrong word"] + GOOD[2:], "wrong word"),
    (GOOD[:3] + ["tb: FAIL: 19 tokens, 1 errors", GOOD[4]], "FAIL"),
    (GOOD[:3] + GOOD[4:], "no PASS line"),
    (GOOD[:4], "did not finish"),
    (GOOD[:4] + GOOD[3:], "two PASS lines"),
    (GOOD[:1] + ["VCD info: dumpfile opened"] + GOOD[1:], "unknown line"),
    (GOOD[:1] + ["tb: something unexpected went wrong"] + GOOD[1:], "unknown line"),
    (GOOD[:3] + ["tb: PASS: 19 tokens, 0 errors", GOOD[4]], "19 of 20 tokens"),
    (["tb: case tokens 20 seed 1 late bit 2 consumer 500 ps limit 2000 ns"] + GOOD[1:], "did not echo its case"),
    (GOOD[1:], "did not echo its case"),
    ([], "did not echo its case"),
])
def test_judge_refuses(lines, message):
    with pytest.raises(blocktb.BenchError, match=message):
        blocktb.judge(0, lines, "tokens")


def test_judge_refuses_a_failed_status():
    with pytest.raises(blocktb.BenchError, match="status 1"):
        blocktb.judge(1, GOOD, "tokens")


def test_no_kit_variables(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(blocktb.BenchError, match="PDK_ROOT and PDK"):
        blocktb.compile_bench(str(STRUCTURAL), str(MODELS), str(tmp_path))


def test_command_line(tmp_path, capsys):
    status = blocktb.main(["--netlist", str(STRUCTURAL), "--models", str(MODELS),
                           "--work", str(tmp_path), "--case", "tokens"])
    assert status == 0
    assert "blocktb: PASS: 1 of 1 cases" in capsys.readouterr().out
    status = blocktb.main(["--netlist", str(tmp_path / "none.v"), "--models", str(MODELS), "--work", str(tmp_path)])
    assert status == 1
