"""Figures of one LICA bench, read from the run folder in SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

from lica import noise, sparam, wakeup
from lica.errors import MeasurementError
from lica.spicedata import read_params, read_table

WAKEUP_PARAMS = ["freq", "pin_dbm", "settle_window"]


def sparam_figures(folder):
    network = sparam.network_from_runs(folder / "sparam.txt", folder / "sparam2.txt")
    results = sparam.figures(network)
    sparam.write_touchstone(network, folder / "sparam.s2p")
    return results


def bypass_figures(folder):
    results = sparam_figures(folder)
    results.update(read_params(folder / "bypass.par", ["ron2_ohm"]))
    return results


def noise_figures(folder):
    path = folder / "noise.txt"
    _, data = read_table(path, min_rows=3, expect=["frequency", "inoise_spectrum"])
    nf = noise.nf_db(data["frequency"], data["inoise_spectrum"])
    return noise.figures(data["frequency"], nf, source=str(path))


def corner_vdd():
    """The corner's supply, which signoff passes in SIGNOFF_VDD."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to the corner's supply") from None


def wakeup_figures(folder):
    params = read_params(folder / "wakeup.par", WAKEUP_PARAMS)
    params["vdd"] = corner_vdd()
    _, data = read_table(folder / "wakeup.txt", min_rows=10, expect=["time", "v(en)", "v(p2)"])
    return wakeup.figures(data["time"], data["v(en)"], data["v(p2)"],
                          **params)


BENCHES = {"sparam": sparam_figures, "bypass": bypass_figures, "noise": noise_figures, "wakeup": wakeup_figures}


def run(module, benches, argv=None):
    """Print the figures of the bench named on the command line, read from SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(prog=f"python -m {module}")
    parser.add_argument("bench", choices=sorted(benches))
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        results = benches[args.bench](Path(folder))
    except MeasurementError as error:
        print(f"{module} {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run("lica.post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
