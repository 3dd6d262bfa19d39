# Characterise the catalogue

import argparse
import json
import sys
from pathlib import Path

from spoke_gates import catalog
from spoke_gates.characterise import corners, flow, liberty, tables, verilog


def write_views(results, cells, corner_list, lef_folder, lib_folder, model_folder, source_folder):
    """Liberty per corner and a Verilog model per cell from saved results."""
    slow = [corner for corner in corner_list if corner.process == "ss"]
    typical = [corner for corner in corner_list if corner.process == "tt"]
    if not slow or not typical:
        raise SystemExit("characterise: the corners must hold a typical and a slow one")

    built = {}
    for corner in corner_list:
        for cell in cells:
            if cell not in results.get(corner.name, {}):
                raise SystemExit(f"characterise: no results for {cell} at {corner.name}")
            dut = flow.dut_of(cell)
            built[(corner.name, cell)] = tables.build(cell, corner, dut.function, results[corner.name][cell])

    for corner in corner_list:
        entries = []
        for cell in cells:
            area = liberty.lef_area(Path(lef_folder) / f"{cell}.lef")
            capacitance = tables.max_capacitance(built[(slow[0].name, cell)])
            entries.append((built[(corner.name, cell)], flow.dut_of(cell).function, area, capacitance))
        path = Path(lib_folder) / corner.name / f"spoke_gates_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(corner, entries))
        print(f"characterise: wrote {path}")

    for cell in cells:
        others = [built[(corner.name, cell)] for corner in corner_list if corner is not typical[0]]
        delays = verilog.path_delays(built[(typical[0].name, cell)], others)
        body = (Path(source_folder) / f"{cell}.v").read_text()
        path = Path(model_folder) / f"{cell}.v"
        verilog.write(path, verilog.model(body, cell, delays, typical[0].name))
        print(f"characterise: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.characterise")
    parser.add_argument("cells", nargs="*", help="catalogue cells (default: all)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/characterise")
    parser.add_argument("--results", default="build/characterise/results.json")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--verilog", default="build/verilog")
    parser.add_argument("--sources", default="cells")
    parser.add_argument("--views-only", action="store_true", help="write views from saved results")
    parser.add_argument("--jobs", type=int, default=None)
    options = parser.parse_args(argv)

    cells = options.cells or list(catalog.CELLS)
    unknown = [cell for cell in cells if cell not in catalog.CELLS]
    if unknown:
        raise SystemExit(f"characterise: not in the catalogue: {' '.join(unknown)}")
    corner_list = corners.load()

    if options.views_only:
        results = json.loads(Path(options.results).read_text())
    else:
        duts = [flow.dut_of(cell, options.extracted) for cell in cells]
        results = flow.characterise(duts, corner_list, options.runs, options.jobs)
        flow.save(results, options.results)
    write_views(results, cells, corner_list, options.lef, options.lib, options.verilog, options.sources)
    return 0


if __name__ == "__main__":
    sys.exit(main())
