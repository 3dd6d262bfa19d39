# Catalogue tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spoke_gates import catalog, gates

ROOT = Path(__file__).resolve().parents[1]
NAME = re.compile(r"spk_th(?P<threshold>\d)(?P<inputs>\d)(?:w(?P<weight>\d+))?"
                  r"_(?P<topology>su|vb)(?P<schmitt>_st)?_(?P<drive>\d+)")

# Entries whose parameters contradict their names
MISMATCHED = {
    "threshold": ("spk_th23w2_su_1", {"pcell": "ThresholdGate", "threshold": 3, "weights": "2,1,1",
                                      "topology": "su", "output": "inverter", "drive": 1}),
    "weights": ("spk_th23w2_su_1", {"pcell": "ThresholdGate", "threshold": 2, "weights": "1,1,1",
                                    "topology": "su", "output": "inverter", "drive": 1}),
    "output": ("spk_th22_su_st_1", {"pcell": "ThresholdGate", "threshold": 2, "weights": "1,1",
                                    "topology": "su", "output": "inverter", "drive": 1}),
    "drive": ("spk_th22_vb_2", {"pcell": "ThresholdGate", "threshold": 2, "weights": "1,1",
                                "topology": "vb", "output": "inverter", "drive": 1}),
}


def from_name(name):
    """Gate parameters spelled by a cell name, or None for a name off the pattern."""
    match = NAME.fullmatch(name)
    if match is None:
        return None
    weights = [1] * int(match["inputs"])
    if match["weight"]:
        weights[0] = int(match["weight"])
    return {"threshold": int(match["threshold"]), "weights": tuple(weights), "topology": match["topology"],
            "output": "schmitt" if match["schmitt"] else "inverter", "drive": int(match["drive"])}


def mismatches(name, entry):
    expected = from_name(name)
    if expected is None:
        return [f"{name}: not of the form spk_th<m><n>[w<k>]_<topology>[_st]_<drive>"]
    found = []
    if entry.get("pcell") != "ThresholdGate":
        found.append(f"{name}: PCell is {entry.get('pcell')!r}, not ThresholdGate")

    # compare each parameter with the name
    actual = dict(entry, weights=gates.parse_weights(entry["weights"]))
    for key, value in expected.items():
        if actual.get(key) != value:
            found.append(f"{name}: {key} is {actual.get(key)!r}, the name gives {value!r}")

    # compare the behaviour as well
    wanted = gates.truth_table(expected["threshold"], expected["weights"])
    if gates.truth_table(actual["threshold"], actual["weights"]) != wanted:
        found.append(f"{name}: truth table differs from threshold {expected['threshold']} "
                     f"on weights {expected['weights']}")
    return found


CASES = [(name, entry, None) for name, entry in catalog.CELLS.items()]
CASES += [(name, entry, wrong) for wrong, (name, entry) in MISMATCHED.items()]


@pytest.mark.parametrize("name, entry, wrong", CASES,
                         ids=[name if wrong is None else f"{name} with wrong {wrong}" for name, _, wrong in CASES])
def test_truth_tables(name, entry, wrong):
    print(f"{name}: {entry}")
    found = mismatches(name, entry)
    for line in found:
        print("   ", line)
    if wrong is None:
        assert found == []
    else:
        assert any(f": {wrong} is " in line for line in found)


def test_unparsed_name_caught():
    found = mismatches("spk_c2_1", catalog.CELLS["spk_th22_su_1"])
    print(found)
    assert found and "not of the form" in found[0]


def test_bad_entry_fails_make(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the make run"
    copy = tmp_path / "repo"
    name = "spk_th43_su_1"

    # copy the build inputs
    copy.mkdir()
    for item in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / item, copy / item)
    for folder in ("spoke_gates", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / ".venv").symlink_to(ROOT / ".venv", target_is_directory=True)

    # add the bad entry and its schematic
    with open(copy / "spoke_gates" / "catalog.py", "a") as handle:
        handle.write(f'\nCELLS["{name}"] = {{"pcell": "ThresholdGate", "threshold": 4, "weights": "1,1,1",\n'
                     f'                        "topology": "su", "output": "inverter", "drive": 1}}\n')
    (copy / "cells" / f"{name}.cdl").write_text(
        f".SUBCKT {name} A B C Q VDD VSS\n"
        "MN0 Q A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1\n"
        f".ENDS {name}\n")

    # The copy's .venv is a link to the real environment, so -o keeps make from
    # reinstalling into it and no bytecode is written there.
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    print(f"make gds in {copy}")
    result = subprocess.run(["make", "-o", ".venv/.installed", "gds"], cwd=copy, env=environment,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode != 0
    assert "weight sum 3" in result.stderr
    assert not (copy / "build" / "gds" / f"{name}.gds").exists()
    assert not (copy / "build" / "gds" / f"{name}.gds.partial").exists()


# The catalogue entry that a parameter set belongs to
def test_catalogue_cell_finds_each_entry():
    for name, entry in catalog.CELLS.items():
        weights = gates.parse_weights(entry["weights"])
        found = gates.catalogue_cell(entry["threshold"], list(weights), entry["topology"], entry["output"],
                                     entry["drive"])
        print(f"{name}: found {found}")
        assert found == name


@pytest.mark.parametrize("change", [{"drive": 2}, {"threshold": 1}, {"weights": (1, 2)}, {"output": "schmitt"},
                                    {"topology": "vb", "weights": (1, 1, 1)}])
def test_catalogue_cell_misses_other_sets(change):
    params = dict(threshold=2, weights=(1, 1, 1), topology="su", output="inverter", drive=1)
    params.update(change)
    print(f"{params}: {gates.catalogue_cell(**params)}")
    assert gates.catalogue_cell(**params) is None
