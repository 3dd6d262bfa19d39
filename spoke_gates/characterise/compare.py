# FO4 comparison with kit-built constructions

import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spoke_gates import catalog, library
from spoke_gates.characterise import corners, deck, flow, liberty, logic, measure, run

LOAD_CELL = "sg13g2_inv_1"
FANOUT = 4
TRANSITION = 0.0966
# inv_1 input, for the timing estimate of the walk only
LOAD_ESTIMATE = FANOUT * 0.0029
LOAD_SUPPLY = "VLOAD"


@dataclass(frozen=True)
class Construction:
    """Kit gates with Q fed back that give one threshold function. Each gate is an instance name,
    a kit cell and the nets of its ports other than the supplies."""
    name: str
    title: str
    threshold: int
    weights: tuple
    gates: tuple

    @property
    def function(self):
        return logic.Function(self.threshold, self.weights)

    @property
    def cells(self):
        return tuple(cell for _, cell, _ in self.gates)

    @property
    def parts(self):
        return tuple(dict.fromkeys(self.cells))

    def describe(self):
        cells = self.cells
        return f"{', '.join(cells[:-1])} and {cells[-1]} with Q fed back"

    def write(self, extracted, folder):
        """Netlist of the construction on the kit cells' extracted netlists."""
        ports = {part: deck.subckt_ports(Path(extracted) / f"{part}.spice", part) for part in self.parts}
        inputs = " ".join(self.function.inputs)
        lines = [f"* {self.name}: {self.describe()}"]
        lines += [f".include {(Path(extracted) / f'{part}.spice').resolve()}" for part in self.parts]
        lines.append(f".subckt {self.name} {inputs} Q VDD VSS")

        # refuse a net on a port that the kit cell lacks, which deck.instance would drop
        for instance, cell, nets in self.gates:
            unknown = sorted(set(nets) - {port.upper() for port in ports[cell]})
            if unknown:
                raise ValueError(f"{self.name}: {cell} has no port {' '.join(unknown)}")
            lines.append(deck.instance(instance, cell, ports[cell], {**nets, "VDD": "VDD", "VSS": "VSS"}))
        lines += [".ends", ""]

        path = Path(folder) / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines))
        return path

    def dut(self, extracted, folder):
        return flow.Dut(self.name, str(self.write(extracted, folder)), self.threshold, self.weights)


# Q = !(!(AB) & !((A+B)Q))
KIT_C_ELEMENT = "kit_c_element"
C_ELEMENT = Construction(KIT_C_ELEMENT, "kit C-element", 2, (1, 1), (
    ("xset", "sg13g2_nand2_1", {"Y": "set_n", "A": "A", "B": "B"}),
    ("xhold", "sg13g2_o21ai_1", {"Y": "hold_n", "A1": "A", "A2": "B", "B1": "Q"}),
    ("xout", "sg13g2_nand2_1", {"Y": "Q", "A": "set_n", "B": "hold_n"})))

# Q = ABC + (A+B+C)Q
TH33 = Construction("kit_th33", "kit TH33", 3, (1, 1, 1), (
    ("xset", "sg13g2_and3_1", {"X": "set", "A": "A", "B": "B", "C": "C"}),
    ("xany", "sg13g2_or3_1", {"X": "any", "A": "A", "B": "B", "C": "C"}),
    ("xout", "sg13g2_a21o_1", {"X": "Q", "A1": "any", "A2": "Q", "B1": "set"})))

# Q = A + BC + (B+C)Q, the kit C-element on B and C with A taken in by the inverted input of
# the output NAND
TH23W2 = Construction("kit_th23w2", "kit TH23w2", 2, (2, 1, 1), (
    ("xset", "sg13g2_nand2_1", {"Y": "set_n", "A": "B", "B": "C"}),
    ("xhold", "sg13g2_o21ai_1", {"Y": "hold_n", "A1": "B", "A2": "C", "B1": "Q"}),
    ("xout", "sg13g2_nand3b_1", {"Y": "Q", "A_N": "A", "B": "set_n", "C": "hold_n"})))

CONSTRUCTIONS = (C_ELEMENT, TH33, TH23W2)
KIT_PARTS = C_ELEMENT.parts


def kit_c_element(extracted, folder):
    """Netlist of the C-element that kit gates with Q fed back make."""
    return C_ELEMENT.write(extracted, folder)


def fanout_load(extracted, vdd):
    """Four kit inverters on Q, fed from a supply of their own so that the cell's energy leaves
    theirs out."""
    netlist = Path(extracted) / f"{LOAD_CELL}.spice"
    ports = deck.subckt_ports(netlist, LOAD_CELL)
    lines = [f".include {netlist.resolve()}", f"vload {LOAD_SUPPLY} 0 {vdd:g}"]
    for number in range(1, FANOUT + 1):
        lines.append(deck.instance(f"xload{number}", LOAD_CELL, ports,
                                   {"A": "Q", "Y": f"fanout{number}", "VDD": LOAD_SUPPLY, "VSS": "VSS"}))
    return lines


def measure_fo4(dut, corner, extracted, folder):
    """FO4 figures of one cell: worst rise and fall delay, mean input capacitance, mean energy per
    output transition from the cell's supply, and mean leakage over its held states."""
    function = dut.function
    ports = deck.subckt_ports(dut.netlist, dut.cell)
    plan = deck.plan(function, dut.cell, corner, TRANSITION, LOAD_ESTIMATE)
    text, columns = deck.text(plan, dut.netlist, ports, load_lines=fanout_load(extracted, corner.vdd))
    run.simulate(Path(folder) / "walk", text)
    figures = measure.walk(run.read_data(Path(folder) / "walk" / "walk.txt", columns), plan)

    powers = {}
    for vector, q in function.states():
        point = flow.leakage_job(dut, corner, vector, q, str(Path(folder) / flow.state_folder(vector, q)))
        powers[(vector, q)] = (point["supply_w"], point["total_w"])
    return summary(dut.cell, figures, powers, function, corner.vdd)


def summary(name, figures, powers, function, vdd):
    """One row of the table from a walk's figures and the (supply, total) power of each state."""
    switching = [figure for figure in figures if figure.switches]
    rises = [figure.delay for figure in switching if figure.q_after > figure.q_before]
    falls = [figure.delay for figure in switching if figure.q_after < figure.q_before]
    if not rises or not falls:
        raise measure.MeasureError(f"{name}: the walk has no rising or no falling output")
    energies = []
    for figure in switching:
        vector = logic.vector_after(function.inputs, figure.pin, figure.rising, figure.side)
        supply, _ = powers[(vector, figure.q_after)]
        energies.append(figure.supply_energy - supply * figure.window * 1e3)
    charges = [abs(figure.input_charge) for figure in figures]
    return {"cell": name,
            "rise_ns": max(rises),
            "fall_ns": max(falls),
            "input_pf": sum(charges) / len(charges) / vdd,
            "energy_pj": sum(energies) / len(energies),
            "leakage_pw": sum(total for _, total in powers.values()) / len(powers) * 1e12}


def _job(arguments):
    return measure_fo4(*arguments)


def table(rows, areas):
    lines = [f"| Cell | Area (um2) | FO4 rise (ps) | FO4 fall (ps) | Input capacitance (fF) | "
             f"Energy per output transition (fJ) | Leakage (pW) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {areas[row['cell']]:.3f} | {row['rise_ns'] * 1e3:.1f} | "
                     f"{row['fall_ns'] * 1e3:.1f} | {row['input_pf'] * 1e3:.2f} | {row['energy_pj'] * 1e3:.1f} | "
                     f"{row['leakage_pw']:.0f} |")
    return "\n".join(lines) + "\n"


def kit_area(corner_name, parts=C_ELEMENT.cells):
    """Area of the kit gates (um2) from the kit's Liberty at a corner."""
    path = (Path(library.kit_root()) / "libs.ref" / "sg13g2_stdcell" / "lib" /
            f"sg13g2_stdcell_{corner_name}.lib")
    text = path.read_text()
    total = 0.0
    for part in parts:
        match = re.search(rf"cell \({part}\) \{{\s*area : ([0-9.]+);", text)
        if not match:
            raise ValueError(f"{path} gives no area for {part}")
        total += float(match.group(1))
    return total


def order(cells, constructions=CONSTRUCTIONS):
    """Row names: the cells in their order, and each construction after the last cell of its
    function or, where no cell has it, at the end."""
    rows = list(cells)
    for construction in constructions:
        matches = [index for index, name in enumerate(rows) if name in catalog.CELLS
                   and logic.Function.of_cell(name).table == construction.function.table]
        rows.insert(matches[-1] + 1 if matches else len(rows), construction.name)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.characterise.compare")
    parser.add_argument("cells", nargs="*", help="catalogue cells (default: all)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/compare")
    options = parser.parse_args(argv)

    corner = next(corner for corner in corners.load() if corner.process == "tt")
    cells = options.cells or list(catalog.CELLS)
    out = Path(options.out)

    # write the kit constructions before any run, so that a missing kit netlist stops at once
    duts = {cell: flow.dut_of(cell, options.extracted) for cell in cells}
    for construction in CONSTRUCTIONS:
        duts[construction.name] = construction.dut(options.extracted, out)
        print(f"compare: {construction.name} is {construction.describe()}", flush=True)
    names = order(cells)
    print(f"compare: {len(names)} rows at {corner.name}", flush=True)

    jobs = [(duts[name], corner, options.extracted, str(out / name)) for name in names]
    with ProcessPoolExecutor(max_workers=flow.workers()) as pool:
        rows = list(pool.map(_job, jobs))
    areas = {cell: liberty.lef_area(Path(options.lef) / f"{cell}.lef") for cell in cells}
    for construction in CONSTRUCTIONS:
        areas[construction.name] = kit_area(corner.name, construction.cells)
    (out / "table.json").write_text(json.dumps({"corner": corner.name, "transition_ns": TRANSITION,
                                                "rows": rows, "areas": areas}, indent=1) + "\n")
    (out / "table.md").write_text(table(rows, areas))
    print((out / "table.md").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
