# FO4 comparison with the kit-built C-element

import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from spoke_gates import catalog, library
from spoke_gates.characterise import corners, deck, flow, liberty, logic, measure, run

KIT_C_ELEMENT = "kit_c_element"
KIT_PARTS = ("sg13g2_nand2_1", "sg13g2_o21ai_1")
LOAD_CELL = "sg13g2_inv_1"
FANOUT = 4
TRANSITION = 0.0966
# inv_1 input, for the timing estimate of the walk only
LOAD_ESTIMATE = FANOUT * 0.0029
LOAD_SUPPLY = "VLOAD"


def kit_c_element(extracted, folder):
    """Netlist of the C-element that kit gates with Q fed back make: Q = !(!(AB) & !((A+B)Q))."""
    nand = deck.subckt_ports(Path(extracted) / "sg13g2_nand2_1.spice", "sg13g2_nand2_1")
    oai = deck.subckt_ports(Path(extracted) / "sg13g2_o21ai_1.spice", "sg13g2_o21ai_1")
    lines = [f"* {KIT_C_ELEMENT}: sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1 with Q fed back"]
    lines += [f".include {(Path(extracted) / f'{part}.spice').resolve()}" for part in KIT_PARTS]
    lines += [f".subckt {KIT_C_ELEMENT} A B Q VDD VSS",
              deck.instance("xset", "sg13g2_nand2_1", nand,
                            {"Y": "set_n", "A": "A", "B": "B", "VDD": "VDD", "VSS": "VSS"}),
              deck.instance("xhold", "sg13g2_o21ai_1", oai,
                            {"Y": "hold_n", "A1": "A", "A2": "B", "B1": "Q", "VDD": "VDD", "VSS": "VSS"}),
              deck.instance("xout", "sg13g2_nand2_1", nand,
                            {"Y": "Q", "A": "set_n", "B": "hold_n", "VDD": "VDD", "VSS": "VSS"}),
              ".ends", ""]
    path = Path(folder) / f"{KIT_C_ELEMENT}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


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


def kit_area(corner_name, parts=("sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1")):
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
    jobs = [(flow.dut_of(cell, options.extracted), corner, options.extracted, str(out / cell)) for cell in cells]
    kit = flow.Dut(KIT_C_ELEMENT, str(kit_c_element(options.extracted, out)), 2, (1, 1))
    jobs.append((kit, corner, options.extracted, str(out / KIT_C_ELEMENT)))

    with ProcessPoolExecutor(max_workers=flow.workers()) as pool:
        rows = list(pool.map(_job, jobs))
    areas = {cell: liberty.lef_area(Path(options.lef) / f"{cell}.lef") for cell in cells}
    areas[KIT_C_ELEMENT] = kit_area(corner.name)
    (out / "table.json").write_text(json.dumps({"corner": corner.name, "transition_ns": TRANSITION,
                                                "rows": rows, "areas": areas}, indent=1) + "\n")
    (out / "table.md").write_text(table(rows, areas))
    print((out / "table.md").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
