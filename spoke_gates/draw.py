# Cell drawing

import argparse
import os
import sys

import klayout.db as db

from spoke_gates import catalog, gates, pinaccess, rowrules, tech
from spoke_gates.primitives import ParameterError


class DrawError(RuntimeError):
    pass


def gate_count(layout, cell):
    gates_region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.GATPOLY)))
    active = db.Region(cell.begin_shapes_rec(layout.layer(*tech.ACTIV)))
    return (gates_region & active).merged().count()


def flat_cell(pcell, params, name):
    """Place one SpokeGates PCell variant and flatten it into a new top cell."""
    from spoke_gates import library
    library.load()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(pcell, library.LIBRARY_NAME, params)
    if variant is None:
        raise DrawError(f"PCell {pcell} not found in {library.LIBRARY_NAME}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))

    # reject PCell errors, which KLayout draws instead of raising
    if not top.begin_shapes_rec(layout.error_layer()).at_end():
        raise DrawError("the PCell reported an error on its error layer")
    top.flatten(-1, True)
    if top.is_empty() or top.bbox().empty():
        raise DrawError("the drawn cell is empty")
    return layout, top


def draw(name, params):
    """Draw one cell flat and return its layout, or raise before anything is written."""
    pcell = params.get("pcell", "ThresholdGate")
    values = {key: value for key, value in params.items() if key != "pcell"}
    if pcell == "ThresholdGate":
        plan = gates.check_gate(values["threshold"], values["weights"], values["topology"], values["output"],
                                values["drive"])
    else:
        raise DrawError(f"unknown PCell {pcell}")

    layout, top = flat_cell(pcell, values, name)

    # A cell missing a device still draws, so that LVS can judge it.
    if gate_count(layout, top) == 0:
        raise DrawError("the drawn cell holds no transistor")

    # row rules
    found = rowrules.violations(rowrules.measure(layout, name))
    if found:
        raise DrawError("row rules broken:\n  " + "\n  ".join(found))

    # check Via1 access at every signal pin
    blocked = pinaccess.violations(layout, top, list(plan.pins))
    if blocked:
        raise DrawError("pin access broken:\n  " + "\n  ".join(blocked))
    return layout, top


def draw_primitive(name, params, path):
    """Draw one primitive PCell into its own GDS, refusing bad parameters before anything exists."""
    from spoke_gates import primitives
    if name not in primitives.PRIMITIVE_CHECKS:
        raise DrawError(f"unknown primitive {name}")
    primitives.PRIMITIVE_CHECKS[name](params)
    try:
        layout, top = flat_cell(name, params, os.path.splitext(os.path.basename(os.fspath(path)))[0])
    except DrawError as error:
        raise DrawError(f"{name}: {error}") from None
    write(layout, top, path)
    return layout, top


def write(layout, top, path):
    path = os.fspath(path)
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    options.format = "GDS2"
    temporary = path + ".partial"
    layout.write(temporary, options)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.draw")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: the whole catalogue)")
    options = parser.parse_args(argv)

    names = options.cells or list(catalog.CELLS)
    failed = 0
    for name in names:
        if name not in catalog.CELLS:
            print(f"draw: {name}: not in the catalogue", file=sys.stderr)
            failed += 1
            continue
        try:
            layout, top = draw(name, catalog.CELLS[name])
        except (ParameterError, DrawError, rowrules.RowRuleError, pinaccess.PinAccessError) as error:
            print(f"draw: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        path = os.path.join(options.out, name + ".gds")
        write(layout, top, path)
        boundary = db.Region(top.begin_shapes_rec(layout.layer(*tech.PR_BOUNDARY))).bbox().to_dtype(layout.dbu)
        print(f"draw: {name}: {gate_count(layout, top)} transistors, {boundary.width():.2f} x "
              f"{boundary.height():.2f} um ({boundary.width() / tech.SITE_WIDTH:g} sites) -> {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
