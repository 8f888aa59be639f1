"""LICA datasheet, run by hand after a whole run: writes doc/datasheet.rst and its plots from build/."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import p1db as p1db_bench  # noqa: E402
import stress as stress_bench  # noqa: E402
from lica import compression, modechange, noise, sparam, stress, tone, wakeup  # noqa: E402
from lica.fold import is_extracted  # noqa: E402
from lica.errors import MeasurementError  # noqa: E402
from lica.spicedata import printed_figures, read_table  # noqa: E402

CORNERS = ["typ", "slow", "slow_hot", "fast", "fast_cold"]
COLORS = {"typ": "black", "slow": "tab:blue", "slow_hot": "tab:purple", "fast": "tab:red", "fast_cold": "tab:orange"}

BUILD = ROOT / "build"
WHOLE_RUN = BUILD / "signoff/lica"
CORE_RUN = BUILD / "signoff/lica_core"
SUPPLY_RUN = BUILD / "signoff/supply_corners"
IIP3_CSV = BUILD / "iip3/iip3.csv"
LIMITS = ROOT / "signoff/lica.limits.toml"
OWN_ROWS = ROOT / "signoff/lica.toml"
DOC = ROOT / "doc"
RST = DOC / "datasheet.rst"
LAYOUT_PNG = DOC / "lica_core_layout.png"
GDS_KEY = "build/gds/lica_core.gds"
GDS = ROOT / GDS_KEY
SUPPLY_COMMAND = "signoff sim signoff/lica.toml supply --corner typ,slow,slow_hot,fast,fast_cold --samples 0"
P1DB_RUN = BUILD / "signoff/p1db_corners"
P1DB_COMMAND = "signoff sim signoff/lica.toml p1db --corner typ,slow,slow_hot,fast,fast_cold"
STRESS_RUN = BUILD / "signoff/stress"
STRESS_COMMAND = "signoff sim signoff/lica.toml stress --corner typ,slow,slow_hot,fast,fast_cold"
CHECKS_CSV = BUILD / "iip3/checks.csv"
CHECK_COLUMNS = ["corner", "freq_ghz", "schematic_dbm", "model_dbm", "difference_db", "status"]

PNG_LIMIT = 150_000
DPI = 100
TONE = 4e9
BAND_GHZ = (3, 5)
# two-tone centres keep both tones and both products in the band
IIP3_CENTRES_GHZ = (3.1, 4.9)
MODEL_FILES = ["command.log", "model_wakeup.txt", "model_sparam.txt", "model_sparam2.txt",
               "model_mode_bypass.txt", "model_mode_gain.txt"]
IIP3_COLUMNS = ["corner", "freq_ghz", "iip3_dbm"]

# ngspice's .meas lines carry "from= ... to= ..." after the value, so only the first field counts
LOGS = ("post.log", "command.log", "run.log")


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def require_file(path, hint=""):
    if not Path(path).is_file():
        raise DatasheetError(f"{shown(path)} is missing" + (f"; {hint}" if hint else ""))
    return Path(path)


# runs

@dataclass
class Run:
    number: int
    command: str
    folder: Path
    date: str = ""
    source: str = ""
    verdict: str = ""
    open_rows: list = field(default_factory=list)

    @property
    def label(self):
        return f"run {self.number}"


def file_date(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


def read_report(folder, command):
    report = require_file(folder / "report.json", f"run {command} first")
    try:
        return json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(report)}: {error}") from None


def signoff_run(number, folder, command):
    data = read_report(folder, command)
    # a missed row is still printed; a partial run or one that could not be read is not a datasheet's input
    if data.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{shown(folder / 'report.json')}: verdict {data.get('verdict')}, "
                             "not that of a whole run")
    run = Run(number, command, folder, file_date(folder / "report.json"), verdict=f"SIGNOFF {data['verdict']}")
    items = data.get("checks", {}).get("spec", {}).get("items", [])
    run.open_rows = [item["name"] for item in items if item.get("status") != "pass"]
    return run


def sim_run(number, folder, command):
    """A signoff sim run, which writes no report, dated by its values.csv."""
    values = require_file(folder / "spec/values.csv", f"run {command} first")
    return Run(number, command, folder, file_date(values))


def same_core(run, whole, target):
    """The source label of a signoff sim run, refused where it simulated another lica_core than the whole run."""
    if (run.folder / "netlists/lica_core.spice").read_bytes() != (whole.folder / "netlists/lica_core.spice").read_bytes():
        raise DatasheetError(f"{shown(run.folder)} simulated another lica_core netlist than {shown(whole.folder)}; "
                             f"run make {target} again")
    return netlist_source(run)


def netlist_source(run):
    """The label of what run simulated for lica_core, from its netlist's first line.

    signoff writes 'schematic' for every row of a models configuration, even
    where lica_core is the core's extraction, so the netlist itself is read.
    """
    path = require_file(run.folder / "netlists/lica_core.spice")
    return "extracted core" if is_extracted(path.read_text(errors="replace")) else "schematic"


# figures printed by the benches

_logged = {}


def logged(folder):
    folder = Path(folder)
    if folder not in _logged:
        if not folder.is_dir():
            raise DatasheetError(f"{shown(folder)}: no such run folder")
        found = {}
        for log in LOGS:
            path = folder / log
            if path.is_file():
                for name, text in printed_figures(path):
                    found.setdefault(name, []).append(text)
        _logged[folder] = found
    return _logged[folder]


def figure(folder, name):
    texts = logged(folder).get(name)
    if not texts:
        raise DatasheetError(f"{shown(folder)}: no figure '{name}' in {', '.join(LOGS)}")
    try:
        values = {float(text) for text in texts}
    except ValueError:
        raise DatasheetError(f"{shown(folder)}: figure '{name}' is '{texts[0]}', not a number") from None
    if len(values) > 1:
        raise DatasheetError(f"{shown(folder)}: figure '{name}' is printed with {len(values)} different values")
    value = values.pop()
    if not math.isfinite(value):
        raise DatasheetError(f"{shown(folder)}: figure '{name}' is {value}")
    return value


class Values:
    """A whole run's spec/values.csv, to hold the figures read from the logs against."""

    def __init__(self, run, limits):
        path = require_file(run.folder / "spec/values.csv", "the whole run did not finish")
        self.path = path
        self.rows = {}
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{shown(path)}: header is not row, where, value, ...")
            for entry in reader:
                self.rows.setdefault(entry["row"], {})[entry["where"]] = entry["value"]
        self.by_figure = {}
        for row in limits["spec"]:
            self.by_figure.setdefault(row["figure"], []).append(row["name"])

    def value(self, row, corner):
        text = self.rows.get(row, {}).get(corner)
        if text in (None, ""):
            raise DatasheetError(f"{shown(self.path)}: row {row} has no value at {corner}")
        return float(text)

    def check(self, figure_name, corner, value, folder):
        for row in self.by_figure.get(figure_name, []):
            text = self.rows.get(row, {}).get(corner)
            if text in (None, ""):
                continue
            if not math.isclose(float(text), value, rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(
                    f"{shown(folder)}: {figure_name} = {value:g} in the logs, but row {row} "
                    f"holds {text} at {corner} in {shown(self.path)}")


@dataclass
class Sweep:
    """One figure at each corner, with the runs that it came from."""

    values: dict
    runs: list = field(default_factory=list)

    @property
    def low(self):
        return min(self.values.values())

    @property
    def high(self):
        return max(self.values.values())

    @property
    def typ(self):
        return self.values["typ"]


def bench_sweep(run, values, bench, name, corners=CORNERS):
    found = {}
    for corner in corners:
        folder = run.folder / "spec" / bench / corner
        found[corner] = figure(folder, name)
        values.check(f"{bench}.{name}", corner, found[corner], folder)
    return Sweep(found, [run])


def sample_sweep(run, values, bench, name, row):
    """A figure over the mismatch samples at typ, held against values.csv sample by sample."""
    found = {}
    for where in values.rows.get(row, {}):
        match = re.fullmatch(r"typ sample (\d+)", where)
        if match:
            folder = run.folder / "spec" / bench / f"typ_sample_{match[1]}"
            found[where] = figure(folder, name)
            values.check(f"{bench}.{name}", where, found[where], folder)
    if len(found) < 2:
        raise DatasheetError(f"{shown(values.path)}: row {row} has no mismatch samples")
    return found


def supply_sweep(whole, supply, values, name):
    """A supply figure at every corner, from the whole run where it has the corner."""
    found = {}
    runs = []
    for corner in CORNERS:
        run = whole if (whole.folder / "spec/supply" / corner).is_dir() else supply
        folder = run.folder / "spec/supply" / corner
        found[corner] = figure(folder, name)
        if run is whole:
            values.check(f"supply.{name}", corner, found[corner], folder)
        if run not in runs:
            runs.append(run)

        # where both ran the corner, they must agree
        other = supply.folder / "spec/supply" / corner
        if run is whole and other.is_dir():
            again = figure(other, name)
            if not math.isclose(again, found[corner], rel_tol=1e-3, abs_tol=1e-6):
                raise DatasheetError(f"supply {name} at {corner}: {found[corner]:g} in {whole.label}, "
                                     f"{again:g} in {shown(other)}")
    return Sweep(found, runs)


def p1db_sweep(whole, p1db_run, p1db_slow):
    """Input P1dB at every corner from the p1db run, which must read the whole run's figure at slow."""
    found = {corner: figure(p1db_run.folder / "spec/p1db" / corner, "p1db_in_dbm") for corner in CORNERS}
    if not math.isclose(found["slow"], p1db_slow, abs_tol=0.01):
        raise DatasheetError(f"p1db at slow: {p1db_slow:g} dBm in {whole.label}, {found['slow']:g} dBm in "
                             f"{shown(p1db_run.folder)}; run make p1db-corners again")
    return Sweep(found, [p1db_run])


@dataclass
class StressCorner:
    """Crossings of the stress bench at one corner, each as input power and the device that passes first."""

    rating: tuple
    rating_signal: tuple
    breakdown: tuple
    at_0dbm: tuple


def logged_line(folder, prefix):
    """The rest of the one line of a bench's log that begins with prefix and a colon."""
    found = []
    for log in LOGS:
        path = Path(folder) / log
        if path.is_file():
            found += [line[len(prefix) + 1:].strip() for line in path.read_text(errors="replace").splitlines()
                      if line.startswith(prefix + ":")]
    if len(found) != 1:
        raise DatasheetError(f"{shown(folder)}: {len(found)} lines '{prefix}: ...' in {', '.join(LOGS)}, "
                             "expected one")
    return found[0]


def stress_sweep(run, prefix=""):
    """The stress bench at every corner, in high gain or (prefix bypass) in bypass: where the rating
    and the hard limit are first passed, and 0 dBm."""
    words = f"{prefix} " if prefix else ""
    figure_prefix = f"{prefix}_" if prefix else ""
    found = {}
    for corner in CORNERS:
        folder = run.folder / "spec/stress" / corner
        crossing = {label: (figure(folder, f"{figure_prefix}{label}_pin_dbm"), logged_line(folder, words + text))
                    for label, text in stress.CROSSING_WORDS.items()}
        at_0dbm = (figure(folder, f"{figure_prefix}largest_v_p00dbm"), logged_line(folder, f"{words}largest at +0 dBm"))
        found[corner] = StressCorner(**crossing, at_0dbm=at_0dbm)
    return found


def iip3_checks():
    """The schematic two-tone checks of make iip3, beside the model's at the same powers."""
    path = require_file(CHECKS_CSV, "run make iip3")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != CHECK_COLUMNS:
            raise DatasheetError(f"{shown(path)}: columns {reader.fieldnames}, expected {CHECK_COLUMNS}")
        checks = list(reader)
    if len(checks) != 6 or any(check["status"] not in ("met", "missed", "failed") for check in checks):
        raise DatasheetError(f"{shown(path)}: expected six checks, each met, missed or failed")
    return checks


# electrical table

@dataclass
class Line:
    parameter: str
    conditions: str
    low: float = None
    typ: float = None
    high: float = None
    limit: str = ""
    unit: str = ""
    source: str = ""
    digits: int = 2

    def cells(self):
        def number(value):
            return "" if value is None else f"{value:.{self.digits}f}"
        return [self.parameter, self.conditions, number(self.low), number(self.typ), number(self.high),
                self.limit, self.unit, self.source]


def limit_text(limits, name):
    row = next((row for row in limits["spec"] if row["name"] == name), None)
    if row is None:
        raise DatasheetError(f"{shown(LIMITS)}: no row {name}")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("corners"):
        text += f" at {', '.join(row['corners'])}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def source_text(kind, runs):
    numbers = sorted({run.number for run in runs})
    if len(numbers) == 1:
        return f"{kind}, run {numbers[0]}"
    return f"{kind}, runs {', '.join(map(str, numbers[:-1]))} and {numbers[-1]}"


def sweep_line(parameter, conditions, sweep, unit, kind, digits=2, limit="", with_min=True):
    return Line(parameter, conditions, sweep.low if with_min else None, sweep.typ,
                sweep.high, limit, unit, source_text(kind, sweep.runs), digits)


@dataclass
class IIP3Row:
    """One IIP3 row: the model's figure at each corner, and the figures that the row gives."""

    told: str
    model: Sweep
    given: Sweep
    schematic: dict
    greatest: str
    checked: bool


def checked_corners(checks):
    return [corner for corner in CORNERS if any(check["corner"] == corner for check in checks)]


def iip3_row(told, model, checks, ghz=None):
    """IIP3 at each corner: the model's, or the schematic's converged two-tone IIP3 where a check lies
    under it. With ghz, the check at that centre; without, the least of the corner's checks, which the
    least over the band can only lie under. schematic maps each corner that the schematic gives to the
    centre of its check; checked says whether a check covers the corner of the greatest figure."""
    found, schematic = dict(model.values), {}
    for corner in CORNERS:
        converged = [(float(check["schematic_dbm"]), float(check["freq_ghz"])) for check in checks
                     if check["corner"] == corner and check["schematic_dbm"] != ""
                     and (ghz is None or math.isclose(float(check["freq_ghz"]), ghz))]
        if converged and min(converged)[0] < found[corner]:
            found[corner], schematic[corner] = min(converged)
    greatest = max(found, key=found.get)
    return IIP3Row(told, model, Sweep(found), schematic, greatest, greatest in checked_corners(checks))


def iip3_line(parameter, conditions, row, check_run):
    """An IIP3 row, with Max only where a check covers the corner of the greatest figure."""
    source = source_text("model", row.model.runs)
    if row.schematic:
        source += f"; at {', '.join(row.schematic)} the schematic, run {check_run.number}"
    return Line(parameter, conditions, row.given.low, row.given.typ, row.given.high if row.checked else None,
                "", "dBm", source, 1)


def iip3_rows_paragraph(rows, checks, check_run):
    """What the IIP3 rows take from the schematic in place of the model, and where they give no Max."""
    taken = [f"{row.told} at {corner}, {row.given.values[corner]:.1f} dBm (the check at {ghz:.1f} GHz) against "
             f"{row.model.values[corner]:.1f} dBm ({source_text('model', row.model.runs)})"
             for row in rows for corner, ghz in row.schematic.items()]
    unchecked = [row for row in rows if not row.checked]
    text = ("Where a corner's schematic checks lie under the model, the IIP3 rows give the schematic's "
            "converged figure there and name it in their source: at 4 GHz the check at 4.0 GHz, and for the "
            "least over the band the least of the corner's checks, which the least over the band can only "
            "lie under. ")
    if taken:
        text += f"From the schematic (run {check_run.number}) they take the IIP3 " + "; and ".join(taken) + ". "
    covered = f"(the checks cover {' and '.join(checked_corners(checks))} only)"
    if len(unchecked) == 2 and unchecked[0].greatest == unchecked[1].greatest:
        text += (f"Both rows give no Max, since the greatest of each falls at {unchecked[0].greatest}, a corner "
                 f"that no check covers {covered}.")
    else:
        text += " ".join(f"The row {row.told} gives no Max, since its greatest falls at {row.greatest}, a corner "
                         f"that no check covers {covered}." for row in unchecked)
    return paragraph(text)


# plots

def save(fig, name):
    path = DOC / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size >= PNG_LIMIT:
        raise DatasheetError(f"{shown(path)}: {size} bytes, over the {PNG_LIMIT} byte limit")
    return name


def shade_band(axis):
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)


def plot_sparam(networks, model_networks):
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for corner in CORNERS:
        network = networks[corner]
        ghz = network.f / 1e9
        for axis, (i, j) in zip(axes, [(1, 0), (0, 0), (1, 1)]):
            axis.plot(ghz, network.s_db[:, i, j], color=COLORS[corner], linewidth=1, label=corner)
        if model_networks:
            model = model_networks[corner]
            axes[0].plot(model.f / 1e9, model.s_db[:, 1, 0], color=COLORS[corner], linewidth=1, linestyle="--")
    for axis, name in zip(axes, ["S21", "S11", "S22"]):
        shade_band(axis)
        axis.set_ylabel(f"{name} (dB)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylim(-10, 30)
    axes[1].set_ylim(-25, 0)
    axes[2].set_ylim(-25, 0)
    axes[2].set_xlim(0, 10)
    axes[2].set_xlabel("Frequency (GHz)")
    if model_networks:
        axes[2].plot([], [], color="0.4", linewidth=1, linestyle="--", label="model")
    axes[2].legend(fontsize=7, ncol=6 if model_networks else 5, loc="lower right")
    fig.tight_layout()
    return save(fig, "datasheet_sparam.png")


def plot_bypass(networks):
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        network = networks[corner]
        ghz = network.f / 1e9
        axes[0].plot(ghz, network.s_db[:, 1, 0], color=COLORS[corner], linewidth=1, label=corner)
        axes[1].plot(ghz, network.s_db[:, 0, 0], color=COLORS[corner], linewidth=1)
        axes[1].plot(ghz, network.s_db[:, 1, 1], color=COLORS[corner], linewidth=1, linestyle=":")
    for axis, name in zip(axes, ["S21", "S11, S22 dotted"]):
        shade_band(axis)
        axis.set_ylabel(f"{name} (dB)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylim(-10, 0)
    axes[1].set_ylim(-40, 0)
    axes[1].set_xlim(0, 10)
    axes[1].set_xlabel("Frequency (GHz)")
    axes[0].legend(fontsize=7, ncol=5, loc="lower center")
    fig.tight_layout()
    return save(fig, "datasheet_bypass.png")


def mode_envelope(path, vdd, rising):
    """Output power of each whole 4 GHz cycle against time from BYP's 50% crossing."""
    _, data = read_table(path, min_rows=10, expect=["time", "v(byp)", "v(p2)"])
    try:
        time = np.asarray(data["time"], dtype=float)
        edge = modechange.crossing(time, data["v(byp)"], vdd / 2, rising, shown(path))
        cycles = int(np.floor((time[-1] - edge) * TONE + 1e-6))
        amplitude = tone.amplitudes(tone.curve(time, data["v(p2)"]), edge, TONE, cycles)
    except MeasurementError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    with np.errstate(divide="ignore"):
        power = 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * 50) / 1e-3)
    return (np.arange(cycles) + 0.5) / TONE * 1e9, power


def plot_mode_change(transistors, model):
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), sharey=True)
    for axis, name, title in zip(axes, ["mode_bypass", "mode_gain"], ["High gain to bypass", "Bypass to high gain"]):
        for corner in CORNERS:
            axis.plot(*transistors[name][corner], color=COLORS[corner], linewidth=1, label=corner)
            if model:
                axis.plot(*model[name][corner], color=COLORS[corner], linewidth=1, linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Time from BYP (ns)")
        axis.set_xlim(left=0)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylim(-100, -10)
    axes[0].set_ylabel("Output power of the tone (dBm)")
    if model:
        axes[1].plot([], [], color="0.4", linewidth=1, linestyle="--", label="model")
    axes[1].legend(fontsize=7, ncol=2, loc="lower right")
    fig.tight_layout()
    return save(fig, "datasheet_mode_change.png")


def plot_against_frequency(curves, ylabel, name, markers=False, band=False):
    """One curve for each corner against frequency in GHz."""
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    style = {"marker": "o", "markersize": 3} if markers else {}
    for corner in CORNERS:
        ghz, values = curves[corner]
        axis.plot(ghz, values, color=COLORS[corner], linewidth=1, label=corner, **style)
    if band:
        shade_band(axis)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=5)
    fig.tight_layout()
    return save(fig, name)


def plot_noise(curves):
    return plot_against_frequency(curves, "Noise figure (dB)", "datasheet_nf.png")


def envelope(path, vdd):
    _, data = read_table(path, min_rows=10, expect=["time", "v(en)", "v(p2)"])
    try:
        times, amplitude = wakeup.envelope(data["time"], data["v(en)"], data["v(p2)"], TONE, vdd)
    except MeasurementError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    return times * 1e9, amplitude * 1e3


def plot_wakeup(transistors, model):
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        axis.plot(*transistors[corner], color=COLORS[corner], linewidth=1, label=corner)
        if model:
            axis.plot(*model[corner], color=COLORS[corner], linewidth=1, linestyle="--")
    axis.set_xlabel("Time from enable (ns)")
    axis.set_ylabel("Output amplitude (mV)")
    axis.set_xlim(left=0)
    axis.grid(True, linewidth=0.3)
    if model:
        axis.plot([], [], color="0.4", linewidth=1, linestyle="--", label="model")
    axis.legend(fontsize=7, ncol=6 if model else 5, loc="lower right")
    fig.tight_layout()
    return save(fig, "datasheet_wakeup.png")


def plot_compression(pin, pout, p1db_in):
    gain = np.mean(pout[:3] - pin[:3])
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(pin, pout, "o-", color=COLORS["slow"], markersize=3, linewidth=1, label="slow, schematic")
    axis.plot(pin, pin + gain, color="0.5", linewidth=0.8, linestyle=":", label=f"small-signal gain {gain:.1f} dB")
    axis.plot([p1db_in], [p1db_in + gain - 1], "x", color="black", label=f"input P1dB {p1db_in:.1f} dBm")
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Output power (dBm)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    return save(fig, "datasheet_compression.png")


def plot_iip3(records):
    return plot_against_frequency(records, "IIP3 (dBm)", "datasheet_iip3.png", markers=True, band=True)


# inputs that the whole run does not judge

def compression_curve(run):
    folder = run.folder / "spec/p1db/slow"
    tables = sorted(folder.glob("p1db_*.txt"), key=lambda path: float(path.stem.split("_", 1)[1]))
    if len(tables) != len(p1db_bench.POWERS_DBM):
        raise DatasheetError(f"{shown(folder)}: {len(tables)} p1db tables, "
                             f"the bench steps {len(p1db_bench.POWERS_DBM)} powers")
    pin = np.array([float(path.stem.split("_", 1)[1]) for path in tables])
    if not np.allclose(pin, p1db_bench.POWERS_DBM):
        raise DatasheetError(f"{shown(folder)}: p1db tables are not the bench's input powers")
    pout = []
    for path in tables:
        _, data = read_table(path, min_rows=100, expect=["time", "v(p2)"])
        pout.append(compression.fundamental_dbm(data["time"], data["v(p2)"], p1db_bench.FREQUENCY,
                                                p1db_bench.PERIODS))
    pout = np.array(pout)

    # the tables must give back the figure that the bench printed
    printed = figure(folder, "p1db_in_dbm")
    again = compression.p1db(pin, pout, small_signal_points=len(p1db_bench.SMALL_SIGNAL_DBM))
    if abs(again - printed) > 0.01:
        raise DatasheetError(f"{shown(folder)}: tables give an input P1dB of {again:.3f} dBm, "
                             f"the bench printed {printed:.3f} dBm")
    return pin, pout, printed


def iip3_records():
    path = require_file(IIP3_CSV, "run make iip3")
    records = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != IIP3_COLUMNS:
            raise DatasheetError(f"{shown(path)}: columns {reader.fieldnames}, expected {IIP3_COLUMNS}")
        for number, entry in enumerate(reader, start=2):
            try:
                ghz, dbm = float(entry["freq_ghz"]), float(entry["iip3_dbm"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{shown(path)}: line {number} is not a number") from None
            if not (math.isfinite(ghz) and math.isfinite(dbm)):
                raise DatasheetError(f"{shown(path)}: line {number} is not finite")
            records.setdefault(entry["corner"], []).append((ghz, dbm))
    missing = [corner for corner in CORNERS if corner not in records]
    if missing:
        raise DatasheetError(f"{shown(path)}: no records at {', '.join(missing)}")
    curves = {}
    for corner in CORNERS:
        points = sorted(records[corner])
        ghz = np.array([point[0] for point in points])
        if ghz[0] > IIP3_CENTRES_GHZ[0] + 1e-6 or ghz[-1] < IIP3_CENTRES_GHZ[1] - 1e-6:
            raise DatasheetError(f"{shown(path)}: records at {corner} do not cover centres of 3.1 to 4.9 GHz")
        curves[corner] = ghz, np.array([point[1] for point in points])
    date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return curves, date


def missing_model_files(run):
    missing = [run.folder / "spec/model" / corner / name for corner in CORNERS for name in MODEL_FILES]
    missing = [path for path in missing if not path.is_file()]
    if not IIP3_CSV.is_file():
        missing.append(IIP3_CSV)
    return missing


def coils():
    """The eight coils of spice/lica.spice, with the Q of spice/lica_coil.spice."""
    model = (ROOT / "spice/lica_coil.spice").read_text()
    loss = re.search(r"\{2\*3\.14159265358979\*([0-9.eE+-]+)\*l/([0-9.]+)\}", model)
    if loss is None:
        raise DatasheetError("spice/lica_coil.spice: no series loss of the form 2 pi f l / Q")
    freq, q = float(loss[1]), float(loss[2])
    found = []
    for line in (ROOT / "spice/lica.spice").read_text().splitlines():
        match = re.match(r"^x(l\d)\s+(\S+)\s+(\S+)\s+lica_coil\s+l=([0-9.]+)n\s*$", line, re.IGNORECASE)
        if match:
            inductance = float(match[4])
            found.append((match[1].upper(), match[2], match[3], inductance, 2 * math.pi * freq * inductance * 1e-9 / q))
    if [coil[0] for coil in found] != [f"L{i}" for i in range(1, 9)]:
        raise DatasheetError(f"spice/lica.spice: coils {[coil[0] for coil in found]}, expected L1 to L8")
    return found, freq, q


def fixture_feed():
    text = (ROOT / "benches/fixture.sp").read_text()
    inductor = re.search(r"^lsupply\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    resistor = re.search(r"^rsupply\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if inductor is None or resistor is None:
        raise DatasheetError("benches/fixture.sp: no lsupply or rsupply")
    return inductor[1].replace("n", " nH"), resistor[1] + " ohm"


def fixture_reference():
    """The reference current that the bench fixture sinks from IREF, in uA."""
    found = re.search(r"^ireference\s+\S+\s+\S+\s+(\S+)u$", (ROOT / "benches/fixture.sp").read_text(), re.MULTILINE)
    if found is None:
        raise DatasheetError("benches/fixture.sp: no ireference line in uA")
    return f"{float(found[1]):g} uA"


def decoupling():
    """MIM capacitors of lica_bias between VDD and VSS, bare or behind Rd."""
    path = require_file(BUILD / "xschem/lvs/lica_bias.spice", "run make netlists")
    bare, damped = [], []
    for match in re.finditer(r"^X\S+\s+vdd\s+(vss|nd)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", path.read_text(), re.MULTILINE):
        area = float(match[2]) * float(match[3]) * 1e12
        (bare if match[1] == "vss" else damped).append(area)
    if not bare:
        raise DatasheetError(f"{shown(path)}: no MIM capacitor from vdd to vss")
    return bare, damped


def layout_size(core, whole):
    """Area of lica_core from its run's report, and its sides from the very GDS that both runs read."""
    report = read_report(core.folder, core.command)
    area = report.get("figures", {}).get("lica_core.area_um2")
    if not isinstance(area, (int, float)) or not area > 0:
        raise DatasheetError(f"{shown(core.folder / 'report.json')}: no figure lica_core.area_um2")

    gds = require_file(GDS, "run make layout")
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    for run in (core, whole):
        if read_report(run.folder, run.command).get("inputs", {}).get(GDS_KEY) != digest:
            raise DatasheetError(f"{shown(gds)} is not the GDS that {run.label} ({run.command}) read")

    # the venv has no klayout module, so the kit's Python reads the GDS
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    script = ("import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); "
              "box = layout.top_cell().dbbox(); print(box.width(), box.height())")
    try:
        done = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True, check=False)
        width, height = map(float, done.stdout.split())
    except (OSError, ValueError):
        raise DatasheetError(f"{python} could not read the size of {shown(gds)}") from None
    if not math.isclose(width * height, area, rel_tol=1e-6):
        raise DatasheetError(f"{shown(gds)}: {width} by {height} um, but {core.label} gives {area} um2")
    return area, width, height


# rst

def table(headers, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [headers, *rows]:
        for i, cell in enumerate(row):
            lines.append((("   * - " if i == 0 else "     - ") + str(cell)).rstrip())
    return lines + [""]


def image(name, caption):
    caption = textwrap.wrap(caption, 78, initial_indent="   ", subsequent_indent="   ", break_on_hyphens=False)
    return [f".. figure:: {name}", "   :width: 90%", "", *caption, ""]


def paragraph(text):
    return [textwrap.fill(text, 78, break_on_hyphens=False), ""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model's rows and plots, which the datasheet then says")
    args = parser.parse_args(argv)
    try:
        write(args.without_model)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def write(without_model):
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if list(corners) != CORNERS:
        raise DatasheetError(f"{shown(LIMITS)}: corners {list(corners)}, expected {CORNERS}")

    # runs
    whole = signoff_run(1, WHOLE_RUN, "signoff run signoff/lica.toml")
    whole.source = netlist_source(whole)
    core = signoff_run(2, CORE_RUN, "signoff run signoff/lica_core.toml")
    supply = sim_run(3, SUPPLY_RUN, SUPPLY_COMMAND)
    supply.source = same_core(supply, whole, "supply-corners")
    # the locked rows and the project's own, which signoff/lica.toml adds
    rows = {"spec": limits["spec"] + tomllib.loads(OWN_ROWS.read_text()).get("spec", [])}
    values = Values(whole, rows)

    with_model = not without_model
    if with_model:
        missing = missing_model_files(whole)
        if missing:
            names = "\n  ".join(shown(path) for path in missing)
            raise DatasheetError(f"the model's outputs are missing (the model bench of signoff/lica.toml "
                                 f"and make iip3 write them); --without-model leaves them out:\n  {names}")

    # per-corner figures
    s21_min = bench_sweep(whole, values, "sparam", "s21_min_db")
    s21_4g = bench_sweep(whole, values, "sparam", "s21_4g_db")
    s21_samples = sample_sweep(whole, values, "sparam", "s21_4g_db", "s21_mismatch")
    s11_max = bench_sweep(whole, values, "sparam", "s11_max_db")
    s22_max = bench_sweep(whole, values, "sparam", "s22_max_db")
    s12_max = bench_sweep(whole, values, "sparam", "s12_max_db")
    k_min = bench_sweep(whole, values, "sparam", "k_min")
    b1_min = bench_sweep(whole, values, "sparam", "b1_min")
    nf_max = bench_sweep(whole, values, "noise", "nf_max_db")
    nf_4g = bench_sweep(whole, values, "noise", "nf_4g_db")
    wake = bench_sweep(whole, values, "wakeup", "wake_ns")
    gain = bench_sweep(whole, values, "wakeup", "gain_db")
    power = supply_sweep(whole, supply, values, "power_mw")
    pdown = supply_sweep(whole, supply, values, "pdown_ua")
    iref = supply_sweep(whole, supply, values, "iref_ua")
    iref_pin = supply_sweep(whole, supply, values, "iref_pin_v")
    sref = supply_sweep(whole, supply, values, "sref_mv")
    pin, pout, p1db_in = compression_curve(whole)
    values.check("p1db.p1db_in_dbm", "slow", p1db_in, whole.folder / "spec/p1db/slow")
    p1db_run = sim_run(5, P1DB_RUN, P1DB_COMMAND)
    p1db_all = p1db_sweep(whole, p1db_run, p1db_in)
    core_area, core_width, core_height = layout_size(core, whole)
    stress_run = sim_run(6, STRESS_RUN, STRESS_COMMAND)
    stress_run.source = same_core(stress_run, whole, "stress")
    ratings = stress_sweep(stress_run)
    bypass_ratings = stress_sweep(stress_run, "bypass")

    # bypass and mode changes
    bypass_s21 = bench_sweep(whole, values, "bypass", "s21_min_db")
    bypass_ripple = bench_sweep(whole, values, "bypass", "s21_ripple_db")
    bypass_s11 = bench_sweep(whole, values, "bypass", "s11_max_db")
    bypass_s22 = bench_sweep(whole, values, "bypass", "s22_max_db")
    bypass_k = bench_sweep(whole, values, "bypass", "k_min")
    bypass_b1 = bench_sweep(whole, values, "bypass", "b1_min")
    bypass_ron = bench_sweep(whole, values, "bypass", "ron2_ohm")
    bypass_p1db = bench_sweep(whole, values, "bypass_p1db", "p1db_in_dbm", corners=["slow", "fast"])
    bypass_supply = supply_sweep(whole, supply, values, "bypass_ua")
    to_bypass = bench_sweep(whole, values, "mode_bypass", "change_ns")
    to_gain = bench_sweep(whole, values, "mode_gain", "change_ns")
    sequence = bench_sweep(whole, values, "sequence", "sequence_errors")

    if with_model:
        iip3_curves, iip3_date = iip3_records()
        iip3_run = Run(4, "make iip3", IIP3_CSV.parent, iip3_date, "model")
        model_s21 = bench_sweep(whole, values, "model", "s21_error_db")
        for corner in CORNERS:
            if not math.isclose(values.value("model_s21", corner), model_s21.values[corner], rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"model_s21 at {corner} differs between values.csv and the model bench's log")
        model_s21_max = bench_sweep(whole, values, "model", "s21_error_max_db")
        model_s11_max = bench_sweep(whole, values, "model", "s11_error_max_db")
        model_s21_2g4 = bench_sweep(whole, values, "model", "s21_error_2g4_db")
        model_s21_6_9 = bench_sweep(whole, values, "model", "s21_error_6_9g_db")
        model_s21_2_8 = bench_sweep(whole, values, "model", "s21_error_2_8g_db")
        checks = iip3_checks()
        model_nf = bench_sweep(whole, values, "model", "nf_4g_db")
        model_nf_transistors = bench_sweep(whole, values, "model", "nf_4g_transistors_db")
        nf_error = Sweep({corner: abs(model_nf.values[corner] - model_nf_transistors.values[corner])
                          for corner in CORNERS}, [whole])
        model_wake = bench_sweep(whole, values, "model", "wake_ns")
        model_bypass = bench_sweep(whole, values, "model", "byp_s21_error_db")
        iip3_4g = bench_sweep(whole, values, "model", "iip3_4g_dbm")
        iip3_band = Sweep({corner: float(np.min(iip3_curves[corner][1][
            (iip3_curves[corner][0] >= BAND_GHZ[0] - 1e-6) & (iip3_curves[corner][0] <= BAND_GHZ[1] + 1e-6)]))
            for corner in CORNERS}, [iip3_run])

    # plots
    networks = {corner: sparam.network_from_runs(whole.folder / "spec/sparam" / corner / "sparam.txt",
                                                 whole.folder / "spec/sparam" / corner / "sparam2.txt")
                for corner in CORNERS}
    model_networks = None
    if with_model:
        model_networks = {corner: sparam.network_from_runs(whole.folder / "spec/model" / corner / "model_sparam.txt",
                                                           whole.folder / "spec/model" / corner / "model_sparam2.txt")
                          for corner in CORNERS}
    noise_curves = {}
    for corner in CORNERS:
        path = whole.folder / "spec/noise" / corner / "noise.txt"
        _, data = read_table(path, min_rows=3, expect=["frequency", "inoise_spectrum"])
        noise_curves[corner] = data["frequency"] / 1e9, noise.nf_db(data["frequency"], data["inoise_spectrum"])
    vdd = {corner: float(corners[corner]["vdd"]) for corner in CORNERS}
    transistor_envelopes = {corner: envelope(whole.folder / "spec/wakeup" / corner / "wakeup.txt", vdd[corner])
                            for corner in CORNERS}
    model_envelopes = None
    if with_model:
        model_envelopes = {corner: envelope(whole.folder / "spec/model" / corner / "model_wakeup.txt", vdd[corner])
                           for corner in CORNERS}

    bypass_networks = {corner: sparam.network_from_runs(whole.folder / "spec/bypass" / corner / "sparam.txt",
                                                        whole.folder / "spec/bypass" / corner / "sparam2.txt")
                       for corner in CORNERS}
    mode_transistors = {name: {corner: mode_envelope(whole.folder / "spec" / name / corner / f"{name}.txt",
                                                     vdd[corner], name == "mode_bypass") for corner in CORNERS}
                        for name in ("mode_bypass", "mode_gain")}
    mode_model = None
    if with_model:
        mode_model = {name: {corner: mode_envelope(whole.folder / "spec/model" / corner / f"model_{name}.txt",
                                                   vdd[corner], name == "mode_bypass") for corner in CORNERS}
                      for name in ("mode_bypass", "mode_gain")}

    plots = {
        "sparam": plot_sparam(networks, model_networks),
        "bypass": plot_bypass(bypass_networks),
        "mode_change": plot_mode_change(mode_transistors, mode_model),
        "nf": plot_noise(noise_curves),
        "wakeup": plot_wakeup(transistor_envelopes, model_envelopes),
        "compression": plot_compression(pin, pout, p1db_in),
    }
    if with_model:
        plots["iip3"] = plot_iip3(iip3_curves)
    picture = require_file(LAYOUT_PNG, "run doc/layout_png.py").stat().st_size
    if picture >= PNG_LIMIT:
        raise DatasheetError(f"{shown(LAYOUT_PNG)}: {picture} bytes, over the {PNG_LIMIT} byte limit")

    # electrical table
    extracted = whole.source
    lines = [
        sweep_line("S21, least", "3 to 5 GHz", s21_min, "dB", extracted, limit=limit_text(limits, "s21_min")),
        sweep_line("S21", "4 GHz", s21_4g, "dB", extracted),
        Line("S21 over mismatch", f"4 GHz, {len(s21_samples)} samples at typ", low=min(s21_samples.values()),
             high=max(s21_samples.values()), limit=limit_text(limits, "s21_mismatch"), unit="dB",
             source=source_text(extracted, [whole])),
        sweep_line("S11, greatest", "3 to 5 GHz", s11_max, "dB", extracted, limit=limit_text(limits, "s11_max")),
        sweep_line("S22, greatest", "3 to 5 GHz", s22_max, "dB", extracted),
        sweep_line("S12, greatest", "3 to 5 GHz", s12_max, "dB", extracted, digits=1,
                   limit=limit_text(rows, "s12_max")),
        sweep_line("Noise figure, greatest", "3 to 5 GHz, 290 K source, coil loss included", nf_max, "dB",
                   extracted, limit=limit_text(limits, "nf_max")),
        sweep_line("Noise figure", "4 GHz, 290 K source, coil loss included", nf_4g, "dB", extracted,
                   limit=limit_text(limits, "nf_4g")),
        sweep_line("Stability factor K, least", "0.1 to 20 GHz", k_min, "", extracted, limit=limit_text(limits, "k_min")),
        sweep_line("Stability measure B1, least", "0.1 to 20 GHz", b1_min, "", extracted, digits=3,
                   limit=limit_text(limits, "b1_min")),
        sweep_line("Gain of a settled tone", "-40 dBm at 4 GHz", gain, "dB", extracted,
                   limit=limit_text(limits, "gain")),
        Line("Input 1 dB compression point", "4 GHz, slow corner only", low=p1db_in, limit=limit_text(limits, "p1db"),
             unit="dBm", source=source_text("schematic", [whole]), digits=1),
        sweep_line("Input 1 dB compression point", "4 GHz, five corners", p1db_all, "dBm", "schematic", digits=1),
    ]
    if with_model:
        iip3_rows = [iip3_row("at 4 GHz", iip3_4g, checks, TONE / 1e9),
                     iip3_row("least over the band", iip3_band, checks)]
        lines += [
            iip3_line("IIP3", "4 GHz, two tones", iip3_rows[0], iip3_run),
            iip3_line("IIP3, least", "3 to 5 GHz, two tones", iip3_rows[1], iip3_run),
        ]
    lines += [
        sweep_line("Supply power, enabled", "IREF excluded", power, "mW", supply.source,
                   limit=limit_text(limits, "power"), with_min=False),
        sweep_line("Supply current, powered down", "EN low, reference cut", pdown, "uA", supply.source,
                   digits=3, limit=limit_text(limits, "pdown"), with_min=False),
        sweep_line("Wake-up time", "EN rising to a -40 dBm 4 GHz output within 1 dB of settled",
                   wake, "ns", extracted, digits=0, limit=limit_text(limits, "wake")),
        sweep_line("Reference current", "delivered by the bench mirror", iref, "uA", supply.source, digits=1),
        sweep_line("IREF pin voltage", "EN high", iref_pin, "V", supply.source, digits=3),
    ]
    if with_model:
        lines += [
            sweep_line("Model S21 error", "4 GHz, against the transistors", model_s21, "dB", "model",
                       limit=limit_text(limits, "model_s21"), with_min=False),
            sweep_line("Model S21 error, greatest", "3 to 5 GHz", model_s21_max, "dB", "model", with_min=False),
            sweep_line("Model S11 error, greatest", "3 to 5 GHz", model_s11_max, "dB", "model", with_min=False),
            sweep_line("Model S21 error", "2.4 GHz", model_s21_2g4, "dB", "model", with_min=False),
            sweep_line("Model S21 error, greatest", "6 to 9 GHz", model_s21_6_9, "dB", "model", with_min=False),
            sweep_line("Model S21 error, greatest", "2 to 8 GHz", model_s21_2_8, "dB", "model", with_min=False),
            sweep_line("Model noise figure error", "4 GHz, against the transistors", nf_error, "dB", "model",
                       with_min=False),
            sweep_line("Model wake-up time", "same fixture as the transistors", model_wake, "ns", "model", digits=0),
        ]
    lines += [
        sweep_line("Bypass S21, least", "3 to 5 GHz, EN and BYP high", bypass_s21, "dB", extracted,
                   limit=limit_text(rows, "byp_s21_min")),
        sweep_line("Bypass S21 ripple", "greatest less least, 3 to 5 GHz", bypass_ripple, "dB", extracted,
                   limit=limit_text(rows, "byp_s21_ripple")),
        sweep_line("Bypass S11, greatest", "3 to 5 GHz", bypass_s11, "dB", extracted,
                   limit=limit_text(rows, "byp_s11_max")),
        sweep_line("Bypass S22, greatest", "3 to 5 GHz", bypass_s22, "dB", extracted,
                   limit=limit_text(rows, "byp_s22_max")),
        sweep_line("Bypass K, least", "0.1 to 20 GHz", bypass_k, "", extracted, digits=3,
                   limit=limit_text(rows, "byp_k_min")),
        sweep_line("Bypass B1, least", "0.1 to 20 GHz", bypass_b1, "", extracted, digits=3,
                   limit=limit_text(rows, "byp_b1_min")),
        sweep_line("Bypass on-resistance", "2 Ron of the T, DC", bypass_ron, "ohm", extracted),
        Line("Bypass input P1dB", "4 GHz, slow and fast only", low=bypass_p1db.low, high=bypass_p1db.high,
             limit=limit_text(rows, "byp_p1db"), unit="dBm", source=source_text(extracted, [whole]), digits=1),
        sweep_line("Supply current in bypass", "EN and BYP high, reference cut", bypass_supply, "uA",
                   supply.source, digits=3, limit=limit_text(rows, "byp_supply"), with_min=False),
        sweep_line("Mode change, high gain to bypass", "BYP rising to a -40 dBm 4 GHz output within 1 dB",
                   to_bypass, "ns", extracted, digits=0, limit=limit_text(rows, "mode_bypass")),
        sweep_line("Mode change, bypass to high gain", "BYP falling to a -40 dBm 4 GHz output within 1 dB",
                   to_gain, "ns", extracted, digits=0, limit=limit_text(rows, "mode_gain")),
        sweep_line("Decode sequences out of mode", "BYP pulse, EN falling in bypass, EN rising with BYP high",
                   sequence, "", extracted, digits=0, limit=limit_text(rows, "sequence_errors")),
    ]
    if with_model:
        lines.append(sweep_line("Model bypass S21 error", "4 GHz, against the transistors", model_bypass, "dB",
                                "model", limit=limit_text(rows, "model_byp_s21"), with_min=False))
    lines.append(Line("Core area", f"{core_width:.1f} by {core_height:.1f} um", typ=core_area,
                      unit="um2", source=source_text("layout", [core]), digits=0))

    runs = [whole, core, supply] + ([iip3_run] if with_model else []) + [p1db_run, stress_run]
    rst = document(with_model, limits, lines, runs, plots, corners, iref_pin, sref, p1db_in, core_width, core_height,
                   ratings, bypass_ratings, -bypass_s21.low, checks if with_model else None,
                   iip3_rows if with_model else None)
    RST.write_text("\n".join(rst).rstrip("\n") + "\n")
    print(f"{shown(RST)}: {len(lines)} figures from {', '.join(run.label for run in runs)}"
          + (", without the model" if without_model else ""))
    for line in lines:
        print("  " + " | ".join(cell for cell in line.cells() if cell is not None))


def document(with_model, limits, lines, runs, plots, corners, iref_pin, sref, p1db_in, core_width, core_height,
             ratings, bypass_ratings, bypass_loss, checks=None, iip3_rows=None):
    whole, core, supply = runs[:3]
    rst = ["LICA datasheet", "==============", "",
           ".. Written by doc/datasheet.py from a whole sign-off run; edit the script, not this file.", ""]
    rst += paragraph(
        "LICA is a 3 to 5 GHz wideband low-noise amplifier on IHP SG13G2, a hard macro for the receive path "
        "of a duty-cycled sub-6 GHz radio. It runs from one 1.2 V supply, has a 50 ohm input match, drives a "
        "50 ohm load with an output match that trades S22 for input P1dB, and "
        "powers down when EN is low. Its wake-up is specified in time, so the receiver can keep it off "
        "between bursts. For strong signals BYP switches the amplifier off and passes RFIN to RFOUT through a "
        f"matched switch, with up to {bypass_loss:.1f} dB of loss from 3 to 5 GHz over the five corners (Bypass "
        f"S21, least; {source_text(whole.source, [whole])}). The eight coils of the input network, the stage loads, the "
        "output match and the bypass are placed outside the drawn core and belong to the chip.")
    if not with_model:
        note = ("This edition leaves out the Verilog-A model, whose outputs did not exist when it was written. "
                "The IIP3 rows, the model's agreement with the transistors, the model's wake-up time, the IIP3 "
                "curve and the model's traces in the S21 and wake-up curves are missing.")
        rst += [".. note::", "", *textwrap.wrap(note, 78, initial_indent="   ", subsequent_indent="   "), ""]

    rst += heading("Features")
    features = [
        "Two common-source cascode stages, the first inductively degenerated",
        "Series-parallel input network (a parallel L1-C1 tank in series with L2 and C2) and added "
        "gate-source capacitance, for a wideband 50 ohm input match",
        "Two-section LC output match into 50 ohm, with no output buffer, whose S22 is traded for input P1dB",
        f"Bias from a {fixture_reference()} reference current through a mirror under a replica cascode",
        "Power-down by EN, which pulls the gates low and cuts the mirror and its reference",
        "Gain-step bypass by BYP: a matched T switch from RFIN to RFOUT, with the amplifier off and "
        "disconnected from both ports, and mode changes that break before they make when BYP has a fast edge",
        "One 1.2 V supply, with MIM decoupling inside the core",
        f"Core of {core_width:.0f} by {core_height:.0f} um, with the coil ends on TopMetal2 pads",
    ]
    if with_model:
        features.append("Verilog-A model for ngspice with gain, input match, noise, compression and enable settling")
    for feature in features:
        rst += textwrap.wrap(feature, 78, initial_indent="- ", subsequent_indent="  ", break_on_hyphens=False)
    rst.append("")

    rst += heading("Pins")
    rst += table(["Pin", "Direction", "Function"], [
        ["RFIN", "in", "RF input, 50 ohm, DC-blocked by C2"],
        ["RFOUT", "out", "RF output into 50 ohm, DC-blocked by C5 in the match"],
        ["EN", "in", "1.2 V CMOS, high enables"],
        ["BYP", "in", "1.2 V CMOS, high selects the bypass while EN is high. Drive it from a logic gate with "
                "a fast edge, as the benches do (a kit buffer driven by a 0.1 ns ramp); a slow rising edge "
                "does not break before it makes (see Modes)"],
        ["IREF", "in", f"{fixture_reference()} reference current, cut inside the macro when EN is low"],
        ["VDD", "supply", "1.2 V nominal"],
        ["VSS", "supply", "ground"],
    ], [10, 10, 80])
    rst += paragraph(
        "The drawn core, lica_core, has the same pins plus t0, t1, t2, s1, d1, d3, mx and tm, the ends of the "
        "coils that do not return to VDD or VSS (see Integration).")

    rst += heading("Modes")
    rst += table(["EN", "BYP", "Mode", "Amplifier", "Bypass T", "Supply current"], [
        ["0", "x", "power-down", "off, reference cut", "off", "leakage"],
        ["1", "0", "high gain", "on", "off, its middle node shunted to VSS", "as enabled"],
        ["1", "1", "bypass", "off, reference cut, disconnected from both ports", "on", "leakage"],
    ], [6, 6, 12, 34, 24, 18])
    rst += paragraph(
        "A few transistor-level gates in the core decode the two pins, with RC delays that make every mode "
        "change break before it makes when BYP comes from a logic gate with a fast edge, as in every bench "
        "(a kit buffer driven by a 0.1 ns ramp). On BYP rising the amplifier and its input and output "
        "disconnects are switched off about 17 ns before the T closes, and on BYP falling the T opens first "
        "and the amplifier then wakes as it does from EN. The decode holds no state, so any sequence of EN "
        "and BYP, a short BYP pulse included, leaves the macro in the mode that the pins hold.")
    rst += paragraph(
        "A slow rising BYP ramp at the slow corner does not break before it makes. The T's enable follows "
        "an RC copy of BYP, which a slow ramp leaves close behind BYP, while the amplifier is cut by BYP's "
        "inverted copy, and at the slow corner the T begins to close at a lower BYP than the one that cuts "
        "the amplifier. The T then closes while the amplifier is still on, and the loop of RFIN, the "
        "amplifier, RFOUT and the T oscillates, at both ports, until the amplifier is cut. No bench drives "
        "BYP with a slow ramp, so the datasheet gives no slowest edge that holds.")

    rst += absolute_maximum(runs[-1], supply, corners, iref_pin, ratings, bypass_ratings)

    rst += heading("Operating conditions")
    rst += paragraph(
        "The macro is specified over a supply of 1.08 to 1.32 V and a die temperature of -40 to 85 C. Every "
        "figure is taken at the five corners below, which pair slow transistors with low supply and "
        "worst-case passives, and fast transistors with high supply and best-case passives. The crossings "
        "that these pairings leave out are reported in Crossings of the corner ranges.")
    rows = []
    for name, corner in corners.items():
        passives = ", ".join(corner.get(kind, "typ") for kind in ("res", "cap", "hbt"))
        rows.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    rst += table(["Corner", "MOS process", "VDD", "Temperature", "Resistor, MIM, HBT corners"], rows)

    rst += heading("Electrical characteristics")
    rst += paragraph(
        "Min and Max are the least and greatest figure over the five corners, and Typ is the figure at the "
        "typical corner (tt, 1.2 V, 27 C). A row that names one corner, or the mismatch samples, gives "
        "only the figures that it has. Limits are the specification's, and a stretch limit gates nothing. "
        "The source says whether a figure comes from the extracted core with its coils, the schematic "
        "with estimated wire loads, or the model, and which run made it (see Runs).")
    rst += table(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source"],
                 [line.cells() for line in lines], [18, 22, 7, 7, 7, 14, 6, 19])
    met = p1db_in >= limits_value(limits, "p1db", "min")
    rst += paragraph(
        "Supply power does not count the reference current, and its limit holds at the typical corner "
        "only. The P1dB row stays on the schematic, as the specification sets it, and its stretch limit "
        + ("is met." if met else "is not met."))
    if with_model:
        rst += paragraph(
            "IIP3 comes from the model, except where the schematic's checks lie under it (below). The model's "
            "cubic is on M3's current as a function of its gate voltage g3, read from the gain to d3 that a "
            "4 GHz tone 8 dB and more below P1dB loses (at reltol=1e-6). "
            "The IIP3 records give the model across the band at every corner and six checks of it against "
            "the schematic's own converged two-tone IIP3 at typical and slow, and Behavioural model gives "
            "the model's form and agreement. IIP3 was not simulated on the extracted core.")
        rst += iip3_rows_paragraph(iip3_rows, checks, runs[3])
        misses = [check for check in checks if check["status"] != "met"]
        if misses:
            told = "; ".join(
                f"{check['corner']} at {float(check['freq_ghz']):.1f} GHz, "
                + (f"where it lies {abs(float(check['difference_db'])):.1f} dB "
                   + ("under the schematic's, so it is a lower bound there" if float(check["difference_db"]) < 0
                      else "over the schematic's, so it understates the intermodulation there")
                   if check["status"] == "missed" else "where the check could not be made")
                for check in misses)
            rst += paragraph(
                "The model's IIP3 is not to be trusted where its check misses the schematic by more than "
                f"1.5 dB: {told} (model against the schematic with estimated wire loads, run {runs[3].number}).")
        else:
            rst += paragraph("The model lies within 1.5 dB of the schematic at all six checks.")

    rst += heading("Runs")
    made = {1: f"every row, both modes, with lica_core as the {whole.source} and the p1db bench on the schematic",
            2: "DRC, LVS and extraction of lica_core, and its area",
            3: f"the supply bench at the five corners, with lica_core as the {supply.source}",
            4: "the model's two-tone IIP3 over frequency, and the schematic's at typical and slow",
            5: "the p1db bench at the five corners, on the schematic",
            6: f"the stress bench at the five corners in high gain and in bypass, with lica_core as the "
               f"{runs[-1].source}"}
    rst += table(["Run", "Command", "Date", "Simulated"],
                 [[str(run.number), f"``{run.command}``" + (f" ({run.verdict})" if run.verdict else ""),
                   run.date, made[run.number]] for run in runs], [6, 40, 12, 42])
    if whole.open_rows:
        pending = ", which the project lists as open" if whole.verdict == "SIGNOFF OPEN" else ""
        rst += paragraph(f"Run {whole.number} ended {whole.verdict} with the row"
                         + ("s " if len(whole.open_rows) > 1 else " ") + ", ".join(whole.open_rows)
                         + f" not met{pending}.")

    rst += heading("Curves")
    model_s21 = ", with the model dashed in S21" if with_model else ""
    rst += image(plots["sparam"],
                 f"S21, S11 and S22 at the five corners{model_s21}. Extracted core with its coils, sparam "
                 f"bench of run {whole.number} ({whole.date}). The band is shaded.")
    rst += image(plots["bypass"],
                 f"Bypass S21, S11 and S22 (dotted) at the five corners. Extracted core with its coils, bypass "
                 f"bench of run {whole.number} ({whole.date}). The band is shaded.")
    model_mode = ", with the model dashed in the same fixture" if with_model else ""
    rst += image(plots["mode_change"],
                 f"Output power of a -40 dBm 4 GHz tone, cycle by cycle from the 50% crossing of BYP, into "
                 f"bypass and back{model_mode}. Extracted core with its coils, mode_bypass and mode_gain "
                 f"benches of run {whole.number} ({whole.date}).")
    rst += image(plots["nf"],
                 f"Noise figure at the five corners, referred to a 290 K source. Extracted core with its "
                 f"coils, noise bench of run {whole.number} ({whole.date}).")
    model_wake = ", with the model dashed in the same fixture" if with_model else ""
    rst += image(plots["wakeup"],
                 f"Output amplitude of a -40 dBm 4 GHz tone, cycle by cycle from the 50% crossing of "
                 f"EN{model_wake}. Extracted core with its coils, wakeup bench of run {whole.number} "
                 f"({whole.date}).")
    rst += image(plots["compression"],
                 f"Output power against available input power of a 4 GHz tone at the slow corner. Schematic "
                 f"with estimated wire loads, p1db bench of run {whole.number} ({whole.date}).")
    if with_model:
        iip3_run = runs[3]
        rst += image(plots["iip3"],
                     f"Two-tone IIP3 of the model against frequency at the five corners, run {iip3_run.number} "
                     f"({iip3_run.date}). Where the schematic's checks lie under it, the table gives theirs.")

    rst += integration(runs, iref_pin, sref, corners)

    rst += heading("Layout")
    rst += image(LAYOUT_PNG.name,
                 f"lica_core, {core_width:.1f} by {core_height:.1f} um, drawn by its Magic script (size of "
                 f"the GDS that run {core.number} of {core.date} checked).")
    rst += paragraph(
        "Signal flows left to right, with RFIN at the top of the left edge and RFOUT at the right. The coil "
        "ends are 10 um TopMetal2 pads at the core's edge, and VDD, VSS, EN, BYP and IREF are labelled on "
        "Metal3 at the right. The bypass T runs from the input switches at the top left along the top and "
        "right edges on TopMetal2 to the output. Nothing is drawn under the signal MIM capacitors.")
    return rst


def absolute_maximum(stress_run, supply, corners, iref_pin, ratings, bypass_ratings):
    rating, limit = stress.RATING_V, stress.BREAKDOWN_V
    margin = stress_bench.QUIET_MARGIN_V * 1e3
    rst = heading("Absolute maximum ratings")
    rst += paragraph(
        f"Every transistor in the core is a thin-oxide device, rated here at {rating:g} V across any two of "
        f"its terminals, the top of the supply range. The hard limit is the NMOS drain breakdown BVDSSN013, "
        f"at least {limit:g} V in the kit's SG13G2 Process Specification (Rev. 1.2, section 2.1, NMOS). Above "
        f"{rating:g} V a device runs outside the supply range that its oxide is made for, and past {limit:g} V "
        f"it may break down.")
    rst += table(["Parameter", "Rating", "Notes"], [
        ["Supply VDD", f"{rating:g} V", "Operating range 1.08 to 1.32 V"],
        ["EN, BYP", "VSS to VDD", "Drive the gates of the mode decode directly"],
        ["IREF current", fixture_reference(), "Sunk from the pin; no other current was simulated"],
        ["IREF pin voltage", f"{iref_pin.low:.3f} to {iref_pin.high:.3f} V",
         f"Set by the macro at {fixture_reference()}, over the five corners (supply bench, "
         f"{source_text(supply.source, iref_pin.runs)})"],
        ["RF input, high gain", "see below", f"The power at which a device passes {rating:g} V and {limit:g} V"],
        ["RF input, bypass", "see below", "The same, with EN and BYP high"],
    ], [22, 18, 60])

    rst += paragraph(
        f"A strong input in high gain swings the tuned drains d1 and d3 above VDD through their coils and "
        f"drives M3's gate well above its bias. The stress bench steps a 4 GHz tone from the 50 ohm port "
        f"and reads the largest |Vds|, |Vgs| and |Vgd| of every transistor in the extracted core from a "
        f"settled record. The table gives the available input power at which the first device passes each "
        f"level, interpolated between 5 dB steps, and the device and terminals that pass it.")
    rows = []
    for corner in CORNERS:
        found = ratings[corner]
        rows.append([corner, f"{found.rating[0]:.1f}", found.rating[1], f"{found.rating_signal[0]:.1f}",
                     found.rating_signal[1], f"{found.breakdown[0]:.1f}", found.breakdown[1]])
    rst += table(["Corner", f"{rating:g} V (dBm)", "First device", f"{rating:g} V away from the supply (dBm)",
                  "First device", f"{limit:g} V (dBm)", "First device"], rows, [10, 10, 20, 12, 20, 10, 18])

    fast = [corner for corner in CORNERS if math.isclose(float(corners[corner]["vdd"]), rating)]
    if fast:
        early = [corner for corner in fast if ratings[corner].rating[0] < ratings[corner].rating_signal[0] - 0.05]
        told = ("" if not early else
                " There the ripple that the tone puts on vc and VDD takes such a device past the rating first, at "
                + ", ".join(f"{ratings[corner].rating[0]:.1f} dBm at {corner} ({ratings[corner].rating[1]})"
                            for corner in early) + ".")
        rst += paragraph(
            f"At {' and '.join(fast)} VDD is {rating:g} V, so the inverters, the enable switches and Sc sit "
            f"at the rating with no input at all. The bench therefore counts a device as passing the rating "
            f"only once the tone takes it {margin:g} mV above the higher of its level with no tone and "
            f"{rating:g} V.{told} The column away from the supply leaves out the devices that sit within "
            f"{margin:g} mV of the rating with no tone, and gives where the signal path itself passes it.")

    over = [corner for corner in CORNERS if ratings[corner].at_0dbm[0] > limit]
    if over:
        rst += paragraph(
            f"A 0 dBm input in high gain passes the {limit:g} V hard limit at "
            + ", ".join(f"{corner} ({ratings[corner].at_0dbm[0]:.2f} V across {ratings[corner].at_0dbm[1]})"
                        for corner in over) + ".")
    else:
        least = min(CORNERS, key=lambda corner: ratings[corner].breakdown[0])
        rst += paragraph(
            f"No device passes the {limit:g} V hard limit at 0 dBm input at any corner. The largest voltage at "
            f"0 dBm is {max(ratings[corner].at_0dbm[0] for corner in CORNERS):.2f} V, and the least input that "
            f"passes {limit:g} V is {ratings[least].breakdown[0]:.1f} dBm at {least}.")
    least = min(CORNERS, key=lambda corner: ratings[corner].rating_signal[0])
    rst += paragraph(
        f"In high gain the input must therefore stay below {ratings[least].rating_signal[0]:.1f} dBm to keep the "
        f"signal path within its rating at every corner. Stress bench of run {stress_run.number} "
        f"({stress_run.date}), {stress_run.source}.")

    rst += paragraph(
        "In bypass the amplifier is off and the T passes the tone to the load, so the open input disconnect, "
        "the T's gates and the decode that drives them see nearly the whole swing at RFIN. The same bench "
        "steps the tone from 0 dBm with EN and BYP high.")
    rows = []
    for corner in CORNERS:
        found = bypass_ratings[corner]
        rows.append([corner, f"{found.rating[0]:.1f}", found.rating[1], f"{found.rating_signal[0]:.1f}",
                     found.rating_signal[1], f"{found.breakdown[0]:.1f}", found.breakdown[1],
                     f"{found.at_0dbm[0]:.2f}"])
    rst += table(["Corner", f"{rating:g} V (dBm)", "First device", f"{rating:g} V away from the supply (dBm)",
                  "First device", f"{limit:g} V (dBm)", "First device", "Largest at 0 dBm (V)"], rows,
                 [9, 9, 18, 11, 18, 9, 16, 10])
    least = min(CORNERS, key=lambda corner: bypass_ratings[corner].rating_signal[0])
    rst += paragraph(
        f"In bypass the input must stay below {round(bypass_ratings[least].rating_signal[0], 1) + 0.0:.1f} dBm to "
        f"keep every "
        f"device within its rating at every corner (stress bench of run {stress_run.number}).")
    return rst


def limits_value(limits, name, key):
    return next(row[key] for row in limits["spec"] if row["name"] == name)


def integration(runs, iref_pin, sref, corners):
    supply = runs[2]
    found, freq, q = coils()
    roles = {
        "L1": "input tank with C1, resonant below the band",
        "L2": "input series coil, tunes the gate with L3",
        "L3": "source degeneration of M1",
        "L4": "stage-1 load",
        "L5": "stage-2 load",
        "L6": "output match, shunt",
        "L7": "output match, series",
        "L8": "bypass, shunt at the T's middle node",
    }
    rst = heading("Integration")
    rst += paragraph(
        "The macro leaves the coils, the pads and their protection, the reference current and the supply "
        "network to the chip. The benches model each of them as described here, and a chip that differs "
        "must be simulated again.")

    rst += heading("Coils", "~")
    rst += paragraph(
        f"The eight coils are lumped in the benches, each an inductance in series with the resistance that "
        f"gives a Q of {q:g} at {freq / 1e9:g} GHz at every temperature. The resistor is noisy at the die "
        f"temperature, so the noise figure includes the coil loss. The values were tuned on the extracted "
        f"core.")
    rst += table(["Coil", "Between", "Inductance (nH)", f"Series resistance at Q = {q:g} (ohm)", "Role"],
                 [[name, f"{a} and {b}", f"{inductance:g}", f"{resistance:.3f}", roles[name]]
                  for name, a, b, inductance, resistance in found], [8, 18, 14, 20, 40])
    rst += paragraph(
        "L3 is the whole source inductance, since the extraction holds none. About 20 pH of it lies in the "
        "core's own route from M1 to s1, so the coil placed outside must be smaller by that much.")

    rst += heading("Pads and ESD", "~")
    rst += paragraph(
        "No bench holds a pad or an ESD device at RFIN or RFOUT. Their capacitance is therefore not part of "
        "the input or output match, and S11, S22, S21 and the noise figure above assume that RFIN and RFOUT "
        "meet the coils directly. The kit's bondpad model is an empty placeholder, so the pad capacitance "
        "must come from the chip's own extraction. The chip must add the pad and ESD capacitance to its "
        "simulation and retune L1, L2, L6 or L7 where it moves S11 or S22.")

    rst += heading("Reference current", "~")
    reference = fixture_reference()
    rst += paragraph(
        f"IREF takes {reference} from the chip's bias generator into a diode-connected mirror behind the switch "
        f"Sref. The benches feed it from an ideal {reference} source mirrored 1:1 by kit PMOS from the bench's "
        "own supply, so the current holds at every corner and falls to leakage when Sref opens. The pin sits "
        f"one Vgs of M0 plus the drop across Sref above VSS, and the generator must keep its {reference} with the "
        "headroom of the last column. It may stay on while EN is low, since Sref then opens.")
    rows = []
    for corner in CORNERS:
        vdd = float(corners[corner]["vdd"])
        pin = iref_pin.values[corner]
        rows.append([corner, f"{vdd:g}", f"{pin:.3f}", f"{sref.values[corner]:.1f}", f"{vdd - pin:.3f}"])
    rst += table(["Corner", "VDD (V)", "IREF pin (V)", "Across Sref (mV)", "Headroom to VDD (V)"], rows)
    rst += paragraph(f"Supply bench, {source_text(supply.source, iref_pin.runs)} (see Runs).")

    rst += heading("Supply decoupling", "~")
    inductance, resistance = fixture_feed()
    bare, damped = decoupling()
    side = math.sqrt(bare[0])
    rst += paragraph(
        f"Every bench feeds VDD through {inductance} and {resistance} from an ideal source, which stands for "
        f"the chip's supply route. The core holds its own decoupling: {len(bare)} MIM capacitors of "
        f"{side:.0f} by {side:.0f} um straight to VSS and {len(damped)} more returned through the damping "
        f"resistor Rd, about 5.4 pF each at typical. Rd keeps the decoupling from resonating with the feed "
        f"near 2 GHz, where it once made K negative. Both load coils return to the same VDD pin, so a supply "
        f"route with more inductance than the benches assume couples the stages, and the chip's own "
        f"simulation must check K and B1 with it.")

    rst += heading("Using the model", "~")
    rst += paragraph(
        "The model is the subcircuit ``lica`` in model/lica_model.spice, with the macro's seven pins in the "
        "macro's order (rfin, rfout, en, byp, iref, vdd, vss), so it drops into the chip's netlist in place of "
        "the transistor-level macro. It needs the compiled model build/model/lica.osdi, loaded with an "
        "``osdi`` line in .spiceinit, and one model card for each corner, which ``make model-cards`` "
        f"writes under build/model/. IREF must be fed about {fixture_reference()}, as the macro needs, and EN must "
        "swing to VDD. doc/model.rst describes the model and its limits.")
    return rst


if __name__ == "__main__":
    sys.exit(main())
