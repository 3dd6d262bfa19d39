# Cell catalogue

CELLS = {
    "spk_th22_su_1": {"pcell": "ThresholdGate", "threshold": 2, "weights": "1,1", "topology": "su",
                      "output": "inverter", "drive": 1},
    "spk_th22_vb_1": {"pcell": "ThresholdGate", "threshold": 2, "weights": "1,1", "topology": "vb",
                      "output": "inverter", "drive": 1},
    "spk_th22_su_st_1": {"pcell": "ThresholdGate", "threshold": 2, "weights": "1,1", "topology": "su",
                         "output": "schmitt", "drive": 1},
    "spk_th23_su_1": {"pcell": "ThresholdGate", "threshold": 2, "weights": "1,1,1", "topology": "su",
                      "output": "inverter", "drive": 1},
    "spk_th33_su_1": {"pcell": "ThresholdGate", "threshold": 3, "weights": "1,1,1", "topology": "su",
                      "output": "inverter", "drive": 1},
    "spk_th23w2_su_1": {"pcell": "ThresholdGate", "threshold": 2, "weights": "2,1,1", "topology": "su",
                        "output": "inverter", "drive": 1},
}


def parameters(name):
    entry = dict(CELLS[name])
    entry.pop("pcell")
    return entry
