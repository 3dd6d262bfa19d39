# SpokeGates PCell library

import os
import sys
import tempfile

import klayout.db as db

from spoke_gates import gates, primitives

LIBRARY_NAME = "SpokeGates"
KIT = "ihp-sg13g2"
_library = None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the SG13G2 kit cannot be found")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise RuntimeError(f"the {KIT} kit is not installed under PDK_ROOT ({root})")
    return path


def load_kit():
    """Load technology sg13g2 and the kit's SG13_dev PCells into this process."""
    if "SG13_dev" in db.Library.library_names():
        return
    klayout_dir = os.path.join(kit_root(), "libs.tech", "klayout")
    for folder in (os.path.join(klayout_dir, "python"),
                   os.path.join(klayout_dir, "python", "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.append(folder)
    if not db.Technology.has_technology("sg13g2"):
        technology = db.Technology.create_technology("sg13g2")
        technology.load(os.path.join(klayout_dir, "tech", "sg13g2.lyt"))

    # Import the kit's PCells with a temporary folder of this process's own. The kit writes and
    # then deletes files of fixed names there, so two processes importing it at once (two fault
    # builds of one sign-off run) delete each other's files and one import fails.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycell_") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared


def _threshold_gate_class():
    class ThresholdGate(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("threshold", self.TypeInt, "Threshold", default=2)
            self.param("weights", self.TypeString, "Input weights (A first)", default="1,1")
            self.param("topology", self.TypeString, "Topology", default="su",
                       choices=[["Sutherland static", "su"], ["van Berkel symmetric", "vb"]])
            self.param("output", self.TypeString, "Output stage", default="inverter",
                       choices=[["inverter", "inverter"], ["Schmitt trigger", "schmitt"]])
            self.param("drive", self.TypeInt, "Drive", default=1)

        def display_text_impl(self):
            return f"TH{self.threshold}({self.weights}) {self.topology} {self.output} X{self.drive}"

        def produce_impl(self):
            plan = gates.check_gate(self.threshold, self.weights, self.topology, self.output, self.drive)
            gates.render(self.cell, plan)

    return ThresholdGate


class SpokeGates(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "spoke-gates asynchronous cells"
        for name, declaration in primitives._declarations().items():
            self.layout().register_pcell(name, declaration())
        self.layout().register_pcell("ThresholdGate", _threshold_gate_class()())
        self.register(LIBRARY_NAME)


def load():
    """Register SpokeGates beside SG13_dev, once per process."""
    global _library
    load_kit()
    if _library is None:
        _library = SpokeGates()
    return _library
