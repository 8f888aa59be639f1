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
