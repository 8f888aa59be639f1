"""lica_core's schematic netlists with their estimated wire loads.

P1dB and the model's cubic term stay on the schematic after the core is
drawn, so they build their netlist here instead of taking $SIGNOFF_NETLIST,
which holds the extraction.
"""

import re
from pathlib import Path

from lica.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# xschem's loaded netlists, not the bare ones under build/xschem/lvs/
LEAVES = ["build/xschem/lica_input_stage.spice", "build/xschem/lica_output_stage.spice",
          "build/xschem/lica_bias.spice", "build/xschem/lica_bypass.spice"]
CORE = "spice/lica_core.spice"

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

WIRE_LOAD = re.compile(r"^\s*x\S*\s+\S+\s+\S+\s+cparasitic\b", re.IGNORECASE | re.MULTILINE)


def require_wire_loads(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: schematic netlist is missing (run make netlists)")
    if not WIRE_LOAD.search(path.read_text(errors="replace")):
        raise MeasurementError(
            f"{path}: holds no wire load (no cparasitic instance), so it is not the loaded schematic")


def includes(root=ROOT, leaves=LEAVES, core=CORE):
    """Include lines for lica_core from its loaded leaf netlists."""
    for leaf in leaves:
        require_wire_loads(Path(root) / leaf)
    top = Path(root) / core
    if not top.is_file():
        raise MeasurementError(f"{top}: lica_core netlist is missing")
    return "\n".join(f".include {Path(root) / name}" for name in [*leaves, core])
