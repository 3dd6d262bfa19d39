# Row-rule tests

import klayout.db as db
import pytest

from spoke_gates import rowrules, tech

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_dlhq_1")


@pytest.fixture(scope="module")
def kit():
    layout = db.Layout()
    layout.read(rowrules.kit_gds())
    return layout


def copy_cell(kit, name):
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return layout, cell


def edit_layer(layout, cell, spec, change):
    index = layout.layer(*spec)
    region = change(rowrules.layer_region(layout, cell, spec))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def move_label(layout, cell, name, x, y):
    shapes = cell.shapes(layout.layer(*tech.METAL1_LABEL))
    for shape in shapes.each():
        if shape.is_text() and shape.text_string == name:
            shape.text_pos = db.Vector(x, y)
            return
    raise AssertionError(f"label {name} not found")


def rules_of(found):
    return {line.split(":")[0] for line in found}


def box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


# inv_1 is 1.44 um wide, and every edit moves one edge by a single 5 nm step
MUTATIONS = {
    "boundary": (tech.PR_BOUNDARY, lambda r: box(0, 0, 1440, 3785)),
    "site": (tech.PR_BOUNDARY, lambda r: box(0, 0, 1445, 3780)),
    "rail": (tech.METAL1, lambda r: r - box(0, -220, 1440, -215)),
    "tie activ": (tech.ACTIV, lambda r: r - box(0, -150, 1440, 150) + box(0, -155, 1440, 145)),
    "tie cont": (tech.CONT, lambda r: r - box(640, -80, 800, 80) + box(645, -80, 805, 80)),
    "tie psd": (tech.PSD, lambda r: r - box(1505, -180, 1510, 180)),
    "nwell": (tech.NWELL, lambda r: r + box(-240, 1745, 1680, 1750)),
    "pmos psd": (tech.PSD, lambda r: r - box(-70, 1760, -65, 3600)),
    "pin access": (tech.METAL1_PIN, lambda r: r - box(855, 610, 860, 3175)),
}


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_cell_clean(kit, name):
    found = rowrules.violations(rowrules.measure(kit, name))
    print(f"{name}: {len(found)} violations")
    for line in found:
        print("   ", line)
    assert found == []


def test_unchanged_copy_clean(kit):
    layout, cell = copy_cell(kit, "sg13g2_inv_1")
    assert rowrules.violations(rowrules.measure(layout, cell)) == []


@pytest.mark.parametrize("rule", sorted(MUTATIONS))
def test_one_step_past_limit(kit, rule):
    layout, cell = copy_cell(kit, "sg13g2_inv_1")
    spec, change = MUTATIONS[rule]
    edit_layer(layout, cell, spec, change)
    found = rowrules.violations(rowrules.measure(layout, cell))
    print(f"{rule}: {found}")
    assert rule in rules_of(found)
    assert rules_of(found) <= set(rowrules.RULES)


def test_psd_over_vdd_tie(kit):
    layout, cell = copy_cell(kit, "sg13g2_inv_1")
    edit_layer(layout, cell, tech.PSD, lambda r: r + box(0, 3625, 1440, 3635))
    found = rowrules.violations(rowrules.measure(layout, cell))
    print(found)
    assert any(line.startswith("tie psd") and "VDD tie" in line for line in found)


def test_label_outside_pin(kit):
    layout, cell = copy_cell(kit, "sg13g2_inv_1")

    # step the A label 5 nm below its pin (0.31..0.625 x 1.52..1.85 um)
    move_label(layout, cell, "A", 480, 1515)
    found = rowrules.violations(rowrules.measure(layout, cell))
    print(found)
    assert "pin label" in rules_of(found)


def test_no_pins_fails(kit):
    layout, cell = copy_cell(kit, "sg13g2_inv_1")
    cell.shapes(layout.layer(*tech.METAL1_PIN)).clear()
    found = rowrules.violations(rowrules.measure(layout, cell))
    print(found)
    assert "pin label: no pin shape carries a VDD label" in found


def test_missing_gds(tmp_path):
    with pytest.raises(rowrules.RowRuleError, match="not found"):
        rowrules.check_gds(str(tmp_path / "absent.gds"), "sg13g2_inv_1")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    with pytest.raises(rowrules.RowRuleError):
        rowrules.check_gds(str(path), "sg13g2_inv_1")


def test_missing_cell():
    with pytest.raises(rowrules.RowRuleError, match="sg13g2_nocell_1"):
        rowrules.check_gds(rowrules.kit_gds(), "sg13g2_nocell_1")


def test_missing_boundary(kit, tmp_path):
    layout, cell = copy_cell(kit, "sg13g2_inv_1")
    cell.shapes(layout.layer(*tech.PR_BOUNDARY)).clear()
    path = str(tmp_path / "inv_no_boundary.gds")
    layout.write(path)
    with pytest.raises(rowrules.RowRuleError, match="prBoundary"):
        rowrules.check_gds(path, "sg13g2_inv_1")


def test_check_gds_clean():
    assert rowrules.check_gds(rowrules.kit_gds(), "sg13g2_inv_1") == []


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rowrules.RowRuleError, match="PDK_ROOT"):
        rowrules.kit_gds()


def test_pdk_root_wrong(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(rowrules.RowRuleError, match="not found"):
        rowrules.kit_gds()



def test_nwell_side_short(kit):
    layout, cell = copy_cell(kit, "sg13g2_inv_1")

    # pull the left NWell edge 5 nm inside the 0.24 um reach
    edit_layer(layout, cell, tech.NWELL, lambda r: r - box(-240, 1750, -235, 4170))
    found = rowrules.violations(rowrules.measure(layout, cell))
    print(found)
    assert any(line.startswith("nwell: NWell left edge") for line in found)


def test_nwell_side_further_out(kit):
    layout, cell = copy_cell(kit, "sg13g2_inv_1")

    # reach 0.30 um past the right side, as sg13g2_dlhq_1 does
    edit_layer(layout, cell, tech.NWELL, lambda r: r + box(1680, 1750, 1740, 4170))
    assert rowrules.violations(rowrules.measure(layout, cell)) == []
