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
}


def holding(threshold, weights, topology, output, drive):
    """Name of the catalogue cell with these gate parameters, or None."""
    for name, entry in CELLS.items():
        spelled = tuple(int(weight) for weight in entry["weights"].split(","))
        if (entry["threshold"], spelled, entry["topology"], entry["output"], entry["drive"]) == (
                threshold, tuple(weights), topology, output, drive):
            return name
    return None


def parameters(name):
    entry = dict(CELLS[name])
    entry.pop("pcell")
    return entry
