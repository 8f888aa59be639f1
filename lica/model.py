"""Fit of the LICA behavioural model (model/lica.va) to transistor simulations.

The model is a fixed form. Input: the pad capacitance c_pad at RFIN, then a
series r_in, l_in into the gate node, whose capacitance c_in returns to VSS and
whose Miller capacitance c_miller returns to d1. Stage 1 is one band-pass
resonator (second order) from the gate voltage to d1. Stage 2 is a
transconductance with one pole into the d3 node (g_d3, c_d3 and the lossy l5),
which feeds the forward match (series c5, shunt l6, series l7, shunt c6) into
50 ohm. RFOUT shows a one-port of its own (series ro_s, lo_s, co_s and a
parallel ro_p, lo_p, co_p) with a Norton current that gives the forward
voltage into 50 ohm. The cubic is a current k3 v(d3)^3 out of d3.

Every linear parameter is fitted outside EXCLUDED, so the row that compares
S21 at 4 GHz judges a prediction.
"""

from dataclasses import dataclass

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares, nnls

from lica import sparam
from lica.errors import MeasurementError
from lica.spicedata import read_table

FIT_BANDS = ((2.8e9, 3.7e9), (4.3e9, 5.5e9))
EXCLUDED = (3.7e9, 4.3e9)
T0 = 290.0
R0 = 50.0

# linear parameters: name, unit, starting value (typical corner of the first fit)
FORWARD = [
    ("r_in", "ohm", 40.0), ("l_in", "H", 2.8e-9), ("c_in", "F", 0.7e-12), ("c_pad", "F", 0.15e-12),
    ("k1", "V/V", 30.0), ("f1", "Hz", 3.7e9), ("q1", "", 2.0), ("gm2", "S", 30e-3), ("f2", "Hz", 20e9),
    ("c_miller", "F", 5e-15),
    ("g_d3", "S", 7e-3), ("c_d3", "F", 0.3e-12), ("l5", "H", 3.4e-9), ("r5", "ohm", 8.6),
    ("c5", "F", 0.7e-12), ("l6", "H", 7e-9), ("r6", "ohm", 17.8), ("l7", "H", 0.12e-9), ("r7", "ohm", 0.3),
    ("c6", "F", 0.23e-12),
]
OUTPUT = [
    ("ro_s", "ohm", 9.0), ("lo_s", "H", 1.4e-9), ("co_s", "F", 0.66e-12),
    ("ro_p", "ohm", 120.0), ("lo_p", "H", 1.4e-9), ("co_p", "F", 0.7e-12),
]
OUTPUT_STARTS = [
    [9.0, 1.4e-9, 0.66e-12, 120.0, 1.4e-9, 0.7e-12],
    [10.0, 0.5e-9, 2e-12, 110.0, 2e-9, 0.5e-12],
    [20.0, 1e-9, 1e-12, 100.0, 1e-9, 1e-12],
]

# Weights of the forward fit; the phase counts less than the magnitude. S22 holds the
# forward match to the network that the d3 node really drives, which d3 and S21
# alone leave free; RFOUT itself shows the one-port fitted to S22 alone.
WEIGHTS = {"s11": 1.0, "s22": 1.0, "d1": 1.0, "d3": 1.0, "s21": 2.0}
MODEL_KEYS = {"s22": "s22_forward"}
PHASE_WEIGHT = 0.3


@dataclass
class AcData:
    """Transistor .ac results per source EMF, on one frequency grid."""
    freq: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s22: np.ndarray
    d1: np.ndarray
    d3: np.ndarray


NODE_COLUMNS = ["frequency", "v(src1)", "v(xdut.d1)", "v(xdut.d3)"]


def read_ac(folder, sparam_name, nodes_name):
    """AcData from the two driven runs NAME.txt and NAME2.txt and the node voltages of a folder."""
    network = sparam.network_from_runs(folder / f"{sparam_name}.txt", folder / f"{sparam_name}2.txt")
    _, nodes = read_table(folder / f"{nodes_name}.txt", min_rows=10, expect=NODE_COLUMNS)
    if nodes["frequency"].shape != network.f.shape or not np.allclose(nodes["frequency"], network.f, rtol=1e-9, atol=0):
        raise MeasurementError(f"{folder}: {nodes_name}.txt and {sparam_name}.txt have different frequency grids")
    s = network.s
    return AcData(freq=network.f, s11=s[:, 0, 0], s21=s[:, 1, 0], s22=s[:, 1, 1],
                  d1=nodes["v(xdut.d1)"] / nodes["v(src1)"], d3=nodes["v(xdut.d3)"] / nodes["v(src1)"])


def require_finite(data):
    for name in ("freq", "s11", "s21", "s22", "d1", "d3"):
        values = getattr(data, name)
        if values.shape != data.freq.shape or not np.all(np.isfinite(values)) or np.any(values == 0):
            raise MeasurementError(f"model fit: {name} is not a finite, nonzero response on the frequency grid")


def fit_mask(freq):
    freq = np.asarray(freq)
    mask = np.zeros(freq.shape, dtype=bool)
    for low, high in FIT_BANDS:
        mask |= (freq >= low) & (freq <= high)
    if np.any(mask & (freq > EXCLUDED[0]) & (freq < EXCLUDED[1])):
        raise MeasurementError("model fit: a fit band reaches into the excluded band")
    if np.count_nonzero(mask) < 20:
        raise MeasurementError(f"model fit: {np.count_nonzero(mask)} points in the fit bands, need 20")
    return mask


# one-ports and transfers, as model/lica.va writes them

def gamma(z):
    return (z - R0) / (z + R0)


def _parallel(*admittances):
    return 1 / sum(admittances)


def band_pass(freq, f0, q):
    x = 1j * freq / f0
    return (x / q) / (1 + x / q + x * x)


def output_impedance(p, freq):
    s = 2j * np.pi * freq
    parallel = _parallel(1 / p["ro_p"], 1 / (s * p["lo_p"]), s * p["co_p"])
    return p["ro_s"] + s * p["lo_s"] + 1 / (s * p["co_s"]) + parallel


def forward(p, freq):
    """Input impedance and the voltages at d1, d3 and t (RFOUT into 50 ohm) per source EMF."""
    s = 2j * np.pi * freq
    stage1 = -p["k1"] * band_pass(freq, p["f1"], p["q1"])

    # gate node: c_in, and c_miller to d1, which swings stage1 times the gate
    y_gate = s * p["c_in"] + s * p["c_miller"] * (1 - stage1)
    z_series = p["r_in"] + s * p["l_in"] + 1 / y_gate
    z_in = 1 / (1 / z_series + s * p["c_pad"])
    v_in = z_in / (z_in + R0)
    v_gate = v_in / (y_gate * z_series)
    d1 = stage1 * v_gate

    # forward match from d3 into 50 ohm
    y_t = 1 / R0 + s * p["c6"]
    z_l7 = p["r7"] + s * p["l7"] + 1 / y_t
    z_m = 1 / (1 / (p["r6"] + s * p["l6"]) + 1 / z_l7)
    z_c5 = 1 / (s * p["c5"]) + z_m
    y_d3 = p["g_d3"] + s * p["c_d3"] + 1 / (p["r5"] + s * p["l5"]) + 1 / z_c5
    d3 = -p["gm2"] / (1 + s / (2 * np.pi * p["f2"])) * d1 / y_d3
    t = d3 * (z_m / z_c5) * ((1 / y_t) / z_l7)

    # the forward match seen back from its 50 ohm end
    y_shunt = p["g_d3"] + s * p["c_d3"] + 1 / (p["r5"] + s * p["l5"])
    z_back = 1 / (1 / (1 / (s * p["c5"]) + 1 / y_shunt) + 1 / (p["r6"] + s * p["l6"]))
    z_back = 1 / (1 / (z_back + p["r7"] + s * p["l7"]) + s * p["c6"])
    return {"z_in": z_in, "d1": d1, "d3": d3, "t": t, "z_d3": 1 / y_d3, "z_back": z_back}


def transfers(p, freq):
    """S11, S21, the d1 and d3 voltages per source EMF, and the reflection of the forward match."""
    ports = forward(p, freq)
    return {"s11": gamma(ports["z_in"]), "s21": 2 * ports["t"], "d1": ports["d1"], "d3": ports["d3"],
            "s22_forward": gamma(ports["z_back"])}


def s_parameters(p, freq):
    figures = transfers(p, freq)
    figures["s22"] = gamma(output_impedance(p, freq))
    return figures


# fits

# each parameter is searched within this factor of its start either way
SPAN = 1e3


def _solve(residual, start, names):
    x0 = np.log(start)
    bounds = (x0 - np.log(SPAN), x0 + np.log(SPAN))

    def guarded(x):
        # a trial point that overflows is steered away from, not taken as a failure
        with np.errstate(all="ignore"):
            try:
                values = residual(x)
            except FloatingPointError:
                values = None
        if values is None or not np.all(np.isfinite(values)):
            return np.full(guarded.size, 1e3)
        guarded.size = values.size
        return values

    guarded.size = residual(x0).size
    try:
        result = least_squares(guarded, x0, bounds=bounds, x_scale="jac", max_nfev=20000)
    except (ValueError, FloatingPointError) as error:
        raise MeasurementError(f"model fit: {error}") from None
    if not np.all(np.isfinite(result.x)) or not np.isfinite(result.cost):
        raise MeasurementError("model fit: the solver returned a value that is not finite")
    return dict(zip(names, np.exp(result.x))), result.cost


def _log_error(model, data):
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.log(model / data)
    if not np.all(np.isfinite(error)):
        raise FloatingPointError("response is zero or not finite")
    return error


def _fit_grid(data, parameters):
    """The mask of fitted points, their frequencies and the parameter names, after checking the data."""
    require_finite(data)
    mask = fit_mask(data.freq)
    return mask, data.freq[mask], [name for name, _, _ in parameters]


def fit_forward(data):
    mask, freq, names = _fit_grid(data, FORWARD)

    def residual(x):
        p = dict(zip(names, np.exp(x)))
        model = transfers(p, freq)
        parts = []
        for key, weight in WEIGHTS.items():
            error = _log_error(model[MODEL_KEYS.get(key, key)], getattr(data, key)[mask])
            parts += [weight * error.real, PHASE_WEIGHT * weight * error.imag]
        return np.concatenate(parts)

    return _solve(residual, [start for _, _, start in FORWARD], names)


def fit_output(data):
    mask, freq, names = _fit_grid(data, OUTPUT)

    def residual(x):
        error = _log_error(gamma(output_impedance(dict(zip(names, np.exp(x))), freq)), data.s22[mask])
        return np.concatenate([error.real, error.imag])

    fits = [_solve(residual, start, names) for start in OUTPUT_STARTS]
    return min(fits, key=lambda fit: fit[1])


def noise_shapes(p, freq):
    """Source-EMF referred noise per unit of each white source: series voltage, gate current, d1 voltage."""
    s = 2j * np.pi * freq
    ports = forward(p, freq)
    stage1 = -p["k1"] * band_pass(freq, p["f1"], p["q1"])
    y_gate = s * p["c_in"] + s * p["c_miller"] * (1 - stage1)
    z_source = p["r_in"] + s * p["l_in"] + 1 / (1 / R0 + s * p["c_pad"])
    z_gate = 1 / (y_gate + 1 / z_source)
    v_gate = ports["d1"] / stage1
    return [np.ones(freq.shape), np.abs(z_gate / v_gate) ** 2, 1 / np.abs(ports["d1"]) ** 2]


NOISE_NAMES = ["sv_in", "si_g", "sv_d1"]


def fit_noise(p, freq, nf_db):
    """White input noise (a voltage in series with RFIN and a current at the gate) and white
    noise at d1, from the noise figure outside EXCLUDED.

    F - 1 = (sv_in + si_g |Zg / Vg|^2 + sv_d1 / |d1|^2) / (4 k T0 50), with Zg the impedance at
    the gate node and Vg and d1 the gate and d1 voltages per source EMF.
    """
    freq = np.asarray(freq, dtype=float)
    nf_db = np.asarray(nf_db, dtype=float)
    mask = fit_mask(freq)
    excess = 10 ** (nf_db[mask] / 10) - 1
    reference = 4 * BOLTZMANN * T0 * R0

    # in units of the source's own noise, weighted to relative error
    matrix = np.column_stack(noise_shapes(p, freq[mask])) / reference
    scale = np.max(matrix, axis=0)
    weights = 1 / excess
    coefficients, _ = nnls(matrix / scale * weights[:, None], excess * weights)
    if not np.all(np.isfinite(coefficients)):
        raise MeasurementError("model noise fit: the solver returned a value that is not finite")
    return {name: float(value) for name, value in zip(NOISE_NAMES, coefficients / scale)}


def model_nf_db(p, freq):
    freq = np.asarray(freq, dtype=float)
    total = sum(p[name] * shape for name, shape in zip(NOISE_NAMES, noise_shapes(p, freq)))
    return 10 * np.log10(1 + total / (4 * BOLTZMANN * T0 * R0))


def compression_factor(k3, z_d3, amplitude):
    """Fundamental at d3 over its value without the cubic, at a d3 amplitude."""
    return 1 / np.abs(1 + 0.75 * k3 * z_d3 * np.asarray(amplitude) ** 2)


def fit_cubic(z_d3, amplitudes, compressions):
    """k3 from d3 amplitudes and the gain left at each (linear, 1 is none).

    Each step gives |1 + 0.75 k3 z A^2| = 1 / c, a quadratic in k3 whose root
    nearest zero is taken: positive where the gain falls (c < 1), negative where
    it rises (c > 1), and the vertex where a rise is more than a cubic can give.
    The steps are averaged with weights A^4, since the smallest steps carry the
    least compression and the most relative error.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    compressions = np.asarray(compressions, dtype=float)
    if amplitudes.shape != compressions.shape or amplitudes.size < 2:
        raise MeasurementError("cubic fit: need two or more steps with one compression each")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(compressions))):
        raise MeasurementError("cubic fit: steps are not all finite")
    if np.any(amplitudes <= 0) or np.any(compressions <= 0):
        raise MeasurementError("cubic fit: amplitudes and compressions must be positive")
    roots = []
    for amplitude, compression in zip(amplitudes, compressions):
        # |1 + a z|^2 = c^-2 with a = 0.75 k3 A^2
        a2 = abs(z_d3) ** 2
        a1 = 2 * z_d3.real
        a0 = 1 - compression ** -2
        disc = a1 * a1 - 4 * a2 * a0
        root = (-a1 + np.sqrt(max(disc, 0.0))) / (2 * a2)
        roots.append(root / (0.75 * amplitude ** 2))
    weights = amplitudes ** 4
    return float(np.sum(weights * np.array(roots)) / np.sum(weights))


def input_p1db_dbm(k3, z_d3, gain_d3):
    """Available input power at which the fundamental at d3 is 1 dB down, for gain_d3 per EMF.

    A cubic that expands (k3 <= 0) never compresses, so its P1dB is infinite.
    """
    if k3 <= 0:
        return float("inf")
    ratio = 10 ** (-1 / 20)
    a2 = abs(z_d3) ** 2
    a1 = 2 * z_d3.real
    a0 = 1 - ratio ** -2
    a = (-a1 + np.sqrt(a1 * a1 - 4 * a2 * a0)) / (2 * a2)
    amplitude = np.sqrt(a / (0.75 * k3))
    emf = amplitude / ratio / abs(gain_d3)
    return float(10 * np.log10(emf ** 2 / (8 * R0) / 1e-3))


def cubic_scale_dbm(k3, z_d3, gain_d3):
    """P1dB of a compressing cubic as large as k3: the power scale under which two tones are set.

    It is finite whether the fitted cubic compresses or expands; a cubic of zero fails.
    """
    if not np.isfinite(k3) or k3 == 0:
        raise MeasurementError(f"cubic term is {k3!r}, so no third-order figure can be placed")
    return input_p1db_dbm(abs(k3), z_d3, gain_d3)


# enable and bias

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))


def current_law(v, vt, vs, v0):
    """Drain current over its value at v0: (softplus((v - vt) / vs) / softplus((v0 - vt) / vs))^2."""
    return (softplus((np.asarray(v) - vt) / vs) / softplus((v0 - vt) / vs)) ** 2


def fit_law(gate, current, final_gate, final_current):
    """vt and vs of the current law from a gate voltage and drain current traced together."""
    gate = np.asarray(gate, dtype=float)
    ratio = np.sqrt(np.clip(np.asarray(current, dtype=float) / final_current, 0, None))

    def residual(x):
        return current_law(gate, x[0], np.exp(x[1]), final_gate) ** 0.5 - ratio

    start = [final_gate - 0.3, np.log(0.03)]
    try:
        result = least_squares(residual, start, max_nfev=2000)
    except (ValueError, FloatingPointError) as error:
        raise MeasurementError(f"enable fit: {error}") from None
    return float(result.x[0]), float(np.exp(result.x[1]))


def settled_mean(time, values, end, window, name, tolerance):
    """Mean of values over the window before end, refused where it still moves against the window before."""
    last = (time > end - window) & (time <= end)
    previous = (time > end - 2 * window) & (time <= end - window)
    if np.count_nonzero(last) < 3 or np.count_nonzero(previous) < 3:
        raise MeasurementError(f"enable fit: too few points to judge whether {name} has settled")
    mean, before = float(np.mean(values[last])), float(np.mean(values[previous]))
    if abs(mean - before) > tolerance:
        raise MeasurementError(
            f"enable fit: {name} moves {mean - before:.3g} between the last two {window * 1e9:g} ns windows, "
            f"more than {tolerance:g}, so it has not settled")
    return mean


DUMP = 5e-9


def bias_states(p, time, reference, start, iref0, vb0, vt1, vs1):
    """vb, g1 and g3 of the model's bias network, fed the reference current as traced.

    c_vb dvb/dt = reference - mirror(vb) - (vb - g1) / rg1 - (vb - g3) / rg2
    c_g1 dg1/dt = (vb - g1) / rg1, c_g3 dg3/dt = (vb - g3) / rg2

    Integrated by backward Euler on the trace's own time points, which keeps the
    states smooth in the parameters for the fit; vb alone is stiff, with a time
    constant of c_vb over the mirror's conductance, near 1 ns.
    """
    time = np.asarray(time, dtype=float)
    states = np.empty((3, time.size))
    vb, g1, g3 = (float(value) for value in start)
    states[:, 0] = vb, g1, g3
    for n in range(1, time.size):
        h = time[n] - time[n - 1]
        a1 = h / (p["rg1"] * p["c_g1"])
        a3 = h / (p["rg2"] * p["c_g3"])

        # g1 and g3 follow the new vb linearly; Newton on vb alone
        def balance(v):
            g1_new = (g1 + a1 * v) / (1 + a1)
            g3_new = (g3 + a3 * v) / (1 + a3)
            mirror = iref0 * current_law(v, vt1, vs1, vb0)
            return (p["c_vb"] * (v - vb) / h - reference[n] + mirror
                    + (v - g1_new) / p["rg1"] + (v - g3_new) / p["rg2"])

        v = vb
        for _ in range(50):
            f = balance(v)
            slope = (balance(v + 1e-6) - f) / 1e-6
            step = f / slope
            v -= step
            if abs(step) < 1e-9:
                break
        else:
            raise MeasurementError(f"enable fit: the bias states did not converge at {time[n]:.6g} s")
        vb = v
        g1 = (g1 + a1 * vb) / (1 + a1)
        g3 = (g3 + a3 * vb) / (1 + a3)
        states[:, n] = vb, g1, g3
    return states


def fit_enable(trace, vdd, enable_falls, window=50e-9):
    """Bias, enable and supply parameters from a transient without a tone.

    trace holds time, en, iref (pin), vb, g1, g3, supply (current into VDD),
    reference (current into IREF), i1 and i3 (stage currents), all 1-D arrays.
    Enable rises once and falls at enable_falls; the record must end at least
    two windows after that.
    """
    time = np.asarray(trace["time"], dtype=float)
    rising = np.nonzero((trace["en"][:-1] < vdd / 2) & (trace["en"][1:] >= vdd / 2))[0]
    if rising.size != 1:
        raise MeasurementError(f"enable fit: enable rises {rising.size} times, expected once")
    start = time[rising[0]]
    if time[-1] < enable_falls + 2 * window:
        raise MeasurementError("enable fit: the record ends too soon after enable falls")

    final = {}
    for name, tolerance in [("vb", 1e-3), ("g1", 1e-3), ("g3", 1e-3), ("iref", 1e-3), ("reference", 1e-6),
                            ("i1", 20e-6), ("i3", 20e-6), ("supply", 20e-6)]:
        final[name] = settled_mean(time, np.asarray(trace[name], dtype=float), enable_falls, window, name, tolerance)
    off = settled_mean(time, np.asarray(trace["supply"], dtype=float), time[-1], window, "power-down supply", 5e-9)
    if final["i1"] <= 0 or final["i3"] <= 0 or final["reference"] <= 0:
        raise MeasurementError("enable fit: a stage or the reference carries no current when enabled")

    on = (time >= start) & (time < enable_falls)
    vt1, vs1 = fit_law(trace["g1"][on], trace["i1"][on], final["g1"], final["i1"])
    vt3, vs3 = fit_law(trace["g3"][on], trace["i3"][on], final["g3"], final["i3"])

    # Bias states, fitted by integrating them against vb, g1 and g3 with the reference current
    # as traced. The integration starts after the first ns, where the pin's charge is dumped
    # onto vb faster than the trace resolves.
    on &= time >= start + DUMP
    t = time[on]
    traced = np.vstack([np.asarray(trace[name], dtype=float)[on] for name in ("vb", "g1", "g3")])
    reference = np.asarray(trace["reference"], dtype=float)[on]
    names = ["c_vb", "rg1", "c_g1", "rg2", "c_g3"]

    def residual(x):
        p = dict(zip(names, np.exp(x)))
        states = bias_states(p, t, reference, traced[:, 0], final["reference"], final["vb"], vt1, vs1)
        return (states - traced).ravel()

    # The resistors are kept near the drawn ones, since a charge that the trace cannot tell
    # apart would otherwise move a capacitance to zero and its resistor to gigaohms.
    start = np.log([1e-12, 3e3, 12e-12, 4e3, 3e-12])
    low = np.log([0.1e-12, 1e3, 1e-12, 1e3, 0.3e-12])
    high = np.log([20e-12, 10e3, 100e-12, 10e3, 30e-12])
    try:
        result = least_squares(residual, start, bounds=(low, high), x_scale="jac", max_nfev=400)
    except (ValueError, FloatingPointError) as error:
        raise MeasurementError(f"enable fit: {error}") from None
    if not np.all(np.isfinite(result.x)):
        raise MeasurementError("enable fit: the solver returned a value that is not finite")
    states = dict(zip(names, (float(value) for value in np.exp(result.x))))

    return {
        "g_sref": final["reference"] / (final["iref"] - final["vb"]),
        "iref0": final["reference"], "vb0": final["vb"], **states,
        "vt1": vt1, "vs1": vs1, "vt3": vt3, "vs3": vs3,
        "i1": final["i1"], "i3": final["i3"], "i_rest": max(final["supply"] - final["i1"] - final["i3"], 0.0),
        "i_off": max(off, 0.0), "vdd0": vdd,
    }


def worst(values, pick):
    """Key and value of the worst entry of a mapping; pick is min or max."""
    if not values:
        raise MeasurementError("worst: nothing to choose from")
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


def db(x):
    return 20 * np.log10(np.abs(x))
