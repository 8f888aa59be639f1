"""Third-order intercept from a two-tone transient."""

import numpy as np

from lica.errors import MeasurementError
from lica.tone import curve

SAMPLES_PER_PERIOD = 32
FUND_SLOPE_TOLERANCE = 0.1
IM3_SLOPE_TOLERANCE = 0.3


def emf(pin_dbm, r=50.0):
    """Open-circuit amplitude of a source of resistance r that makes pin_dbm available."""
    return 2 * np.sqrt(2 * r * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


def phasors(time, values, freqs, start, length):
    """Complex amplitude of each frequency in freqs over [start, start + length].

    length must hold a whole number of periods of every frequency, so that the
    tones and their products fall out of each other's projection exactly.
    """
    time = np.asarray(time, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise MeasurementError("two-tone: the window lies outside the record")
    cycles = freqs * length
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * np.max(cycles)):
        raise MeasurementError("two-tone: the window is not a whole number of periods of every tone")
    count = int(np.ceil(SAMPLES_PER_PERIOD * np.max(freqs) * length))
    inside = np.count_nonzero((time >= start) & (time <= start + length))
    if inside < 10 * np.max(freqs) * length:
        raise MeasurementError(f"two-tone: {inside} time points in the window, fewer than 10 a period")
    sample = start + np.arange(count) * (length / count)
    wave = curve(time, values)(sample)
    return 2 * (np.exp(-2j * np.pi * np.outer(freqs, sample)) @ wave) / count


def power_dbm(phasor, r=50.0):
    """Power into r of a tone of complex amplitude phasor, in dBm."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(phasor) ** 2 / (2 * r) / 1e-3)


def tone_dbm(time, values, freqs, start, length, r=50.0):
    """Power into r of each frequency in freqs over [start, start + length] (see phasors)."""
    return power_dbm(phasors(time, values, freqs, start, length), r)


def product_ratio(tones):
    """The lower third-order product over the lower tone, referred to the tones' phase.

    tones holds the phasors of the lower and upper tone and the lower product, in the
    order of products(). A memoryless cubic x - c x^3 at a node where each tone has
    amplitude a gives -0.75 c a^2 at every later node, a real number.
    """
    low, high, product = tones[0], tones[1], tones[2]
    reference = low * low * np.conj(high)
    if reference == 0:
        raise MeasurementError("two-tone: a tone is missing from the record")
    return complex(product / (reference / abs(reference)) / abs(low))


def products(centre, spacing):
    """Lower and upper tone, then the lower and upper third-order products."""
    low, high = centre - spacing / 2, centre + spacing / 2
    return np.array([low, high, 2 * low - high, 2 * high - low])


def intercept(pin_dbm, powers):
    """IIP3 in dBm from per-tone input powers and rows of (two tones, two products) in dBm.

    The slopes of the fundamental and of the products between the first and the
    last power must lie within their tolerances of 1 and 3, else the record is
    refused: a product that does not grow as the cube is not a third-order one.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if pin.ndim != 1 or pin.size < 2 or powers.shape != (pin.size, 4):
        raise MeasurementError("two-tone: need two or more powers, each with four tone powers")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("two-tone: input powers are not strictly ascending")
    if not np.all(np.isfinite(powers)):
        raise MeasurementError("two-tone: a tone or product is missing from the record")
    fundamental = powers[:, :2].mean(axis=1)
    im3 = powers[:, 2:].mean(axis=1)
    span = pin[-1] - pin[0]
    fund_slope = (fundamental[-1] - fundamental[0]) / span
    im3_slope = (im3[-1] - im3[0]) / span
    if abs(fund_slope - 1) > FUND_SLOPE_TOLERANCE or abs(im3_slope - 3) > IM3_SLOPE_TOLERANCE:
        raise MeasurementError(
            f"two-tone: slopes {fund_slope:.3g} and {im3_slope:.3g}, not 1 and 3, so the powers "
            "are not in the third-order region")
    iip3 = np.mean(pin + (fundamental - im3) / 2)
    return {"iip3_dbm": float(iip3), "fund_slope": float(fund_slope), "im3_slope": float(im3_slope),
            "gain_db": float(fundamental[0] - pin[0])}
