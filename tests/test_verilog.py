# C-element model tests

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "verilog" / "spk_th22_su_1.v"

# label, vector that sets the held state (None at power-up), vector applied, expected Q
CASES = [
    ("both low from power-up", None, ("0", "0"), "0"),
    ("both high", ("0", "0"), ("1", "1"), "1"),
    ("both low", ("1", "1"), ("0", "0"), "0"),
    ("hold 0 on A=0 B=1", ("0", "0"), ("0", "1"), "0"),
    ("hold 0 on A=1 B=0", ("0", "0"), ("1", "0"), "0"),
    ("hold 1 on A=0 B=1", ("1", "1"), ("0", "1"), "1"),
    ("hold 1 on A=1 B=0", ("1", "1"), ("1", "0"), "1"),
    ("hold 0 on A=x B=0", ("0", "0"), ("x", "0"), "0"),
    ("hold 0 on A=0 B=x", ("0", "0"), ("0", "x"), "0"),
    ("hold 1 on A=x B=1", ("1", "1"), ("x", "1"), "1"),
    ("hold 1 on A=1 B=x", ("1", "1"), ("1", "x"), "1"),
]


def bench_source():
    lines = ["`timescale 1ns / 1ps", "module testbench;", "  reg A, B;", "  wire Q;",
             "  spk_th22_su_1 dut (.A(A), .B(B), .Q(Q));", "  initial begin"]
    for index, (label, start, vector, expected) in enumerate(CASES):
        if start is not None:
            lines.append(f"    A = 1'b{start[0]}; B = 1'b{start[1]}; #1;")
            lines.append(f'    $display("start {index} %b", Q);')
        lines.append(f"    A = 1'b{vector[0]}; B = 1'b{vector[1]}; #1;")
        lines.append(f'    $display("case {index} %b", Q);')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if compiler is None or runner is None:
        pytest.fail("iverilog and vvp must be on PATH to run the C-element model tests")
    folder = tmp_path_factory.mktemp("verilog")
    bench = folder / "testbench.v"
    bench.write_text(bench_source())

    # compile and run
    print(f"compiling {MODEL.name} with {bench.name}")
    compiled = subprocess.run([compiler, "-o", str(folder / "testbench.vvp"), str(bench), str(MODEL)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run([runner, "-n", str(folder / "testbench.vvp")], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr

    # collect Q per case
    found = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("start", "case"):
            found[(words[0], int(words[1]))] = words[2]
    return found


@pytest.mark.parametrize("index", range(len(CASES)), ids=[case[0] for case in CASES])
def test_c_element(results, index):
    label, start, vector, expected = CASES[index]
    if start is not None:
        held = results[("start", index)]
        print(f"{label}: A={start[0]} B={start[1]} sets Q={held}")
        assert held == ("1" if start == ("1", "1") else "0")
    got = results[("case", index)]
    print(f"{label}: A={vector[0]} B={vector[1]} gives Q={got}, expected {expected}")
    assert got == expected
