# Cell catalogue

CELLS = {
    "spk_th22_su_1": {"pcell": "ThresholdGate", "threshold": 2, "weights": "1,1", "topology": "su",
                      "output": "inverter", "drive": 1},
}


def parameters(name):
    entry = dict(CELLS[name])
    entry.pop("pcell")
    return entry
