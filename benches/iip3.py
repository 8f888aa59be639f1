"""make iip3: two-tone IIP3 of the fitted model across the band at every corner, and the
schematic's own at three centres at typical and slow beside the model's at the same powers.
Writes build/iip3/ and doc/iip3.rst with doc/iip3.png; exits 1 for a record or check that fails."""

import csv
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lica import decks, model, twotone  # noqa: E402
from lica.report import rst_table  # noqa: E402
from lica.errors import MeasurementError  # noqa: E402

CORNERS = ["typ", "slow", "slow_hot", "fast", "fast_cold"]
CENTRES_GHZ = [3.1, 3.2, 3.4, 3.6, 3.8, 4.0, 4.2, 4.4, 4.6, 4.8, 4.9]
SPACING = 20e6
BELOW_SCALE = [20.0, 12.0]
SETTLE = 20e-9
WINDOW = 100e-9
MODEL_STEP = 2.5e-12

# The schematic's checks: two powers per tone in its third-order region at each corner, 14 dB
# and more under its P1dB (-16 dBm at typ, -19.8 dBm at slow, p1db bench, 2026-12-24). The
# products grew with slopes of 2.97 to 3.11 there at reltol=1e-6.
CHECK_CENTRES_GHZ = [3.2, 4.0, 4.8]
CHECK_PINS_DBM = {"typ": [-36.0, -30.0], "slow": [-42.0, -36.0]}
CHECK_STEP = 4e-12
# A schematic IIP3 stands at the loosest reltol whose figure moves by CONVERGED_DB or less
# against a run ten times tighter; at 1e-4 a product 7 dB above the converged one was read.
RELTOLS = [1e-6, 1e-7, 1e-8]
CONVERGED_DB = 0.3
# the model must lie within this of the schematic at each check
AGREEMENT_DB = 1.5
# ngspice runs at once, one thread each, on the 8 cores
WORKERS = 8

OUT = ROOT / "build/iip3"
MODEL_RUN = OUT / "model"
DOC = ROOT / "doc/iip3.rst"
PLOT = ROOT / "doc/iip3.png"


def card_parameters(card):
    text = card.read_text()
    parameters = {name: float(value) for name, value in re.findall(r"^\+ (\w+)=(\S+)$", text, re.MULTILINE)}
    if "c3" not in parameters or "f1" not in parameters:
        raise MeasurementError(f"{card}: not a LICA model card")
    return parameters


def model_pins(parameters, centre):
    """Per-tone powers under the P1dB of a compressing cubic as large as the model's, at the centre."""
    response = model.forward(parameters, np.array([centre]))
    scale = model.cubic_scale_dbm(parameters["c3"], response["g3"][0])
    return [scale - below for below in BELOW_SCALE]


def fresh_cards():
    """Run the model bench at every corner, so the cards are this tree's."""
    command = ["signoff", "sim", "signoff/lica.toml", "model", "--corner", ",".join(CORNERS),
               "--out", str(MODEL_RUN.relative_to(ROOT)), "-j", str(len(CORNERS))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    (OUT / "model_bench.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"the model bench failed; see {OUT / 'model_bench.log'}")
    folders = {corner: MODEL_RUN / "spec/model" / corner for corner in CORNERS}
    for corner, folder in folders.items():
        if not (folder / f"lica_{corner}.mod").is_file():
            raise MeasurementError(f"{folder}: the model bench left no card")
    return folders


def sweep_corner(corner, folder):
    parameters = card_parameters(folder / f"lica_{corner}.mod")
    work = OUT / "work" / corner
    work.mkdir(parents=True, exist_ok=True)
    run = decks.Run(work, folder / "header.spice")
    dut = decks.model_dut(folder / f"lica_{corner}.mod")
    records = []
    for ghz in CENTRES_GHZ:
        pins = model_pins(parameters, ghz * 1e9)
        record = {"corner": corner, "freq_ghz": ghz, "pin_low_dbm": pins[0], "pin_high_dbm": pins[1]}
        try:
            rows = decks.two_tone(run, dut, ghz * 1e9, SPACING, pins, f"tones_{ghz:.1f}", MODEL_STEP, SETTLE, WINDOW,
                                  options=decks.TIGHT)
            record.update(twotone.intercept(pins, rows))
            record["status"] = "ok"
        except MeasurementError as error:
            record["status"] = str(error)
        records.append(record)
    return records


def schematic_iip3(work, folder, ghz, pins, reltol):
    """IIP3 of the schematic with its wire loads at one reltol, or the reason it has none."""
    run = decks.Run(work, folder / "header.spice")
    try:
        rows = decks.two_tone(run, decks.schematic_dut(), ghz * 1e9, SPACING, pins,
                              f"schematic_{ghz:.1f}_{reltol:g}", CHECK_STEP, SETTLE, WINDOW, options=decks.reltol_options(reltol))
        return twotone.intercept(pins, rows)
    except MeasurementError as error:
        return {"error": str(error)}


def converged(work, folder, ghz, pins, pool):
    """The schematic's IIP3 at the loosest reltol that moves CONVERGED_DB or less against ten times tighter."""
    found = {RELTOLS[0]: pool.submit(schematic_iip3, work, folder, ghz, pins, RELTOLS[0]),
             RELTOLS[1]: pool.submit(schematic_iip3, work, folder, ghz, pins, RELTOLS[1])}
    found = {reltol: future.result() for reltol, future in found.items()}
    for loose, tight in zip(RELTOLS[:-1], RELTOLS[1:]):
        if tight not in found:
            found[tight] = schematic_iip3(work, folder, ghz, pins, tight)
        if "error" in found[loose] or "error" in found[tight]:
            continue
        moved = found[tight]["iip3_dbm"] - found[loose]["iip3_dbm"]
        if abs(moved) <= CONVERGED_DB:
            return {**found[loose], "reltol": loose, "tighter_dbm": found[tight]["iip3_dbm"], "moved_db": moved}
    errors = [f"reltol={reltol:g}: {figure['error']}" for reltol, figure in found.items() if "error" in figure]
    moves = [f"{figure['iip3_dbm']:.2f} dBm at reltol={reltol:g}" for reltol, figure in found.items()
             if "error" not in figure]
    return {"error": "not converged: " + "; ".join(moves + errors)}


def schematic_checks(folders):
    """The schematic's converged IIP3 and the model's at the same powers, at each corner and centre."""
    cases = [(corner, ghz) for corner in CHECK_PINS_DBM for ghz in CHECK_CENTRES_GHZ]

    def one(case, pool):
        corner, ghz = case
        pins = CHECK_PINS_DBM[corner]
        work = OUT / "work/schematic" / corner
        work.mkdir(parents=True, exist_ok=True)
        found = {"corner": corner, "freq_ghz": ghz, "pins": pins,
                 "schematic": converged(work, folders[corner], ghz, pins, pool)}
        run = decks.Run(work, folders[corner] / "header.spice")
        try:
            rows = decks.two_tone(run, decks.model_dut(folders[corner] / f"lica_{corner}.mod"), ghz * 1e9, SPACING,
                                  pins, f"model_{ghz:.1f}", MODEL_STEP, SETTLE, WINDOW, options=decks.TIGHT)
            found["model"] = twotone.intercept(pins, rows)
        except MeasurementError as error:
            found["model"] = {"error": str(error)}
        if "error" in found["schematic"] or "error" in found["model"]:
            found["status"] = "failed"
        else:
            found["difference_db"] = found["model"]["iip3_dbm"] - found["schematic"]["iip3_dbm"]
            found["status"] = "met" if abs(found["difference_db"]) <= AGREEMENT_DB else "missed"
        return found

    # each case holds one worker while it waits on its two reltols, which run in a pool of their own
    with ThreadPoolExecutor(WORKERS) as runs, ThreadPoolExecutor(len(cases)) as pool:
        return list(pool.map(lambda case: one(case, runs), cases))


def write_csv(records):
    fields = ["corner", "freq_ghz", "iip3_dbm", "fund_slope", "im3_slope", "gain_db", "pin_low_dbm",
              "pin_high_dbm", "status"]
    with open(OUT / "records.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(records)
    with open(OUT / "iip3.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "freq_ghz", "iip3_dbm"])
        for record in records:
            if record["status"] == "ok":
                writer.writerow([record["corner"], f"{record['freq_ghz']:g}", f"{record['iip3_dbm']:.3f}"])


def write_checks(checks):
    fields = ["corner", "freq_ghz", "schematic_dbm", "model_dbm", "difference_db", "status"]
    with open(OUT / "checks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for check in checks:
            figures = [check[name].get("iip3_dbm") for name in ("schematic", "model")] + [check.get("difference_db")]
            writer.writerow([check["corner"], f"{check['freq_ghz']:g}",
                             *("" if value is None else f"{value:.3f}" for value in figures), check["status"]])


def plot(records):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        points = [(r["freq_ghz"], r["iip3_dbm"]) for r in records if r["corner"] == corner and r["status"] == "ok"]
        if points:
            axis.plot(*zip(*points), "o-", markersize=3, linewidth=1, label=corner)
    axis.set_xlabel("centre frequency (GHz)")
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title("LICA model, two tones 20 MHz apart", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(PLOT)
    plt.close(fig)


def write_doc(records, checks, date):
    corners_present = [corner for corner in CORNERS if any(r["corner"] == corner for r in records)]
    body = []
    for ghz in CENTRES_GHZ:
        cells = [f"{ghz:.1f}"]
        for corner in corners_present:
            record = next(r for r in records if r["corner"] == corner and r["freq_ghz"] == ghz)
            cells.append(f"{record['iip3_dbm']:.1f}" if record["status"] == "ok" else "failed")
        body.append(cells)
    failures = [r for r in records if r["status"] != "ok"]

    check_body = []
    for check in checks:
        sch, mod = check["schematic"], check["model"]
        cells = [check["corner"], f"{check['freq_ghz']:.1f}", "/".join(f"{pin:g}" for pin in check["pins"])]
        if "error" in sch:
            cells += ["failed", "", ""]
        else:
            cells += [f"{sch['iip3_dbm']:.2f}", f"{sch['reltol']:g}", f"{sch['moved_db']:+.2f}"]
        cells.append("failed" if "error" in mod else f"{mod['iip3_dbm']:.2f}")
        cells.append(f"{check['difference_db']:+.2f}" if "difference_db" in check else "")
        cells.append(check["status"])
        check_body.append(cells)

    lines = [
        "IIP3 records",
        "============",
        "",
        "Generated by benches/iip3.py (`make iip3`) on " + date + ". The figures come from the model, with",
        "the cards of a fresh run of the model bench at each corner (`signoff sim signoff/lica.toml model`).",
        "Two tones 20 MHz apart are centred at each frequency, so that both tones and both third-order",
        "products stay inside 3 to 5 GHz. Each record takes two powers per tone, 20 and 12 dB under the",
        "1 dB compression point that a compressing cubic as large as the model's would have at that centre",
        "(the model's own P1dB where its cubic compresses), and is refused unless the tones grow with a",
        "slope within 0.1 of 1 and the products within 0.3 of 3. IIP3 is the mean over the two powers of",
        "the input power plus half the distance from the tones down to the products, per tone. The model",
        "runs at reltol=1e-6.",
        "",
        "IIP3 per tone (dBm), model:",
        "",
        *rst_table(["GHz", *corners_present], body),
        "",
    ]
    if failures:
        lines += ["Records that failed:", ""]
        lines += [f"- {r['corner']} at {r['freq_ghz']:.1f} GHz: {r['status']}" for r in failures]
        lines += [""]
    else:
        lines += ["Every record passed its slope check.", ""]
    lines += [
        ".. image:: iip3.png",
        "",
        "Schematic checks",
        "----------------",
        "",
        "The schematic with its wire loads was run with the same two tones at typical and at slow, the",
        "corner of the P1dB row, at two powers per tone in its third-order region, beside the corner's",
        "card at the same powers. Each check names the reltol at which the schematic's IIP3 stands: the",
        "loosest of " + ", ".join(f"{r:g}" for r in RELTOLS) + f" whose IIP3 moves by {CONVERGED_DB:g} dB or less",
        "against a run ten times tighter (the column moved gives that change). The model must lie within",
        f"{AGREEMENT_DB:g} dB of the schematic; a check outside that is a miss, and `make iip3` exits 1 for it.",
        "IIP3 is in dBm per tone. The attempts at a check that misses are in the attempt record Model IIP3",
        "against the schematic.",
        "",
        *rst_table(["corner", "GHz", "dBm per tone", "schematic", "reltol", "moved (dB)", "model",
                    "model - schematic (dB)", "check"], check_body),
        "",
    ]
    check_failures = [f"- {check['corner']} at {check['freq_ghz']:.1f} GHz, {name}: {check[name]['error']}"
                      for check in checks for name in ("schematic", "model") if "error" in check[name]]
    misses = [f"- {check['corner']} at {check['freq_ghz']:.1f} GHz: the model lies {check['difference_db']:+.2f} dB "
              "from the schematic" for check in checks if check["status"] == "missed"]
    if check_failures:
        lines += ["Checks that failed:", "", *check_failures, ""]
    if misses:
        lines += ["Checks that missed:", "", *misses, ""]
    DOC.write_text("\n".join(lines))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        folders = fresh_cards()
    except MeasurementError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1

    # the decks take num_threads=1 and the model's osdi line from the run's own .spiceinit
    os.environ["SPICE_USERINIT_DIR"] = str(MODEL_RUN / "spice")
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        sweeps = list(pool.map(lambda corner: sweep_corner(corner, folders[corner]), CORNERS))
    checks = schematic_checks(folders)
    records = [record for sweep in sweeps for record in sweep]

    write_csv(records)
    write_checks(checks)
    plot(records)
    write_doc(records, checks, datetime.date.today().isoformat())
    failed = [r for r in records if r["status"] != "ok"]
    met = [c for c in checks if c["status"] == "met"]
    print(f"iip3: {len(records) - len(failed)} of {len(records)} records passed; {len(met)} of {len(checks)} "
          f"schematic checks converged with the model within {AGREEMENT_DB:g} dB of them")
    for check in checks:
        if check["status"] != "met":
            reason = (f"model {check['difference_db']:+.2f} dB from the schematic" if "difference_db" in check else
                      "; ".join(check[name]["error"] for name in ("schematic", "model") if "error" in check[name]))
            print(f"iip3: {check['corner']} at {check['freq_ghz']:.1f} GHz {check['status']}: {reason}")
    return 1 if failed or len(met) != len(checks) else 0


if __name__ == "__main__":
    sys.exit(main())
