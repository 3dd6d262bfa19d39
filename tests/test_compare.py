# Kit constructions of the FO4 comparison

import dataclasses
import itertools
import re
import shutil
from pathlib import Path

import libread
import pytest
from built import EXTRACTED, needs

from spoke_gates import catalog, library
from spoke_gates.characterise import compare, corners, measure

TYPICAL = next(corner for corner in corners.load() if corner.process == "tt")
NEW = [construction for construction in compare.CONSTRUCTIONS if construction is not compare.C_ELEMENT]

# TH33 with the OR of the hold term drawn as an AND, which holds nothing
MISWIRED = dataclasses.replace(compare.TH33, name="kit_th33_miswired", gates=(
    compare.TH33.gates[0], ("xany", "sg13g2_and3_1", {"X": "any", "A": "A", "B": "B", "C": "C"}),
    compare.TH33.gates[2]))


def kit_functions(construction):
    """Output net and Python expression of each gate, from the kit's typical Liberty."""
    path = Path(library.kit_root()) / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{TYPICAL.name}.lib"
    kit = libread.parse(path.read_text())
    found = []
    for _, cell, nets in construction.gates:
        pins = kit.one("cell", cell).find("pin")
        output = next(pin for pin in pins if pin.attributes["direction"] == "output")
        assert sorted(nets) == sorted(pin.args[0] for pin in pins), cell
        expression = output.attributes["function"].replace("!", " not ").replace("*", " and ").replace("+", " or ")
        expression = re.sub(r"\b([A-Z]\w*)\b", lambda match: f"nets[{nets[match.group(1)]!r}]", expression)
        found.append((nets[output.args[0]], expression))
    return found


def settled_q(functions, inputs, vector, q):
    """Q after the gates settle from the state given, or None where the loop does not settle."""
    nets = {**dict(zip(inputs, vector)), "Q": q}
    for _ in range(10):
        before = dict(nets)
        for net, expression in functions:
            nets[net] = int(eval(expression, {}, {"nets": nets}))
        if nets == before:
            return nets["Q"]
    return None


def disagreements(construction, function):
    functions = kit_functions(construction)
    wrong = []
    for vector in itertools.product((0, 1), repeat=len(function.inputs)):
        for q in (0, 1):
            if settled_q(functions, function.inputs, vector, q) != function.next_q(vector, q):
                wrong.append((vector, q))
    return wrong


# logic of the kit gates

@pytest.mark.parametrize("construction", compare.CONSTRUCTIONS, ids=lambda construction: construction.name)
def test_kit_gates_give_the_function_by_their_liberty(construction):
    wrong = disagreements(construction, construction.function)
    print(f"{construction.name}: {construction.describe()}, {len(wrong)} states wrong")
    assert wrong == []


def test_miswired_construction_fails_the_logic_check():
    wrong = disagreements(MISWIRED, MISWIRED.function)
    print(f"{MISWIRED.name}: wrong in {wrong}")
    assert ((1, 0, 0), 1) in wrong


@pytest.mark.parametrize("cell", ["spk_th33_su_1", "spk_th23w2_su_1"])
def test_each_new_cell_has_a_construction_of_three_gates(cell):
    entry = catalog.CELLS[cell]
    construction = next(construction for construction in NEW if construction.threshold == entry["threshold"]
                        and ",".join(map(str, construction.weights)) == entry["weights"])
    assert len(construction.gates) == 3


# rows and areas

def test_each_construction_row_follows_its_cells():
    names = compare.order(list(catalog.CELLS))
    print(" ".join(names))
    assert names[names.index("spk_th22_su_st_1") + 1] == "kit_c_element"
    assert names[names.index("spk_th33_su_1") + 1] == "kit_th33"
    assert names[names.index("spk_th23w2_su_1") + 1] == "kit_th23w2"
    assert compare.order(["spk_th23_su_1"]) == ["spk_th23_su_1", "kit_c_element", "kit_th33", "kit_th23w2"]


def test_construction_areas_are_the_sums_of_the_kit_figures():
    areas = {construction.name: compare.kit_area(TYPICAL.name, construction.cells)
             for construction in compare.CONSTRUCTIONS}
    print(areas)
    assert areas == pytest.approx({"kit_c_element": 23.5872, "kit_th33": 38.1024, "kit_th23w2": 29.0304})


def test_kit_area_of_an_unknown_gate_fails():
    with pytest.raises(ValueError, match="no area for sg13g2_and3_9"):
        compare.kit_area(TYPICAL.name, ("sg13g2_and3_9",))


# netlists

def test_kit_c_element_netlist_keeps_its_nets(tmp_path):
    text = compare.kit_c_element(needs(EXTRACTED), tmp_path).read_text()
    assert ".subckt kit_c_element A B Q VDD VSS" in text
    assert "xhold hold_n A B Q VDD VSS sg13g2_o21ai_1" in text


def test_missing_kit_netlist_fails(tmp_path):
    for part in compare.TH23W2.parts[:-1]:
        shutil.copy(needs(EXTRACTED / f"{part}.spice"), tmp_path)
    with pytest.raises(FileNotFoundError, match="sg13g2_nand3b_1"):
        compare.TH23W2.write(tmp_path, tmp_path / "out")


def test_garbled_kit_netlist_fails(tmp_path):
    for part in compare.TH33.parts:
        shutil.copy(needs(EXTRACTED / f"{part}.spice"), tmp_path)
    cut = tmp_path / "sg13g2_a21o_1.spice"
    cut.write_text(cut.read_text().split(".ends")[0])
    with pytest.raises(ValueError, match="no complete .subckt sg13g2_a21o_1"):
        compare.TH33.write(tmp_path, tmp_path / "out")


def test_port_that_the_kit_gate_lacks_fails(tmp_path):
    wrong = dataclasses.replace(compare.TH33, gates=compare.TH33.gates[:2] + (
        ("xout", "sg13g2_a21o_1", {"X": "Q", "A1": "any", "A2": "Q", "B": "set"}),))
    with pytest.raises(ValueError, match="sg13g2_a21o_1 has no port B$"):
        wrong.write(needs(EXTRACTED), tmp_path)


# ngspice walks through the comparison's own deck

@pytest.mark.parametrize("construction", NEW, ids=lambda construction: construction.name)
def test_construction_follows_its_function_in_the_fo4_walk(construction, tmp_path):
    dut = construction.dut(needs(EXTRACTED), tmp_path)
    print(f"walking {construction.name} into four sg13g2_inv_1 and holding its {len(construction.function.states())} "
          f"states")
    row = compare.measure_fo4(dut, TYPICAL, EXTRACTED, tmp_path / construction.name)
    print(f"{construction.name}: rise {row['rise_ns'] * 1e3:.1f} ps, fall {row['fall_ns'] * 1e3:.1f} ps")
    assert row["rise_ns"] > 0 and row["fall_ns"] > 0


def test_miswired_construction_fails_the_fo4_walk(tmp_path):
    dut = MISWIRED.dut(needs(EXTRACTED), tmp_path)
    with pytest.raises(measure.SettleError, match="has not settled"):
        compare.measure_fo4(dut, TYPICAL, EXTRACTED, tmp_path / MISWIRED.name)
