"""Amplitude of a tone in a transient record."""

import numpy as np
from scipy.interpolate import CubicSpline

from lica.errors import MeasurementError

SAMPLES_PER_PERIOD = 64

# Fewer ngspice points than this per period leave the interpolated tone
# visibly wrong, which points at a bench with too coarse a time step.
MIN_POINTS_PER_PERIOD = 10


def curve(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 4:
        raise MeasurementError("transient: time and signal differ in length or are too short")
    return CubicSpline(time, values)


def require_resolution(time, start, freq, periods, source):
    points = np.count_nonzero(np.asarray(time) >= start)
    if points < MIN_POINTS_PER_PERIOD * periods:
        raise MeasurementError(
            f"{source}: {points} time points over {periods} periods of {freq:.6g} Hz, "
            f"fewer than {MIN_POINTS_PER_PERIOD} a period")


def amplitudes(spline, start, freq, count, periods=1):
    """Tone amplitude over count consecutive windows of whole periods from start.

    The spline is sampled uniformly over each window with the end point left
    out, so that DC and harmonics fall out of the projection exactly.
    """
    samples = SAMPLES_PER_PERIOD * periods
    time = start + np.arange(count * samples) / (SAMPLES_PER_PERIOD * freq)
    projection = spline(time) * np.exp(-2j * np.pi * freq * time)
    return 2 * np.abs(projection.reshape(count, samples).mean(axis=1))


def settled_amplitude(time, values, freq, periods, drift_db, source):
    """Tone amplitude over the last whole periods of a record, refused where it still moves.

    The window of as many periods before it is read too, and the record is
    refused where the two differ by more than drift_db: a tone still settling
    would be read too low.
    """
    time = np.asarray(time, dtype=float)
    start = time[-1] - 2 * periods / freq
    if periods < 1 or start < time[0]:
        raise MeasurementError(f"{source}: record is shorter than {2 * periods} periods of {freq:.6g} Hz")
    require_resolution(time, start, freq, 2 * periods, source)
    before, last = amplitudes(curve(time, values), start, freq, 2, periods)
    if before <= 0 or last <= 0:
        raise MeasurementError(f"{source}: record holds no tone")
    drift = 20 * np.log10(last / before)
    if abs(drift) > drift_db:
        raise MeasurementError(f"{source}: the tone moves {drift:+.3g} dB between the last two windows of "
                               f"{periods} periods, more than {drift_db:g} dB, so it has not settled")
    return float(last)
