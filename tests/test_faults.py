# Planted fault tests

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "spoke_gates.toml"

# Cell each layout fault rebuilds, and how its devices and nets move from the clean cell's
CHANGES = {
    "schmitt_feedback": ("spk_th22_su_st_1", -1, 0),
    "keeper_contact": ("spk_th22_su_1", 0, 1),
}

COUNT = """
import sys
from spoke_gates import catalog, draw, lef
name = sys.argv[1]
layout, top = draw.draw(name, catalog.CELLS[name])
print(draw.gate_count(layout, top), lef.net_count(layout, top))
"""

# pin labels of a drawn cell, after the pin check of the draw step
LABELS = """
import sys
import klayout.db as db
from spoke_gates import catalog, draw, tech
name = sys.argv[1]
layout, top = draw.draw(name, catalog.CELLS[name])
texts = top.begin_shapes_rec(layout.layer(*tech.METAL1_LABEL))
while not texts.at_end():
    shape = texts.shape()
    if shape.is_text():
        point = shape.text.trans.disp
        print(shape.text.string, point.x, point.y)
    texts.next()
"""

# The exchanged inputs of the TH23w2 swap fault
SWAPPED = ("spk_th23w2_su_1", "A", "C")


def faults():
    with CONFIG.open("rb") as handle:
        return {fault.get("name", Path(fault["patch"]).stem): fault for fault in tomllib.load(handle)["fault"]}


def plant(fault, folder, parts=("spoke_gates",)):
    """Copy the parts of the project that a fault patches into folder and plant it there."""
    for part in parts:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = shutil.which("patch")
    assert patch, "patch must be on PATH to plant the faults"
    planted = subprocess.run([patch, "-p1", "-i", str(ROOT / fault["patch"])], cwd=folder,
                             capture_output=True, text=True)
    print(planted.stdout.strip())
    assert planted.returncode == 0, planted.stderr


def labels(folder, name):
    """Pin label positions (nm) of a cell drawn by the spoke_gates package in folder."""
    env = dict(os.environ, PYTHONPATH=str(folder))
    ran = subprocess.run([sys.executable, "-c", LABELS, name], cwd=folder, env=env, capture_output=True, text=True)
    assert ran.returncode == 0, f"{name} does not draw in {folder}:\n{ran.stderr}"
    found = {}
    for line in ran.stdout.splitlines():
        text, x, y = line.split()
        found[text] = (int(x), int(y))
    return found


def gate_nets(path):
    """The gate net of every transistor of a CDL netlist, in its order."""
    return [line.split()[2] for line in Path(path).read_text().splitlines() if line.startswith("M")]


def counts(folder, name):
    """Transistors and nets of a cell drawn by the spoke_gates package in folder."""
    env = dict(os.environ, PYTHONPATH=str(folder))
    ran = subprocess.run([sys.executable, "-c", COUNT, name], cwd=folder, env=env, capture_output=True, text=True)
    assert ran.returncode == 0, f"{name} does not draw in {folder}:\n{ran.stderr}"
    devices, nets = map(int, ran.stdout.split()[-2:])
    return devices, nets


def test_every_layout_fault_listed():
    listed = faults()
    print(f"faults in {CONFIG.name}: {', '.join(listed)}")
    assert set(CHANGES) <= set(listed)
    for name, (cell, _, _) in CHANGES.items():
        assert listed[name]["build"] == f"make build/gds/{cell}.gds"
        assert listed[name]["fails"] == f"lvs:{cell}"
        lines = (ROOT / listed[name]["patch"]).read_text().splitlines()
        assert lines[0].startswith("Deliberate test bug:")


@pytest.mark.parametrize("name", list(CHANGES))
def test_patched_cell_still_draws(name, tmp_path):
    cell, device_change, net_change = CHANGES[name]
    fault = faults()[name]

    # copy the package and plant the fault
    plant(fault, tmp_path)

    # compare with the clean cell
    clean = counts(ROOT, cell)
    patched = counts(tmp_path, cell)
    print(f"{name}: {cell} has {clean[0]} transistors and {clean[1]} nets, {patched[0]} and {patched[1]} patched")
    assert patched == (clean[0] + device_change, clean[1] + net_change)


def test_swap_fault_listed():
    cell, first, second = SWAPPED
    fault = faults()["th23w2_swap"]
    print(f"th23w2_swap: {fault}")
    assert fault["build"] == f"make build/gds/{cell}.gds"
    assert fault["fails"] == f"logic:{cell}"
    assert (ROOT / fault["patch"]).read_text().startswith("Deliberate test bug:")


def test_swapped_cell_still_draws_with_its_pins_exchanged(tmp_path):
    cell, first, second = SWAPPED
    plant(faults()["th23w2_swap"], tmp_path, ("spoke_gates", "cells"))

    # the same devices and nets, through the draw step's pin check
    clean, patched = counts(ROOT, cell), counts(tmp_path, cell)
    print(f"{cell} has {clean[0]} transistors and {clean[1]} nets, {patched[0]} and {patched[1]} patched")
    assert patched == clean

    # the two inputs trade places and every other pin stays
    before, after = labels(ROOT, cell), labels(tmp_path, cell)
    print(f"pins of {cell}: {before}, patched {after}")
    assert after[first] == before[second] and after[second] == before[first]
    assert {name: spot for name, spot in after.items() if name not in (first, second)} == \
        {name: spot for name, spot in before.items() if name not in (first, second)}

    # the schematic exchanges the same two inputs on every device
    swap = {first: second, second: first}
    clean_gates = gate_nets(ROOT / "cells" / f"{cell}.cdl")
    assert gate_nets(tmp_path / "cells" / f"{cell}.cdl") == [swap.get(net, net) for net in clean_gates]
