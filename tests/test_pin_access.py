# Pin access tests

import os
from dataclasses import replace
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db
import pytest

from spoke_gates import catalog, draw, gates, pinaccess, plans, tech

ROOT = Path(__file__).resolve().parents[1]
TECH_LEF = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
LEF_SECTION = "Definitions of Via1 single cut"
LEF_LAYERS = ("Metal1", "Via1", "Metal2")

DBU = 0.001
CENTRE = (480, 1680)
PIN = (300, 1520, 660, 1840)

# Via rectangles at CENTRE in database units
XX_METAL2 = (335, 1580, 625, 1780)
XY_METAL2 = (380, 1535, 580, 1825)
CUT = (385, 1585, 575, 1775)

class LefError(ValueError):
    pass


def read_single_cut_vias(path):
    """Rectangles per layer of every via in the tech LEF section of single-cut Via1."""
    path = str(path)
    if not os.path.isfile(path):
        raise LefError(f"tech LEF not found at {path}")
    lines = Path(path).read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("#") and LEF_SECTION in line]
    if len(starts) != 1:
        raise LefError(f"{path}: expected one section '{LEF_SECTION}', found {len(starts)}")

    vias, via, layer = {}, None, None
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        words = line.replace(";", " ; ").split()
        where = f"{path}:{number}"
        if not words:
            continue

        # the next section header ends this one
        if words[0].startswith("#"):
            break
        if words[0].upper() == "VIA":
            if via is not None:
                raise LefError(f"{where}: '{line.strip()}' starts inside via {via}")
            if len(words) not in (2, 3) or words[1] in vias:
                raise LefError(f"{where}: cannot read via header '{line.strip()}'")
            via, layer = words[1], None
            vias[via] = {}
        elif words[0] == "END":
            if via is None or words[1:] != [via]:
                raise LefError(f"{where}: '{line.strip()}' does not close via {via}")
            missing = [name for name in LEF_LAYERS if name not in vias[via]]
            if missing:
                raise LefError(f"{where}: via {via} has no RECT on {', '.join(missing)}")
            via = None
        elif words[0] == "RESISTANCE" and via is not None:
            continue
        elif words[0] == "LAYER" and via is not None and len(words) == 3 and words[2] == ";":
            layer = words[1]
        elif words[0] == "RECT" and layer is not None and len(words) == 6 and words[5] == ";":
            if layer in vias[via]:
                raise LefError(f"{where}: via {via} has a second RECT on {layer}")
            try:
                vias[via][layer] = tuple(Decimal(word) for word in words[1:5])
            except InvalidOperation:
                raise LefError(f"{where}: cannot read RECT '{line.strip()}'") from None
        else:
            raise LefError(f"{where}: cannot read '{line.strip()}'")
    if via is not None:
        raise LefError(f"{path}: via {via} has no END")
    if not vias:
        raise LefError(f"{path}: section '{LEF_SECTION}' holds no via")
    return vias


def tech_mismatches(vias):
    found = []
    for name, layers in tech.VIA1_SINGLE_CUT.items():
        if name not in vias:
            found.append(f"{name} is not in the tech LEF")
            continue
        for layer, (half_x, half_y) in layers.items():
            x, y = Decimal(repr(half_x)), Decimal(repr(half_y))
            expected = (-x, -y, x, y)
            if vias[name].get(layer) != expected:
                found.append(f"{name} {layer}: tech.py gives {expected}, the LEF {vias[name].get(layer)}")
    return found


@pytest.fixture(scope="module")
def kit_lef():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit tech LEF cannot be found"
    return Path(root) / TECH_LEF


# Via definitions against the kit tech LEF
def test_tech_matches_kit_lef(kit_lef):
    vias = read_single_cut_vias(kit_lef)
    for name in tech.VIA1_SINGLE_CUT:
        print(f"{name}: " + ", ".join(f"{layer} {' '.join(map(str, vias[name][layer]))}" for layer in LEF_LAYERS))
    found = tech_mismatches(vias)
    print(f"{len(found)} mismatches {found}")
    assert sorted(tech.VIA1_SINGLE_CUT) == ["Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY"]
    assert found == []
    assert tech.VIA1_FOOTPRINTS["Via1_XX"] == tech.VIA1_SINGLE_CUT["Via1_XX"]["Metal1"]
    assert tech.VIA1_FOOTPRINTS["Via1_YY"] == tech.VIA1_SINGLE_CUT["Via1_YY"]["Metal1"]


def test_changed_lef_value_is_found(kit_lef, tmp_path):
    path = tmp_path / "changed.lef"
    text = kit_lef.read_text()
    path.write_text(text.replace("RECT -0.145 -0.1 0.145 0.1 ;", "RECT -0.145 -0.105 0.145 0.105 ;", 1))
    found = tech_mismatches(read_single_cut_vias(path))
    print(found)
    assert found and found[0].startswith("Via1_XX Metal2")


def test_missing_lef(tmp_path):
    with pytest.raises(LefError, match="not found") as caught:
        read_single_cut_vias(tmp_path / "nokit" / "sg13g2_tech.lef")
    print(caught.value)


@pytest.mark.parametrize("old, new, message", [
    (LEF_SECTION, "Definitions of Via1", "expected one section"),
    ("RECT -0.095 -0.095 0.095 0.095 ;", "RECT -0.095 -0.095 0.095 ;", "cannot read"),
    ("RECT -0.095 -0.095 0.095 0.095 ;", "RECT -0.095 -0.095 0.095 O.095 ;", "cannot read RECT"),
    ("  END Via1_XX\n", "", "starts inside via"),
    ("    LAYER Metal2 ;\n      RECT -0.145 -0.1 0.145 0.1 ;\n  END Via1_XX", "  END Via1_XX", "no RECT on Metal2"),
])
def test_garbled_lef(kit_lef, tmp_path, old, new, message):
    text = kit_lef.read_text()
    assert old in text
    path = tmp_path / "garbled.lef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LefError, match=message) as caught:
        read_single_cut_vias(path)
    print(caught.value)


def test_truncated_lef(kit_lef, tmp_path):
    text = kit_lef.read_text()
    path = tmp_path / "truncated.lef"
    path.write_text(text[:text.index("END Via1_XY")])
    with pytest.raises(LefError, match="has no END") as caught:
        read_single_cut_vias(path)
    print(caught.value)


# Exact conversion to database units
@pytest.mark.parametrize("value, dbu, expected", [
    (0.21, 0.001, 210),
    (0.145, 0.001, 145),
    (-0.095, 0.001, -95),
    (0.48, 0.005, 96),
])
def test_units(value, dbu, expected):
    result = pinaccess.units(value, dbu)
    print(f"{value} um at dbu {dbu}: {result}")
    assert result == expected


@pytest.mark.parametrize("value, dbu, message", [
    (0.2051, 0.001, "off the"),
    (0.1 + 0.2, 0.001, "off the"),
    (0.212, 0.001, "off the"),
    (0.21, 0.002, "does not divide"),
])
def test_units_refused(value, dbu, message):
    with pytest.raises(pinaccess.PinAccessError, match=message) as caught:
        pinaccess.units(value, dbu)
    print(caught.value)


# Test layouts
def put(cell, spec, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*spec)).insert(db.Box(left, bottom, right, top))


def label(cell, name, x, y):
    cell.shapes(cell.layout().layer(*tech.METAL1_LABEL)).insert(db.Text(name, db.Trans(x, y)))


def pin_case(pin=PIN, at=CENTRE, name="A"):
    """A 1.44 um cell with rails and one signal pin labelled at a grid point."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("pin_case")
    put(cell, tech.PR_BOUNDARY, 0, 0, 1440, 3780)
    for rail, y in (("VSS", 0), ("VDD", 3780)):
        put(cell, tech.METAL1, 0, y - 220, 1440, y + 220)
        put(cell, tech.METAL1_PIN, 0, y - 220, 1440, y + 220)
        label(cell, rail, 720, y)
    if pin is not None:
        put(cell, tech.METAL1, *pin)
        put(cell, tech.METAL1_PIN, *pin)
    if at is not None:
        label(cell, name, *at)
    return layout, cell


def run(layout, cell, names=("A",)):
    entries = pinaccess.access(layout, cell)
    for entry in entries:
        print(pinaccess.describe(entry, layout.dbu))
    found = pinaccess.violations(layout, cell, list(names))
    for line in found:
        print("   ", line)
    return entries, found


def box_text(box):
    return pinaccess.box_text(db.Box(*box), DBU)


def test_clean_case():
    entries, found = run(*pin_case())
    assert [entry.fits for entry in entries] == [["Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY"]]
    assert found == []


# Metal2 beside the via, one 5 nm step inside M2.b and at it
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("gap, fits", [(205, []), (210, ["Via1_XY", "Via1_YY"])])
def test_metal2_space(side, gap, fits):
    layout, cell = pin_case()
    if side == "right":
        shape = (XY_METAL2[2] + gap, 485, XY_METAL2[2] + gap + 200, 3295)
    else:
        shape = (XY_METAL2[0] - gap - 200, 485, XY_METAL2[0] - gap, 3295)
    put(cell, tech.METAL2, *shape)
    print(f"Metal2 {gap} nm {side} of the Via1_XY Metal2")
    entries, found = run(layout, cell)
    assert entries[0].fits == fits
    if fits:
        assert found == []
    else:
        assert len(found) == 1
        assert "pin A at (0.480, 1.680) um takes no single-cut Via1, best Via1_XY" in found[0]
        assert f"is 0.2050 um from Metal2 {box_text(shape)}" in found[0]


def test_metal2_pin_purpose_counts():
    layout, cell = pin_case()
    shape = (XY_METAL2[2] + 205, 485, XY_METAL2[2] + 405, 3295)
    put(cell, tech.METAL2_PIN, *shape)
    entries, found = run(layout, cell)
    assert entries[0].fits == []
    assert box_text(shape) in found[0]


@pytest.mark.parametrize("shape", [
    (XY_METAL2[2], 485, XY_METAL2[2] + 200, 3295),
    (XY_METAL2[2] - 5, 485, XY_METAL2[2] + 195, 3295),
])
def test_metal2_touch_and_overlap(shape):
    layout, cell = pin_case()
    put(cell, tech.METAL2, *shape)
    entries, found = run(layout, cell)
    assert entries[0].fits == []
    assert f"touches or overlaps Metal2 {box_text(shape)}" in found[0]


# Corner to corner. The 3-4-5 triangle of 126 and 168 nm puts the corner exactly
# 0.21 um from the Via1_XX Metal2, which needs 1 nm steps off the 5 nm grid.
@pytest.mark.parametrize("corner", ["upper right", "lower left"])
@pytest.mark.parametrize("dx, dy, fits", [
    (125, 168, []),
    (126, 168, ["Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY"]),
])
def test_metal2_diagonal(corner, dx, dy, fits):
    layout, cell = pin_case()
    if corner == "upper right":
        shape = (XX_METAL2[2] + dx, XX_METAL2[3] + dy, XX_METAL2[2] + dx + 300, XX_METAL2[3] + dy + 300)
    else:
        shape = (XX_METAL2[0] - dx - 300, XX_METAL2[1] - dy - 300, XX_METAL2[0] - dx, XX_METAL2[1] - dy)
    put(cell, tech.METAL2, *shape)
    squared = pinaccess.gap_squared(db.Box(*XX_METAL2), db.Polygon(db.Box(*shape)))
    print(f"{corner}: Via1_XX Metal2 corner {float(squared) ** 0.5:.2f} nm from the shape (squared {squared})")
    assert squared == dx * dx + dy * dy
    entries, found = run(layout, cell)
    assert entries[0].fits == fits
    if not fits:
        assert f"from Metal2 {box_text(shape)}" in found[0]
        assert "less than M2.b 0.2100 um" in found[0]


# A 45 degree edge is measured square to the edge
def test_slanted_edge():
    triangle = db.Polygon([db.Point(300, 0), db.Point(0, 300), db.Point(300, 300)])
    squared = pinaccess.gap_squared(db.Box(0, 0, 100, 100), triangle)
    print(f"box corner to the edge x + y = 300: squared {squared}, {float(squared) ** 0.5:.2f} nm")
    assert squared == 5000


# Metal1 of the via inside the pin
def test_metal1_leaves_pin_for_every_via():
    pin = (375, 1520, 580, 1840)
    entries, found = run(*pin_case(pin))
    assert entries[0].fits == []
    assert len(found) == 1
    assert "best Via1_YX: its Metal1 leaves the pin shape by 0.0050 um at (0.580, 1.535; 0.585, 1.825) um" in found[0]


def test_narrow_pin_takes_y_vias():
    pin = (375, 1520, 585, 1840)
    entries, found = run(*pin_case(pin))
    assert entries[0].fits == ["Via1_YX", "Via1_YY"]
    assert found == []


# Via1 cuts beside the via, placed without Metal2 so that M2.b does not decide
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("gap, fits", [(215, []), (220, ["Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY"])])
def test_via1_space(side, gap, fits):
    layout, cell = pin_case()
    if side == "right":
        shape = (CUT[2] + gap, CUT[1], CUT[2] + gap + 190, CUT[3])
    else:
        shape = (CUT[0] - gap - 190, CUT[1], CUT[0] - gap, CUT[3])
    put(cell, tech.VIA1, *shape)
    print(f"Via1 cut {gap} nm {side} of the access cut")
    entries, found = run(layout, cell)
    assert entries[0].fits == fits
    if not fits:
        assert f"its cut is 0.2150 um from Via1 {box_text(shape)}, less than V1.b 0.2200 um" in found[0]


# The nearer shape is named whatever the side and the order of drawing
@pytest.mark.parametrize("near_side", ["left", "right"])
@pytest.mark.parametrize("near_first", [True, False])
def test_nearer_metal2_named(near_side, near_first):
    layout, cell = pin_case()
    left = (XY_METAL2[0] - 300, 485, XY_METAL2[0] - (100 if near_side == "left" else 150), 3295)
    right = (XY_METAL2[2] + (100 if near_side == "right" else 150), 485, XY_METAL2[2] + 300, 3295)
    near, far = (left, right) if near_side == "left" else (right, left)
    for shape in (near, far) if near_first else (far, near):
        put(cell, tech.METAL2, *shape)
    entries, found = run(layout, cell)
    assert len(found) == 1
    assert f"is 0.1000 um from Metal2 {box_text(near)}" in found[0]
    assert box_text(far) not in found[0]


@pytest.mark.parametrize("near_first", [True, False])
def test_nearer_cut_named(near_first):
    layout, cell = pin_case()
    near = (CUT[2] + 100, CUT[1], CUT[2] + 290, CUT[3])
    far = (CUT[0] - 340, CUT[1], CUT[0] - 150, CUT[3])
    for shape in (near, far) if near_first else (far, near):
        put(cell, tech.VIA1, *shape)
    entries, found = run(layout, cell)
    assert f"its cut is 0.1000 um from Via1 {box_text(near)}" in found[0]
    assert box_text(far) not in found[0]


# The best via is the one closest to fitting, whichever way the Metal2 runs
@pytest.mark.parametrize("strap, best", [
    ((XY_METAL2[2] + 150, 485, XY_METAL2[2] + 350, 3295), "Via1_XY"),
    ((0, XX_METAL2[3] + 150, 1440, XX_METAL2[3] + 350), "Via1_XX"),
])
def test_best_via(strap, best):
    layout, cell = pin_case()
    put(cell, tech.METAL2, *strap)
    entries, found = run(layout, cell)
    assert entries[0].best().via == best
    assert f"best {best}: its Metal2 is 0.1500 um from Metal2 {box_text(strap)}" in found[0]


# Labels and pin shapes
def test_pin_shape_without_label():
    layout, cell = pin_case()
    put(cell, tech.METAL1_PIN, 900, 1520, 1200, 1840)
    entries, found = run(layout, cell)
    assert found == ["pin_case: pin shape at (0.900, 1.520; 1.200, 1.840) um carries no label"]


def test_label_off_grid():
    entries, found = run(*pin_case(at=(485, 1680)))
    assert entries[0].fits
    assert found == ["pin_case: pin A label at (0.485, 1.680) um is off the 0.48 um by 0.42 um pin grid"]


def test_named_pin_missing():
    entries, found = run(*pin_case(), names=("A", "B"))
    assert found == ["pin_case: pin B is missing, no pin shape carries its label"]


def test_label_on_no_pin_shape():
    layout, cell = pin_case()
    label(cell, "B", 960, 2520)
    entries, found = run(layout, cell, names=("A", "B"))
    assert "pin_case: label B at (0.960, 2.520) um lies on no pin shape" in found
    assert "pin_case: pin B is missing, no pin shape carries its label" in found


def test_two_labels_on_one_pin_shape():
    layout, cell = pin_case()
    label(cell, "B", 480, 1680)
    entries, found = run(layout, cell, names=("A", "B"))
    assert found == ["pin_case: pin shape at (0.300, 1.520; 0.660, 1.840) um carries 2 labels (A, B)"]


def test_no_pin_shapes():
    layout, cell = pin_case(pin=None, at=None)
    cell.shapes(layout.layer(*tech.METAL1_PIN)).clear()
    cell.shapes(layout.layer(*tech.METAL1_LABEL)).clear()
    entries, found = run(layout, cell)
    assert "pin_case: holds no Metal1 pin shape on (8, 2)" in found
    assert "pin_case: pin A is missing, no pin shape carries its label" in found


def test_missing_cell():
    layout, cell = pin_case()
    with pytest.raises(pinaccess.PinAccessError, match="nocell") as caught:
        pinaccess.violations(layout, "nocell")
    print(caught.value)


def test_coarse_database_unit_refused():
    layout, cell = pin_case()
    layout.dbu = 0.002
    with pytest.raises(pinaccess.PinAccessError, match="does not divide") as caught:
        pinaccess.violations(layout, cell)
    print(caught.value)


# Release 1 catalogue
def plan_pins(name):
    params = catalog.parameters(name)
    plan = gates.check_gate(params["threshold"], params["weights"], params["topology"], params["output"],
                            params["drive"])
    return list(plan.pins)


@pytest.fixture(scope="module")
def catalogue():
    return {name: draw.flat_cell("ThresholdGate", catalog.parameters(name), name) for name in catalog.CELLS}


@pytest.mark.parametrize("name", list(catalog.CELLS))
def test_catalogue_labels(catalogue, name):
    layout, top = catalogue[name]
    found = pinaccess.survey(layout, top)
    points = {entry.pin: pinaccess.point_text(entry.point, layout.dbu) for entry in found.accesses}
    print(f"{name}: {found.pin_count} pin shapes, signal pins {points}")
    assert sorted(points) == sorted(plan_pins(name))
    assert found.unlabelled == [] and found.crowded == [] and found.stray == []
    assert all(entry.on_grid for entry in found.accesses)


@pytest.mark.parametrize("name, pin", [(name, pin) for name in catalog.CELLS for pin in plan_pins(name)])
def test_catalogue_pin(catalogue, name, pin):
    layout, top = catalogue[name]
    entries = [entry for entry in pinaccess.access(layout, top) if entry.pin == pin]
    assert len(entries) == 1, f"{name} has {len(entries)} labels {pin} on pin shapes"
    entry = entries[0]
    print(f"{name}: {pinaccess.describe(entry, layout.dbu)}")
    named = [line for line in pinaccess.violations(layout, top, plan_pins(name)) if f" pin {pin} " in line]
    assert entry.fits
    assert named == []


@pytest.mark.parametrize("name", list(catalog.CELLS))
def test_draw_checks_pin_access(name):
    draw.draw(name, catalog.CELLS[name])
    print(f"{name}: drawn, every signal pin takes a Via1")


# The pins of design review findings 29 and 30, drawn from the plans as they were
OLD_TH22_VB = replace(plans.TH22_VB, crossings=(
    plans.Crossing("QB", "n2l", "c5"), plans.Crossing("QB", "p2l", "c5"),
    plans.Crossing("QB", "n3r", "c5"), plans.Crossing("QB", "p3r", "c5")),
    pins=dict(plans.TH22_VB.pins, A=plans.Pin("c1", 4)))
OLD_TH22_SU = replace(plans.TH22_SU, pins=dict(plans.TH22_SU.pins, B=plans.Pin("n2", 5)))
OLD_SCHMITT = replace(plans.SCHMITT, pins={"Q": plans.Pin("n2l", 2, "Via1_YY")})
OLD_TH23_SU = replace(plans.TH23_SU, crossings=tuple(
    replace(crossing, height=2.10) if crossing.height is not None else crossing
    for crossing in plans.TH23_SU.crossings))
OLD_PLANS = {
    "spk_th22_vb_1": ({(2, (1, 1), "vb"): OLD_TH22_VB}, {}, "1 ,1", ["A"]),
    "spk_th22_su_st_1": ({(2, (1, 1), "su"): OLD_TH22_SU}, {"schmitt": OLD_SCHMITT}, "1, 1", ["B", "Q"]),
    "spk_th23_su_1": ({(2, (1, 1, 1), "su"): OLD_TH23_SU}, {}, "1 ,1 ,1", ["B"]),
}


@pytest.mark.parametrize("name", list(OLD_PLANS))
def test_old_pins_refused(name, monkeypatch):
    gate_plans, output_plans, weights, blocked = OLD_PLANS[name]
    monkeypatch.setattr(plans, "GATE_PLANS", dict(plans.GATE_PLANS) | gate_plans)
    monkeypatch.setattr(plans, "OUTPUT_PLANS", dict(plans.OUTPUT_PLANS) | output_plans)

    # The library keeps each drawn variant, so the old plan gets a weight spelling of its own.
    params = dict(catalog.CELLS[name], weights=weights)
    monkeypatch.setattr(catalog, "CELLS", dict(catalog.CELLS) | {name: params})
    with pytest.raises(draw.DrawError, match="pin access broken") as caught:
        draw.draw(name, params)
    print(caught.value)
    refused = sorted(pin for pin in plan_pins(name) if f": pin {pin} at" in str(caught.value))
    assert refused == blocked


# The pin tables of the README against the drawn cells and the committed LEF
def readme_pins():
    tables, cell = {}, None
    for line in (ROOT / "README.md").read_text().splitlines():
        if line.startswith("### "):
            cell = line[4:].strip()
        elif cell in catalog.CELLS and line.startswith("| ") and "ANTENNA" in line:
            pin, point, vias, figure = (item.strip() for item in line.strip("|").split("|"))
            tables.setdefault(cell, {})[pin] = (point, vias, figure)
    return tables


def lef_antenna(name):
    figures, pin = {}, None
    for line in (ROOT / "lef" / f"{name}.lef").read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words and words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            figures[pin] = f"{words[0]} {words[1]} um2"
    return figures


@pytest.mark.parametrize("name", list(catalog.CELLS))
def test_readme_pin_table(catalogue, name):
    layout, top = catalogue[name]
    drawn = {}
    for entry in pinaccess.access(layout, top):
        point = f"({entry.point.x / 1000:.2f}, {entry.point.y / 1000:.2f})"
        drawn[entry.pin] = (point, ", ".join(entry.fits))
    stated = readme_pins().get(name)
    print(f"{name}: README {stated}, drawn {drawn}")
    assert stated is not None, f"README has no pin table for {name}"
    assert {pin: row[:2] for pin, row in stated.items()} == drawn
    assert {pin: row[2] for pin, row in stated.items()} == lef_antenna(name)
