# Behavioural model tests

import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from spoke_gates import catalog, gates

ROOT = Path(__file__).resolve().parents[1]


def next_state(table, held, vector):
    """Q after applying vector with Q held, or 'x' where the values of an unknown input disagree."""
    outcomes = set()
    for resolved in itertools.product(*[(0, 1) if bit == "x" else (int(bit),) for bit in vector]):
        state = table[resolved]
        outcomes.add(held if state == "hold" else ("1" if state == "set" else "0"))
    return outcomes.pop() if len(outcomes) == 1 else "x"


def cases(name):
    """(label, starting vector or None, vector, expected Q) for every held level and input vector."""
    entry = catalog.CELLS[name]
    weights = gates.parse_weights(entry["weights"])
    table = gates.truth_table(entry["threshold"], weights)
    count = len(weights)
    found = [("all low from power-up", None, "0" * count, "0")]
    for held, start in (("0", "0" * count), ("1", "1" * count)):
        for vector in itertools.product("01x", repeat=count):
            vector = "".join(vector)
            found.append((f"Q={held} then {vector}", start, vector, next_state(table, held, vector)))
    return found


def bench_source(name, ports, rows):
    lines = ["`timescale 1ns / 1ps", "module testbench;", f"  reg {', '.join(ports)};", "  wire Q;",
             f"  {name} dut ({', '.join(f'.{port}({port})' for port in ports)}, .Q(Q));", "  initial begin"]
    for index, (label, start, vector, expected) in enumerate(rows):
        if start is not None:
            lines.append("    " + " ".join(f"{port} = 1'b{bit};" for port, bit in zip(ports, start)) + " #1;")
            lines.append(f'    $display("start {index} %b", Q);')
        lines.append("    " + " ".join(f"{port} = 1'b{bit};" for port, bit in zip(ports, vector)) + " #1;")
        lines.append(f'    $display("case {index} %b", Q);')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if compiler is None or runner is None:
        pytest.fail("iverilog and vvp must be on PATH to run the model tests")
    found = {}
    for name, entry in catalog.CELLS.items():
        ports = gates.INPUT_NAMES[:len(gates.parse_weights(entry["weights"]))]
        folder = tmp_path_factory.mktemp(name)
        bench = folder / "testbench.v"
        bench.write_text(bench_source(name, ports, cases(name)))

        # compile and run
        model = ROOT / "verilog" / f"{name}.v"
        print(f"compiling {model.name} with {bench.name}")
        compiled = subprocess.run([compiler, "-o", str(folder / "testbench.vvp"), str(bench), str(model)],
                                  capture_output=True, text=True)
        assert compiled.returncode == 0, compiled.stderr
        ran = subprocess.run([runner, "-n", str(folder / "testbench.vvp")], capture_output=True, text=True)
        assert ran.returncode == 0, ran.stderr

        # collect Q per case
        for line in ran.stdout.splitlines():
            words = line.split()
            if len(words) == 3 and words[0] in ("start", "case"):
                found[(name, words[0], int(words[1]))] = words[2]
    return found


CASES = [(name, index) for name in catalog.CELLS for index in range(len(cases(name)))]


@pytest.mark.parametrize("name, index", CASES, ids=[f"{name}: {cases(name)[index][0]}" for name, index in CASES])
def test_model(results, name, index):
    label, start, vector, expected = cases(name)[index]
    if start is not None:
        held = results[(name, "start", index)]
        print(f"{name} {label}: {start} sets Q={held}")
        assert held == ("1" if "0" not in start else "0")
    got = results[(name, "case", index)]
    print(f"{name} {label}: {vector} gives Q={got}, expected {expected}")
    assert got == expected


def test_next_state_by_hand():
    table = gates.truth_table(2, (1, 1, 1))
    assert next_state(table, "0", "x00") == "0"
    assert next_state(table, "0", "x10") == "x"
    assert next_state(table, "1", "x10") == "1"
    assert next_state(table, "1", "xx0") == "x"
    assert next_state(table, "0", "110") == "1"
