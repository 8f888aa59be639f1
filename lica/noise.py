"""Noise figure from ngspice .noise, referred to a 290 K source."""

import numpy as np
from scipy.constants import k as BOLTZMANN

from lica.band import BAND, in_band, require_cover, value_at
from lica.errors import MeasurementError

T0 = 290.0


def nf_db(freq, inoise, r=50.0):
    """Noise figure in dB from the input-referred noise density of the source EMF.

    The source resistor is noiseless in the bench, so its 290 K noise is
    added here and the figure does not depend on the die temperature.
    """
    freq = np.asarray(freq, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if freq.shape != inoise.shape:
        raise MeasurementError("noise: frequency and inoise differ in length")
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * r))


def figures(freq, nf, source="noise"):
    freq = np.asarray(freq, dtype=float)
    nf = np.asarray(nf, dtype=float)
    require_cover(freq, *BAND, source)
    return {
        "nf_max_db": float(np.max(in_band(freq, nf))),
        "nf_4g_db": value_at(freq, nf, 4e9),
        "nf_3g_db": value_at(freq, nf, 3e9),
        "nf_5g_db": value_at(freq, nf, 5e9),
    }
