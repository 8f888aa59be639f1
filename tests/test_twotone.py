import numpy as np
import pytest

from lica import twotone
from lica.errors import MeasurementError

CENTRE = 4e9
FREQS = twotone.products(CENTRE, 20e6)


def cubic_output(pin_dbm, a3, gain=10.0, step=2.5e-12, stop=120e-9):
    """A memoryless y = gain (x - a3 x^3) driven by two tones, each pin_dbm available from 50 ohm."""
    time = np.arange(0, stop + step / 2, step)
    amplitude = twotone.emf(pin_dbm) / 2
    x = amplitude * (np.cos(2 * np.pi * FREQS[0] * time) + np.cos(2 * np.pi * FREQS[1] * time))
    return time, gain * (x - a3 * x ** 3)


def test_products_stay_around_the_centre():
    assert FREQS == pytest.approx([3.99e9, 4.01e9, 3.97e9, 4.03e9])


def test_tone_powers_of_a_known_wave():
    time = np.arange(0, 120e-9 + 1e-12, 2.5e-12)
    amplitudes = [0.1, 0.05, 1e-3, 2e-3]
    wave = sum(a * np.sin(2 * np.pi * f * time + 0.3) for a, f in zip(amplitudes, FREQS))
    found = twotone.tone_dbm(time, wave, FREQS, 20e-9, 100e-9)
    expected = 10 * np.log10(np.array(amplitudes) ** 2 / 100 / 1e-3)
    assert found == pytest.approx(expected, abs=0.01)


def test_iip3_of_a_known_cubic():
    # input IP3 amplitude sqrt(4 / (3 a3)) at the input node, which sees half the EMF
    a3 = 2.0
    pins = [-50.0, -42.0]
    rows = []
    for pin in pins:
        time, out = cubic_output(pin, a3)
        rows.append(twotone.tone_dbm(time, out, FREQS, 20e-9, 100e-9))
    result = twotone.intercept(pins, rows)
    ip3_amplitude = np.sqrt(4 / (3 * a3))
    expected = 10 * np.log10((2 * ip3_amplitude) ** 2 / (8 * 50) / 1e-3)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert result["fund_slope"] == pytest.approx(1, abs=0.01)
    assert result["im3_slope"] == pytest.approx(3, abs=0.01)
    # the input node sees the available power, so the gain is that of the cubic's linear term
    assert result["gain_db"] == pytest.approx(20, abs=0.05)


def test_wrong_slopes_are_refused():
    pins = [-50.0, -40.0]
    rows = [[-30, -30, -100, -100], [-20, -20, -95, -95]]
    with pytest.raises(MeasurementError, match="slopes"):
        twotone.intercept(pins, rows)


def test_window_of_broken_periods_fails():
    time, out = cubic_output(-50, 1.0)
    with pytest.raises(MeasurementError, match="whole number"):
        twotone.tone_dbm(time, out, FREQS, 20e-9, 99.9e-9)


def test_missing_product_fails():
    with pytest.raises(MeasurementError, match="missing"):
        twotone.intercept([-50.0, -40.0], [[-30, -30, -np.inf, -100], [-20, -20, -70, -70]])
    with pytest.raises(MeasurementError, match="four"):
        twotone.intercept([-50.0, -40.0], [[-30, -30, -100]])


@pytest.mark.parametrize("a3", [2.0, -1.5], ids=["compressing", "expanding"])
def test_product_ratio_of_a_known_cubic(a3):
    # -0.75 a3 A^2, real, whatever the tones' phases and the gain after the cubic
    pin = -45.0
    time, out = cubic_output(pin, a3, gain=-3.0)
    ratio = twotone.product_ratio(twotone.phasors(time, out, FREQS, 20e-9, 100e-9))
    amplitude = twotone.emf(pin) / 2
    assert ratio.real == pytest.approx(-0.75 * a3 * amplitude ** 2, rel=1e-3)
    assert abs(ratio.imag) < 1e-3 * abs(ratio.real)
