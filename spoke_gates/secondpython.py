# The second Python release of the build

"""Pick the interpreter that draws the catalogue a second time.

SECOND_PYTHON, when it is set, names it. Otherwise it is the first
interpreter named python3.N, in the folders of PATH and then in /usr/bin,
whose release differs from that of the interpreter running this module,
which is the build's. Within a folder the names go by N. The pick is
printed, and written to the file given with --out only when it differs from
what the file holds, so that a build that depends on the file is redone only
when the pick changes.
"""

import argparse
import os
import re
import subprocess
import sys

SYSTEM = "/usr/bin"
NAME = re.compile(r"^python3\.(?P<minor>\d+)$")
RELEASE = re.compile(r"^(?P<major>\d+)\.(?P<minor>\d+)$")
ASK = "import sys; print('%d.%d' % sys.version_info[:2])"


class PickError(RuntimeError):
    pass


def candidates(path, system=SYSTEM):
    """Every file named python3.N in the folders of path and then in system, in order."""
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


def pick(build, path, system=SYSTEM):
    """The first candidate whose release differs from build, as (python, release, tried).

    tried lists each candidate looked at before it with what it gave. Raise
    PickError, naming every candidate tried, when none differs.
    """
    tried = []
    for python in candidates(path, system):
        found = release(python)
        if found is not None and found != build:
            return python, found, tried
        tried.append(f"{python} ({found or 'gave no release'})")
    raise PickError(f"no python3.N of a release other than {build} on PATH or in {system}; tried "
                    f"{', '.join(tried) if tried else 'none, as there are none'}; set SECOND_PYTHON")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spoke_gates.secondpython", description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="file that names the pick")
    parser.add_argument("--system", default=SYSTEM, help="folder searched after PATH")
    options = parser.parse_args(argv)

    build = "%d.%d" % sys.version_info[:2]
    chosen = os.environ.get("SECOND_PYTHON")
    if chosen:
        found = release(chosen)
        if found is None:
            print(f"second: FAIL: SECOND_PYTHON={chosen} gives no release", flush=True)
            return 1
        print(f"second: {chosen}, release {found}, from SECOND_PYTHON; the build's release is {build}", flush=True)
    else:
        try:
            chosen, found, tried = pick(build, os.environ.get("PATH", ""), options.system)
        except PickError as error:
            print(f"second: FAIL: {error}", flush=True)
            return 1
        passed = f", after {', '.join(tried)}" if tried else ""
        print(f"second: {chosen}, release {found}, the first python3.N on PATH or in {options.system} "
              f"of a release other than the build's {build}{passed}", flush=True)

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
