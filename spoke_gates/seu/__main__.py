# Strike and source benches

import argparse
import os
import sys
from pathlib import Path

from spoke_gates import catalog
from spoke_gates.characterise import corners
from spoke_gates.seu import bench, charge, report, scope, search, spacing, stage, study, table


def corner_of(name):
    for corner in corners.load():
        if corner.name == name:
            return corner
    raise SystemExit(f"no corner {name} in the specification")


def context(options):
    """Corner, header and cell netlist: signoff's when it runs the command, else the library's."""
    if os.environ.get("SIGNOFF_NETLIST"):
        corner = corner_of(os.environ.get("SIGNOFF_CORNER", ""))
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if abs(vdd - corner.vdd) > 1e-9:
            raise SystemExit(f"signoff gives {vdd} V at {corner.name}, the specification {corner.vdd} V")
        header = bench.signoff_header(os.environ["SIGNOFF_HEADER"])
        return corner, header, Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]) / "work"
    corner = corner_of(options.corner)
    return corner, bench.own_header(corner), Path(options.extracted) / f"{options.cell}.spice", \
        Path(options.work) / options.cell / corner.name


def kit_of(extracted):
    extracted = Path(extracted)
    return {name: str(extracted / f"{name}.spice") for name in sorted({bench.DRIVER, *bench.LOADS.values()})
            if (extracted / f"{name}.spice").is_file()}


def seeds_of(setup, folder):
    """The committed brackets of a bench, with a line for each part that cannot seed."""
    found, refused = table.seeds(Path(folder) / table.name(setup), setup)
    for line in refused[:5]:
        print(f"strike: no seed: {line}")
    if len(refused) > 5:
        print(f"strike: no seed: {len(refused) - 5} more lines of {table.name(setup)}")
    searches = bench.searches(setup)
    seeded = sum(bench.seed_of(found, state, strike) is not None for state in setup.states for strike in setup.strikes)
    print(f"strike: {setup.cell} at {setup.corner.name}: {seeded} of {searches} searches seeded from "
          f"{Path(folder) / table.name(setup)}")
    return found


def strike(options):
    """One cell at one corner. Under signoff the cell is struck at the brackets of the table that
    make built, which must hold on signoff's own extraction. Otherwise every search first strikes
    the ends of its row in the committed table and bisects where they do not confirm it."""
    corner, header, netlist, work = context(options)
    setup = bench.make(options.cell, corner, netlist, kit_of(options.extracted), header)
    if os.environ.get("SIGNOFF_NETLIST"):
        built = Path(options.out) / table.name(setup)
        differing, runs, _ = bench.confirm_all(setup, table.read(built), work)
        rows = len(bench.rows_of(differing))
        print(f"strike: {rows} rows of {built} differ")
        print(f"differing_rows = {rows}")
    else:
        outcomes, runs, _ = bench.strike_all(setup, work, seeds=seeds_of(setup, options.seeds))
        print(f"strike: wrote {table.write(setup, outcomes, Path(options.out))}")
    print(f"runs = {runs}")
    return 0


def tables(options):
    """Every catalogue cell at each corner that CI strikes it, on a pool of one worker per core,
    each search seeded from the committed table."""
    cells = options.cells or list(catalog.CELLS)
    kit = kit_of(options.extracted)
    struck = {cell: scope.ci_corners(cell) for cell in cells}
    benches = [bench.make(cell, corner, Path(options.extracted) / f"{cell}.spice", kit)
               for corner in corners.load() for cell in cells if corner.name in struck[cell]]
    seeds = [seeds_of(setup, options.seeds) for setup in benches]
    workers = options.workers or len(os.sched_getaffinity(0))
    found = bench.strike_many(benches, options.work, workers, seeds=seeds)
    for setup, outcomes in zip(benches, found):
        print(f"strike: wrote {table.write(setup, outcomes, Path(options.out))}")
    return 0


def study_tables(options):
    """The study's benches on a pool of one worker per core, each search continued to 200 fC and
    followed by its transient search."""
    setups = study.benches(options.extracted, options.work)
    made = study.commit()
    found, _ = study.run_all(setups, Path(options.work), options.workers or study.workers())
    for setup, outcomes in zip(setups, found):
        print(f"study: wrote {study.write(setup, outcomes, Path(options.out), made)}")
    return 0


def stage_figures(options):
    """Drive and hysteresis of every cell's output stage at every corner."""
    rows = stage.measure_all(Path(options.extracted), Path(options.work))
    print(f"stage: wrote {stage.write(rows, Path(options.out))}")
    return 0


def study_report(options):
    """The study's tables in Markdown, from the committed tables."""
    for title, text in report.sections(Path(options.study), Path(options.tables)).items():
        print(f"### {title}\n\n{text}")
    return 0


def source_check(options):
    corner, header, netlist, work = context(options)
    for label, ta, tb in charge.SETTINGS:
        recovered = charge.recover(work / label.replace(" ", "_"), header, netlist, ta, tb)
        error = charge.error_pct(recovered)
        print(f"source: {label}, ta {ta * 1e12:g} ps, tb {tb * 1e12:g} ps, {recovered:.4f} fC of "
              f"{charge.CHARGE_FC:g} fC over {charge.INTEGRATE_TA} ta at {corner.name}")
        print(f"charge_error_pct = {error:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.seu")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("strike", "tables", "source", "study", "stage"):
        command = commands.add_parser(name)
        command.add_argument("--extracted", default="build/extracted")
        command.add_argument("--work", default=f"build/seu_work/{name}")
        if name == "tables":
            command.add_argument("cells", nargs="*", help="catalogue cells (default: all)")
            command.add_argument("--workers", type=int, default=0)
        elif name == "study":
            command.add_argument("--workers", type=int, default=0)
        elif name != "stage":
            command.add_argument("--corner", default="typ_1p20V_25C")
        if name == "strike":
            command.add_argument("cell")
        if name in ("strike", "tables"):
            command.add_argument("--seeds", default="doc/seu", help="folder of the committed tables")
        if name == "source":
            command.add_argument("--cell", default=charge.CELL, choices=[charge.CELL])
        else:
            command.add_argument("--out", default="build/study" if name in ("study", "stage") else "build/seu")
    command = commands.add_parser("report")
    command.add_argument("--study", default="doc/seu/study")
    command.add_argument("--tables", default="doc/seu")
    commands.add_parser("spacing", add_help=False)
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["spacing"]:
        return spacing.main(argv[1:])
    options = parser.parse_args(argv)
    run = {"strike": strike, "tables": tables, "source": source_check, "study": study_tables,
           "stage": stage_figures, "report": study_report}[options.command]
    try:
        return run(options)
    except (bench.BenchError, search.CeilingError, FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"{options.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
