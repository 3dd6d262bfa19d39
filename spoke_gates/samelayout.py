# Same layout under two Python releases

import argparse
import collections
import os
import subprocess
import sys

import klayout.db as db

from spoke_gates import catalog

GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record every GDS stream starts with
ASK_RELEASE = "import sys; print(*sys.version_info[:2]); print(sys.version)"


class LayoutError(RuntimeError):
    pass


def release(python):
    """The (major, minor) release and version text of another interpreter, or raise LayoutError."""
    try:
        answer = subprocess.run([python, "-c", ASK_RELEASE], capture_output=True, text=True)
    except (OSError, subprocess.SubprocessError) as error:
        raise LayoutError(f"{python} does not run: {error}") from None
    lines = answer.stdout.splitlines()
    if answer.returncode != 0 or len(lines) < 2:
        raise LayoutError(f"{python} -c failed with status {answer.returncode}: {answer.stderr.strip()}")
    try:
        major, minor = (int(word) for word in lines[0].split())
    except ValueError:
        raise LayoutError(f"{python} gave no release: {lines[0]!r}") from None
    return (major, minor), " ".join(lines[1:])


def read(path, name):
    """The layout and flat top cell of one GDS, checked to be one cell called name."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: missing")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    if top.name != name:
        raise LayoutError(f"{path}: top cell is {top.name}, not {name}")
    if top.child_cells() != 0:
        raise LayoutError(f"{path}: top cell {name} is not flat")
    return layout, top


def shape_key(shape):
    """A sortable record of one shape as drawn, in database units."""
    if shape.is_text():
        return ("text", shape.text_string, shape.text_pos.x, shape.text_pos.y)
    polygon = shape.polygon
    if polygon is not None:
        hull = tuple((point.x, point.y) for point in polygon.each_point_hull())
        holes = tuple(tuple((point.x, point.y) for point in polygon.each_point_hole(hole))
                      for hole in range(polygon.holes()))
        return ("polygon", hull, holes)
    return ("other", str(shape))


def describe(key):
    if key[0] == "text":
        return f"text {key[1]!r} at {key[2]},{key[3]}"
    if key[0] == "polygon":
        text = "polygon " + ";".join(f"{x},{y}" for x, y in key[1])
        return text + "".join(" hole " + ";".join(f"{x},{y}" for x, y in hole) for hole in key[2])
    return key[1]


def shapes(layout, top):
    """Sorted shape records of the top cell by (layer, datatype)."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        keys = [shape_key(shape) for shape in top.shapes(index).each()]
        if keys:
            found.setdefault((info.layer, info.datatype), []).extend(keys)
    return {layer: sorted(keys) for layer, keys in found.items()}


def compare(name, first_dir, second_dir):
    """(True, counts) when the two GDS files of a cell hold the same shapes, else (False, first difference)."""
    first_path = os.path.join(first_dir, name + ".gds")
    second_path = os.path.join(second_dir, name + ".gds")
    first, first_top = read(first_path, name)
    second, second_top = read(second_path, name)
    if first.dbu != second.dbu:
        return False, f"database unit {first.dbu:g} um in first, {second.dbu:g} um in second"
    first_shapes = shapes(first, first_top)
    second_shapes = shapes(second, second_top)

    differing = []
    for layer in sorted(set(first_shapes) | set(second_shapes)):
        first_count = collections.Counter(first_shapes.get(layer, []))
        second_count = collections.Counter(second_shapes.get(layer, []))
        only = sorted([(key, "first", first_path) for key in first_count - second_count]
                      + [(key, "second", second_path) for key in second_count - first_count])
        if only:
            differing.append((layer, only))
    if not differing:
        count = sum(len(keys) for keys in first_shapes.values())
        return True, f"{count} shapes on {len(first_shapes)} layers, database unit {first.dbu:g} um"
    (layer, datatype), only = differing[0]
    key, side, path = only[0]
    other = "second" if side == "first" else "first"
    total = sum(len(only) for _, only in differing)
    return False, (f"layer {layer}/{datatype}: {describe(key)} only in {side} ({path}), not in {other}; "
            f"{total} shape(s) differ on {len(differing)} layer(s)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.samelayout",
                                     description="Compare the GDS files of cells drawn under two Python releases.")
    parser.add_argument("first", help="folder of CELL.gds drawn under this interpreter")
    parser.add_argument("second", help="folder of CELL.gds drawn under --second-python")
    parser.add_argument("--second-python", required=True, help="interpreter that drew the second folder")
    parser.add_argument("cells", nargs="*", help="cells to compare (default: the whole catalogue)")
    options = parser.parse_intermixed_args(argv)

    # the comparison proves something only across two releases
    print(f"samelayout: first python {sys.executable}: {' '.join(sys.version.splitlines())}", flush=True)
    try:
        second_release, second_version = release(options.second_python)
    except LayoutError as error:
        print(f"samelayout: FAIL: second python {error}", flush=True)
        return 1
    print(f"samelayout: second python {options.second_python}: {second_version}", flush=True)
    if second_release == tuple(sys.version_info[:2]):
        print(f"samelayout: FAIL: both pythons are release {'.'.join(map(str, second_release))}, "
              f"so the comparison proves nothing across releases", flush=True)
        return 1

    names = options.cells or list(catalog.CELLS)
    if not names:
        print("samelayout: FAIL: no cells to compare", flush=True)
        return 1
    failed = []
    for name in names:
        try:
            same, text = compare(name, options.first, options.second)
        except LayoutError as error:
            same, text = False, str(error)
        if same:
            print(f"samelayout: {name}: same, {text}", flush=True)
        else:
            print(f"samelayout: {name}: DIFFERENT: {text}", flush=True)
            failed.append(name)

    if failed:
        print(f"samelayout: FAIL: {len(failed)} of {len(names)} cells differ: {', '.join(failed)}", flush=True)
        return 1
    print(f"samelayout: PASS: {len(names)} of {len(names)} cells the same", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
