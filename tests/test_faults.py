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


def faults():
    with CONFIG.open("rb") as handle:
        return {fault.get("name", Path(fault["patch"]).stem): fault for fault in tomllib.load(handle)["fault"]}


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
    shutil.copytree(ROOT / "spoke_gates", tmp_path / "spoke_gates", ignore=shutil.ignore_patterns("__pycache__"))
    patch = shutil.which("patch")
    assert patch, "patch must be on PATH to plant the faults"
    planted = subprocess.run([patch, "-p1", "-i", str(ROOT / fault["patch"])], cwd=tmp_path,
                             capture_output=True, text=True)
    print(planted.stdout.strip())
    assert planted.returncode == 0, planted.stderr

    # compare with the clean cell
    clean = counts(ROOT, cell)
    patched = counts(tmp_path, cell)
    print(f"{name}: {cell} has {clean[0]} transistors and {clean[1]} nets, {patched[0]} and {patched[1]} patched")
    assert patched == (clean[0] + device_change, clean[1] + net_change)
