"""Mode changes on BYP: settling of the 4 GHz output, and the decode's state after pin sequences."""

import numpy as np

from lica.errors import MeasurementError
from lica.tone import amplitudes, curve, settled_amplitude
from lica.wakeup import DRIFT_DB, LOAD, WINDOW_DB


def crossing(time, values, level, rising, source):
    """Time of the one crossing of level in the given direction; refused where there is another edge."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError(f"{source}: time and pin differ in length or are too short")
    above = values >= level
    ups = np.nonzero(~above[:-1] & above[1:])[0]
    downs = np.nonzero(above[:-1] & ~above[1:])[0]
    wanted, other = (ups, downs) if rising else (downs, ups)
    direction = "rises" if rising else "falls"
    if wanted.size != 1 or other.size != 0:
        raise MeasurementError(f"{source}: the pin rises {ups.size} and falls {downs.size} times through "
                               f"{level:.6g} V, expected one edge that {direction}")
    i = wanted[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def figures(time, byp, out, freq, pin_dbm, vdd, settle_window, rising):
    """Change time, settled gain and amplitude of the mode that BYP's edge selects."""
    source = "mode change"
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if not (time.shape == np.shape(byp) == out.shape):
        raise MeasurementError(f"{source}: time, BYP and output differ in length")
    period = 1 / freq
    edge = crossing(time, byp, vdd / 2, rising, source)

    # settled amplitude, refused where the window before it differs
    periods = int(np.floor(settle_window * freq + 1e-6))
    if periods < 1:
        raise MeasurementError(f"{source}: settle window {settle_window:.6g} s is under one period")
    if time[-1] - 2 * periods * period < edge:
        raise MeasurementError(f"{source}: record ends less than two settle windows after the BYP edge")
    settled = settled_amplitude(time, out, freq, periods, DRIFT_DB, source)

    # Every whole cycle from the edge on is held to the window, so a cycle more than 1 dB above
    # the settled amplitude counts as much as one below, and a burst of gain while both paths
    # conduct lengthens the change.
    cycles = int(np.floor((time[-1] - edge) * freq + 1e-6))
    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitudes(curve(time, out), edge, freq, cycles) / settled)
    outside = np.nonzero(np.abs(error_db) > WINDOW_DB)[0]
    change = (outside[-1] + 1) * period if outside.size else 0.0

    available = 1e-3 * 10 ** (pin_dbm / 10)
    return {
        "change_ns": float(change * 1e9),
        "gain_db": float(10 * np.log10(settled ** 2 / (2 * LOAD) / available)),
        "settled_mv": float(settled * 1e3),
    }


# decode after pin sequences

HIGH = "high"
LOW = "low"
BIASED = "biased"
ON = "on"
OFF = "off"

# Levels of the decode and bias nets, and of the macro's supply current, in each mode that the
# pins select. bypn follows BYP in every mode, so it is left to its own rule.
EXPECTED = {
    "high gain": {"eni": HIGH, "enb": LOW, "ton": LOW, "vc": HIGH, "vb": BIASED, "supply": ON},
    "bypass": {"eni": LOW, "enb": HIGH, "ton": HIGH, "vc": LOW, "vb": LOW, "supply": OFF},
    "power-down": {"eni": LOW, "enb": HIGH, "ton": LOW, "vc": LOW, "vb": LOW, "supply": OFF},
}
NETS = ["eni", "enb", "ton", "bypn", "vc", "vb"]

# a logic net within a tenth of the supply of its rail; a bias net clear of both
LOGIC_FRACTION = 0.1
BIAS_MARGIN_V = 0.15
# The enabled macro draws several mA and a cut one leakage; the byp_supply row holds the level.
ON_A = 1e-3
OFF_A = 20e-6
AVERAGE = 10e-9
# the window closes ahead of the next pin edge, since the decode's switching current on that
# edge alone lifts a 10 ns average of the supply by tens of uA
GUARD = 2e-9


def mode(en, byp):
    if not en:
        return "power-down"
    return "bypass" if byp else "high gain"


def holds(kind, value, vdd):
    if kind == HIGH:
        return value > (1 - LOGIC_FRACTION) * vdd
    if kind == LOW:
        return value < LOGIC_FRACTION * vdd
    if kind == BIASED:
        return BIAS_MARGIN_V < value < vdd - BIAS_MARGIN_V
    if kind == ON:
        return value > ON_A
    if kind == OFF:
        return abs(value) < OFF_A
    raise MeasurementError(f"sequence: unknown level {kind}")


def held_states(time, en, byp, vdd, hold):
    """Start, end and mode of each stretch where the pins stay put for hold or longer."""
    time = np.asarray(time, dtype=float)
    pins = (np.asarray(en) > vdd / 2).astype(int) * 2 + (np.asarray(byp) > vdd / 2)
    changes = np.nonzero(np.diff(pins))[0] + 1
    starts = np.concatenate([[0], changes])
    ends = np.concatenate([changes - 1, [time.size - 1]])
    states = []
    for start, end in zip(starts, ends):
        if time[end] - time[start] >= hold:
            states.append((float(time[start]), float(time[end]), mode(pins[start] >= 2, pins[start] % 2 == 1)))
    return states


def sequence_errors(data, vdd, hold, states_expected):
    """Nets (and the supply) out of the mode that the pins hold at the end of every held stretch,
    and each stretch of time in which eni and ton are both high.

    data holds time, v(en), v(byp), the core's nets and the macro's supply
    current in amperes as "supply".
    """
    time = np.asarray(data["time"], dtype=float)
    states = held_states(time, data["v(en)"], data["v(byp)"], vdd, hold)
    if len(states) != states_expected:
        raise MeasurementError(f"sequence: {len(states)} held pin states, expected {states_expected}")
    if {state for _, _, state in states} != set(EXPECTED):
        raise MeasurementError("sequence: the held pin states do not cover every mode")

    # The amplifier and the T must never be released together, at any instant of the record.
    errors = []
    both = (np.asarray(data["eni"]) > vdd / 2) & (np.asarray(data["ton"]) > vdd / 2)
    for first in np.nonzero(both & ~np.concatenate([[False], both[:-1]]))[0]:
        errors.append(f"eni and ton both high from {time[first] * 1e9:.1f} ns")

    for start, end, state in states:
        window = (time >= end - GUARD - AVERAGE) & (time <= end - GUARD)
        if end - GUARD - AVERAGE < start or np.count_nonzero(window) < 3:
            raise MeasurementError(f"sequence: too few points to average at {end * 1e9:.0f} ns")
        byp_high = np.mean(data["v(byp)"][window]) > vdd / 2
        for net in NETS + ["supply"]:
            kind = (LOW if byp_high else HIGH) if net == "bypn" else EXPECTED[state][net]
            value = float(np.mean(data[net][window]))
            if not holds(kind, value, vdd):
                errors.append(f"{net} at {value:.4g} in {state} at {end * 1e9:.0f} ns, expected {kind}")
    return errors
