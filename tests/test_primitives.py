# Primitive PCell tests

import pytest

from spoke_gates import draw, gates, plans, tech
from spoke_gates.primitives import ParameterError

NMOS, PMOS = tech.NMOS, tech.PMOS

# the two strips of spk_th22_su_1, as its renderer places them
TH22_STRIPS = {row: params for row, params, _ in
               gates.stack_parameters(gates.arrange(plans.compose(plans.TH22_SU, plans.INVERTER)))}


# Parameter sets that must draw, most of them on a limit
DRAWN = {
    "single nmos": ("MosStack", {"device": NMOS, "widths": "0.74", "gaps": "0.34,0.34"}),
    "th22 nmos strip": ("MosStack", TH22_STRIPS["nmos"]),
    "th22 pmos strip": ("MosStack", TH22_STRIPS["pmos"]),
    "width at Act.a": ("MosStack", {"device": NMOS, "widths": "0.15", "gaps": "0.23,0.23", "contacted": "0,0"}),
    "nmos at row limit": ("MosStack", {"device": NMOS, "widths": "0.96", "gaps": "0.34,0.34"}),
    "pmos at row limit": ("MosStack", {"device": PMOS, "widths": "1.24", "gaps": "0.34,0.34"}),
    "contacted gap at limit": ("MosStack", {"device": NMOS, "widths": "0.74,0.74", "gaps": "0.34,0.38,0.34"}),
    "one contact": ("ContactRow", {"count": 1}),
    "contact pitch at limit": ("ContactRow", {"count": 3, "pitch": 0.34}),
    "horizontal contacts": ("ContactRow", {"count": 2, "direction": "horizontal"}),
    "substrate tie, one site": ("Tie", {"width": 0.48, "kind": "substrate"}),
    "well tie, two sites": ("Tie", {"width": 0.96, "kind": "well"}),
}

# Parameter sets one grid step past a limit, with the text the refusal must carry
REFUSED = {
    "zero width": ("MosStack", {"device": NMOS, "widths": "0", "gaps": "0.34,0.34"},
                   r"width 0(\.0)? um is below Act\.a \(0\.15 um\)"),
    "width below Act.a": ("MosStack", {"device": NMOS, "widths": "0.145", "gaps": "0.23,0.23", "contacted": "0,0"},
                          r"width 0\.145 um is below Act\.a \(0\.15 um\)"),
    "nmos above row limit": ("MosStack", {"device": NMOS, "widths": "0.965", "gaps": "0.34,0.34"},
                             r"width 0\.965 um is above the 0\.96 um"),
    "pmos above row limit": ("MosStack", {"device": PMOS, "widths": "1.245", "gaps": "0.34,0.34"},
                             r"width 1\.245 um is above the 1\.24 um"),
    "unknown device": ("MosStack", {"device": "nokit_nmos", "widths": "0.74", "gaps": "0.34,0.34"},
                       r"unknown device 'nokit_nmos'"),
    "empty stack": ("MosStack", {"device": NMOS, "widths": "", "gaps": "0.34"},
                    r"needs at least one device"),
    "contacted gap short": ("MosStack", {"device": NMOS, "widths": "0.74,0.74", "gaps": "0.34,0.375,0.34"},
                            r"0\.375 um long, below 0\.38"),
    "contacted end short": ("MosStack", {"device": NMOS, "widths": "0.74", "gaps": "0.335,0.34"},
                            r"0\.335 um long, below 0\.34"),
    "no contacts": ("ContactRow", {"count": 0},
                    r"needs one contact or more, got 0"),
    "contact pitch short": ("ContactRow", {"count": 3, "pitch": 0.335},
                            r"pitch 0\.335 um is below .*\(0\.34 um\)"),
    "tie off the site grid": ("Tie", {"width": 0.485, "kind": "substrate"},
                              r"0\.485 um is not a whole number of 0\.48 um sites"),
    "unknown tie kind": ("Tie", {"width": 0.96, "kind": "ring"},
                         r"kind must be substrate or well, got 'ring'"),
}


@pytest.mark.parametrize("case", list(DRAWN))
def test_draws(case, tmp_path):
    name, params = DRAWN[case]
    path = tmp_path / "x.gds"
    print(f"{case}: {name} {params}")
    layout, top = draw.draw_primitive(name, params, str(path))

    # check the file and the shapes
    box = top.dbbox()
    print(f"  drawn {box.width():.3f} x {box.height():.3f} um -> {path.name}")
    assert path.is_file() and path.stat().st_size > 0
    assert not top.is_empty()

    # count gates against widths
    if name == "MosStack":
        widths = [item for item in params["widths"].split(",") if item.strip()]
        found = draw.gate_count(layout, top)
        print(f"  {found} gates for {len(widths)} widths")
        assert found == len(widths)


@pytest.mark.parametrize("case", list(REFUSED))
def test_refused(case, tmp_path):
    name, params, message = REFUSED[case]
    path = tmp_path / "x.gds"
    print(f"{case}: {name} {params}")
    with pytest.raises(ParameterError) as caught:
        draw.draw_primitive(name, params, str(path))
    print(f"  refused: {caught.value}")

    # nothing may be left behind, not even a partial file
    assert list(tmp_path.iterdir()) == []

    # the message must name the value and the limit as the rule states them
    assert caught.match(message)


def test_path_object(tmp_path):
    path = tmp_path / "x.gds"
    print(f"Tie drawn to a pathlib.Path ({path.name})")
    draw.draw_primitive("Tie", {"width": 0.48, "kind": "well"}, path)
    assert path.is_file()


# Integer geometry
@pytest.mark.parametrize("value, units", [(0.005, 5), (3.84, 3840), (-0.05, -50), (1.02, 1020), (0, 0)])
def test_nm_exact(value, units):
    print(f"{value} um -> {tech.nm(value)} nm")
    assert tech.nm(value) == units


@pytest.mark.parametrize("value", [0.004, 0.0051, 1.0225, "0.34", None, True])
def test_nm_refuses(value):
    with pytest.raises(ValueError) as caught:
        tech.nm(value)
    print(f"{value!r}: {caught.value}")


# An odd number of grid steps leaves the larger half above; a tie goes to the lower grid line
@pytest.mark.parametrize("length, half", [(0, 0), (5, 0), (10, 5), (425, 210), (430, 215), (-5, -5)])
def test_halve(length, half):
    print(f"half of {length} nm is {tech.halve(length)} nm")
    assert tech.halve(length) == half
    assert length - tech.halve(length) >= tech.halve(length)


@pytest.mark.parametrize("position, grid_line", [(719, 480), (720, 480), (721, 960), (1105, 960), (0, 0)])
def test_nearest(position, grid_line):
    print(f"{position} nm is nearest {tech.nearest(position, 480)} nm")
    assert tech.nearest(position, 480) == grid_line


@pytest.mark.parametrize("length, text", [(3840, "3.84"), (5, "0.005"), (-50, "-0.05"), (2000, "2"), (0, "0")])
def test_um_text(length, text):
    assert tech.um_text(length) == text
    assert tech.nm(float(text)) == length


@pytest.mark.parametrize("coordinates, message", [
    ((0, 0, 3.84, 100), r"3\.84 is not a whole number of nanometres"),
    ((0, 0, 3842, 100), r"3842 nm is off the 5 nm grid"),
    ((0, 0, True, 100), r"True is not a whole number"),
])
def test_box_refuses_floats_and_off_grid(coordinates, message):
    import klayout.db as db
    from spoke_gates.primitives import box
    layout = db.Layout()
    cell = layout.create_cell("case")
    with pytest.raises(ParameterError, match=message) as caught:
        box(cell, tech.ACTIV, *coordinates)
    print(caught.value)
    assert cell.is_empty()


def test_box_refuses_other_database_unit():
    import klayout.db as db
    from spoke_gates.primitives import box
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(ParameterError, match=r"database unit is 0\.005 um") as caught:
        box(layout.create_cell("case"), tech.ACTIV, 0, 0, 100, 100)
    print(caught.value)
