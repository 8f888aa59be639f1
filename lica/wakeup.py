"""Wake-up time and settled gain after enable rises."""

import numpy as np

from lica.errors import MeasurementError
from lica.tone import amplitudes, curve, require_resolution

LOAD = 50.0
WINDOW_DB = 1.0

# The settled amplitude is only trusted where the window before it agrees.
# A gate still charging through its bias resistor shows up here, and its
# wake-up time would otherwise be read against a level that is too low.
DRIFT_DB = 0.05


def rising_crossing(time, values, level):
    below = values[:-1] < level
    above = values[1:] >= level
    edges = np.nonzero(below & above)[0]
    if edges.size == 0:
        raise MeasurementError(f"wakeup: enable never rises through {level:.6g} V")
    i = edges[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def figures(time, en, out, freq, pin_dbm, vdd, settle_window):
    time = np.asarray(time, dtype=float)
    en = np.asarray(en, dtype=float)
    out = np.asarray(out, dtype=float)
    if not (time.shape == en.shape == out.shape):
        raise MeasurementError("wakeup: time, enable and output differ in length")
    period = 1 / freq
    enabled = rising_crossing(time, en, vdd / 2)

    # settled amplitude and the window before it
    settle_periods = int(np.floor(settle_window / period + 1e-6))
    if settle_periods < 1:
        raise MeasurementError(f"wakeup: settle window {settle_window:.6g} s is under one period")
    previous_start = time[-1] - 2 * settle_periods * period
    if previous_start < enabled:
        raise MeasurementError("wakeup: record ends less than two settle windows after enable")
    require_resolution(time, previous_start, freq, 2 * settle_periods, "wakeup")
    spline = curve(time, out)
    previous, settled = amplitudes(spline, previous_start, freq, 2, settle_periods)
    if settled <= 0 or previous <= 0:
        raise MeasurementError("wakeup: output has no tone in the settle windows")
    drift_db = 20 * np.log10(settled / previous)
    if abs(drift_db) > DRIFT_DB:
        raise MeasurementError(
            f"wakeup: amplitude moves {drift_db:+.3g} dB between the last two settle windows, "
            f"more than {DRIFT_DB:g} dB, so the record ends before the output has settled")

    # last cycle outside the window
    cycles = int(np.floor((time[-1] - enabled) / period + 1e-6))
    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitudes(spline, enabled, freq, cycles) / settled)
    outside = np.nonzero(np.abs(error_db) > WINDOW_DB)[0]
    wake = (outside[-1] + 1) * period if outside.size else 0.0

    available = 1e-3 * 10 ** (pin_dbm / 10)
    delivered = settled ** 2 / (2 * LOAD)
    return {
        "gain_db": float(10 * np.log10(delivered / available)),
        "wake_ns": float(wake * 1e9),
        "settled_mv": float(settled * 1e3),
        "settle_drift_db": float(drift_db),
    }


def envelope(time, en, out, freq, vdd):
    """Times from enable's 50% crossing to the middle of each whole cycle after it, and its amplitude."""
    time = np.asarray(time, dtype=float)
    enabled = rising_crossing(time, np.asarray(en, dtype=float), vdd / 2)
    cycles = int(np.floor((time[-1] - enabled) * freq + 1e-6))
    if cycles < 1:
        raise MeasurementError("wakeup: no whole cycle after enable")
    amplitude = amplitudes(curve(time, out), enabled, freq, cycles)
    return (np.arange(cycles) + 0.5) / freq, amplitude
