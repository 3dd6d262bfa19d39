# Draw step tests

from pathlib import Path

import klayout.db as db
import pytest

from spoke_gates import catalog, draw, gates, lef, plans, rowrules, tech
from spoke_gates.primitives import ParameterError, box

ROOT = Path(__file__).resolve().parents[1]
CELL = "spk_th22_su_1"
DRIVE_2 = dict(catalog.CELLS[CELL], drive=2)


@pytest.fixture(scope="module")
def drawn():
    return draw.draw(CELL, catalog.CELLS[CELL])


def draw_main(tmp_path):
    return draw.main(["--out", str(tmp_path / "gds"), CELL])


def schematic_counts(name):
    """Devices and nets of a cell's hand-written CDL."""
    devices, nets = 0, set()
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            devices += 1
            nets.update(words[1:5])
    return devices, len(nets)


# Each drawn cell holds the devices and nets of its schematic
@pytest.mark.parametrize("name", list(catalog.CELLS))
def test_devices_and_nets(name):
    layout, top = draw.draw(name, catalog.CELLS[name])
    devices, nets = schematic_counts(name)
    drawn_devices, drawn_nets = draw.gate_count(layout, top), lef.net_count(layout, top)
    print(f"{name}: {drawn_devices} transistors and {drawn_nets} nets drawn, the CDL has {devices} and {nets}")
    assert (drawn_devices, drawn_nets) == (devices, nets)


def test_transistor_count(drawn):
    layout, top = drawn
    count = draw.gate_count(layout, top)
    print(f"{CELL}: {count} transistors drawn")
    assert count == 12


def test_boundary(drawn):
    layout, top = drawn
    region = db.Region(top.begin_shapes_rec(layout.layer(*tech.PR_BOUNDARY))).merged()
    box = region.bbox().to_dtype(layout.dbu)
    print(f"{CELL}: prBoundary {box}, {box.width() / tech.SITE_WIDTH:g} sites")
    assert region.is_box()
    assert box.left == pytest.approx(0) and box.bottom == pytest.approx(0)
    assert box.width() == pytest.approx(3.84)
    assert box.height() == pytest.approx(3.78)
    assert box.width() / tech.SITE_WIDTH == pytest.approx(8)


def test_row_rules(drawn):
    layout, top = drawn
    found = rowrules.violations(rowrules.measure(layout, top))
    print(f"{CELL}: {len(found)} row-rule violations")
    for line in found:
        print("   ", line)
    assert found == []


def test_main_writes_checked_gds(tmp_path):
    status = draw_main(tmp_path)
    path = tmp_path / "gds" / f"{CELL}.gds"
    print(f"draw.main returned {status}, {path.name} written: {path.is_file()}")
    assert status == 0
    assert rowrules.check_gds(str(path), CELL) == []


def own_variant(monkeypatch, weights):
    """Catalogue entry for CELL with its own weight spelling, also set in the catalogue."""
    params = dict(catalog.CELLS[CELL], weights=weights)
    assert gates.parse_weights(weights) == gates.parse_weights(catalog.CELLS[CELL]["weights"])
    monkeypatch.setattr(catalog, "CELLS", {CELL: params})
    return params


def test_error_layer_shape(tmp_path, monkeypatch):
    def broken(cell, plan):
        raise RuntimeError("drawing failed on purpose")

    # KLayout catches the exception in produce_impl and draws it on the error layer.
    # The library keeps a variant for as long as a layout holds it, so the broken
    # drawing gets a weight spelling of its own to avoid reaching other tests.
    params = own_variant(monkeypatch, "1, 1")
    monkeypatch.setattr(gates, "render", broken)
    with pytest.raises(draw.DrawError, match=r"error layer") as caught:
        draw.draw(CELL, params)
    print(caught.value)

    status = draw_main(tmp_path)
    print(f"draw.main returned {status}")
    assert status != 0
    assert list(tmp_path.rglob("*.gds*")) == []


def test_empty_cell(tmp_path, monkeypatch):
    params = own_variant(monkeypatch, "1 ,1")
    monkeypatch.setattr(gates, "render", lambda cell, plan: None)
    with pytest.raises(draw.DrawError, match=r"empty") as caught:
        draw.draw(CELL, params)
    print(caught.value)

    status = draw_main(tmp_path)
    print(f"draw.main returned {status}")
    assert status != 0
    assert list(tmp_path.rglob("*.gds*")) == []


def test_no_transistor(tmp_path, monkeypatch):
    def frame_only(cell, plan):
        box(cell, tech.PR_BOUNDARY, 0, 0, 3840, 3780)

    params = own_variant(monkeypatch, " 1,1")
    monkeypatch.setattr(gates, "render", frame_only)
    with pytest.raises(draw.DrawError, match=r"no transistor") as caught:
        draw.draw(CELL, params)
    print(caught.value)


# Activ keeps half of Act.b from each side, so abutted cells keep Act.b between them
@pytest.mark.parametrize("name", list(catalog.CELLS))
def test_activ_inside_boundary(name):
    layout, top = draw.draw(name, catalog.CELLS[name])
    margin = rowrules.activ_margin(layout, top)
    print(f"{name}: device Activ {margin:.3f} um inside prBoundary, at least {tech.ACT_B / 2:.3f} um")
    assert margin >= tech.ACT_B / 2 - 1e-9


def margin_case(left, right):
    """A 3.84 um cell with one device Activ left um and right um inside its sides."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("margin_case")
    box(cell, tech.PR_BOUNDARY, 0, 0, 3840, 3780)
    box(cell, tech.ACTIV, 0, -150, 3840, 150)
    box(cell, tech.ACTIV, tech.nm(left), 480, 3840 - tech.nm(right), 1220)
    return layout, cell


@pytest.mark.parametrize("left, right, least", [
    (0.105, 0.30, 0.105),
    (0.30, 0.105, 0.105),
    (0.11, 0.20, 0.11),
    (0.20, 0.11, 0.11),
    (0.10, 0.30, 0.10),
    (0.30, 0.10, 0.10),
])
def test_activ_margin_measure(left, right, least):
    margin = rowrules.activ_margin(*margin_case(left, right))
    print(f"Activ {left} um and {right} um inside: least {margin:.3f} um")
    assert margin == pytest.approx(least)
    assert (margin >= tech.ACT_B / 2 - 1e-9) == (least >= 0.105)


def test_activ_margin_needs_boundary():
    layout, cell = margin_case(0.2, 0.2)
    layout.clear_layer(layout.layer(*tech.PR_BOUNDARY))
    with pytest.raises(rowrules.RowRuleError, match=r"no prBoundary") as caught:
        rowrules.activ_margin(layout, cell)
    print(caught.value)


def test_activ_margin_needs_devices():
    layout, cell = margin_case(0.2, 0.2)
    cell.shapes(layout.layer(*tech.ACTIV)).clear()
    box(cell, tech.ACTIV, 0, -150, 3840, 150)
    with pytest.raises(rowrules.RowRuleError, match=r"no device Activ") as caught:
        rowrules.activ_margin(layout, cell)
    print(caught.value)


# Drive 2 composes, but the PCell refuses it until an X2 cell is in the catalogue
def test_drive_2():
    with pytest.raises(ParameterError, match=r"drive 2 is a valid gate that the PCell does not draw yet, "
                                             r"because no catalogue cell") as caught:
        draw.draw("spk_th22_su_2", DRIVE_2)
    print(f"refused: {caught.value}")

    # the plan itself: the output inverter becomes two fingers of the X1 widths
    arrangement = gates.arrange(plans.compose(plans.TH22_SU, plans.INVERTER, 2))
    count = sum(device is not None for row in plans.ROWS for device in plans.devices(arrangement.plan, row)[0])
    strips = [strip for row in plans.ROWS for strip in arrangement.strips[row]]
    left = min(strip["x"] for strip in strips)
    right = max(strip["x"] + sum(strip["gaps"]) + len(strip["columns"]) * gates.GAT_A for strip in strips)
    margin = min(left, arrangement.width - right)
    print(f"spk_th22_su_2 plan: {count} transistors, {arrangement.width} nm, Activ {margin} nm inside")
    assert count == 14
    assert arrangement.width == 9 * 480
    assert margin >= 105
    assert "spk_th22_su_2" not in catalog.CELLS
