"""make iip3: two-tone IIP3 of the fitted model across the band at every corner, and the
schematic's own at three centres at typical. Writes build/iip3/ and doc/iip3.rst with doc/iip3.png."""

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

# the schematic at typical, 14 dB and more under its P1dB of -16 dBm at 4 GHz (p1db bench at
# typ, schematic, 2026-12-24). Its products follow the cube over different powers at different
# centres, so each pair of adjacent powers gives its own intercept.
CHECK_CENTRES_GHZ = [3.2, 4.0, 4.8]
CHECK_PINS_DBM = [-42.0, -36.0, -30.0]
CHECK_PAIRS = list(zip(CHECK_PINS_DBM[:-1], CHECK_PINS_DBM[1:]))
CHECK_STEP = 4e-12

OUT = ROOT / "build/iip3"
MODEL_RUN = OUT / "model"
DOC = ROOT / "doc/iip3.rst"
PLOT = ROOT / "doc/iip3.png"


def card_parameters(card):
    text = card.read_text()
    parameters = {name: float(value) for name, value in re.findall(r"^\+ (\w+)=(\S+)$", text, re.MULTILINE)}
    if "k3" not in parameters or "f1" not in parameters:
        raise MeasurementError(f"{card}: not a LICA model card")
    return parameters


def model_pins(parameters, centre):
    """Per-tone powers under the P1dB of a compressing cubic as large as the model's, at the centre."""
    response = model.forward(parameters, np.array([centre]))
    scale = model.cubic_scale_dbm(parameters["k3"], response["z_d3"][0], response["d3"][0])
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
            rows = decks.two_tone(run, dut, ghz * 1e9, SPACING, pins, f"tones_{ghz:.1f}", MODEL_STEP, SETTLE, WINDOW)
            record.update(twotone.intercept(pins, rows))
            record["status"] = "ok"
        except MeasurementError as error:
            record["status"] = str(error)
        records.append(record)
    return records


def schematic_checks(folders):
    """IIP3 of the schematic with its wire loads and of the typical card at the same powers."""
    work = OUT / "work/schematic"
    work.mkdir(parents=True, exist_ok=True)
    run = decks.Run(work, folders["typ"] / "header.spice")
    card = folders["typ"] / "lica_typ.mod"

    def one(ghz):
        found = {"freq_ghz": ghz}
        for name, dut in (("schematic", decks.schematic_dut()), ("model", decks.model_dut(card))):
            try:
                rows = decks.two_tone(run, dut, ghz * 1e9, SPACING, CHECK_PINS_DBM, f"{name}_{ghz:.1f}",
                                      CHECK_STEP, SETTLE, WINDOW)
            except MeasurementError as error:
                found[name] = {"error": str(error)}
                continue
            found[name] = {"pairs": [], "gain_db": float(np.mean(rows[0][:2]) - CHECK_PINS_DBM[0])}
            for index, pair in enumerate(CHECK_PAIRS):
                try:
                    found[name]["pairs"].append(twotone.intercept(list(pair), rows[index:index + 2]))
                except MeasurementError as error:
                    found[name]["pairs"].append({"error": str(error)})
        return found

    with ThreadPoolExecutor(len(CHECK_CENTRES_GHZ)) as pool:
        return list(pool.map(one, CHECK_CENTRES_GHZ))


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
        cells = [f"{check['freq_ghz']:.1f}"]
        for name in ("schematic", "model"):
            found = check[name]
            if "error" in found:
                cells += ["failed"] * len(CHECK_PAIRS) + [""]
                continue
            cells += [f"{pair['iip3_dbm']:.1f}" if "error" not in pair else "not cubic" for pair in found["pairs"]]
            cells.append(f"{found['gain_db']:.2f}")
        check_body.append(cells)
    pair_heads = [f"{low:g}/{high:g}" for low, high in CHECK_PAIRS]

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
        "the input power plus half the distance from the tones down to the products, per tone.",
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
        "Schematic check",
        "---------------",
        "",
        "The schematic with its wire loads at typical was run with the same two tones at "
        + ", ".join(f"{pin:g}" for pin in CHECK_PINS_DBM) + " dBm per tone, beside the typical card at the",
        "same powers. Its agreement checks the model's cubic term, which was read from a single tone at",
        "4 GHz, and the split of the gain before and after the cubic, which sets how IIP3 moves across the",
        "band. Each pair of adjacent powers gives its own IIP3 (columns headed by the pair, in dBm per",
        "tone), and a pair whose products do not grow as the cube is printed as not cubic. Gain is that of",
        "each tone at the lowest power, from the available input power to the power into 50 ohm.",
        "",
        *rst_table(["GHz", *[f"schematic {head}" for head in pair_heads], "gain schematic (dB)",
                    *[f"model {head}" for head in pair_heads], "gain model (dB)"], check_body),
        "",
    ]
    check_failures = [f"- {name} at {check['freq_ghz']:.1f} GHz: {check[name]['error']}"
                      for check in checks for name in ("schematic", "model") if "error" in check[name]]
    check_failures += [f"- {name} at {check['freq_ghz']:.1f} GHz, {low:g} and {high:g} dBm: {pair['error']}"
                       for check in checks for name in ("schematic", "model") if "pairs" in check[name]
                       for (low, high), pair in zip(CHECK_PAIRS, check[name]["pairs"]) if "error" in pair]
    if check_failures:
        lines += ["Checks that failed:", "", *check_failures, ""]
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
    plot(records)
    write_doc(records, checks, datetime.date.today().isoformat())
    failed = [r for r in records if r["status"] != "ok"]
    def cubic_pair(found):
        return "pairs" in found and any("error" not in pair for pair in found["pairs"])

    check_failed = [c for c in checks if not (cubic_pair(c["schematic"]) and cubic_pair(c["model"]))]
    print(f"iip3: {len(records) - len(failed)} of {len(records)} records passed; "
          f"{len(checks) - len(check_failed)} of {len(checks)} schematic checks found a pair of powers "
          "that follows the cube on the schematic and on the model")
    return 1 if failed or check_failed else 0


if __name__ == "__main__":
    sys.exit(main())
