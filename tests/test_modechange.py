import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import write_table
from lica import modechange, modepost
from lica.errors import MeasurementError

FREQ = 4e9
PERIOD = 1 / FREQ
VDD = 1.2
EDGE = 10e-9
AMPLITUDE = 0.03
PIN_DBM = -40.0
WINDOW = 10e-9
TOLERANCE_NS = PERIOD / 2 * 1e9 + 0.01
# 1 - exp(-t / tau) reaches 1 dB below its end at tau ln(1 / (1 - 10^(-1/20)))
RC_FACTOR = np.log(1 / (1 - 10 ** (-1 / 20)))


def time_steps(stop, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(PERIOD / 40, PERIOD / 15, int(stop / (PERIOD / 40)) + 1)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


def pin_edge(time, rising):
    # 200 ps edge through VDD/2 at EDGE
    ramp = np.clip((time - EDGE + 0.1e-9) / 0.2e-9, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def record(envelope, rising=True, stop=150e-9):
    """A tone of AMPLITUDE times envelope(time after the edge), with BYP's edge at EDGE."""
    time = time_steps(stop)
    since = np.maximum(time - EDGE, 0)
    out = AMPLITUDE * envelope(since) * np.sin(2 * np.pi * FREQ * time + 0.4)
    return time, pin_edge(time, rising), out


def measure(time, byp, out, rising=True, window=WINDOW):
    return modechange.figures(time, byp, out, FREQ, PIN_DBM, VDD, window, rising)


GAIN_DB = 10 * np.log10(AMPLITUDE ** 2 / 100 / 1e-7)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("tau", [5e-9, 12e-9])
def test_rc_settling(rising, tau):
    # known answer: the new mode's tone comes up through an RC from nothing at the edge
    def envelope(since):
        return np.where(since > 0, 1 - np.exp(-since / tau), 3.0)

    figures = measure(*record(envelope, rising), rising=rising)
    assert figures["change_ns"] == pytest.approx(tau * RC_FACTOR * 1e9, abs=TOLERANCE_NS)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["settled_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=1e-3)


def test_falls_from_the_old_mode():
    # known answer: 1 + 9 exp(-t / tau), the old mode 20 dB above, comes within 1 dB at
    # tau ln(9 / (10^(1/20) - 1))
    tau = 4e-9
    figures = measure(*record(lambda since: 1 + 9 * np.exp(-since / tau)))
    expected_ns = tau * np.log(9 / (10 ** (1 / 20) - 1)) * 1e9
    assert figures["change_ns"] == pytest.approx(expected_ns, abs=TOLERANCE_NS)


def burst(start, width, level_db, tau=5e-9):
    def envelope(since):
        base = np.where(since > 0, 1 - np.exp(-since / tau), 0.0)
        inside = (since >= start) & (since < start + width)
        return np.where(inside, 10 ** (level_db / 20), base)
    return envelope


def test_burst_above_counts():
    # known answer: a burst 2 dB above the settled level from 40 to 42 ns after the edge
    # ends the change at 42 ns, long after the RC has come within 1 dB
    figures = measure(*record(burst(40e-9, 2e-9, 2.0)))
    assert figures["change_ns"] == pytest.approx(42, abs=TOLERANCE_NS)


def test_burst_within_window_does_not_count():
    # known answer: the same burst at 0.8 dB stays inside the window
    figures = measure(*record(burst(40e-9, 2e-9, 0.8)))
    assert figures["change_ns"] == pytest.approx(5 * RC_FACTOR, abs=TOLERANCE_NS)


def test_late_burst_above_beats_early_dip():
    # known answer: a dip 3 dB under at 20 ns and a burst 3 dB over at 30 ns, in both orders:
    # the later one ends the change
    for first, second, expected in [(-3.0, 3.0, 32), (3.0, -3.0, 32)]:
        dip = burst(20e-9, 2e-9, first)
        peak = burst(30e-9, 2e-9, second)

        def envelope(since):
            inside = (since >= 30e-9) & (since < 32e-9)
            return np.where(inside, peak(since), dip(since))

        figures = measure(*record(envelope))
        assert figures["change_ns"] == pytest.approx(expected, abs=TOLERANCE_NS)


def test_swapped_edge_fails():
    # known answer: BYP rising read as the change into high gain, and the other way round
    time, byp, out = record(lambda since: np.ones_like(since), rising=True)
    with pytest.raises(MeasurementError, match="expected one edge that falls"):
        measure(time, byp, out, rising=False)
    time, byp, out = record(lambda since: np.ones_like(since), rising=False)
    with pytest.raises(MeasurementError, match="expected one edge that rises"):
        measure(time, byp, out, rising=True)


def test_pulse_fails():
    # known answer: a pulse has an edge each way, so neither is the mode change
    time, byp, out = record(lambda since: np.ones_like(since))
    byp = np.where(time > 60e-9, 0.0, byp)
    with pytest.raises(MeasurementError, match="rises 1 and falls 1"):
        measure(time, byp, out)


def test_unsettled_fails():
    # known answer: tau of 40 ns still moves about 1 dB between the last two 10 ns windows at 150 ns
    with pytest.raises(MeasurementError, match="has not settled"):
        measure(*record(lambda since: 1 - np.exp(-since / 40e-9)))


def test_truncated_record_fails():
    # known answer: 15 ns after the edge is less than two 10 ns windows
    with pytest.raises(MeasurementError, match="two settle windows"):
        measure(*record(lambda since: np.ones_like(since), stop=25e-9))


def test_post(tmp_path, monkeypatch):
    # known answer: as test_rc_settling, through the files that the deck writes
    tau = 8e-9
    time, byp, out = record(lambda since: 1 - np.exp(-since / tau), rising=False)
    write_table(tmp_path / "mode_gain.txt", ["time", "v(byp)", "v(p2)"], [time, byp, out])
    (tmp_path / "mode_gain.par").write_text(f"freq 4e9\npin_dbm {PIN_DBM}\nsettle_window 10e-9\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    figures = modepost.BENCHES["mode_gain"](tmp_path)
    assert figures["change_ns"] == pytest.approx(tau * RC_FACTOR * 1e9, abs=TOLERANCE_NS)

    # the same files read as the change into bypass have the wrong edge
    (tmp_path / "mode_bypass.txt").write_text((tmp_path / "mode_gain.txt").read_text())
    (tmp_path / "mode_bypass.par").write_text((tmp_path / "mode_gain.par").read_text())
    with pytest.raises(MeasurementError, match="edge that rises"):
        modepost.BENCHES["mode_bypass"](tmp_path)

    # a table cut inside its last line
    text = (tmp_path / "mode_gain.txt").read_text()
    (tmp_path / "mode_gain.txt").write_text(text[:-7])
    with pytest.raises(MeasurementError, match="truncated"):
        modepost.BENCHES["mode_gain"](tmp_path)


# pin sequences

SEQUENCE_STEP = 1e-9
LEVELS = {
    "high gain": {"eni": VDD, "enb": 0.0, "ton": 0.0, "vc": VDD, "vb": 0.45, "supply": 12e-3},
    "bypass": {"eni": 0.0, "enb": VDD, "ton": VDD, "vc": 0.0, "vb": 0.0, "supply": 0.3e-6},
    "power-down": {"eni": 0.0, "enb": VDD, "ton": 0.0, "vc": 0.0, "vb": 0.0, "supply": 0.2e-6},
}
# EN, BYP from each time on: high gain, a 10 ns BYP pulse, bypass, EN falling in bypass,
# EN rising with BYP high, high gain
PINS = [(0, 1, 0), (400e-9, 1, 1), (410e-9, 1, 0), (800e-9, 1, 1), (1200e-9, 0, 1), (1600e-9, 1, 1),
        (2000e-9, 1, 0)]
STOP = 2400e-9


def sequence_data():
    time = np.arange(0, STOP + SEQUENCE_STEP / 2, SEQUENCE_STEP)
    data = {"time": time, "v(en)": np.zeros_like(time), "v(byp)": np.zeros_like(time)}
    for net in modechange.NETS + ["supply"]:
        data[net] = np.zeros_like(time)
    for start, en, byp in PINS:
        after = time >= start
        data["v(en)"][after] = en * VDD
        data["v(byp)"][after] = byp * VDD
        data["bypn"][after] = (1 - byp) * VDD
        for net, value in LEVELS[modechange.mode(en, byp)].items():
            data[net][after] = value
    return data


def test_sequence_clean():
    # known answer: six held states (the pulse is too short to count), every net as its mode has it
    assert modechange.sequence_errors(sequence_data(), VDD, 300e-9, 6) == []


def test_sequence_counts_each_wrong_net():
    # known answer: ton left high in power-down and vc left low after the pulse are two errors
    data = sequence_data()
    data["ton"][(data["time"] > 1300e-9) & (data["time"] < 1600e-9)] = VDD
    data["vc"][(data["time"] > 700e-9) & (data["time"] < 800e-9)] = 0.0
    errors = modechange.sequence_errors(data, VDD, 300e-9, 6)
    assert len(errors) == 2
    assert errors[0].startswith("vc at 0 in high gain at 799 ns")
    assert errors[1].startswith("ton at 1.2 in power-down at 1599 ns")


def test_sequence_supply_on_in_bypass_counts():
    # known answer: the amplifier left drawing 12 mA in bypass is one error
    data = sequence_data()
    data["supply"][(data["time"] > 1000e-9) & (data["time"] < 1200e-9)] = 12e-3
    assert len(modechange.sequence_errors(data, VDD, 300e-9, 6)) == 1


def test_sequence_overlap_counts():
    # known answer: eni falling 5 ns after ton rises at 800 ns is one error, with every
    # held state still right
    data = sequence_data()
    data["eni"][(data["time"] >= 800e-9) & (data["time"] < 805e-9)] = VDD
    errors = modechange.sequence_errors(data, VDD, 300e-9, 6)
    assert errors == ["eni and ton both high from 800.0 ns"]


def test_sequence_missing_state_fails():
    # known answer: a record cut at 1500 ns holds three held states and no power-down end
    data = {name: values[:1500] for name, values in sequence_data().items()}
    with pytest.raises(MeasurementError, match="held pin states"):
        modechange.sequence_errors(data, VDD, 300e-9, 6)


def test_sequence_post_reads_the_core_nets(tmp_path, monkeypatch):
    data = sequence_data()
    columns = [data["time"], data["v(en)"], data["v(byp)"]] + [data[net] for net in modechange.NETS]
    # the supply source's current is negative while it delivers, and the reference comes from the bench
    columns += [-data["supply"], np.zeros_like(data["time"])]
    write_table(tmp_path / "sequence.txt", ["time", *modepost.SEQUENCE_VECTORS], columns)
    (tmp_path / "sequence.par").write_text("hold 300e-9\nstates 6\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert modepost.BENCHES["sequence"](tmp_path) == {"sequence_errors": 0.0}

    (tmp_path / "sequence.par").write_text("hold 300e-9\n")
    with pytest.raises(MeasurementError, match="missing states"):
        modepost.BENCHES["sequence"](tmp_path)


# bypass compression

def write_steps(folder, pins, gain_db, x_sat, emf_error_db=0.0):
    """Steps of a soft limiter, out = gain x_sat tanh(x / x_sat) for an input x at RFIN."""
    time = time_steps(30e-9)
    lines = ["freq 4e9", "periods 20", "small_signal 3", f"steps {len(pins)}"]
    for step, pin in enumerate(pins):
        emf = np.sqrt(0.4 * 10 ** ((pin + emf_error_db) / 10))
        source = emf * np.sin(2 * np.pi * FREQ * time)
        x = source / 2
        out = 10 ** (gain_db / 20) * x_sat * np.tanh(x / x_sat)
        write_table(folder / f"bypass_p1db_{step}.txt", ["time", "v(src1)", "v(p2)"], [time, source, out])
        lines.append(f"pin_{step} {pin:g}")
    (folder / "bypass_p1db.par").write_text("\n".join(lines) + "\n")


P1DB_PINS = [-16, -13, -10, -2, 0, 2, 4, 6, 8, 10, 12, 14]


def tanh_p1db(x_sat):
    # fundamental of tanh by projection, 1 dB down against its slope at zero
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def ratio(amplitude):
        fundamental = 2 * np.mean(x_sat * np.tanh(amplitude * np.sin(phase) / x_sat) * np.sin(phase))
        return fundamental / amplitude - 10 ** (-1 / 20)

    amplitude = brentq(ratio, 1e-3 * x_sat, 10 * x_sat)
    # x is half the EMF, so the available power is x^2 / (2 * 50 ohm)
    return 10 * np.log10(amplitude ** 2 / 100 / 1e-3)


def test_bypass_p1db(tmp_path):
    # known answer: a limiter at 1 V behind -1.5 dB compresses 1 dB at the input power of
    # tanh's own 1 dB point, near +7 dBm; the steps of 2 dB read it within 0.1 dB
    write_steps(tmp_path, P1DB_PINS, -1.5, 1.0)
    figures = modepost.BENCHES["bypass_p1db"](tmp_path)
    # tanh takes 0.01 dB off the mean of the three small-signal steps
    assert figures["s21_small_db"] == pytest.approx(-1.51, abs=0.005)
    assert figures["p1db_in_dbm"] == pytest.approx(tanh_p1db(1.0), abs=0.1)


def test_bypass_p1db_wrong_source_fails(tmp_path):
    # known answer: a source 30 dB under the power its step names is refused
    write_steps(tmp_path, P1DB_PINS, -1.5, 1.0, emf_error_db=-30)
    with pytest.raises(MeasurementError, match="available"):
        modepost.BENCHES["bypass_p1db"](tmp_path)


def test_bypass_p1db_missing_step_fails(tmp_path):
    write_steps(tmp_path, P1DB_PINS, -1.5, 1.0)
    (tmp_path / "bypass_p1db_7.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        modepost.BENCHES["bypass_p1db"](tmp_path)
