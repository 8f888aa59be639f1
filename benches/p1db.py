"""p1db bench: input 1 dB compression of a 4 GHz tone, on the schematic with its wire loads."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lica import compression, decks, twotone  # noqa: E402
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

def output_dbm(run, pin_dbm):
    name = f"p1db_{pin_dbm:+05.1f}"
    run.simulate(name, f"p1db at {pin_dbm:g} dBm", decks.schematic_dut(),
                 decks.SINGLE_TONE.format(emf=twotone.emf(pin_dbm), freq=FREQUENCY, step=STEP, stop=STOP,
                                          nodes="v(p2)", table=f"{name}.txt"))
    _, data = read_table(run.folder / f"{name}.txt", min_rows=100, expect=["time", "v(p2)"])
    return compression.fundamental_dbm(data["time"], data["v(p2)"], FREQUENCY, PERIODS, drift_db=DRIFT_DB)


def main():
    run = decks.Run(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"])
    try:
        pout = [output_dbm(run, pin) for pin in POWERS_DBM]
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
