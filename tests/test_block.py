# Pipeline stage testbench tests

import re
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


# the figure behind the watchdog's limit: no net changes twice in one time step
@pytest.mark.parametrize("netlist", [STRUCTURAL, ROUTED], ids=["structural", "routed"])
def test_no_net_changes_twice_in_one_step(netlist, tmp_path):
    assert netlist.is_file(), f"{netlist} missing: run make block"
    failures = blocktb.run(str(netlist), str(MODELS), str(tmp_path), watch_limit=1)
    assert failures == {case: None for case in blocktb.CASES}


# planted bugs: the cases that must fail each, and the first error they report
ALL_CASES = set(blocktb.CASES)
PLANTED = {
    "block_incomplete_tree": ({"late_bit2"}, "ko fell before the word was complete"),
    "block_incomplete_bit0": ({"late_bit0"}, "ko fell before the word was complete"),
    "block_crossed_rail": (ALL_CASES, "both rails high"),
    "block_no_registers": ({"slow_consumer"}, "register output rose while ki low"),
    "block_plain_majority": (ALL_CASES, "m_t fell before its rails were null"),
    "block_th23w2_swapped": (ALL_CASES, "time limit of 2000 ns reached after 1 of 20 tokens, 0 errors "
                             "(q_t 1000 q_f 0111 m_t 0 m_f 1 g_t 0 g_f 0 ko 0 ki 1)"),
    "block_slow_orphan": (ALL_CASES - {"slow_consumer"}, "g_f rose without a_f and one of b_f and c_f"),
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


# The swapped TH23w2 never fires on a alone, which stalls seed 1 at its second
# word. Seed 3 draws b alone first, on which g_t must not rise.
def test_swapped_th23w2_rises_on_b_alone(tmp_path):
    image = blocktb.compile_bench(str(planted("block_th23w2_swapped", tmp_path)), str(MODELS), str(tmp_path / "run"))
    status, lines = blocktb.run_case(image, "tokens", str(tmp_path / "run"), seed=3)
    with pytest.raises(blocktb.BenchError, match=re.escape("g_t rose without a_t or both of b_t and c_t (q_t 0010")):
        blocktb.judge(status, lines, "tokens", seed=3)


def run_tokens(netlist, work):
    """Compile the testbench with netlist and run the tokens case."""
    image = blocktb.compile_bench(str(netlist), str(MODELS), str(work))
    status, lines = blocktb.run_case(image, "tokens", str(work))
    return status, lines


# the watchdog: loops of zero delay, and the net that each names
LOOPS = {
    "block_zero_delay_loop": "spin",
    "block_loop_glitch_tap": "glitch",
    "block_two_loops": "spin|spin2",
}


@pytest.mark.parametrize("name", list(LOOPS))
def test_zero_delay_loop_fails(tmp_path, name):
    status, lines = run_tokens(planted(name, tmp_path), tmp_path / "run")
    print("\n".join(lines))
    # vvp returned, and the watchdog's line is the last
    assert lines[-1].startswith("tb: FAIL: watchdog:")
    with pytest.raises(blocktb.BenchError, match=rf"^tb: FAIL: watchdog: net ({LOOPS[name]}) changed 1001 times at "
                       r"20\.500 ns, past the limit of 1000 changes of one net in one time step$"):
        blocktb.judge(status, lines, "tokens")


def with_bursts(tmp_path, bursts):
    """A copy of the stage with a burst net per (name, changes, wait[, module]), each started by ki.

    A name with a bit, such as bus[1], is that bit of a two-bit vector.
    """
    text = STRUCTURAL.read_text()
    head, tail = text.rsplit("endmodule", 1)
    for number, (name, changes, wait, *module) in enumerate(bursts):
        vector = re.fullmatch(r"(\w+)\[\d\]", name)
        head += f"  wire [1:0] {vector.group(1)};\n" if vector else f"  wire {name};\n"
        head += (f"  {module[0] if module else 'spk_burst'} #(.CHANGES({changes}), .WAIT({wait})) "
                 f"burst_maker{number} (.start(ki), .out({name}));\n")
    netlist = tmp_path / "burst_stage.v"
    netlist.write_text(head + "endmodule" + tail + (CASES / "block_burst.v").read_text())
    return netlist


@pytest.mark.parametrize("net", ["burst", "bus[1]"])
def test_burst_at_the_limit_passes(tmp_path, net):
    status, lines = run_tokens(with_bursts(tmp_path, [(net, blocktb.WATCH_LIMIT, 0)]), tmp_path / "run")
    assert blocktb.judge(status, lines, "tokens") == blocktb.TOKENS


@pytest.mark.parametrize("net", ["burst", "bus[1]"])
def test_burst_past_the_limit_fails(tmp_path, net):
    status, lines = run_tokens(with_bursts(tmp_path, [(net, blocktb.WATCH_LIMIT + 1, 0)]), tmp_path / "run")
    with pytest.raises(blocktb.BenchError, match=f"watchdog: net {re.escape(net)} changed {blocktb.WATCH_LIMIT + 1} "
                       r"times at 20\.500 ns, past the limit"):
        blocktb.judge(status, lines, "tokens")


@pytest.mark.parametrize("net", ["burst", "bus[1]"])
def test_changes_of_strength_alone_are_not_counted(tmp_path, net):
    bursts = [(net, blocktb.WATCH_LIMIT + 1, 0, "spk_strength_burst")]
    status, lines = run_tokens(with_bursts(tmp_path, bursts), tmp_path / "run")
    assert blocktb.judge(status, lines, "tokens") == blocktb.TOKENS


# faulty inputs of the watchdog
@pytest.mark.parametrize("text, message", [
    ("spin\ttb_pipeline_stage.dut.spin\t-1\n", "no net tb_pipeline_stage.dut.spin in the simulation"),
    ("d_t[4]\ttb_pipeline_stage.dut.d_t\t4\n", "d_t[4] is no one-bit net"),
    ("d_t\ttb_pipeline_stage.dut.d_t\t-1\n", "d_t is no one-bit net"),
    ("ki[0]\ttb_pipeline_stage.dut.ki\t0\n", "ki[0] is no one-bit net"),
    ("ki tb_pipeline_stage.dut.ki -1\n", "line not understood"),
    ("ki\ttb_pipeline_stage.dut.ki\tone\n", "line of ki not understood"),
    ("ki\ttb_pipeline_stage.dut.ki\t-1", "too long or not ended"),
    ("", "names no net"),
])
def test_watchdog_refuses_a_faulty_net_list(structural, tmp_path, text, message):
    image, _ = structural
    copy = tmp_path / "tb.vvp"
    shutil.copy(image, copy)
    (tmp_path / blocktb.WATCH_FILE).write_text(text)
    status, lines = blocktb.run_case(str(copy), "tokens", str(tmp_path))
    with pytest.raises(blocktb.BenchError, match=re.escape(message)):
        blocktb.judge(status, lines, "tokens")


@pytest.mark.parametrize("limit, message", [
    ("ten", "limit ten is not a count"),
    ("0", "limit 0 is not a count"),
    ("", "no +watch_limit= given"),
])
def test_watchdog_refuses_a_faulty_limit(structural, limit, message):
    image, work = structural
    status, lines = blocktb.run_case(image, "tokens", str(work / "limit"), watch_limit=limit)
    with pytest.raises(blocktb.BenchError, match=re.escape(message)):
        blocktb.judge(status, lines, "tokens")


def test_watchdog_missing(structural, tmp_path):
    image, work = structural
    with pytest.raises(blocktb.BenchError, match="spk_watchdog.vpi: missing, run make"):
        blocktb.run_case(image, "tokens", str(work / "module"), watchdog=str(tmp_path))
    copy = tmp_path / "tb.vvp"
    shutil.copy(image, copy)
    with pytest.raises(blocktb.BenchError, match="watch.txt: missing"):
        blocktb.run_case(str(copy), "tokens", str(tmp_path))


@pytest.mark.parametrize("first", ["early", "late"])
def test_watchdog_names_the_net_with_most_changes(tmp_path, first):
    # both bursts pass the limit; the early one starts 300 rounds sooner and
    # so has the most changes when the limit is passed, whichever comes first
    bursts = {"early": ("early", 2 * blocktb.WATCH_LIMIT, 0), "late": ("late", 2 * blocktb.WATCH_LIMIT, 300)}
    order = [bursts[first], *(burst for name, burst in bursts.items() if name != first)]
    status, lines = run_tokens(with_bursts(tmp_path, order), tmp_path / "run")
    with pytest.raises(blocktb.BenchError, match=f"watchdog: net early changed {blocktb.WATCH_LIMIT + 1} times"):
        blocktb.judge(status, lines, "tokens")


# the nets that the watchdog reads
def test_nets_of_both_netlists():
    structural = blocktb.stage_nets(str(STRUCTURAL))
    assert len(structural) == 29
    assert ("bit_done[3]", "bit_done", 3) in structural and ("ko", "ko", None) in structural
    assert ("g_t", "g_t", None) in structural and ("either_f", "either_f", None) in structural
    assert ROUTED.is_file(), f"{ROUTED} missing: run make block"
    routed = {name: (reference, bit) for name, reference, bit in blocktb.stage_nets(str(ROUTED))}
    assert routed["bit_done[0]"] == ("\\bit_done[0] ", None)
    assert routed["d_t[2]"] == ("d_t", 2)
    assert {name for name, _, _ in structural} - set(routed) == set()


def test_nets_of_a_flow_netlist():
    assert blocktb.stage_nets(str(CASES / "watch_netlist.v")) == [
        ("ki", "ki", None), ("ko", "ko", None), ("d_t[0]", "d_t", 0), ("d_t[1]", "d_t", 1),
        ("done[0]", "\\done[0] ", None), ("u_a.n1", "\\u_a.n1 ", None), ("spin-bus[0]", "\\spin-bus ", 0),
        ("spin-bus[1]", "\\spin-bus ", 1), ("one[0]", "one", None), ("near", "near", None), ("far", "far", None),
        ("undeclared", "undeclared", None), ("assigned", "assigned", None)]


GARBLED = {
    "no stage": ("module spk_pipeline_stage (ki,", "module spk_other_stage (ki,", "0 modules named"),
    "no endmodule": ("endmodule\n", "", "has no endmodule"),
    "unknown statement": (" wire near, far;", " always @(ki) near = ki;", "statement always"),
    "garbled range": ("input [1:0] d_t", "input [1:x] d_t", "range"),
    "concatenation": (".A(d_t[0])", ".A({d_t[0], ki})", "connection"),
    "expression": ("far = ki", "far = ~ki", "connection ~ ki of assign far"),
    "no assignment": ("far = ki,", "far,", "assignment far not understood"),
    "undeclared bit": (".A(far)", ".A(far2[0])", "far2[0] is connected but never declared"),
    "bit outside the range": (".A(d_t[0])", ".A(d_t[2])", "d_t[2] is outside the range"),
    "port without direction": (" output ko;", " wire ko;", "port ko of spk_pipeline_stage has no direction"),
    "two ranges": (" wire near, far;", " wire near, far;\n wire [3:0] d_t;", "declared twice"),
    "open comment": ("// wire commented;", "/* wire commented;", "not closed"),
    "no semicolon": ("assigned = d_t[1];", "assigned = d_t[1]", "no semicolon"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_netlist_fails(name, tmp_path):
    old, new, message = GARBLED[name]
    text = (CASES / "watch_netlist.v").read_text()
    assert text.count(old) == 1 or name == "no endmodule"
    netlist = tmp_path / "garbled.v"
    netlist.write_text(text.replace(old, new) if name != "no endmodule" else text.rsplit(old, 1)[0])
    with pytest.raises(blocktb.BenchError, match=re.escape(message)):
        blocktb.stage_nets(str(netlist))


def test_two_stages_fail(tmp_path):
    netlist = tmp_path / "twice.v"
    netlist.write_text((CASES / "watch_netlist.v").read_text() * 2)
    with pytest.raises(blocktb.BenchError, match="2 modules named spk_pipeline_stage"):
        blocktb.stage_nets(str(netlist))


def test_missing_netlist_has_no_nets(tmp_path):
    with pytest.raises(blocktb.BenchError, match="missing"):
        blocktb.stage_nets(str(tmp_path / "none.v"))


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
    with pytest.raises(blocktb.BenchError, match="spk_pipeline_stage has no endmodule"):
        blocktb.compile_bench(str(garbled), str(MODELS), str(tmp_path))


def test_netlist_that_iverilog_refuses(tmp_path):
    # the watchdog reads this netlist, and the compiler finds no such cell
    netlist = tmp_path / "unknown_cell.v"
    netlist.write_text(STRUCTURAL.read_text().replace("sg13g2_or2_1 bit_or0", "spk_none bit_or0"))
    with pytest.raises(blocktb.BenchError, match="iverilog: .*spk_none"):
        blocktb.compile_bench(str(netlist), str(MODELS), str(tmp_path))


def test_notice_outside_kit_refused(tmp_path):
    netlist = tmp_path / "stage.v"
    netlist.write_text(STRUCTURAL.read_text() + (CASES / "ifnone_edge_path.v").read_text())
    with pytest.raises(blocktb.BenchError, match="sorry: ifnone"):
        blocktb.compile_bench(str(netlist), str(MODELS), str(tmp_path))


# the judge of a run's output
WATCHING = "tb: watchdog: 29 nets, limit 1000 changes of one net in one time step"
GOOD = [
    "tb: case tokens 20 seed 1 late bit -1 consumer 500 ps limit 2000 ns",
    "tb: cleared at 20.000 ns",
    "tb: token 0 word 0000 majority 0 g 0 at 21.480 ns",
    "tb: PASS: 20 tokens, 0 errors",
    "/work/block/tb_pipeline_stage.v:146: $finish called at 102136 (1ps)",
]


def test_judge_passes_a_clean_run():
    assert blocktb.judge(0, [WATCHING] + GOOD, "tokens") == 20


def test_judge_passes_a_late_case():
    lines = [blocktb.case_line("late_bit3"), GOOD[1], GOOD[2],
             "tb: handshake 4.178 ns over 4 tokens, bit 3 late by that much from now",
             "tb: g needed late bit 3 in 8 of 16 tokens", GOOD[3], GOOD[4]]
    assert blocktb.judge(0, [WATCHING] + lines, "late_bit3") == 20


@pytest.mark.parametrize("lines, message", [
    (GOOD[:2] + ["tb: ERROR at 3.000 ns: wrong word"] + GOOD[2:], "wrong word"),
    (GOOD[:3] + ["tb: FAIL: 19 tokens, 1 errors", GOOD[4]], "FAIL"),
    (GOOD[:3] + GOOD[4:], "no PASS line"),
    (GOOD[:4], "did not finish"),
    (GOOD[:4] + GOOD[3:], "two PASS lines"),
    (GOOD[:1] + ["VCD info: dumpfile opened"] + GOOD[1:], "unknown line"),
    (GOOD[:1] + ["tb: something unexpected went wrong"] + GOOD[1:], "unknown line"),
    (GOOD[:1] + [WATCHING] + GOOD[1:], "unknown line"),
    (GOOD[:3] + ["tb: PASS: 19 tokens, 0 errors", GOOD[4]], "19 of 20 tokens"),
    (["tb: case tokens 20 seed 1 late bit 2 consumer 500 ps limit 2000 ns"] + GOOD[1:], "did not echo its case"),
    (GOOD[1:], "did not echo its case"),
    ([], "did not echo its case"),
])
def test_judge_refuses(lines, message):
    with pytest.raises(blocktb.BenchError, match=message):
        blocktb.judge(0, [WATCHING] + lines, "tokens")


@pytest.mark.parametrize("lines, message", [
    (GOOD, "the watchdog did not start with a limit of 1000: tb: case"),
    ([], "the watchdog did not start with a limit of 1000: no output"),
    ([WATCHING.replace("limit 1000", "limit 1001")] + GOOD, "the watchdog did not start"),
    ([WATCHING.replace("limit 1000", "limit 999")] + GOOD, "the watchdog did not start"),
    (["tb: FAIL: watchdog: no net tb_pipeline_stage.dut.spin in the simulation"] + GOOD, "no net"),
])
def test_judge_refuses_a_run_without_its_watchdog(lines, message):
    with pytest.raises(blocktb.BenchError, match=message):
        blocktb.judge(0, lines, "tokens")


def test_judge_refuses_a_failed_status():
    with pytest.raises(blocktb.BenchError, match="status 1"):
        blocktb.judge(1, [WATCHING] + GOOD, "tokens")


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
