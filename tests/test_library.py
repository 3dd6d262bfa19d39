# PCell library tests

import klayout.db as db

from spoke_gates import library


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
