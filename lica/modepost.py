"""Figures of LICA's mode benches (mode changes, pin sequences, bypass compression), read from SIGNOFF_DIR."""

import sys
from pathlib import Path

import numpy as np

from lica import compression, modechange, post
from lica.errors import MeasurementError
from lica.spicedata import read_params, read_table

MODE_PARAMS = ["freq", "pin_dbm", "settle_window"]
SEQUENCE_VECTORS = (["v(en)", "v(byp)"] + [f"v(xdut.xcore.{net})" for net in modechange.NETS]
                    + ["i(vsupply)", "i(viref)"])
P1DB_PARAMS = ["freq", "periods", "small_signal", "steps"]
# a step's tone may still move this much between its last two windows
P1DB_DRIFT_DB = 0.02
SMALL_SIGNAL_MARGIN_DB = 15.0
SOURCE_OHM = 50.0
EMF_TOLERANCE_DB = 0.05


def mode_figures(folder, name, rising):
    params = read_params(folder / f"{name}.par", MODE_PARAMS)
    _, data = read_table(folder / f"{name}.txt", min_rows=10, expect=["time", "v(byp)", "v(p2)"])
    return modechange.figures(data["time"], data["v(byp)"], data["v(p2)"], vdd=post.corner_vdd(), rising=rising,
                              **params)


def sequence_figures(folder):
    params = read_params(folder / "sequence.par", ["hold", "states"])
    _, table = read_table(folder / "sequence.txt", min_rows=100, expect=["time", *SEQUENCE_VECTORS])
    data = {"time": table["time"], "v(en)": table["v(en)"], "v(byp)": table["v(byp)"]}
    for net in modechange.NETS:
        data[net] = table[f"v(xdut.xcore.{net})"]
    # the macro's own draw from VDD, as the supply bench reads it
    data["supply"] = -(table["i(vsupply)"] - table["i(viref)"])
    errors = modechange.sequence_errors(data, post.corner_vdd(), params["hold"], int(params["states"]))
    for error in errors:
        print(f"sequence: {error}", file=sys.stderr)
    return {"sequence_errors": float(len(errors))}


def bypass_p1db_figures(folder):
    params = read_params(folder / "bypass_p1db.par", P1DB_PARAMS)
    steps = int(params["steps"])
    if steps != params["steps"] or steps < 1:
        raise MeasurementError(f"bypass_p1db.par: steps is {params['steps']:g}")
    missing = [step for step in range(steps) if f"pin_{step}" not in params]
    if missing:
        raise MeasurementError(f"bypass_p1db.par: no input power for step {missing[0]}")
    pin = np.array([params[f"pin_{step}"] for step in range(steps)])
    pout = []
    for step in range(steps):
        _, data = read_table(folder / f"bypass_p1db_{step}.txt", min_rows=100, expect=["time", "v(src1)", "v(p2)"])
        # available power of the EMF behind 50 ohm, amplitude squared over 8 R, as the step names it
        emf_dbm = compression.fundamental_dbm(data["time"], data["v(src1)"], params["freq"],
                                              int(params["periods"]), r=4 * SOURCE_OHM)
        if abs(emf_dbm - pin[step]) > EMF_TOLERANCE_DB:
            raise MeasurementError(f"bypass_p1db step {step}: the source gives {emf_dbm:.4g} dBm available, "
                                   f"not {pin[step]:g} dBm")
        pout.append(compression.fundamental_dbm(data["time"], data["v(p2)"], params["freq"],
                                                int(params["periods"]), drift_db=P1DB_DRIFT_DB))
    small = int(params["small_signal"])
    p1db = compression.p1db(pin, pout, small_signal_points=small)
    if pin[small - 1] > p1db - SMALL_SIGNAL_MARGIN_DB:
        raise MeasurementError(f"the small-signal steps reach {pin[small - 1]:g} dBm, less than "
                               f"{SMALL_SIGNAL_MARGIN_DB:g} dB under the P1dB of {p1db:.3g} dBm")
    return {"s21_small_db": float(np.mean(np.array(pout[:small]) - pin[:small])), "p1db_in_dbm": p1db}


BENCHES = {
    "mode_bypass": lambda folder: mode_figures(folder, "mode_bypass", rising=True),
    "mode_gain": lambda folder: mode_figures(folder, "mode_gain", rising=False),
    "sequence": sequence_figures,
    "bypass_p1db": bypass_p1db_figures,
}


def main(argv=None):
    return post.run("lica.modepost", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
