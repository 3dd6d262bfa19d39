# LEF abstract generator

import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from spoke_gates import tech

POWER = "VDD"
GROUND = "VSS"
DEFAULT_OUTPUT = "Q"

# Metal2 pin shapes are not cell pins here, so they are kept under OBS with the
# rest of Metal2 to leave no metal outside the abstract.
OBS_LAYERS = (
    ("Via1", (tech.VIA1,)),
    ("Metal2", (tech.METAL2, tech.METAL2_PIN)),
)


class LefError(Exception):
    """A cell that cannot be turned into a LEF macro."""


def wiring(layout, cell):
    """Extract the nets of a cell's own wiring; return the extractor, its poly and its diffusion."""
    if cell.bbox().empty():
        raise LefError(f"cell {cell.name} holds no shapes")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def index(spec):
        found = layout.find_layer(*spec)
        return layout.layer(*spec) if found is None else found

    def layer(spec, name):
        return l2n.make_layer(index(spec), name)

    # layers and their connections
    activ = layer(tech.ACTIV, "activ")
    poly = layer(tech.GATPOLY, "poly")
    contact = layer(tech.CONT, "contact")
    metal1 = layer(tech.METAL1, "metal1") + layer(tech.METAL1_PIN, "metal1_pin")
    l2n.register(metal1, "metal1_all")
    via1 = layer(tech.VIA1, "via1")
    metal2 = layer(tech.METAL2, "metal2")
    labels = l2n.make_text_layer(index(tech.METAL1_LABEL), "labels")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for region in (poly, diffusion, contact, metal1, via1, metal2):
        l2n.connect(region)
    for lower, upper in ((poly, contact), (diffusion, contact), (contact, metal1), (metal1, via1), (via1, metal2)):
        l2n.connect(lower, upper)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()
    return l2n, poly, diffusion


def net_count(layout, cell):
    """Number of nets that the cell's wiring forms, supplies and unlabelled nets included."""
    l2n, _, _ = wiring(layout, cell)
    return sum(1 for _ in l2n.netlist().circuit_by_name(cell.name).each_net())


def antenna_areas(layout, cell):
    """Gate area and drain diffusion area in um2 of every labelled net, from the layout's own wiring."""
    l2n, poly, diffusion = wiring(layout, cell)

    # measure each labelled net
    circuit = l2n.netlist().circuit_by_name(cell.name)
    active = db.Region(cell.begin_shapes_rec(layout.layer(*tech.ACTIV)))
    scale = layout.dbu * layout.dbu
    areas = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        gate = (l2n.shapes_of_net(net, poly, True) & active).area() * scale
        drain = l2n.shapes_of_net(net, diffusion, True).area() * scale
        areas[net.name] = (gate, drain)
    return areas


def area_text(value):
    """An area as the kit's LEF writes it, to 0.0001 um2."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def read_ports(cdl_path, cell_name):
    """Return the port names of the .SUBCKT for cell_name in a CDL netlist."""
    path = Path(cdl_path)
    if not path.is_file():
        raise LefError(f"CDL file not found: {path}")

    # join continuation lines
    statements = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    # collect every subcircuit header
    subcircuits = {}
    for statement in statements:
        words = statement.split()
        if words[0].upper() != ".SUBCKT" or len(words) < 2:
            continue
        ports = []
        for word in words[2:]:
            if "=" in word:
                break
            ports.append(word)
        subcircuits[words[1]] = ports

    if not subcircuits:
        raise LefError(f"{path}: no .SUBCKT line")
    if cell_name not in subcircuits:
        found = ", ".join(sorted(subcircuits))
        raise LefError(f"{path}: no .SUBCKT named {cell_name} (found {found})")

    ports = subcircuits[cell_name]
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise LefError(f"{path}: .SUBCKT {cell_name} repeats port {', '.join(repeated)}")
    if not ports:
        raise LefError(f"{path}: .SUBCKT {cell_name} has no ports")
    return ports


def load_cell(gds_path):
    """Read a GDS file and return its layout and single top cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"GDS file not found: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from error

    tops = layout.top_cells()
    if not tops:
        raise LefError(f"{path}: no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LefError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def layer_region(layout, cell, layers):
    """Merge the shapes of the given GDS layers, flattened through the hierarchy."""
    region = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region.insert(db.Region(cell.begin_shapes_rec(index)))
    return region.merged()


def layer_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    return sorted(texts.each(), key=lambda text: (text.string, text.x, text.y))


def cell_box(layout, cell, path):
    """Return the prBoundary box, checked against the row."""
    boundary = layer_region(layout, cell, [tech.PR_BOUNDARY])
    if boundary.is_empty():
        raise LefError(f"{path}: cell {cell.name} has no prBoundary "
                       f"({tech.PR_BOUNDARY[0]}/{tech.PR_BOUNDARY[1]})")

    box = boundary.bbox()
    dbu = layout.dbu
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{path}: prBoundary of {cell.name} starts at "
                       f"({microns(box.left, dbu)}, {microns(box.bottom, dbu)}), not at the origin")
    if microns(box.height(), dbu) != microns_of(tech.ROW_HEIGHT):
        raise LefError(f"{path}: prBoundary of {cell.name} is {microns(box.height(), dbu)} high, "
                       f"the row is {microns_of(tech.ROW_HEIGHT)}")
    return box


def find_pins(layout, cell, path):
    """Match each Metal1 pin shape to the one label inside it."""
    dbu = layout.dbu
    shapes = sorted(layer_region(layout, cell, [tech.METAL1_PIN]).each(),
                    key=lambda polygon: box_key(polygon.bbox()))
    labels = layer_texts(layout, cell, tech.METAL1_LABEL)

    pins = {}
    placed = set()
    for polygon in shapes:
        inside = [index for index, text in enumerate(labels) if polygon.inside(db.Point(text.x, text.y))]
        where = box_text(polygon.bbox(), dbu)
        if not inside:
            raise LefError(f"{path}: Metal1 pin shape at {where} has no label")
        if len(inside) > 1:
            names = ", ".join(labels[index].string for index in inside)
            raise LefError(f"{path}: Metal1 pin shape at {where} has {len(inside)} labels ({names})")
        placed.add(inside[0])
        pins.setdefault(labels[inside[0]].string, db.Region()).insert(polygon)

    for index, text in enumerate(labels):
        if index not in placed:
            raise LefError(f"{path}: label {text.string} at ({microns(text.x, dbu)}, "
                           f"{microns(text.y, dbu)}) lies on no Metal1 pin shape")
    return pins


def rectangles(region, what):
    """Split a merged region into rectangles in a fixed order."""
    boxes = set()
    for polygon in region.each_merged():
        if not polygon.is_rectilinear():
            raise LefError(f"{what}: shape {polygon} is not rectilinear, so it cannot be written as RECTs")
        for part in polygon.decompose_convex(db.Polygon.PO_any):
            boxes.add(part.bbox())
    return sorted(boxes, key=box_key)


def box_key(box):
    return (box.left, box.bottom, box.right, box.top)


def microns(value, dbu):
    """Format a database-unit value in microns with at most three decimals."""
    nanometers = value * dbu * 1000
    whole = round(nanometers)
    if abs(nanometers - whole) > 1e-6:
        raise LefError(f"coordinate {value * dbu} um is off the 0.001 um grid")
    return tech.um_text(whole)


def microns_of(value):
    return microns(round(value * 1000), 0.001)


def box_text(box, dbu):
    return " ".join(microns(value, dbu) for value in (box.left, box.bottom, box.right, box.top))


def pin_header(name, output_port):
    if name == POWER:
        return ["DIRECTION INOUT ;", "USE POWER ;", "SHAPE ABUTMENT ;"]
    if name == GROUND:
        return ["DIRECTION INOUT ;", "USE GROUND ;", "SHAPE ABUTMENT ;"]
    if name == output_port:
        return ["DIRECTION OUTPUT ;", "USE SIGNAL ;"]
    return ["DIRECTION INPUT ;", "USE SIGNAL ;"]


def build(gds_path, cdl_path, output_port=DEFAULT_OUTPUT):
    """Return the LEF text of the cell in gds_path, with pins in CDL port order."""
    layout, cell = load_cell(gds_path)
    ports = read_ports(cdl_path, cell.name)
    name = cell.name
    dbu = layout.dbu

    # check pins against ports
    box = cell_box(layout, cell, gds_path)
    pins = find_pins(layout, cell, gds_path)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{gds_path}: port {', '.join(missing)} of {cdl_path} has no Metal1 pin shape")
    extra = sorted(set(pins) - set(ports))
    if extra:
        raise LefError(f"{gds_path}: pin {', '.join(extra)} is not a port of .SUBCKT {name} in {cdl_path}")
    if output_port not in ports:
        raise LefError(f"{cdl_path}: output port {output_port} is not a port of .SUBCKT {name}")

    # grow each pin to all Metal1 of its net, as the kit's own LEF does
    metal1_all = layer_region(layout, cell, [tech.METAL1, tech.METAL1_PIN])
    for port in ports:
        pins[port] = metal1_all.interacting(pins[port]).merged()
    for index, port in enumerate(ports):
        for other in ports[index + 1:]:
            if not (pins[port] & pins[other]).is_empty():
                raise LefError(f"{gds_path}: pins {port} and {other} share Metal1, so they are shorted")

    # antenna figures, as the kit gives them: gate area on inputs, drain area on outputs
    areas = antenna_areas(layout, cell)
    antenna = {}
    for port in ports:
        if port in (POWER, GROUND):
            continue
        gate, drain = areas.get(port, (0.0, 0.0))
        if port == output_port:
            if drain <= 0:
                raise LefError(f"{gds_path}: output {port} reaches no drain diffusion")
            antenna[port] = [f"ANTENNADIFFAREA {area_text(drain)} LAYER Metal1 ;"]
        else:
            if gate <= 0:
                raise LefError(f"{gds_path}: input {port} gates no transistor")
            antenna[port] = ["ANTENNAMODEL OXIDE1 ;", f"  ANTENNAGATEAREA {area_text(gate)} LAYER Metal1 ;"]

    # write the macro header
    lines = [
        f"# LEF abstract of {name}, generated by spoke_gates.lef "
        f"from {Path(gds_path).name} and {Path(cdl_path).name}.",
        "# Change the layout or netlist and rebuild it with make rather than editing this file.",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tech.SITE_NAME} ;",
    ]

    # list pins in port order
    for port in ports:
        lines.append(f"  PIN {port}")
        lines += ["    " + line for line in pin_header(port, output_port)]
        lines += ["    " + line for line in antenna.get(port, [])]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for rect in rectangles(pins[port], f"{gds_path}: pin {port}"):
            lines.append(f"        RECT {box_text(rect, dbu)} ;")
        lines += ["    END", f"  END {port}"]

    # add Metal1 outside the pins, then Via1 and Metal2
    pin_region = db.Region()
    for port in ports:
        pin_region.insert(pins[port])
    metal1 = (metal1_all - pin_region).merged()
    regions = [("Metal1", metal1)]
    regions += [(lef_layer, layer_region(layout, cell, gds_layers)) for lef_layer, gds_layers in OBS_LAYERS]
    obstructions = []
    for lef_layer, region in regions:
        rects = rectangles(region, f"{gds_path}: {lef_layer} obstruction")
        if rects:
            obstructions.append(f"    LAYER {lef_layer} ;")
            obstructions += [f"      RECT {box_text(rect, dbu)} ;" for rect in rects]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds_path, cdl_path, lef_path, output_port=DEFAULT_OUTPUT):
    """Write the LEF of one cell. Nothing is written when the cell is rejected."""
    text = build(gds_path, cdl_path, output_port)

    # write through a temporary file so that a failed write leaves no partial LEF
    target = Path(lef_path)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", newline="\n") as stream:
            stream.write(text)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.lef",
                                     description="Write the LEF macro of one flat cell.")
    parser.add_argument("gds", help="cell layout, one top cell")
    parser.add_argument("cdl", help="netlist whose .SUBCKT gives the pin order")
    parser.add_argument("lef", help="LEF file to write")
    parser.add_argument("--output-port", default=DEFAULT_OUTPUT,
                        help=f"port written as DIRECTION OUTPUT (default {DEFAULT_OUTPUT})")
    arguments = parser.parse_args(argv)

    try:
        text = write(arguments.gds, arguments.cdl, arguments.lef, arguments.output_port)
    except LefError as error:
        print(f"spoke_gates.lef: error: {error}", file=sys.stderr)
        return 1

    pins = sum(1 for line in text.splitlines() if line.startswith("  PIN "))
    print(f"spoke_gates.lef: wrote {arguments.lef} ({pins} pins)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
