# Pipeline stage testbench runner

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "block", "tb_pipeline_stage.v")
TOP = "tb_pipeline_stage"
TOKENS = 20
SEED = 1
LIMIT_NS = 2000

# Bits 0 to 2 feed the majority and every bit feeds the completion tree, so
# each late case holds one bit back a whole handshake. The slow consumer
# offers ki well after the producer has moved, so that a stage which ignores
# ki shows.
CONSUMER_PS = 500
SLOW_CONSUMER_PS = 5500
CASES = {
    "tokens": {"late": -1, "consumer_ps": CONSUMER_PS},
    "slow_consumer": {"late": -1, "consumer_ps": SLOW_CONSUMER_PS},
    **{f"late_bit{bit}": {"late": bit, "consumer_ps": CONSUMER_PS} for bit in range(4)},
}

# Icarus drops these parts of the kit's specify blocks and says so on every
# flip-flop and mux; the stage's kit cells have plain path delays only.
KIT_NOTICES = (
    re.compile(r"^(?P<path>\S+):\d+: sorry: ifnone with an edge-sensitive path is not supported\.$"),
    re.compile(r"^(?P<path>\S+):\d+: warning: Timing checks are not supported\."
               r"( Delayed reference and data signals become copies of the original reference and data signals\.)?$"),
)
FINISH = re.compile(r"^(?P<path>\S+):\d+: \$finish called at (?P<ps>\d+) \(1ps\)$")
PASS = re.compile(r"^tb: PASS: (?P<tokens>\d+) tokens, 0 errors$")
PROGRESS = (
    re.compile(r"^tb: cleared at \d+\.\d{3} ns$"),
    re.compile(r"^tb: token \d+ word [01]{4} majority [01] at \d+\.\d{3} ns$"),
    re.compile(r"^tb: handshake \d+\.\d{3} ns over \d+ tokens, bit [0-3] late by that much from now$"),
)


class BenchError(RuntimeError):
    pass


def kit_models():
    """The kit's standard cell and primitive models, or raise BenchError."""
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK")
    if not root or not kit:
        raise BenchError("PDK_ROOT and PDK must be set")
    folder = os.path.join(root, kit, "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, "sg13g2_stdcell.v"), os.path.join(folder, "sg13g2_udp.v")]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
    return paths


def library_models(folder):
    """Every library cell model in folder, or raise BenchError."""
    if not os.path.isdir(folder):
        raise BenchError(f"{folder}: missing")
    paths = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".v"))
    if not paths:
        raise BenchError(f"{folder}: no cell models")
    return paths


def compile_bench(netlist, models, work, testbench=TESTBENCH):
    """Compile the testbench, the netlist and the models into work/tb.vvp."""
    if not os.path.isfile(netlist):
        raise BenchError(f"{netlist}: missing")
    if not os.path.isfile(testbench):
        raise BenchError(f"{testbench}: missing")
    kit = kit_models()
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "tb.vvp")
    if os.path.exists(image):
        os.remove(image)
    command = ["iverilog", "-g2012", "-gspecify", "-s", TOP, "-o", image,
               testbench, netlist, *library_models(models), *kit]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog does not run: {error}") from None
    for line in (result.stdout + result.stderr).splitlines():
        paths = {match.group("path") for match in (notice.match(line) for notice in KIT_NOTICES) if match}
        if not paths & set(kit):
            raise BenchError(f"iverilog: {line}")
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed with status {result.returncode}")
    return image


def run_case(image, case, work, tokens=TOKENS, seed=SEED, limit_ns=LIMIT_NS):
    """Run one case in its own folder and return its output, or raise BenchError."""
    if case not in CASES:
        raise BenchError(f"unknown case {case}")
    folder = os.path.join(work, case)
    os.makedirs(folder, exist_ok=True)
    settings = CASES[case]
    command = ["vvp", "-n", os.path.abspath(image), f"+tokens={tokens}", f"+seed={seed}",
               f"+limit_ns={limit_ns}", f"+late={settings['late']}", f"+consumer_ps={settings['consumer_ps']}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise BenchError(f"vvp does not run: {error}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "vvp.out"), "w") as stream:
        stream.write(output)
    return result.returncode, output.splitlines()


def case_line(case, tokens=TOKENS, seed=SEED, limit_ns=LIMIT_NS):
    """The line with which the testbench must echo the case it was given."""
    settings = CASES[case]
    return (f"tb: case tokens {tokens} seed {seed} late bit {settings['late']} "
            f"consumer {settings['consumer_ps']} ps limit {limit_ns} ns")


def judge(status, lines, case, tokens=TOKENS, seed=SEED, limit_ns=LIMIT_NS):
    """The number of tokens passed, or raise BenchError on any failure or unknown line."""
    if status != 0:
        raise BenchError(f"vvp failed with status {status}")
    if not lines or lines[0] != case_line(case, tokens, seed, limit_ns):
        raise BenchError(f"the run did not echo its case: {lines[0] if lines else 'no output'}")
    passed = None
    finished = False
    for line in lines[1:]:
        if line.startswith("tb: ERROR") or line.startswith("tb: FAIL"):
            raise BenchError(line)
        match = PASS.match(line)
        if match:
            if passed is not None:
                raise BenchError("two PASS lines")
            passed = int(match.group("tokens"))
        elif FINISH.match(line):
            finished = True
        elif not any(pattern.match(line) for pattern in PROGRESS):
            raise BenchError(f"unknown line: {line}")
    if passed is None:
        raise BenchError("no PASS line")
    if not finished:
        raise BenchError("the run did not finish")
    if passed != tokens:
        raise BenchError(f"{passed} of {tokens} tokens passed")
    return passed


def run(netlist, models, work, cases=tuple(CASES)):
    """Run each case on one netlist and return a dictionary of case to failure or None."""
    image = compile_bench(netlist, models, work)
    failures = {}
    for case in cases:
        status, lines = run_case(image, case, work)
        try:
            judge(status, lines, case)
            failures[case] = None
        except BenchError as error:
            failures[case] = str(error)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.blocktb")
    parser.add_argument("--netlist", required=True, help="structural or routed Verilog of spk_pipeline_stage")
    parser.add_argument("--models", required=True, help="folder of the library's cell models")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="default: every case")
    args = parser.parse_args(argv)

    cases = args.case or list(CASES)
    print(f"blocktb: {args.netlist}: {TOKENS} tokens, seed {SEED}, cases {' '.join(cases)}", flush=True)
    try:
        failures = run(args.netlist, args.models, args.work, cases)
    except BenchError as error:
        print(f"blocktb: FAIL: {error}")
        return 1
    for case, failure in failures.items():
        print(f"blocktb: {case}: {'PASS' if failure is None else 'FAIL: ' + failure}")
    failed = [case for case, failure in failures.items() if failure is not None]
    if failed:
        print(f"blocktb: FAIL: {len(failed)} of {len(cases)} cases")
        return 1
    print(f"blocktb: PASS: {len(cases)} of {len(cases)} cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())
