# Tests of the pick of the second Python release

import os
import subprocess
import sys
from pathlib import Path

import pytest

from spoke_gates import secondpython

ROOT = Path(__file__).resolve().parents[1]
BUILD = "%d.%d" % sys.version_info[:2]


def fake(folder, name, text, status=0, executable=True):
    """A small script named name in folder that prints text and exits with status."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / name
    script.write_text(f"#!/bin/sh\nprintf '%s' '{text}'\nexit {status}\n")
    script.chmod(0o755 if executable else 0o644)
    return str(script)


def search(*folders):
    return os.pathsep.join(str(folder) for folder in folders)


def test_first_other_release_on_path(tmp_path):
    same = fake(tmp_path / "a", "python3.11", BUILD + "\n")
    broken = fake(tmp_path / "a", "python3.9", "oops\n")
    first = fake(tmp_path / "b", "python3.1", "3.1\n")
    fake(tmp_path / "b", "python3.2", "3.2\n")
    python, release, tried = secondpython.pick(BUILD, search(tmp_path / "a", tmp_path / "b"), str(tmp_path / "none"))
    assert (python, release) == (first, "3.1")
    assert tried == [f"{broken} (gave no release)", f"{same} ({BUILD})"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_path_order_comes_before_the_release(tmp_path, order):
    scripts = {"a": fake(tmp_path / "a", "python3.20", "3.20\n"), "b": fake(tmp_path / "b", "python3.1", "3.1\n")}
    python, _, _ = secondpython.pick(BUILD, search(*(tmp_path / name for name in order)), str(tmp_path / "none"))
    assert python == scripts[order[0]]


def test_system_folder_after_path(tmp_path):
    fake(tmp_path / "a", "python3.11", BUILD + "\n")
    system = fake(tmp_path / "system", "python3.5", "3.5\n")
    python, release, _ = secondpython.pick(BUILD, search(tmp_path / "a"), str(tmp_path / "system"))
    assert (python, release) == (system, "3.5")


def test_only_python3_n_that_runs_is_taken(tmp_path):
    folder = tmp_path / "a"
    fake(folder, "python3", "3.1\n")
    fake(folder, "python3.1-config", "3.1\n")
    fake(folder, "python3.1", "3.1\n", executable=False)
    fake(folder, "python3.2", "3.2\n", status=1)
    fake(folder, "python3.3", "3.3.1\n")
    fake(folder, "python3.4", "3.4\n3.4\n")
    taken = fake(folder, "python3.5", "3.5\n")
    python, release, tried = secondpython.pick(BUILD, search(folder), str(tmp_path / "none"))
    assert (python, release) == (taken, "3.5")
    assert [entry.split(" ", 1)[1] for entry in tried] == ["(gave no release)"] * 3


def test_none_fails_naming_what_it_tried(tmp_path):
    same = fake(tmp_path / "a", "python3.11", BUILD + "\n")
    broken = fake(tmp_path / "system", "python3.9", "", status=127)
    with pytest.raises(secondpython.PickError) as error:
        secondpython.pick(BUILD, search(tmp_path / "a"), str(tmp_path / "system"))
    message = str(error.value)
    assert f"tried {same} ({BUILD}), {broken} (gave no release); set SECOND_PYTHON" in message
    assert "\n" not in message


def test_empty_search_fails(tmp_path):
    with pytest.raises(secondpython.PickError, match="tried none, as there are none; set SECOND_PYTHON"):
        secondpython.pick(BUILD, "", str(tmp_path / "none"))


# the command that the build runs
def run(tmp_path, monkeypatch, capsys, path, second=None):
    monkeypatch.setenv("PATH", path)
    if second is None:
        monkeypatch.delenv("SECOND_PYTHON", raising=False)
    else:
        monkeypatch.setenv("SECOND_PYTHON", second)
    out = tmp_path / "pick" / "python"
    status = secondpython.main(["--out", str(out), "--system", str(tmp_path / "none")])
    return status, capsys.readouterr().out, out


def test_command_writes_and_prints_the_pick(tmp_path, monkeypatch, capsys):
    other = fake(tmp_path / "a", "python3.1", "3.1\n")
    status, out, pick = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"))
    assert status == 0
    assert out == (f"second: {other}, release 3.1, the first python3.N on PATH or in {tmp_path / 'none'} "
                   f"of a release other than the build's {BUILD}\n")
    assert pick.read_text() == other + "\n"


def test_command_fails_with_one_line(tmp_path, monkeypatch, capsys):
    same = fake(tmp_path / "a", "python3.11", BUILD + "\n")
    status, out, pick = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"))
    assert status == 1
    assert out.count("\n") == 1
    assert out.startswith("second: FAIL: no python3.N of a release other than")
    assert f"tried {same} ({BUILD}); set SECOND_PYTHON" in out
    assert not pick.exists()


def test_command_rewrites_the_pick_only_when_it_changes(tmp_path, monkeypatch, capsys):
    first = fake(tmp_path / "a", "python3.1", "3.1\n")
    status, _, pick = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"))
    assert status == 0
    os.utime(pick, (1000, 1000))
    run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"))
    assert pick.stat().st_mtime == 1000
    other = fake(tmp_path / "b", "python3.2", "3.2\n")
    run(tmp_path, monkeypatch, capsys, search(tmp_path / "b", tmp_path / "a"))
    assert pick.read_text() == other + "\n" and pick.stat().st_mtime != 1000
    assert first != other


def test_second_python_set_is_taken(tmp_path, monkeypatch, capsys):
    chosen = fake(tmp_path / "elsewhere", "interpreter", "3.4\n")
    fake(tmp_path / "a", "python3.1", "3.1\n")
    status, out, pick = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"), second=chosen)
    assert status == 0
    assert out == f"second: {chosen}, release 3.4, from SECOND_PYTHON; the build's release is {BUILD}\n"
    assert pick.read_text() == chosen + "\n"


@pytest.mark.parametrize("second", ["missing", "garbled"])
def test_second_python_set_to_nothing_that_runs_fails(tmp_path, monkeypatch, capsys, second):
    chosen = str(tmp_path / "missing") if second == "missing" else fake(tmp_path / "b", "interpreter", "three\n")
    status, out, pick = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"), second=chosen)
    assert status == 1
    assert out == f"second: FAIL: SECOND_PYTHON={chosen} gives no release\n"
    assert not pick.exists()


def test_make_takes_the_first_on_path(tmp_path):
    # the build's own rule, with a fake python3.1 first on PATH
    other = fake(tmp_path / "fake", "python3.1", "3.1\n")
    pick = tmp_path / "pick"
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "SECOND_PYTHON")}
    env["PATH"] = search(tmp_path / "fake", os.environ["PATH"])
    result = subprocess.run(["make", "-s", f"SECOND_PICK={pick}", str(pick)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert f"second: {other}, release 3.1, the first python3.N on PATH or in /usr/bin" in result.stdout
    assert pick.read_text() == other + "\n"
