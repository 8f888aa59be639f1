import numpy as np
import pytest
from scipy.optimize import brentq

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


def window_mean(envelope_terms, start, end):
    """Mean over [start, end] after enable of 1 - sum(weight exp(-t / tau))."""
    width = end - start
    return 1 - sum(weight * tau / width * (np.exp(-start / tau) - np.exp(-end / tau))
                   for weight, tau in envelope_terms)


def drift_db(envelope_terms, stop):
    # last two windows before stop
    end = stop - ENABLE
    previous = window_mean(envelope_terms, end - 2 * WINDOW, end - WINDOW)
    last = window_mean(envelope_terms, end - WINDOW, end)
    return 20 * np.log10(last / previous), last


def test_never_settles_fails():
    # known answer: with tau = 200 ns the last two windows of a 300 ns record
    # differ by about 1 dB, so no settled level is reported
    tau = 200e-9
    stop = 300e-9
    drift, _ = drift_db([(1, tau)], stop)
    assert drift > 1
    with pytest.raises(MeasurementError, match="between the last two settle windows"):
        measure(*record(lambda since: 1 - np.exp(-since / tau), stop))


# a fast settling with a weak slow tail, as g1 charging through RG1 gives
TAIL = [(0.9, 10e-9), (0.1, 70e-9)]


def tail(since):
    return 1 - sum(weight * np.exp(-since / tau) for weight, tau in TAIL)


def test_slow_tail_settles():
    # known answer: by 600 ns the windows sit 4e-5 of the final level, so the
    # wake time is where the envelope reaches 1 dB below 1
    stop = 600e-9
    figures = measure(*record(tail, stop))
    expected_ns = brentq(lambda t: tail(t) - 10 ** (-1 / 20), 1e-9, 100e-9) * 1e9
    drift, last = drift_db(TAIL, stop)
    assert 1 - last < 1e-4
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=TOLERANCE_NS)
    assert figures["settle_drift_db"] == pytest.approx(drift, abs=1e-4)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)


def test_slow_tail_drift():
    # known answer: at 300 ns the tail still moves +0.024 dB between the
    # windows, which passes, and the wake time is read against the last window
    stop = 300e-9
    figures = measure(*record(tail, stop))
    drift, last = drift_db(TAIL, stop)
    assert 0.02 < drift < 0.03
    expected_ns = brentq(lambda t: tail(t) - last * 10 ** (-1 / 20), 1e-9, 100e-9) * 1e9
    assert figures["settle_drift_db"] == pytest.approx(drift, abs=1e-3)
    assert figures["settled_mv"] == pytest.approx(AMPLITUDE * last * 1e3, rel=1e-4)
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=TOLERANCE_NS)


@pytest.mark.parametrize("sign", [-1, 1])
def test_slow_tail_too_short_fails(sign):
    # known answer: at 200 ns a rising or falling tail still moves 0.1 dB
    # between the windows, more than 0.05 dB
    terms = [(sign * weight, tau) for weight, tau in TAIL]
    stop = 200e-9
    drift, _ = drift_db(terms, stop)
    assert abs(drift) > 0.08 and np.sign(drift) == sign

    def envelope(since):
        return 1 - sum(weight * np.exp(-since / tau) for weight, tau in terms)

    with pytest.raises(MeasurementError, match="between the last two settle windows"):
        measure(*record(envelope, stop))


def test_enable_never_rises_fails():
    # known answer: enable held low is refused
    time, _, out = record(lambda since: np.ones_like(since))
    with pytest.raises(MeasurementError, match="enable never rises"):
        measure(time, np.zeros_like(time), out)


def test_record_shorter_than_window_fails():
    # known answer: 90 ns after enable is less than two 50 ns windows
    time, en, out = record(lambda since: np.ones_like(since), stop=110e-9)
    with pytest.raises(MeasurementError, match="two settle windows"):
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


def test_post_unsettled_fails(tmp_path):
    # known answer: as test_slow_tail_too_short_fails, refused with no figures
    time, en, out = record(tail, 200e-9)
    write_table(tmp_path / "wakeup.txt", ["time", "v(en)", "v(p2)"], [time, en, out])
    (tmp_path / "wakeup.par").write_text(f"freq 4e9\npin_dbm {PIN_DBM}\nsettle_window 50e-9\n")
    result = run_post("wakeup", tmp_path, vdd=str(VDD))
    assert result.returncode == 1
    assert "between the last two settle windows" in result.stderr
    assert result.stdout == ""


def test_envelope_of_a_tone_that_rises_after_enable():
    freq = 4e9
    time = np.arange(0, 200e-9, 5e-12)
    en = np.where(time >= 20e-9, 1.2, 0.0)
    amplitude = np.where(time >= 20e-9, 0.1 * (1 - np.exp(-(time - 20e-9) / 30e-9)), 0.0)
    out = amplitude * np.sin(2 * np.pi * freq * time)
    times, found = wakeup.envelope(time, en, out, freq, 1.2)
    assert times[0] == pytest.approx(0.5 / freq, rel=0.05)
    at_60 = np.argmin(np.abs(times - 60e-9))
    assert found[at_60] == pytest.approx(0.1 * (1 - np.exp(-2)), rel=0.02)
    assert np.all(np.diff(found[10:]) > 0)
