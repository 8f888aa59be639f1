import numpy as np
import pytest

from lica import compression
from lica.errors import MeasurementError

FREQ = 4e9
PERIOD = 1 / FREQ


def time_steps(periods, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(PERIOD / 40, PERIOD / 15, periods * 40)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= periods * PERIOD]


def test_fundamental_of_last_periods():
    # known answer: a 1 V tone into 50 ohm is 10 dBm; DC, the 2nd harmonic and
    # a 2 V tone in the first half of the record must not count
    time = time_steps(40)
    amplitude = np.where(time < 20 * PERIOD, 2.0, 1.0)
    v = 0.3 + amplitude * np.cos(2 * np.pi * FREQ * time + 1.1) + 0.2 * np.sin(4 * np.pi * FREQ * time)
    assert compression.fundamental_dbm(time, v, FREQ, 10) == pytest.approx(10, abs=0.01)

    # known answer: with the two halves swapped the last periods hold 2 V, 16.02 dBm
    amplitude = np.where(time < 20 * PERIOD, 1.0, 2.0)
    v = 0.3 + amplitude * np.cos(2 * np.pi * FREQ * time + 1.1) + 0.2 * np.sin(4 * np.pi * FREQ * time)
    assert compression.fundamental_dbm(time, v, FREQ, 10) == pytest.approx(16.02, abs=0.01)


def test_cubic_compression_point():
    # known answer: y = a1 x - a3 x^3 has fundamental gain a1 (1 - 3/4 (a3/a1) X^2),
    # 1 dB down at X^2 = 4/3 (a1/a3) (1 - 10^(-1/20)), input power X^2 / (2 * 50 ohm)
    a1, a3 = 10.0, 2000.0
    amplitude_1db = np.sqrt(4 / 3 * a1 / a3 * (1 - 10 ** (-1 / 20)))
    expected_dbm = 10 * np.log10(amplitude_1db ** 2 / 100 / 1e-3)

    time = time_steps(12)
    pin = []
    pout = []
    for level_dbm in np.arange(-45.0, -9.0, 1.0):
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
        x = amplitude * np.sin(2 * np.pi * FREQ * time)
        y = a1 * x - a3 * x ** 3
        pin.append(compression.fundamental_dbm(time, x, FREQ, 10))
        pout.append(compression.fundamental_dbm(time, y, FREQ, 10))
    assert compression.p1db(pin, pout) == pytest.approx(expected_dbm, abs=0.1)

    # known answer: descending input powers are refused, not read backwards
    with pytest.raises(MeasurementError, match="ascending"):
        compression.p1db(pin[::-1], pout[::-1])


def test_interpolates_between_bracketing_points():
    # known answer: compression of 0.5 dB at -12 dBm and 1.5 dB at -10 dBm gives -11 dBm
    pin = [-30, -28, -26, -14, -12, -10, -8]
    gain = [20, 20, 20, 19.8, 19.5, 18.5, 16]
    assert compression.p1db(pin, np.add(pin, gain)) == pytest.approx(-11)


def test_never_compressed_fails():
    # known answer: gain falling 0.19 dB over the sweep never reaches 1 dB
    pin = np.arange(-30.0, -10.0)
    with pytest.raises(MeasurementError, match="never 1 dB"):
        compression.p1db(pin, pin + 20 - 0.01 * (pin + 30))


def test_settling_tone_is_refused():
    freq = 4e9
    time = np.arange(0, 40e-9, 4e-12)
    rising = 0.1 * (1 - np.exp(-time / 10e-9)) * np.sin(2 * np.pi * freq * time)
    with pytest.raises(MeasurementError, match="not settled"):
        compression.fundamental_dbm(time, rising, freq, 40, drift_db=0.02)
    steady = 0.1 * np.sin(2 * np.pi * freq * time)
    assert compression.fundamental_dbm(time, steady, freq, 40, drift_db=0.02) == pytest.approx(
        10 * np.log10(0.1 ** 2 / 100 / 1e-3), abs=0.01)
