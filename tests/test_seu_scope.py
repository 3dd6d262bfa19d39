# CI strike scope tests

import pytest

from spoke_gates import catalog
from spoke_gates.characterise import corners
from spoke_gates.seu import scope

TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLOW = corners.Corner("slow_1p08V_125C", "ss", 1.08, 125)
KNOWN = [TYPICAL, SLOW]
REASON = 'reason = "struck at the slow corner in make study"'


def row(kind, cell, extra=""):
    return f'[[spec]]\nname = "{kind}_{cell}"\nfigure = "strike_{cell}.runs"\nmax = 1\n{extra}\n'


def config(tmp_path, text):
    path = tmp_path / "spoke_gates.toml"
    path.write_text(text)
    return path


def test_committed_scope():
    for cell in catalog.CELLS:
        found = scope.ci_corners(cell)
        print(f"{cell}: struck in CI at {', '.join(found)}")
        assert found and found[0] == "typ_1p20V_25C"
    assert scope.ci_corners("spk_th22_su_1") == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert scope.ci_corners("spk_th33_su_1") == ["typ_1p20V_25C"]
    assert scope.ci_corners("spk_th23w2_su_1") == ["typ_1p20V_25C"]


def test_rows_without_corners_take_every_corner(tmp_path):
    path = config(tmp_path, row("strike_runs", "cell") + row("strike_table", "cell"))
    assert scope.ci_corners("cell", path, KNOWN) == ["typ_1p20V_25C", "slow_1p08V_125C"]


@pytest.mark.parametrize("listed, expected", [
    ('["slow_1p08V_125C"]', ["slow_1p08V_125C"]),
    ('["slow_1p08V_125C", "typ_1p20V_25C"]', ["typ_1p20V_25C", "slow_1p08V_125C"]),
    ('["typ_1p20V_25C", "slow_1p08V_125C"]', ["typ_1p20V_25C", "slow_1p08V_125C"]),
])
def test_rows_name_their_corners_in_the_specification_order(tmp_path, listed, expected):
    extra = f"corners = {listed}\n{REASON}"
    path = config(tmp_path, row("strike_runs", "cell", extra) + row("strike_table", "cell", extra))
    found = scope.ci_corners("cell", path, KNOWN)
    print(f"{listed} gives {found}")
    assert found == expected


CORNERS = f'corners = ["typ_1p20V_25C"]\n{REASON}'
FAULTS = {
    "no table row": (row("strike_runs", "cell"), r"0 rows named strike_table_cell, not one"),
    "no runs row": (row("strike_table", "cell"), r"0 rows named strike_runs_cell, not one"),
    "two table rows": (row("strike_runs", "cell") + row("strike_table", "cell") * 2,
                       r"2 rows named strike_table_cell, not one"),
    "rows that disagree": (row("strike_runs", "cell") + row("strike_table", "cell", CORNERS),
                           r"strike_runs_cell names corners \['typ_1p20V_25C', 'slow_1p08V_125C'\] and "
                           r"strike_table_cell \['typ_1p20V_25C'\]"),
    "rows that disagree the other way": (row("strike_runs", "cell", CORNERS) + row("strike_table", "cell"),
                                         r"strike_runs_cell names corners \['typ_1p20V_25C'\] and "
                                         r"strike_table_cell \['typ_1p20V_25C', 'slow_1p08V_125C'\]"),
    "unknown corner": (row("strike_runs", "cell", f'corners = ["fast_nokit"]\n{REASON}') +
                       row("strike_table", "cell", f'corners = ["fast_nokit"]\n{REASON}'),
                       r"names corner fast_nokit, which the specification does not have"),
    "no reason": (row("strike_runs", "cell", 'corners = ["typ_1p20V_25C"]') +
                  row("strike_table", "cell", 'corners = ["typ_1p20V_25C"]'),
                  r"strike_runs_cell names its corners without a reason"),
    "empty list": (row("strike_runs", "cell", f"corners = []\n{REASON}") + row("strike_table", "cell"),
                   r"names its corners as \[\], not a list of names"),
    "a name that is no string": (row("strike_runs", "cell", f"corners = [1]\n{REASON}") +
                                 row("strike_table", "cell"), r"names its corners as \[1\]"),
    "garbled file": ("[[spec]\nname = ", r"cannot be read"),
}


@pytest.mark.parametrize("case", list(FAULTS))
def test_faulty_scope_fails(tmp_path, case):
    text, message = FAULTS[case]
    with pytest.raises(scope.ScopeError, match=message) as caught:
        scope.ci_corners("cell", config(tmp_path, text), KNOWN)
    print(f"{case}: {caught.value}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(scope.ScopeError, match="cannot be read") as caught:
        scope.ci_corners("cell", tmp_path / "absent.toml", KNOWN)
    print(caught.value)
