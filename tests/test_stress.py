import numpy as np
import pytest

from conftest import CASES
from lica import decks, stress
from lica.errors import MeasurementError

FREQ = 4e9
PERIOD = 1 / FREQ
WINDOW = 5e-9


def devices(extracted="stress_extracted.spice"):
    _, found = stress.extracted_mos((CASES / extracted).read_text(), "stress_core")
    return found


def schematic():
    return stress.schematic_mos((CASES / "stress_core.spice").read_text(),
                                [(CASES / "stress_leaf.spice").read_text()], "stress_core")


def time_steps(stop, seed=3):
    # uneven steps of 1/60 to 1/20 of a period, as a transient gives
    rng = np.random.default_rng(seed)
    steps = rng.uniform(PERIOD / 60, PERIOD / 20, int(stop / (PERIOD / 60)) + 1)
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


# naming

def test_fingers_take_schematic_names():
    names, dummies = stress.name_devices(devices(), schematic())
    assert names == {"X0": "MA", "X1": "MA", "X2": "MB", "X3": "MB", "X4": "MP"}
    assert dummies == ["X5"]


def test_unknown_net_fails():
    with pytest.raises(MeasurementError, match="X3.*matches no schematic MOS"):
        stress.name_devices(devices("stress_unnamed.spice"), schematic())


def test_missing_device_fails():
    with pytest.raises(MeasurementError, match="MP not found"):
        stress.name_devices(devices("stress_missing.spice"), schematic())


def test_two_schematic_matches_fail():
    twin = [*schematic(), stress.Mos("MC", "sg13_lv_nmos", "out", "bias", "xstage_mid", "vss")]
    with pytest.raises(MeasurementError, match="matches MB, MC"):
        stress.name_devices(devices(), twin)


def test_thick_oxide_fails():
    with pytest.raises(MeasurementError, match="thick-oxide"):
        devices("stress_thick.spice")


def test_merge_keeps_orientations_apart():
    text = stress.merge_fingers((CASES / "stress_extracted.spice").read_text(), "stress_core")
    _, merged = stress.extracted_mos(text, "stress_core")
    assert [device.name for device in merged] == ["X0", "X1", "X2", "X4", "X5"]
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["X2"].endswith(" m=2")
    assert lines["X0"].endswith(" m=1") and lines["X1"].endswith(" m=1")
    assert "X3" not in lines and "X6" in lines
    assert text.splitlines()[0] == "* stress_core, extracted by Magic"


def test_vectors_follow_ports_to_the_top():
    chain = [("xdut", ["rfin", "vdd", "vss"], ["p1", "vdd", "0"]),
             ("xcore", ["a", "b", "c", "vdd", "vss"], ["rfin", "d1", "x", "vdd", "vss"])]
    vectors = stress.core_vectors(["a", "b", "vdd", "vss", "n1"], chain)
    assert vectors == {"a": "v(p1)", "b": "v(xdut.d1)", "vdd": "v(vdd)", "vss": None, "n1": "v(xdut.xcore.n1)"}


# peaks

def test_peak_of_offset_sine():
    # known answer: -0.4 + 0.7 sin peaks at |-1.1| on its negative swing
    time = time_steps(25e-9)
    values = -0.4 + 0.7 * np.sin(2 * np.pi * FREQ * time + 0.3)
    before, last = stress.window_peaks(time, values, FREQ, WINDOW, "test")
    assert before == pytest.approx(1.1, abs=2e-4)
    assert last == pytest.approx(1.1, abs=2e-4)


def test_peaks_of_each_window():
    # amplitude 0.5 up to 20 ns, 0.8 after, switched at a zero crossing: the windows read each
    time = time_steps(25e-9)
    values = np.where(time < 20e-9, 0.5, 0.8) * np.sin(2 * np.pi * FREQ * time)
    before, last = stress.window_peaks(time, values, FREQ, WINDOW, "test")
    assert before == pytest.approx(0.5, abs=2e-4)
    assert last == pytest.approx(0.8, abs=2e-4)


def test_device_peaks_across_terminals():
    time = time_steps(25e-9)
    tone = np.sin(2 * np.pi * FREQ * time)
    data = {"v(out)": 1.0 + 0.6 * tone, "v(mid)": 0.3 + 0.1 * tone, "v(in)": 0.5 + 0.2 * tone,
            "v(bias)": 0.9 + 0 * tone, "v(vdd)": 1.2 + 0 * tone}
    vectors = {"out": "v(out)", "xstage_mid": "v(mid)", "in": "v(in)", "bias": "v(bias)", "vdd": "v(vdd)",
               "vss": None}
    peaks = stress.device_peaks(time, data, schematic(), vectors, FREQ, WINDOW, "test")
    last = {key: value[1] for key, value in peaks.items()}
    # drain and source as the schematic has them, whichever way each finger was drawn
    assert last[("MB", "ds")] == pytest.approx(0.7 + 0.5, abs=1e-3)
    assert last[("MB", "gd")] == pytest.approx(0.1 + 0.6, abs=1e-3)
    assert last[("MB", "gs")] == pytest.approx(0.6 + 0.1, abs=1e-3)
    assert last[("MA", "gs")] == pytest.approx(0.7, abs=1e-3)
    assert last[("MP", "gs")] == pytest.approx(0.2 + 0.6, abs=1e-3)
    assert last[("MP", "ds")] == last[("MP", "gs")] and last[("MP", "gd")] == 0


def test_missing_vector_fails():
    time = time_steps(25e-9)
    vectors = {net: f"v({net})" for net in ("out", "xstage_mid", "in", "bias", "vdd")} | {"vss": None}
    data = {vector: np.zeros_like(time) for vector in vectors.values() if vector and vector != "v(bias)"}
    with pytest.raises(MeasurementError, match="no vector v\\(bias\\)"):
        stress.device_peaks(time, data, schematic(), vectors, FREQ, WINDOW, "test")


def test_short_record_fails():
    time = time_steps(8e-9)
    with pytest.raises(MeasurementError, match="shorter than two windows"):
        stress.window_peaks(time, np.sin(2 * np.pi * FREQ * time), FREQ, WINDOW, "test")


def test_unsettled_peak_fails():
    peaks = {("M1", "gs"): (0.700, 0.701), ("M3", "gd"): (1.500, 1.505)}
    with pytest.raises(MeasurementError, match="gate-drain peak of M3 moves 5 mV"):
        stress.settled(peaks, 3e-3, "test")
    last, change = stress.settled(peaks, 6e-3, "test")
    assert last == {("M1", "gs"): 0.701, ("M3", "gd"): 1.505}
    assert change == pytest.approx(5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_either_order(order):
    peaks = dict(list({("M2", "ds"): 1.6, ("M3", "gs"): 1.8, ("SC", "ds"): 1.2}.items())[::order])
    assert stress.largest(peaks) == ("M3", "gs", 1.8)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        stress.read_record(tmp_path / "stress_+05.0.txt", ["v(a)"], 25e-9)


def test_truncated_record_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        stress.read_record(CASES / "stress_cut.txt", ["v(a)"], 25e-9)


def test_record_short_of_stop_fails():
    with pytest.raises(MeasurementError, match="short of"):
        stress.read_record(CASES / "stress_short.txt", ["v(a)"], 25e-9)


# crossings

POWERS = [-10.0, -5.0, 0.0]
EARLY = [1.0, 1.2, 1.5]   # passes 1.32 V at -5 + 5 * 0.12 / 0.3 = -3.0 dBm
LATE = [0.9, 1.3, 1.6]    # passes at -5 + 5 * 0.02 / 0.3 = -4.667 dBm


def steps(first, second, keys=(("M2", "ds"), ("M3", "gs"))):
    return [{keys[0]: a, keys[1]: b} for a, b in zip(first, second)]


@pytest.mark.parametrize("keys", [(("M2", "ds"), ("M3", "gs")), (("M3", "gs"), ("M2", "ds"))])
def test_first_crossing_in_either_order(keys):
    peaks = steps(EARLY, LATE, keys)
    limits = dict.fromkeys(keys, 1.32)
    crossing = stress.first_crossing(POWERS, peaks, limits)
    assert crossing.pin_dbm == pytest.approx(-5 + 5 * 0.02 / 0.3, abs=1e-9)
    assert (crossing.device, crossing.pair) == keys[1]


def test_crossing_not_reached_is_none():
    peaks = steps(EARLY, LATE)
    assert stress.first_crossing(POWERS, peaks, dict.fromkeys(peaks[0], 2.0)) is None


def test_crossing_at_lowest_step_fails():
    peaks = steps([1.4, 1.5, 1.6], LATE)
    limits = dict.fromkeys(peaks[0], 1.32)
    assert stress.passed_at_lowest(POWERS, peaks, limits) == [("M2", "ds")]
    with pytest.raises(MeasurementError, match="already at -10 dBm"):
        stress.first_crossing(POWERS, peaks, limits)


def test_quiet_level_raises_the_threshold():
    # a pair across a 1.3135 V supply must rise 10 mV with the tone before it counts
    quiet = {("MN1", "gs"): 1.32, ("SC", "ds"): 1.3135, ("M2", "ds"): 0.6}
    limits = stress.thresholds(quiet, 1.32, 0.01)
    assert limits == pytest.approx({("MN1", "gs"): 1.33, ("SC", "ds"): 1.3235, ("M2", "ds"): 1.32})
    peaks = [{("MN1", "gs"): 1.32, ("SC", "ds"): 1.315, ("M2", "ds"): 0.9},
             {("MN1", "gs"): 1.32, ("SC", "ds"): 1.3335, ("M2", "ds"): 1.30}]
    crossing = stress.first_crossing([-20.0, -15.0], peaks, limits)
    assert (crossing.device, crossing.pair) == ("SC", "ds")
    assert crossing.pin_dbm == pytest.approx(-20 + 5 * 0.0085 / 0.0185)


def test_crossing_of_a_subset_of_pairs():
    # the column away from the supply reads only the pairs that sit under the rating with no tone
    quiet = {("MN1", "gs"): 1.32, ("M2", "ds"): 0.6}
    below = {key: limit for key, limit in stress.thresholds(quiet, 1.32, 0.01).items() if quiet[key] + 0.01 <= 1.32}
    peaks = [{("MN1", "gs"): 1.32, ("M2", "ds"): 0.9}, {("MN1", "gs"): 1.34, ("M2", "ds"): 1.42}]
    crossing = stress.first_crossing([-20.0, -15.0], peaks, below)
    assert (crossing.device, crossing.pair) == ("M2", "ds")
    assert crossing.pin_dbm == pytest.approx(-20 + 5 * 0.42 / 0.52)


def test_pair_missing_at_a_power_fails():
    peaks = [{("M2", "ds"): 0.9}, {("MN1", "gs"): 1.34}]
    with pytest.raises(MeasurementError, match="has no peak at one of the powers"):
        stress.first_crossing([-20.0, -15.0], peaks, {("M2", "ds"): 1.32})


def test_drift_names_the_pair_that_moves_most():
    peaks = {("M1", "gs"): (0.700, 0.701), ("M3", "gd"): (1.500, 1.496)}
    name, pair, change = stress.drift(peaks)
    assert (name, pair) == ("M3", "gd")
    assert change == pytest.approx(4e-3)


def test_drift_under_the_floor_is_not_judged():
    # known answer: a floating pair near 0.15 V moving 20 mV is left out at a 0.66 V floor,
    # in either order of the windows, and the pair above it is judged
    for before, last in [(0.13, 0.15), (0.15, 0.13)]:
        peaks = {("M1", "gd"): (before, last), ("M3", "gs"): (1.200, 1.203)}
        assert stress.drift(peaks, 0.66) == ("M3", "gs", pytest.approx(3e-3))
        assert stress.drift(peaks)[:2] == ("M1", "gd")
        last_peaks, change = stress.settled(peaks, 5e-3, "test", 0.66)
        assert change == pytest.approx(3e-3)
        with pytest.raises(MeasurementError, match="gate-drain peak of M1 moves 20 mV"):
            stress.settled(peaks, 5e-3, "test")
    assert stress.drift({("M1", "gd"): (0.13, 0.15)}, 0.66) == (None, None, 0.0)


@pytest.mark.parametrize("powers, peaks", [
    ([-10.0, -10.0, 0.0], steps(EARLY, LATE)),
    ([0.0, -5.0, -10.0], steps(EARLY, LATE)),
    ([-10.0, -5.0, float("nan")], steps(EARLY, LATE)),
    (POWERS, steps(EARLY, [0.9, float("nan"), 1.6])),
    (POWERS, steps(EARLY, LATE)[:2]),
    (POWERS, steps(EARLY, LATE)[:2] + [{("M2", "ds"): 1.5}]),
])
def test_garbled_steps_fail(powers, peaks):
    with pytest.raises(MeasurementError):
        stress.first_crossing(powers, peaks, {("M2", "ds"): 1.32, ("M3", "gs"): 1.32})


# bypass

def test_bypass_deck_drives_byp_high():
    body = decks.SINGLE_TONE.format(emf=0.1, freq=4e9, step=4e-12, stop=40e-9, nodes="v(p2)", table="t.txt")
    bypass = stress.bypass_deck(body)
    assert "vbyp byp_in 0 {vdd}\n" in bypass
    assert "vbyp byp_in 0 0\n" not in bypass
    assert bypass.replace("vbyp byp_in 0 {vdd}\n", "vbyp byp_in 0 0\n") == body


@pytest.mark.parametrize("body", ["ven en_in 0 {vdd}\nvport1 src1 0 0\n",
                                  "vbyp byp_in 0 0\nvbyp byp_in 0 0\n",
                                  "vbyp byp_in 0 0\nvbyp2 byp_in 0 pwl(0 0 1n 1)\n"])
def test_bypass_deck_without_one_low_source_fails(body):
    with pytest.raises(MeasurementError, match="does not drive BYP low"):
        stress.bypass_deck(body)
