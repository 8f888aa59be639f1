"""Input 1 dB compression point from a stepped single tone."""

import numpy as np

from lica.errors import MeasurementError
from lica.tone import amplitudes, curve, require_resolution, settled_amplitude


def fundamental_dbm(time, v, freq, periods, r=50, drift_db=None):
    """Power into r of the tone at freq over the last whole periods of the record.

    With drift_db, the record is refused where the tone still moves by more
    than that between its last two windows (lica.tone.settled_amplitude).
    """
    if drift_db is not None:
        amplitude = settled_amplitude(time, v, freq, periods, drift_db, "compression")
        return float(10 * np.log10(amplitude ** 2 / (2 * r) / 1e-3))
    time = np.asarray(time, dtype=float)
    start = time[-1] - periods / freq
    if periods < 1 or start < time[0]:
        raise MeasurementError(
            f"compression: record is shorter than {periods} periods of {freq:.6g} Hz")
    require_resolution(time, start, freq, periods, "compression")
    amplitude = amplitudes(curve(time, v), start, freq, 1, periods)[0]
    if amplitude <= 0:
        raise MeasurementError("compression: record holds no tone")
    return float(10 * np.log10(amplitude ** 2 / (2 * r) / 1e-3))


def p1db(pin_dbm, pout_dbm, small_signal_points=3):
    """Input power at which the gain has fallen 1 dB below its small-signal value."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1:
        raise MeasurementError("compression: input and output powers differ in length")
    if pin.size <= small_signal_points:
        raise MeasurementError(
            f"compression: {pin.size} points, need more than {small_signal_points}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasurementError("compression: powers are not all finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("compression: input powers are not strictly ascending")

    gain = pout - pin
    compression = np.mean(gain[:small_signal_points]) - gain
    reached = np.nonzero(compression[1:] >= 1)[0]
    if reached.size == 0:
        raise MeasurementError(
            f"compression: gain falls {np.max(compression):.3g} dB at most, "
            f"never 1 dB, up to {pin[-1]:.6g} dBm")
    i = reached[0] + 1
    fraction = (1 - compression[i - 1]) / (compression[i] - compression[i - 1])
    return float(pin[i - 1] + fraction * (pin[i] - pin[i - 1]))
