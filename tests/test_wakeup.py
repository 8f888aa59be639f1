import numpy as np
import pytest

from conftest import parse_figures, run_post, write_table
from lica import wakeup
from lica.errors import MeasurementError

FREQ = 4e9
PERIOD = 1 / FREQ
VDD = 1.2
ENABLE = 20e-9
AMPLITUDE = 0.05
PIN_DBM = -40.0
WINDOW = 50e-9


def time_steps(stop, seed=7):
    """Non-uniform steps of 1/40 to 1/15 of a period, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(PERIOD / 40, PERIOD / 15, int(stop / (PERIOD / 40)) + 1)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


def enable(time):
    # high, falls at 5 ns, rises through VDD/2 at ENABLE, 200 ps edges
    fall = np.clip((time - 4.9e-9) / 0.2e-9, 0, 1)
    rise = np.clip((time - ENABLE + 0.1e-9) / 0.2e-9, 0, 1)
    return VDD * (1 - fall + rise)


def record(envelope, stop=300e-9):
    time = time_steps(stop)
    since = np.maximum(time - ENABLE, 0)
    tone = np.sin(2 * np.pi * FREQ * time + 0.7)
    out = AMPLITUDE * np.where(time > ENABLE, envelope(since), 0) * tone
    return time, enable(time), out


def measure(time, en, out):
    return wakeup.figures(time, en, out, FREQ, PIN_DBM, VDD, WINDOW)


# known answer: gain of 50 mV into 50 ohm against -40 dBm available is 10 log10(25 uW / 0.1 uW)
GAIN_DB = 10 * np.log10(AMPLITUDE ** 2 / 100 / 1e-7)
TOLERANCE_NS = PERIOD / 2 * 1e9 + 0.01


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_rc_settling(tau):
    # known answer: 1 - exp(-t / tau) reaches 1 dB below its end at tau ln(1 / (1 - 10^(-1/20)))
    figures = measure(*record(lambda since: 1 - np.exp(-since / tau)))
    expected_ns = tau * np.log(1 / (1 - 10 ** (-1 / 20))) * 1e9
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=TOLERANCE_NS)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["settled_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=1e-3)


def test_overshoot_settling():
    # known answer: 1 + 0.5 exp(-t / tau) falls within 1 dB at tau ln(0.5 / (10^(1/20) - 1))
    tau = 15e-9
    figures = measure(*record(lambda since: 1 + 0.5 * np.exp(-since / tau)))
    expected_ns = tau * np.log(0.5 / (10 ** (1 / 20) - 1)) * 1e9
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=TOLERANCE_NS)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)


def test_never_settles():
    # known answer: settled is the mean envelope over the last 50 ns, and the
    # last outside cycle is where the envelope reaches 1 dB below that mean
    tau = 200e-9
    stop = 300e-9
    figures = measure(*record(lambda since: 1 - np.exp(-since / tau), stop))
    start, end = stop - WINDOW - ENABLE, stop - ENABLE
    mean = 1 - tau / WINDOW * (np.exp(-start / tau) - np.exp(-end / tau))
    expected_ns = -tau * np.log(1 - mean * 10 ** (-1 / 20)) * 1e9
    assert expected_ns > 200
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=TOLERANCE_NS)
    assert figures["settled_mv"] == pytest.approx(AMPLITUDE * mean * 1e3, rel=1e-3)


def test_enable_never_rises_fails():
    # known answer: enable held low is refused
    time, _, out = record(lambda since: np.ones_like(since))
    with pytest.raises(MeasurementError, match="enable never rises"):
        measure(time, np.zeros_like(time), out)


def test_record_shorter_than_window_fails():
    # known answer: 40 ns after enable is less than the 50 ns window
    time, en, out = record(lambda since: np.ones_like(since), stop=60e-9)
    with pytest.raises(MeasurementError, match="settle window"):
        measure(time, en, out)


def test_post(tmp_path):
    # known answer: as test_rc_settling with tau = 20 ns
    tau = 20e-9
    time, en, out = record(lambda since: 1 - np.exp(-since / tau))
    write_table(tmp_path / "wakeup.txt", ["time", "v(en)", "v(p2)"], [time, en, out])
    (tmp_path / "wakeup.par").write_text(f"freq 4e9\npin_dbm {PIN_DBM}\nsettle_window 50e-9\n")
    result = run_post("wakeup", tmp_path, vdd=str(VDD))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    expected_ns = tau * np.log(1 / (1 - 10 ** (-1 / 20))) * 1e9
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=TOLERANCE_NS)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)

    (tmp_path / "wakeup.par").write_text("freq 4e9\npin_dbm -40\n")
    result = run_post("wakeup", tmp_path)
    assert result.returncode == 1
    assert "missing settle_window" in result.stderr
