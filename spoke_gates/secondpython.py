# The second Python release of the build

import argparse
import os
import re
import subprocess
import sys
import tomllib

SYSTEM = "/usr/bin"
PROJECT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "pyproject.toml")
NAME = re.compile(r"^python3\.(?P<minor>\d+)$")
RELEASE = re.compile(r"^(?P<major>\d+)\.(?P<minor>\d+)$")

# the release, printed only by an interpreter that can make a venv with pip
ASK = "import sys, venv, ensurepip; print('%d.%d' % sys.version_info[:2])"


class PickError(RuntimeError):
    pass


def candidates(path, system=SYSTEM):
    """Every executable named python3.N in the folders of path and then in system, by N within a folder."""
    found = []
    for folder in [part for part in path.split(os.pathsep) if part] + [system]:
        try:
            names = os.listdir(folder)
        except OSError:
            continue
        named = sorted((int(match.group("minor")), name) for name in names for match in [NAME.match(name)] if match)
        for _, name in named:
            python = os.path.join(folder, name)
            if python not in found and os.path.isfile(python) and os.access(python, os.X_OK):
                found.append(python)
    return found


def release(python):
    """The release that python gives, as text such as 3.11, or None when it gives none."""
    try:
        result = subprocess.run([python, "-c", ASK], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return None
    lines = result.stdout.split()
    if result.returncode != 0 or len(lines) != 1 or not RELEASE.match(lines[0]):
        return None
    return lines[0]


def least_release(project=PROJECT):
    """The least release that the project's requires-python allows, as (major, minor), or raise PickError."""
    try:
        with open(project, "rb") as stream:
            needed = tomllib.load(stream)["project"]["requires-python"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PickError(f"{project}: no requires-python ({error})") from None
    match = re.fullmatch(r">=\s*(\d+)\.(\d+)", needed.strip())
    if not match:
        raise PickError(f"{project}: requires-python {needed!r} is not of the form >=3.N")
    return int(match.group(1)), int(match.group(2))


def usable(found, build, least):
    """Why a release cannot be the second one, or None when it can."""
    if found is None:
        return "gave no release or cannot make a venv"
    if found == build:
        return "the build's own release"
    if tuple(map(int, found.split("."))) < least:
        return f"older than {least[0]}.{least[1]}"
    return None


def pick(build, path, system=SYSTEM, least=None):
    """The first candidate of a release other than build and not below least, as (python, release, tried).

    tried lists each candidate looked at before it and why it was passed
    over. Raise PickError, naming every candidate tried, when there is none.
    """
    least = least or least_release()
    tried = []
    for python in candidates(path, system):
        found = release(python)
        reason = usable(found, build, least)
        if reason is None:
            return python, found, tried
        tried.append(f"{python} ({found + ', ' if found else ''}{reason})")
    raise PickError(f"no python3.N of a release other than {build} on PATH or in {system}; tried "
                    f"{', '.join(tried) if tried else 'none, as there are none'}; set SECOND_PYTHON")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.secondpython",
                                     description="Pick the second Python release of the build.")
    parser.add_argument("--out", required=True, help="file that names the pick")
    parser.add_argument("--system", default=SYSTEM, help="folder searched after PATH")
    parser.add_argument("--project", default=PROJECT, help="pyproject.toml with the least release")
    options = parser.parse_args(argv)

    # SECOND_PYTHON, or the first python3.N of another release
    build = "%d.%d" % sys.version_info[:2]
    try:
        least = least_release(options.project)
    except PickError as error:
        print(f"second: FAIL: {error}", flush=True)
        return 1
    chosen = os.environ.get("SECOND_PYTHON")
    if chosen:
        found = release(chosen)
        reason = usable(found, build, least)
        if reason is not None:
            print(f"second: FAIL: SECOND_PYTHON={chosen} cannot be the second release ({reason})", flush=True)
            return 1
        print(f"second: {chosen}, release {found}, from SECOND_PYTHON; the build's release is {build}", flush=True)
    else:
        try:
            chosen, found, tried = pick(build, os.environ.get("PATH", ""), options.system, least)
        except PickError as error:
            print(f"second: FAIL: {error}", flush=True)
            return 1
        passed = f", after {', '.join(tried)}" if tried else ""
        print(f"second: {chosen}, release {found}, the first python3.N on PATH or in {options.system} "
              f"of a release other than the build's {build}{passed}", flush=True)

    # Rewrite the pick only when it changes, so that the second environment
    # that depends on it is made again only then.
    old = None
    if os.path.isfile(options.out):
        with open(options.out) as stream:
            old = stream.read()
    if old != chosen + "\n":
        os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
        with open(options.out, "w") as stream:
            stream.write(chosen + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
