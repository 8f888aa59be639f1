"""p1db bench: input 1 dB compression of a 4 GHz tone, on the schematic with its wire loads."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lica import compression, schematic  # noqa: E402
from lica.errors import MeasurementError  # noqa: E402
from lica.spicedata import read_table  # noqa: E402

FREQUENCY = 4e9
# The first three steps set the small-signal gain, so they sit 15 dB or more under P1dB,
# where the gain has not yet moved; at -36 dBm the output already loses 0.3 dB at slow.
SMALL_SIGNAL_DBM = [-56.0, -53.0, -50.0]
POWERS_DBM = np.concatenate([SMALL_SIGNAL_DBM, np.arange(-40.0, -9.0, 2.0)])
SMALL_SIGNAL_MARGIN_DB = 15.0
STOP = 40e-9
STEP = 4e-12
PERIODS = 40
DRIFT_DB = 0.02

DECK = """* LICA p1db at {pin:g} dBm
.include {header}
{netlist}
.include {kit_cells}
.include {root}/benches/fixture.sp
.include {root}/spice/lica.spice
.include {root}/spice/lica_coil.spice

ven en_in 0 {{vdd}}
vport1 src1 0 sin(0 {emf:.6e} {freq:g})
vport2 src2 0 0

.save v(p2)
.tran {step:g} {stop:g} 0 {step:g}

.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} v(p2)
.endc
.end
"""


def emf(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source that makes pin_dbm available."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def output_dbm(folder, pin_dbm):
    name = f"p1db_{pin_dbm:+05.1f}"
    table = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(pin=pin_dbm, header=os.environ["SIGNOFF_HEADER"], netlist=schematic.includes(),
                                kit_cells=Path(os.environ.get("PDK_ROOT", "/opt/pdk"), schematic.KIT_CELLS), root=ROOT, emf=emf(pin_dbm),
                                freq=FREQUENCY, step=STEP, stop=STOP, table=table))
    log = folder / f"{name}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "Timestep too small" in text:
        raise MeasurementError(f"ngspice failed at {pin_dbm:g} dBm; see {log}")
    _, data = read_table(table, min_rows=100, expect=["time", "v(p2)"])
    return compression.fundamental_dbm(data["time"], data["v(p2)"], FREQUENCY, PERIODS, drift_db=DRIFT_DB)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        pout = [output_dbm(folder, pin) for pin in POWERS_DBM]
        p1db = compression.p1db(POWERS_DBM, pout, small_signal_points=len(SMALL_SIGNAL_DBM))
        if SMALL_SIGNAL_DBM[-1] > p1db - SMALL_SIGNAL_MARGIN_DB:
            raise MeasurementError(f"the small-signal steps reach {SMALL_SIGNAL_DBM[-1]:g} dBm, less than "
                                   f"{SMALL_SIGNAL_MARGIN_DB:g} dB under the P1dB of {p1db:.3g} dBm")
    except MeasurementError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    print(f"gain_small_db = {pout[0] - POWERS_DBM[0]:.6g}")
    print(f"p1db_in_dbm = {p1db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
