# Study report tests

import shutil

import pytest
from built import ROOT

from spoke_gates.seu import report, study

STUDY = ROOT / "doc" / "seu" / "study"
TABLES = ROOT / "doc" / "seu"
DOC = ROOT / "doc" / "seu_study.md"


@pytest.mark.parametrize("cell, node, kind", [
    ("spk_th22_su_1", "A", "input"), ("spk_th22_su_1", "qb", "storage"), ("spk_th22_su_1", "set1", "stack"),
    ("spk_th22_vb_1", "reset_b", "stack"), ("spk_th22_su_1", "keep_p", "keeper"),
    ("spk_th22_su_st_1", "schmitt_n", "Schmitt"), ("spk_th22_su_1", "Q", "Q"), ("spk_th23_su_1", "hold0_2", "keeper"),
    (study.KIT_CELL, "hold_n", "storage"), (study.KIT_CELL, "set_n", "gate output"),
    (study.KIT_CELL, "xhold.net14", "stack"),
])
def test_node_classes(cell, node, kind):
    assert report.node_class(cell, node) == kind


@pytest.mark.parametrize("cell, node", [(study.KIT_CELL, "qb"), ("spk_th22_su_1", "nonode"), ("spk_th22_su_1", "D")])
def test_unknown_node_has_no_class(cell, node):
    with pytest.raises(report.ReportError, match="no class"):
        report.node_class(cell, node)


def test_every_struck_node_has_a_class():
    for path in sorted(STUDY.glob("*.ta*.csv")):
        cell = path.name.split(".")[0]
        kinds = {report.node_class(cell, key[1]) for key in study.read(path)}
        print(f"{path.name}: {', '.join(sorted(kinds))}")


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_least_takes_the_lowest_upset_in_either_order(order):
    rows = dict(list({("s", "qb", "down"): {"high": 17.2}, ("s", "set1", "down"): {"high": 12.0},
                      ("s", "Q", "down"): {"high": None}}.items())[::order])
    assert report.least(rows, lambda key: True) == 12.0
    assert report.least(rows, lambda key: key[1] == "Q") is None
    assert report.where(rows, lambda key: True) == "12.00 (set1 down, s)"


def test_doc_holds_every_table_of_the_report():
    sections = report.sections(STUDY, TABLES)
    text = DOC.read_text()
    missing = [title for title, table in sections.items() if table not in text]
    print(f"{len(sections)} tables, missing from the study: {missing}")
    assert not missing


def test_report_refuses_a_study_that_strikes_other_rows(tmp_path):
    folder = tmp_path / "study"
    shutil.copytree(STUDY, folder)
    path = folder / "spk_th22_su_1.typ_1p20V_25C.ta200_tb50.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if ",keep_n,down," not in line))
    with pytest.raises(report.ReportError, match="other rows than CI"):
        report.classes_table(folder, TABLES)


def test_report_refuses_a_missing_table(tmp_path):
    folder = tmp_path / "study"
    shutil.copytree(STUDY, folder)
    (folder / "stage.csv").unlink()
    with pytest.raises(FileNotFoundError, match="stage.csv"):
        report.sections(folder, TABLES)


def test_report_refuses_a_garbled_spacing_table(tmp_path):
    path = tmp_path / "spacing.csv"
    path.write_text("# spacing\ncell,node_a,distance_um\nspk_th22_su_1,qb,0.130\n")
    with pytest.raises(ValueError, match="no header line"):
        report.spacing_table(path, STUDY)
