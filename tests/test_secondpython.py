# Tests of the pick of the second Python release

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spoke_gates import secondpython

ROOT = Path(__file__).resolve().parents[1]
BUILD = "%d.%d" % sys.version_info[:2]
LEAST = (3, 11)


def fake(folder, name, text, status=0, executable=True):
    """A small script named name in folder that prints text and exits with status."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / name
    script.write_text(f"#!/bin/sh\nprintf '%s' '{text}'\nexit {status}\n")
    script.chmod(0o755 if executable else 0o644)
    return str(script)


def search(*folders):
    return os.pathsep.join(str(folder) for folder in folders)


def pick(path, system):
    return secondpython.pick(BUILD, path, str(system), LEAST)


# the pick
def test_first_other_release_on_path(tmp_path):
    same = fake(tmp_path / "a", "python3.11", BUILD + "\n")
    broken = fake(tmp_path / "a", "python3.9", "oops\n")
    first = fake(tmp_path / "b", "python3.40", "3.40\n")
    fake(tmp_path / "b", "python3.41", "3.41\n")
    python, release, tried = pick(search(tmp_path / "a", tmp_path / "b"), tmp_path / "none")
    assert (python, release) == (first, "3.40")
    assert tried == [f"{broken} (gave no release or cannot make a venv)", f"{same} ({BUILD}, the build's own release)"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_path_order_comes_before_the_release(tmp_path, order):
    scripts = {"a": fake(tmp_path / "a", "python3.50", "3.50\n"), "b": fake(tmp_path / "b", "python3.40", "3.40\n")}
    python, _, _ = pick(search(*(tmp_path / name for name in order)), tmp_path / "none")
    assert python == scripts[order[0]]


def test_system_folder_after_path(tmp_path):
    fake(tmp_path / "a", "python3.11", BUILD + "\n")
    system = fake(tmp_path / "system", "python3.45", "3.45\n")
    python, release, _ = pick(search(tmp_path / "a"), tmp_path / "system")
    assert (python, release) == (system, "3.45")


def test_release_older_than_the_project_allows_is_passed_over(tmp_path):
    # the least release the project allows is taken, and the one just below it is not
    below = fake(tmp_path / "a", "python3.10", "3.10\n")
    least = fake(tmp_path / "a", "python3.30", f"{LEAST[0]}.{LEAST[1]}\n")
    python, release, tried = secondpython.pick("3.99", search(tmp_path / "a"), str(tmp_path / "none"), LEAST)
    assert (python, release) == (least, "3.11")
    assert tried == [f"{below} (3.10, older than 3.11)"]


def test_only_python3_n_that_runs_is_taken(tmp_path):
    folder = tmp_path / "a"
    fake(folder, "python3", "3.40\n")
    fake(folder, "python3.40-config", "3.40\n")
    fake(folder, "python3.40", "3.40\n", executable=False)
    fake(folder, "python3.41", "3.41\n", status=1)
    fake(folder, "python3.42", "3.42.1\n")
    fake(folder, "python3.43", "3.43\n3.43\n")
    taken = fake(folder, "python3.44", "3.44\n")
    python, release, tried = pick(search(folder), tmp_path / "none")
    assert (python, release) == (taken, "3.44")
    assert [entry.split(" ", 1)[1] for entry in tried] == ["(gave no release or cannot make a venv)"] * 3


def test_none_fails_naming_what_it_tried(tmp_path):
    same = fake(tmp_path / "a", "python3.11", BUILD + "\n")
    broken = fake(tmp_path / "system", "python3.9", "", status=127)
    with pytest.raises(secondpython.PickError) as error:
        pick(search(tmp_path / "a"), tmp_path / "system")
    message = str(error.value)
    assert (f"tried {same} ({BUILD}, the build's own release), {broken} (gave no release or cannot make a venv); "
            f"set SECOND_PYTHON") in message
    assert "\n" not in message


def test_empty_search_fails(tmp_path):
    with pytest.raises(secondpython.PickError, match="tried none, as there are none; set SECOND_PYTHON"):
        pick("", tmp_path / "none")


# the least release from the project file
def test_least_release_of_the_project():
    assert secondpython.least_release() == LEAST


@pytest.mark.parametrize("text, message", [
    ('[project]\nname = "x"\n', "no requires-python"),
    ('[project]\nrequires-python = "~=3.11"\n', "is not of the form"),
    ('[project\n', "no requires-python"),
])
def test_least_release_refuses_a_faulty_project(tmp_path, text, message):
    project = tmp_path / "pyproject.toml"
    project.write_text(text)
    with pytest.raises(secondpython.PickError, match=message):
        secondpython.least_release(str(project))
    with pytest.raises(secondpython.PickError, match="no requires-python"):
        secondpython.least_release(str(tmp_path / "none.toml"))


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
    other = fake(tmp_path / "a", "python3.40", "3.40\n")
    status, out, pick_file = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"))
    assert status == 0
    assert out == (f"second: {other}, release 3.40, the first python3.N on PATH or in {tmp_path / 'none'} "
                   f"of a release other than the build's {BUILD}\n")
    assert pick_file.read_text() == other + "\n"


def test_command_fails_with_one_line(tmp_path, monkeypatch, capsys):
    same = fake(tmp_path / "a", "python3.11", BUILD + "\n")
    status, out, pick_file = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"))
    assert status == 1
    assert out.count("\n") == 1
    assert out.startswith("second: FAIL: no python3.N of a release other than")
    assert f"tried {same} ({BUILD}, the build's own release); set SECOND_PYTHON" in out
    assert not pick_file.exists()


def test_command_rewrites_the_pick_only_when_it_changes(tmp_path, monkeypatch, capsys):
    fake(tmp_path / "a", "python3.40", "3.40\n")
    status, _, pick_file = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"))
    assert status == 0
    os.utime(pick_file, (1000, 1000))
    run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"))
    assert pick_file.stat().st_mtime == 1000
    other = fake(tmp_path / "b", "python3.41", "3.41\n")
    run(tmp_path, monkeypatch, capsys, search(tmp_path / "b", tmp_path / "a"))
    assert pick_file.read_text() == other + "\n" and pick_file.stat().st_mtime != 1000


def test_second_python_set_is_taken(tmp_path, monkeypatch, capsys):
    chosen = fake(tmp_path / "elsewhere", "interpreter", "3.40\n")
    fake(tmp_path / "a", "python3.41", "3.41\n")
    status, out, pick_file = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"), second=chosen)
    assert status == 0
    assert out == f"second: {chosen}, release 3.40, from SECOND_PYTHON; the build's release is {BUILD}\n"
    assert pick_file.read_text() == chosen + "\n"


@pytest.mark.parametrize("second, reason", [
    ("missing", "gave no release or cannot make a venv"),
    ("garbled", "gave no release or cannot make a venv"),
    ("same", "the build's own release"),
    ("old", "older than 3.11"),
])
def test_second_python_set_to_one_of_no_use_fails(tmp_path, monkeypatch, capsys, second, reason):
    chosen = {"missing": str(tmp_path / "missing"),
              "garbled": fake(tmp_path / "b", "garbled", "three\n"),
              "same": fake(tmp_path / "b", "same", BUILD + "\n"),
              "old": fake(tmp_path / "b", "old", "3.10\n")}[second]
    status, out, pick_file = run(tmp_path, monkeypatch, capsys, search(tmp_path / "a"), second=chosen)
    assert status == 1
    assert out == f"second: FAIL: SECOND_PYTHON={chosen} cannot be the second release ({reason})\n"
    assert not pick_file.exists()


# the build's own rule, with fake interpreters first on PATH and a fake system folder
def make_pick(tmp_path, path):
    pick_file = tmp_path / "pick"
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "SECOND_PYTHON")}
    env["PATH"] = path
    result = subprocess.run([shutil.which("make"), "-s", "-o", ".venv/.installed", f"SECOND_PICK={pick_file}",
                             f"SECOND_SYSTEM={tmp_path / 'system'}", str(pick_file)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, pick_file


def test_make_takes_the_first_on_path(tmp_path):
    other = fake(tmp_path / "fake", "python3.40", "3.40\n")
    result, pick_file = make_pick(tmp_path, search(tmp_path / "fake", os.environ["PATH"]))
    assert result.returncode == 0
    assert f"second: {other}, release 3.40, the first python3.N on PATH or in {tmp_path / 'system'}" in result.stdout
    assert pick_file.read_text() == other + "\n"


def test_make_fails_when_there_is_none(tmp_path):
    # PATH holds only the fake folder, with python3 for the Makefile's own use
    same = fake(tmp_path / "fake", "python3.11", BUILD + "\n")
    (tmp_path / "fake" / "python3").symlink_to(sys.executable)
    result, pick_file = make_pick(tmp_path, search(tmp_path / "fake"))
    assert result.returncode != 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("second:")]
    assert lines == [f"second: FAIL: no python3.N of a release other than {BUILD} on PATH or in "
                     f"{tmp_path / 'system'}; tried {same} ({BUILD}, the build's own release); set SECOND_PYTHON"]
    assert not pick_file.exists()
