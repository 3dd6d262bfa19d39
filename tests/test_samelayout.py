# Same layout comparison tests

import os
import subprocess
import sys

import klayout.db as db
import pytest

from spoke_gates import catalog, samelayout

CELL = "cell_a"
BOXES = {(8, 0): [db.Box(0, 0, 1000, 200), db.Box(0, 3000, 1000, 3200)], (1, 0): [db.Box(100, 100, 900, 3100)]}
TEXTS = {(8, 25): [("A", 500, 100)]}


PICK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "second", "python")


def second_release():
    """The second interpreter of the build, which must be of another release than this one.

    It is SECOND_PYTHON, which make test sets to the build's pick, or else the
    pick that the build wrote.
    """
    python = os.environ.get("SECOND_PYTHON")
    if not python:
        if not os.path.isfile(PICK):
            pytest.fail(f"SECOND_PYTHON is not set and {PICK} is missing: run make test")
        with open(PICK) as stream:
            python = stream.read().strip()
    here = sys.version_info[:2]
    answer = subprocess.run([python, "-c", "import sys; print(*sys.version_info[:2])"], capture_output=True,
                            text=True)
    if answer.returncode != 0 or tuple(map(int, answer.stdout.split())) == here:
        pytest.fail(f"{python} does not run as a release other than {here}")
    return python


def write(folder, boxes=BOXES, texts=TEXTS, name=CELL, top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top or name)
    for (layer, datatype), shapes in boxes.items():
        for shape in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(shape)
    for (layer, datatype), labels in texts.items():
        for string, x, y in labels:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Text(string, db.Trans(x, y)))
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, name + ".gds"))


def run(tmp_path, capsys, python=None, cells=(CELL,)):
    status = samelayout.main([str(tmp_path / "a"), str(tmp_path / "b"), "--second-python",
                              python or second_release(), *cells])
    return status, capsys.readouterr().out


def moved(dx):
    first, *rest = BOXES[(8, 0)]
    return {**BOXES, (8, 0): [first.moved(dx, 0), *rest]}


def test_identical_layouts_pass(tmp_path, capsys):
    write(tmp_path / "a")
    write(tmp_path / "b")
    status, out = run(tmp_path, capsys)
    assert status == 0, out
    assert f"{CELL}: same, 4 shapes on 3 layers" in out
    assert sys.version.splitlines()[0] in out and "PASS: 1 of 1" in out


@pytest.mark.parametrize("side", ["a", "b"])
def test_shape_moved_one_unit_fails(tmp_path, capsys, side):
    write(tmp_path / "a", boxes=moved(1) if side == "a" else BOXES)
    write(tmp_path / "b", boxes=moved(1) if side == "b" else BOXES)
    status, out = run(tmp_path, capsys)
    assert status == 1
    # the sorted order puts the unmoved box at x 0 first, which only the other side holds
    other = "second" if side == "a" else "first"
    assert f"{CELL}: DIFFERENT: layer 8/0: polygon 0,0;0,200;1000,200;1000,0 only in {other}" in out
    assert "2 shape(s) differ on 1 layer(s)" in out and f"FAIL: 1 of 1 cells differ: {CELL}" in out


def test_layer_on_one_side_fails(tmp_path, capsys):
    write(tmp_path / "a")
    write(tmp_path / "b", boxes={**BOXES, (9, 0): [db.Box(0, 0, 10, 10)]})
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "layer 9/0: polygon 0,0;0,10;10,10;10,0 only in second" in out


def test_changed_text_fails(tmp_path, capsys):
    write(tmp_path / "a")
    write(tmp_path / "b", texts={(8, 25): [("B", 500, 100)]})
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "layer 8/25: text 'A' at 500,100 only in first" in out


def test_missing_gds_fails(tmp_path, capsys):
    write(tmp_path / "a")
    os.makedirs(tmp_path / "b")
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert f"{CELL}: DIFFERENT: {tmp_path / 'b' / CELL}.gds: missing" in out


@pytest.mark.parametrize("junk, message", [(b"junk", "not a GDS stream"), (b"\x00\x06\x00\x02junk", "unreadable")])
def test_garbled_gds_fails(tmp_path, capsys, junk, message):
    write(tmp_path / "a")
    write(tmp_path / "b")
    (tmp_path / "b" / f"{CELL}.gds").write_bytes(junk)
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert f"{CELL}: DIFFERENT: {tmp_path / 'b' / CELL}.gds: {message}" in out


def test_wrong_top_cell_fails(tmp_path, capsys):
    write(tmp_path / "a")
    write(tmp_path / "b", top="cell_b")
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "top cell is cell_b, not cell_a" in out


@pytest.mark.parametrize("extra, count", [(None, 0), ("cell_b", 2)])
def test_top_cell_count_fails(tmp_path, capsys, extra, count):
    write(tmp_path / "a")
    layout = db.Layout()
    if extra:
        layout.create_cell(CELL).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
        layout.create_cell(extra).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
    os.makedirs(tmp_path / "b")
    layout.write(str(tmp_path / "b" / f"{CELL}.gds"))
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert f"{count} top cells, not one" in out


def test_database_unit_fails(tmp_path, capsys):
    write(tmp_path / "a")
    write(tmp_path / "b")
    layout = db.Layout()
    layout.read(str(tmp_path / "b" / f"{CELL}.gds"))
    layout.dbu = 0.0005
    layout.write(str(tmp_path / "b" / f"{CELL}.gds"))
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "database unit 0.001 um in first, 0.0005 um in second" in out


def test_empty_cell_list_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(catalog, "CELLS", {})
    status, out = run(tmp_path, capsys, cells=())
    assert status == 1
    assert "no cells to compare" in out


def test_same_release_fails(tmp_path, capsys):
    write(tmp_path / "a")
    write(tmp_path / "b")
    status, out = run(tmp_path, capsys, python=sys.executable)
    assert status == 1
    assert "proves nothing across releases" in out
    assert f"{CELL}:" not in out


def test_missing_second_python_fails(tmp_path, capsys):
    write(tmp_path / "a")
    write(tmp_path / "b")
    status, out = run(tmp_path, capsys, python=str(tmp_path / "no-python"))
    assert status == 1
    assert "does not run" in out
