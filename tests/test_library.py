# PCell library tests

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from spoke_gates import library

ROOT = Path(__file__).resolve().parents[1]


def test_library_beside_kit():
    library.load()
    names = db.Library.library_names()
    print("libraries:", names)
    assert library.LIBRARY_NAME in names
    assert "SG13_dev" in names

    # place a kit device and a library cell in one layout
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    kit_device = layout.create_cell("nmos", "SG13_dev", {"w": "0.74u", "l": "0.13u", "ng": 1})
    gate = layout.create_cell("ThresholdGate", library.LIBRARY_NAME,
                              {"threshold": 2, "weights": "1,1", "topology": "su", "output": "inverter", "drive": 1})
    assert kit_device is not None and gate is not None
    assert not gate.bbox().empty()


def test_pcells_registered():
    pcells = set(library.load().layout().pcell_names())
    print("pcells:", sorted(pcells))
    assert {"MosStack", "ContactRow", "Tie", "ThresholdGate"} <= pcells


def test_load_twice_keeps_one_library():
    first = library.load()
    assert library.load() is first


# The kit's import writes pnpMPA_code_pre.py into the temporary folder and deletes it again,
# so a second process importing at the same moment loses its copy.
KIT_SCRATCH = "pnpMPA_code_pre.py"


def test_kit_import_keeps_out_of_the_shared_temporary_folder(tmp_path):
    marker = tmp_path / KIT_SCRATCH
    marker.write_text("# another process's copy\n")
    script = ("import tempfile\n"
              "from spoke_gates import library\n"
              "library.load_kit()\n"
              "print(tempfile.gettempdir())\n")
    env = dict(os.environ, TMPDIR=str(tmp_path), PYTHONPATH=str(ROOT))
    ran = subprocess.run([sys.executable, "-c", script], env=env, capture_output=True, text=True)
    print(ran.stdout.strip(), ran.stderr.strip()[-300:])
    assert ran.returncode == 0
    assert ran.stdout.split()[-1] == str(tmp_path)
    assert marker.read_text() == "# another process's copy\n"
