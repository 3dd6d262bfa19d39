# LEF generator tests

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from spoke_gates import catalog, draw, gates, lef, tech

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg_lef_test"
PORTS = ["Q", "VSS", "A", "VDD"]
KIT_CELL = "sg13g2_nand2_1"
KIT_PORTS = ["Y", "A", "B", "VDD", "VSS"]

INNER_WIRE = (0.24, 2.3, 0.56, 3.0)
VIAS = [(0.305, 2.555, 0.495, 2.745), (0.905, 2.555, 1.095, 2.745)]
STRAP = (0.3, 2.55, 1.1, 2.75)

# one gate under pin A (0.13 by 0.50 um) and one drain under pin Q (0.20 by 0.50 um)
GATE_ACTIV = (0.1, 0.6, 0.7, 1.1)
GATE_POLY = (0.35, 0.45, 0.48, 1.6)
GATE_PAD = (0.3, 1.5, 0.5, 1.76)
GATE_CONTACT = (0.32, 1.55, 0.48, 1.71)
DRAIN_ACTIV = (0.9, 0.7, 1.1, 1.2)
DRAIN_CONTACT = (0.92, 0.8, 1.08, 0.96)
GATE_AREA = 0.13 * 0.50
DRAIN_AREA = 0.20 * 0.50


def dbu(value):
    return round(value * 1000)


class Case:
    """Synthetic 1.44 by 3.78 cell with rails, pins A and Q, an inner wire and a Metal2 strap."""

    def __init__(self, folder, name=CELL):
        self.folder = folder
        self.gds = folder / f"{name}.gds"
        self.cdl = folder / f"{name}.cdl"
        self.out = folder / f"{name}.lef"
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

        self.box(tech.PR_BOUNDARY, 0, 0, 1.44, 3.78)
        self.pin("VSS", (0, -0.22, 1.44, 0.22), (0.72, 0))
        self.pin("VDD", (0, 3.56, 1.44, 4.0), (0.72, 3.78))
        self.pin("A", (0.24, 1.47, 0.56, 1.9), (0.4, 1.68))
        self.pin("Q", (0.88, 0.6, 1.12, 3.16), (1.0, 2.2))
        self.pin(None, (0.88, 1.47, 1.2, 1.9))
        self.box(tech.METAL1, *INNER_WIRE)
        for via in VIAS:
            self.box(tech.VIA1, *via)
        self.box(tech.METAL2, *STRAP)
        for layer, rect in ((tech.ACTIV, GATE_ACTIV), (tech.GATPOLY, GATE_POLY), (tech.GATPOLY, GATE_PAD),
                            (tech.CONT, GATE_CONTACT), (tech.ACTIV, DRAIN_ACTIV), (tech.CONT, DRAIN_CONTACT)):
            self.box(layer, *rect)

    def box(self, layer, left, bottom, right, top):
        shapes = self.cell.shapes(self.layout.layer(*layer))
        shapes.insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def label(self, text, x, y):
        shapes = self.cell.shapes(self.layout.layer(*tech.METAL1_LABEL))
        shapes.insert(db.Text(text, dbu(x), dbu(y)))

    def pin(self, name, rect, where=None):
        self.box(tech.METAL1, *rect)
        self.box(tech.METAL1_PIN, *rect)
        if name:
            self.label(name, *where)

    def save(self, ports=PORTS, subckt=None):
        self.layout.write(str(self.gds))
        write_cdl(self.cdl, subckt or self.cell.name, ports)
        return self


def write_cdl(path, name, ports):
    path.write_text(f"* {name}\n.SUBCKT {name} {' '.join(ports)}\n.ENDS\n")


def parse_macro(text, name):
    """Read SIZE, pins and obstructions of one macro from LEF text."""
    macro = {"size": None, "pins": {}, "obs": {}}
    inside = False
    pin = None
    layer = None
    obs = False
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[:2] == ["MACRO", name]:
            inside = True
        elif not inside:
            continue
        elif words[:2] == ["END", name]:
            break
        elif words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin = {"direction": None, "use": None, "shape": None, "rects": []}
            macro["pins"][words[1]] = pin
        elif words[0] == "END" and len(words) == 2 and pin is not None:
            pin = None
        elif words[0] == "OBS":
            obs = True
        elif words[0] == "LAYER":
            layer = words[1]
            if obs:
                macro["obs"].setdefault(layer, [])
        elif words[0] == "RECT":
            rect = tuple(float(word) for word in words[1:5])
            if obs:
                macro["obs"][layer].append(rect)
            elif pin is not None:
                pin["rects"].append(rect)
        elif pin is not None and words[0] in ("DIRECTION", "USE", "SHAPE"):
            pin[words[0].lower()] = words[1]
        elif pin is not None and words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAMODEL"):
            pin[words[0].lower()] = words[1] if words[0] == "ANTENNAMODEL" else float(words[1])
    assert inside, f"macro {name} not found"
    return macro


def bounding_box(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def test_pin_order_follows_cdl(case):
    for ports in (PORTS, ["VDD", "VSS", "A", "Q"]):
        case.save(ports)
        text = lef.write(case.gds, case.cdl, case.out)
        order = list(parse_macro(text, CELL)["pins"])
        print(f"CDL {ports} -> LEF {order}")
        assert order == ports


def test_directions_and_uses(case):
    pins = parse_macro(lef.write(case.save().gds, case.cdl, case.out), CELL)["pins"]
    expected = {
        "VDD": ("INOUT", "POWER", "ABUTMENT"),
        "VSS": ("INOUT", "GROUND", "ABUTMENT"),
        "Q": ("OUTPUT", "SIGNAL", None),
        "A": ("INPUT", "SIGNAL", None),
    }
    for name, (direction, use, shape) in expected.items():
        print(f"pin {name}: {pins[name]['direction']} {pins[name]['use']} {pins[name]['shape']}")
        assert (pins[name]["direction"], pins[name]["use"], pins[name]["shape"]) == (direction, use, shape)


def test_pin_rects(case):
    pins = parse_macro(lef.write(case.save().gds, case.cdl, case.out), CELL)["pins"]
    print("Q rects:", pins["Q"]["rects"])
    assert pins["A"]["rects"] == [(0.24, 1.47, 0.56, 1.9)]
    assert pins["VSS"]["rects"] == [(0.0, -0.22, 1.44, 0.22)]
    assert len(pins["Q"]["rects"]) == 2
    assert bounding_box(pins["Q"]["rects"]) == (0.88, 0.6, 1.2, 3.16)


def test_obs_holds_inner_metal(case):
    obs = parse_macro(lef.write(case.save().gds, case.cdl, case.out), CELL)["obs"]
    print("OBS:", obs)
    assert obs == {"Metal1": [INNER_WIRE], "Via1": VIAS, "Metal2": [STRAP]}


def test_header_and_macro(case):
    text = lef.write(case.save().gds, case.cdl, case.out)
    lines = text.splitlines()
    print("\n".join(lines[:16]))
    assert lines[0].startswith("#") and "spoke_gates.lef" in lines[0]
    assert all(line.startswith("#") for line in lines[:2])
    for statement in ("VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
                      "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {CELL} 0 0 ;",
                      "  SIZE 1.44 BY 3.78 ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"):
        assert statement in lines, statement
    assert text.endswith(f"END {CELL}\n\nEND LIBRARY\n")


def test_output_is_repeatable(case):
    case.save()
    second = case.folder / "again.lef"
    lef.write(case.gds, case.cdl, case.out)
    lef.write(case.gds, case.cdl, second)
    print(f"compared {case.out.name} and {second.name}, {case.out.stat().st_size} bytes")
    assert case.out.read_bytes() == second.read_bytes()


def test_command_line(case):
    case.save()
    command = [sys.executable, "-m", "spoke_gates.lef", str(case.gds), str(case.cdl), str(case.out)]
    passed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(passed.stdout, passed.stderr)
    assert passed.returncode == 0
    assert case.out.read_text() == lef.build(case.gds, case.cdl)

    case.out.unlink()
    rejected = subprocess.run(command + ["--output-port", "Z"], cwd=ROOT, capture_output=True, text=True)
    print(rejected.stderr)
    assert rejected.returncode == 1
    assert "error" in rejected.stderr
    assert not case.out.exists()


# Each failure edits the synthetic cell or its files before the run.
def no_gds(case):
    case.save()
    case.gds.unlink()


def no_cdl(case):
    case.save()
    case.cdl.unlink()


def two_top_cells(case):
    case.layout.create_cell("stray")
    case.save()


def port_without_pin(case):
    case.save(PORTS + ["B"])


def pin_without_label(case):
    case.pin(None, (0.24, 0.6, 0.56, 1.0))
    case.save()


def label_on_no_pin(case):
    case.label("A", 0.4, 2.4)
    case.save()


def two_labels_on_one_shape(case):
    case.label("B", 0.45, 1.8)
    case.save(PORTS + ["B"])


def subckt_name_differs(case):
    case.save(subckt="sg_other")


def no_prboundary(case):
    case.layout.clear_layer(case.layout.layer(*tech.PR_BOUNDARY))
    case.save()


def boundary_off_row(case):
    case.layout.clear_layer(case.layout.layer(*tech.PR_BOUNDARY))
    case.box(tech.PR_BOUNDARY, 0, 0, 1.44, 3.6)
    case.save()


def shorted_pins(case):
    case.box(tech.METAL1, 0.5, 1.55, 0.9, 1.71)
    case.save()


def input_gates_nothing(case):
    case.layout.clear_layer(case.layout.layer(*tech.CONT))
    case.box(tech.CONT, *DRAIN_CONTACT)
    case.save()


def output_without_drain(case):
    case.layout.clear_layer(case.layout.layer(*tech.CONT))
    case.box(tech.CONT, *GATE_CONTACT)
    case.save()


def garbled_gds(case):
    case.save()
    case.gds.write_bytes(b"not a stream file\n" * 8)


FAILURES = [shorted_pins, no_gds, no_cdl, two_top_cells, port_without_pin, pin_without_label, label_on_no_pin,
            two_labels_on_one_shape, subckt_name_differs, no_prboundary, boundary_off_row, input_gates_nothing,
            output_without_drain, garbled_gds]


@pytest.mark.parametrize("failure", FAILURES, ids=[failure.__name__ for failure in FAILURES])
def test_failure_writes_nothing(case, failure):
    failure(case)
    before = sorted(case.folder.iterdir())
    with pytest.raises(lef.LefError) as error:
        lef.write(case.gds, case.cdl, case.out)
    print(f"{failure.__name__}: {error.value}")
    assert not case.out.exists()
    assert sorted(case.folder.iterdir()) == before


# Compare with the kit's own abstracts
KIT_CELLS = {
    "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_inv_2": ["Y", "A", "VDD", "VSS"],
}


@pytest.fixture(scope="module")
def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set to compare with the kit's LEF"
    library = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    kit_gds = library / "gds" / "sg13g2_stdcell.gds"
    kit_lef = library / "lef" / "sg13g2_stdcell.lef"
    assert kit_gds.is_file() and kit_lef.is_file(), f"stdcell GDS or LEF missing under {library}"
    layout = db.Layout()
    layout.read(str(kit_gds))
    return layout, kit_lef.read_text()


def kit_macros(kit_library, folder, name):
    """Our LEF of one kit cell beside the kit's own."""
    layout, kit_text = kit_library
    gds = folder / f"{name}.gds"
    cdl = folder / f"{name}.cdl"
    layout.cell(name).write(str(gds))
    write_cdl(cdl, name, KIT_CELLS[name])
    ours = lef.write(gds, cdl, folder / f"{name}.lef", output_port="Y")
    print(f"wrote LEF of {name} from the kit's GDS")
    return parse_macro(ours, name), parse_macro(kit_text, name)


@pytest.fixture(scope="module")
def kit_nand2(kit_library, tmp_path_factory):
    return kit_macros(kit_library, tmp_path_factory.mktemp("kit"), KIT_CELL)


def test_kit_nand2_size(kit_nand2):
    ours, kit = kit_nand2
    print(f"SIZE ours {ours['size']} kit {kit['size']}")
    assert ours["size"] == kit["size"]


def test_kit_nand2_pin_order(kit_nand2):
    ours, kit = kit_nand2
    print(f"pins ours {list(ours['pins'])} kit {list(kit['pins'])}")
    assert list(ours["pins"]) == KIT_PORTS
    assert ours["pins"]["Y"]["direction"] == kit["pins"]["Y"]["direction"] == "OUTPUT"


@pytest.mark.parametrize("pin", ["Y", "A", "B"])
def test_kit_nand2_pin_box(kit_nand2, pin):
    ours, kit = kit_nand2
    mine = bounding_box(ours["pins"][pin]["rects"])
    theirs = bounding_box(kit["pins"][pin]["rects"])
    print(f"pin {pin} box ours {mine} kit {theirs}")
    assert mine == theirs


# The kit's figures are a second measurement of the same areas.
@pytest.mark.parametrize("name", list(KIT_CELLS))
def test_kit_antenna_figures(kit_library, tmp_path, name):
    ours, kit = kit_macros(kit_library, tmp_path, name)
    for port in KIT_CELLS[name]:
        if port in ("VDD", "VSS"):
            continue
        key = "antennadiffarea" if port == "Y" else "antennagatearea"
        print(f"{name} {port} {key}: ours {ours['pins'][port].get(key)} kit {kit['pins'][port].get(key)}")
        assert ours["pins"][port][key] == pytest.approx(kit["pins"][port][key], abs=1e-4)
        if port != "Y":
            assert ours["pins"][port]["antennamodel"] == kit["pins"][port]["antennamodel"] == "OXIDE1"


def test_antenna_figures(case):
    pins = parse_macro(lef.write(case.save().gds, case.cdl, case.out), CELL)["pins"]
    print(f"A gate {pins['A'].get('antennagatearea')} um2, Q drain {pins['Q'].get('antennadiffarea')} um2")
    assert pins["A"]["antennagatearea"] == pytest.approx(GATE_AREA, rel=1e-6)
    assert pins["Q"]["antennadiffarea"] == pytest.approx(DRAIN_AREA, rel=1e-6)
    assert "antennadiffarea" not in pins["A"] and "antennagatearea" not in pins["Q"]
    assert "antennagatearea" not in pins["VDD"] and "antennadiffarea" not in pins["VSS"]


def cdl_gate_area(path, cell, net):
    """W times L summed over the devices of a CDL subcircuit whose gate is net, in um2."""
    scale = {"u": 1.0, "n": 1e-3}
    total, inside = 0.0, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
        elif words[0].upper() == ".ENDS":
            inside = False
        elif inside and words[0].upper().startswith("M") and words[2] == net:
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            width, length = (float(sizes[key][:-1]) * scale[sizes[key][-1]] for key in ("w", "l"))
            total += width * length
    return total


# Every input's gate area, against the W times L of its CDL devices
@pytest.mark.parametrize("name", list(catalog.CELLS))
def test_input_antenna_figures(tmp_path, name):
    gds = tmp_path / f"{name}.gds"
    draw.write(*draw.draw(name, catalog.CELLS[name]), gds)
    cdl = ROOT / "cells" / f"{name}.cdl"
    pins = parse_macro(lef.write(gds, cdl, tmp_path / f"{name}.lef"), name)["pins"]
    inputs = [port for port in pins if port not in ("Q", "VDD", "VSS")]
    assert inputs
    for port in inputs:
        expected = cdl_gate_area(cdl, name, port)
        print(f"{name} {port}: LEF {pins[port]['antennagatearea']} um2, CDL {expected:.4f} um2")
        assert pins[port]["antennagatearea"] == pytest.approx(expected, rel=1e-6)


def test_th22_antenna_figures(tmp_path):
    name = "spk_th22_su_1"
    gds = tmp_path / f"{name}.gds"
    draw.write(*draw.draw(name, catalog.CELLS[name]), gds)
    cdl = ROOT / "cells" / f"{name}.cdl"
    pins = parse_macro(lef.write(gds, cdl, tmp_path / f"{name}.lef"), name)["pins"]

    # A and B each gate a stack device and a hold device in both rows: 0.13 x (0.74 + 1.12 + 0.42 + 0.42)
    for port in ("A", "B"):
        expected = cdl_gate_area(cdl, name, port)
        print(f"{port}: LEF {pins[port]['antennagatearea']} um2, CDL {expected:.4f} um2")
        assert expected == pytest.approx(0.351)
        assert pins[port]["antennagatearea"] == pytest.approx(expected, rel=1e-6)

    # Q drains the output inverter only, from its end region 0.34 um long (Cnt.c + Cnt.a + Cnt.f)
    drain = (tech.CNT_C + tech.CNT_A + tech.CNT_F) * (0.74 + 1.12)
    print(f"Q: LEF {pins['Q']['antennadiffarea']} um2, drawn regions {drain:.4f} um2")
    assert pins["Q"]["antennadiffarea"] == pytest.approx(drain, rel=1e-6)


def test_pin_takes_whole_net(case):
    # a Metal1 stub drawn off the pin purpose but touching pin Q
    case.box(tech.METAL1, 1.12, 0.6, 1.3, 0.9)
    case.save()
    macro = parse_macro(lef.write(case.gds, case.cdl, case.out), CELL)
    print("Q rects:", macro["pins"]["Q"]["rects"])
    assert bounding_box(macro["pins"]["Q"]["rects"])[2] == 1.3
    assert all(rect[2] <= 0.56 for rect in macro["obs"]["Metal1"])


# Net count of the draw step's fault checks
def test_net_count_empty_cell():
    layout = db.Layout()
    cell = layout.create_cell("empty")
    with pytest.raises(lef.LefError, match=r"cell empty holds no shapes") as caught:
        lef.net_count(layout, cell)
    print(caught.value)


def test_net_count_sees_a_cut_contact():
    name = "spk_th22_su_1"
    layout, top = draw.draw(name, catalog.CELLS[name])
    before = lef.net_count(layout, top)

    # cut the one contact on the keeper's gate pad, at the Q column's pad
    plan = gates.check_gate(2, "1,1", "su", "inverter", 1)
    arrangement = gates.arrange(plan)
    x = arrangement.column_x[2] + gates.HALF_GATE + tech.nm(plan.pads[2].shift)
    y = tech.nm(plan.pads[2].y)
    probe = db.Box(x - 10, y - 10, x + 10, y + 10)
    shapes = top.shapes(layout.layer(*tech.CONT))
    cut = [shape for shape in shapes.each() if shape.bbox().overlaps(probe)]
    assert len(cut) == 1
    shapes.erase(cut[0])
    after = lef.net_count(layout, top)
    print(f"{name}: {before} nets, {after} with the keeper gate contact cut")
    assert (before, after) == (10, 11)
