# Draw step tests

from pathlib import Path

import klayout.db as db
import pytest

from spoke_gates import catalog, draw, gates, rowrules, tech

ROOT = Path(__file__).resolve().parents[1]
CELL = "spk_th22_su_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"


@pytest.fixture(scope="module")
def drawn():
    return draw.draw(CELL, catalog.CELLS[CELL], str(SCHEMATIC))


def draw_main(tmp_path):
    return draw.main(["--out", str(tmp_path / "gds"), "--schematics", str(ROOT / "cells"), CELL])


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


def test_cdl_devices():
    count = draw.cdl_devices(str(SCHEMATIC), CELL)
    print(f"{SCHEMATIC.name}: {count} devices")
    assert count == 12


def test_one_device_short(tmp_path):
    lines = SCHEMATIC.read_text().splitlines(keepends=True)
    dropped = next(index for index, line in enumerate(lines) if line.startswith("MN5 "))
    schematic = tmp_path / f"{CELL}.cdl"
    schematic.write_text("".join(lines[:dropped] + lines[dropped + 1:]))
    print(f"dropped {lines[dropped].split()[0]}, {draw.cdl_devices(str(schematic), CELL)} devices left")
    with pytest.raises(draw.DrawError, match=r"12 transistors drawn, 11 in ") as caught:
        draw.draw(CELL, catalog.CELLS[CELL], str(schematic))
    print(f"  {caught.value}")


def test_missing_schematic(tmp_path):
    schematic = tmp_path / f"{CELL}.cdl"
    with pytest.raises(draw.DrawError, match=r"not found") as caught:
        draw.draw(CELL, catalog.CELLS[CELL], str(schematic))
    print(caught.value)


def test_schematic_without_subckt(tmp_path):
    schematic = tmp_path / f"{CELL}.cdl"
    text = SCHEMATIC.read_text().replace(f".SUBCKT {CELL}", ".SUBCKT spk_other_1")
    schematic.write_text(text)
    with pytest.raises(draw.DrawError, match=rf"no \.SUBCKT {CELL}") as caught:
        draw.draw(CELL, catalog.CELLS[CELL], str(schematic))
    print(caught.value)


def own_variant(monkeypatch, weights):
    """Catalogue entry for CELL with its own weight spelling, also set in the catalogue."""
    params = dict(catalog.CELLS[CELL], weights=weights)
    assert gates.parse_weights(weights) == gates.parse_weights(catalog.CELLS[CELL]["weights"])
    monkeypatch.setattr(catalog, "CELLS", {CELL: params})
    return params


def test_error_layer_shape(tmp_path, monkeypatch):
    def broken(cell):
        raise RuntimeError("drawing failed on purpose")

    # KLayout catches the exception in produce_impl and draws it on the error layer.
    # The library keeps a variant for as long as a layout holds it, so the broken
    # drawing gets a weight spelling of its own to avoid reaching other tests.
    params = own_variant(monkeypatch, "1, 1")
    monkeypatch.setattr(gates, "draw_th22_su", broken)
    with pytest.raises(draw.DrawError, match=r"error layer") as caught:
        draw.draw(CELL, params, str(SCHEMATIC))
    print(caught.value)

    status = draw_main(tmp_path)
    print(f"draw.main returned {status}")
    assert status != 0
    assert list(tmp_path.rglob("*.gds*")) == []


def test_empty_cell(tmp_path, monkeypatch):
    params = own_variant(monkeypatch, "1 ,1")
    monkeypatch.setattr(gates, "draw_th22_su", lambda cell: None)
    with pytest.raises(draw.DrawError, match=r"empty") as caught:
        draw.draw(CELL, params, str(SCHEMATIC))
    print(caught.value)

    status = draw_main(tmp_path)
    print(f"draw.main returned {status}")
    assert status != 0
    assert list(tmp_path.rglob("*.gds*")) == []
