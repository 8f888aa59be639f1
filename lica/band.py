"""Figures over a frequency band."""

import numpy as np

from lica.errors import MeasurementError

BAND = (3e9, 5e9)

# wrdata keeps nine significant digits, so a sweep edge may print a hair
# inside the requested one.
EDGE_TOLERANCE = 1e-6


def require_cover(freq, low, high, source):
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"{source}: frequencies {freq[0]:.6g} to {freq[-1]:.6g} Hz "
            f"do not cover {low:.6g} to {high:.6g} Hz")


def value_at(freq, values, point):
    return float(np.interp(point, freq, values))


def in_band(freq, values, low=BAND[0], high=BAND[1]):
    """Values at the points inside the band, with both edges interpolated.

    The edges are added because a sweep need not land on them, and the
    worst value of a falling curve sits at an edge.
    """
    inside = (freq > low) & (freq < high)
    edges = np.interp([low, high], freq, values)
    return np.concatenate([edges[:1], values[inside], edges[1:]])
