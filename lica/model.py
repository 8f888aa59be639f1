"""Fit of the LICA behavioural model (model/lica.va) to transistor simulations.

The model is a fixed form, a cascade of voltage transfers that each match a
node of the transistors. Input: the pad capacitance c_pad at RFIN, then a
series r_in, l_in into the gate node, whose capacitance c_in returns to VSS.
Stage 1 is one band-pass resonator (second order) from the gate voltage to d1,
and the coupling capacitor passes a2 of d1 to g3, M3's gate. Stage 2 is M3's
current, a cubic of the g3 voltage, into the d3 load: a resonance at f3 of
quality q3 whose coil loses its Q below f5, with gain k2 from g3 to d3 at the
peak. The output match is a second-order high-pass from d3 into 50 ohm (corner
fo, quality qo, pass-band gain ao); its elements are not L6, L7 and C6 one by
one, since S21 and the d3 transfer fix only the high-pass that they make
together. RFOUT shows a one-port of its own (series ro_s, lo_s, co_s and a
parallel ro_p, lo_p, co_p), fitted to S22, with a Norton current that gives
the forward voltage into 50 ohm.

In bypass the amplifier is cut off at both pins and the T switch carries the
signal. Its form is the T itself: the series switches rb_in and rb_out and, at
the middle node, the switch capacitance cb_mid beside L8 as lb_mid with its loss
rb_mid. The mode states are first-order lags (the BYP delay of the decode, the
disconnect gates and the T's series gates), fitted from a transient without a
tone.

Every linear parameter is fitted outside EXCLUDED, so the rows that compare
S21 at 4 GHz, in high gain and in bypass, judge a prediction. A fit whose parameter ends at a bound of its
range, or which the data do not fix, fails; given a list of problems, it adds the
failure there instead, for a bench that counts it and goes on.
"""

import re
from dataclasses import dataclass, field

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares, nnls

from lica import sparam
from lica.errors import MeasurementError
from lica.spicedata import read_table

# The forward path is fitted from 2 to 7 GHz, so that the model holds out of band where a
# system simulation puts its blockers. The output one-port is fitted to S22 alone from 2.5 to
# 7 GHz: on 2.8 to 5.5 GHz its series coil ran to zero at slow_hot with the bypass drawn, and
# the wider band fixes it at every corner for an S22 error under 1 dB in band.
FIT_BANDS = ((2.0e9, 3.7e9), (4.3e9, 7.0e9))
OUTPUT_BANDS = ((2.5e9, 3.7e9), (4.3e9, 7.0e9))
EXCLUDED = (3.7e9, 4.3e9)
T0 = 290.0
R0 = 50.0

# linear parameters: name, unit, starting value (typical corner)
FORWARD = [
    ("r_in", "ohm", 35.0), ("l_in", "H", 2.3e-9), ("c_in", "F", 0.8e-12), ("c_pad", "F", 0.24e-12),
    ("k1", "V/V", 10.0), ("f1", "Hz", 4.3e9), ("q1", "", 1.6), ("fz1", "Hz", 7e9), ("a2", "V/V", 0.66),
    ("k2", "V/V", 2.9), ("f3", "Hz", 3.2e9), ("q3", "", 0.9), ("f5", "Hz", 0.28e9),
    ("ao", "V/V", 0.93), ("fo", "Hz", 1.0e9), ("qo", "", 0.24),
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

# Weights of the forward fit; the phase counts less than the magnitude. Each node's
# transfer holds its own stage, so the split of the gain between the stages is the
# transistors' and not only their product.
WEIGHTS = {"s11": 1.0, "d1": 1.0, "g3": 1.0, "d3": 1.0, "s21": 2.0}
PHASE_WEIGHT = 0.3

# A fitted parameter must be fixed by the data: were every weighted residual in error
# by RESIDUAL_SCALE, its logarithm would move by no more than IDENTIFIED (a factor 1.65).
RESIDUAL_SCALE = 0.01
IDENTIFIED = 0.5
# a parameter within this of a bound of its range, in its logarithm, ends at the bound
BOUND_MARGIN = 1e-3


@dataclass
class AcData:
    """Transistor .ac results per source EMF, on one frequency grid."""
    freq: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s22: np.ndarray
    d1: np.ndarray
    g3: np.ndarray
    d3: np.ndarray


# g3 is M3's gate inside the extracted core, named by the layout's label
NODE_COLUMNS = ["frequency", "v(src1)", "v(xdut.d1)", "v(xdut.xcore.xoutput_g3)", "v(xdut.d3)"]


def read_ac(folder, sparam_name, nodes_name):
    """AcData from the two driven runs NAME.txt and NAME2.txt and the node voltages of a folder."""
    network = sparam.network_from_runs(folder / f"{sparam_name}.txt", folder / f"{sparam_name}2.txt")
    _, nodes = read_table(folder / f"{nodes_name}.txt", min_rows=10, expect=NODE_COLUMNS)
    if nodes["frequency"].shape != network.f.shape or not np.allclose(nodes["frequency"], network.f, rtol=1e-9, atol=0):
        raise MeasurementError(f"{folder}: {nodes_name}.txt and {sparam_name}.txt have different frequency grids")
    s = network.s
    source = nodes["v(src1)"]
    return AcData(freq=network.f, s11=s[:, 0, 0], s21=s[:, 1, 0], s22=s[:, 1, 1], d1=nodes["v(xdut.d1)"] / source,
                  g3=nodes["v(xdut.xcore.xoutput_g3)"] / source, d3=nodes["v(xdut.d3)"] / source)


def require_finite(data):
    for name in ("freq", "s11", "s21", "s22", "d1", "g3", "d3"):
        values = getattr(data, name)
        if values.shape != data.freq.shape or not np.all(np.isfinite(values)) or np.any(values == 0):
            raise MeasurementError(f"model fit: {name} is not a finite, nonzero response on the frequency grid")


def fit_mask(freq, bands=None):
    freq = np.asarray(freq)
    mask = np.zeros(freq.shape, dtype=bool)
    for low, high in bands or FIT_BANDS:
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


def high_pass(freq, f0, q):
    x = 1j * freq / f0
    return (x * x) / (1 + x / q + x * x)


def tank(freq, f0, q, f_coil):
    """A stage's load over its peak value: 1 / (1 + q (s/w0 + w0/(s + wc))), a resonance at f0 of
    quality q whose coil loses its Q below f_coil."""
    s = 2j * np.pi * freq
    w0, wc = 2 * np.pi * f0, 2 * np.pi * f_coil
    return 1 / (1 + q * (s / w0 + w0 / (s + wc)))


def output_impedance(p, freq):
    s = 2j * np.pi * freq
    parallel = _parallel(1 / p["ro_p"], 1 / (s * p["lo_p"]), s * p["co_p"])
    return p["ro_s"] + s * p["lo_s"] + 1 / (s * p["co_s"]) + parallel


def forward(p, freq):
    """Input impedance and the voltages at the gate, d1, g3, d3 and t (RFOUT into 50 ohm) per source EMF."""
    s = 2j * np.pi * freq
    y_gate = s * p["c_in"]
    z_series = p["r_in"] + s * p["l_in"] + 1 / y_gate
    z_in = 1 / (1 / z_series + s * p["c_pad"])
    v_in = z_in / (z_in + R0)
    gate = v_in / (y_gate * z_series)
    d1 = -p["k1"] * band_pass(freq, p["f1"], p["q1"]) * (1 - 1j * freq / p["fz1"]) * gate
    g3 = p["a2"] * d1
    d3 = -p["k2"] * tank(freq, p["f3"], p["q3"], p["f5"]) * g3
    t = p["ao"] * high_pass(freq, p["fo"], p["qo"]) * d3
    return {"z_in": z_in, "gate": gate, "d1": d1, "g3": g3, "d3": d3, "t": t}


def transfers(p, freq):
    """S11, S21 and the d1, g3 and d3 voltages per source EMF."""
    ports = forward(p, freq)
    return {"s11": gamma(ports["z_in"]), "s21": 2 * ports["t"], "d1": ports["d1"], "g3": ports["g3"],
            "d3": ports["d3"]}


def s_parameters(p, freq):
    figures = transfers(p, freq)
    figures["s22"] = gamma(output_impedance(p, freq))
    return figures


# fits

# each parameter is searched within this factor of its start either way
SPAN = 1e3


@dataclass
class Fit:
    """Fitted values, the cost, and for each parameter the spread of its logarithm that a
    residual error of RESIDUAL_SCALE would leave, with the parameters that end at a bound."""
    values: dict
    cost: float
    spread: dict = field(default_factory=dict)
    at_bound: list = field(default_factory=list)


def log_spread(jacobian, names, scale):
    """Standard deviation of each fitted logarithm for residuals in error by scale.

    Infinite for a parameter on a direction that the residuals do not see at all.
    """
    jacobian = np.asarray(jacobian, dtype=float)
    _, singular, rows = np.linalg.svd(jacobian, full_matrices=False)
    floor = singular[0] * 1e-12 if singular.size else 0.0
    with np.errstate(divide="ignore"):
        inverse = np.where(singular > floor, 1 / np.maximum(singular, floor), np.inf)
    spread = []
    for column in rows.T:
        weight = np.abs(column) > 1e-9
        spread.append(float(scale * np.sqrt(np.sum((column[weight] * inverse[weight]) ** 2))))
    return dict(zip(names, spread))


def require_identified(fit, what, problems=None):
    """Fail where a parameter ends at a bound of its range or is not fixed by the data.

    Given a list as problems, the failure is added to it instead, so that a bench can go on
    to measure what the fitted values give and report the fit's failure as a figure.
    """
    found = []
    if fit.at_bound:
        found.append("ends at a bound of its range: " + ", ".join(fit.at_bound))
    loose = [f"{name} (spread {value:.3g} in its logarithm)" for name, value in fit.spread.items()
             if not value <= IDENTIFIED]
    if loose:
        found.append("not fixed by the data: " + ", ".join(loose))
    if found:
        message = f"{what}: " + "; ".join(found)
        if problems is None:
            raise MeasurementError(message)
        problems.append(message)
    return fit


def bounded_fit(residual, x0, low, high, names, scale, max_nfev=20000):
    """least_squares on the logarithms x within [low, high], with the spread and bounds of each."""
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

    guarded.size = residual(np.asarray(x0, dtype=float)).size
    try:
        result = least_squares(guarded, x0, bounds=(low, high), x_scale="jac", max_nfev=max_nfev)
    except (ValueError, FloatingPointError) as error:
        raise MeasurementError(f"model fit: {error}") from None
    if not np.all(np.isfinite(result.x)) or not np.isfinite(result.cost):
        raise MeasurementError("model fit: the solver returned a value that is not finite")
    at_bound = [name for name, x, lo, hi in zip(names, result.x, low, high)
                if x - lo < BOUND_MARGIN or hi - x < BOUND_MARGIN]
    return Fit(values=dict(zip(names, np.exp(result.x))), cost=float(result.cost),
               spread=log_spread(result.jac, names, scale), at_bound=at_bound)


def _solve(residual, start, names):
    x0 = np.log(start)
    return bounded_fit(residual, x0, x0 - np.log(SPAN), x0 + np.log(SPAN), names, RESIDUAL_SCALE)


def _log_error(model, data):
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.log(model / data)
    if not np.all(np.isfinite(error)):
        raise FloatingPointError("response is zero or not finite")
    return error


def _fit_grid(data, parameters, bands=None):
    """The mask of fitted points, their frequencies and the parameter names, after checking the data."""
    require_finite(data)
    mask = fit_mask(data.freq, bands)
    return mask, data.freq[mask], [name for name, _, _ in parameters]


def fit_stage(what, names, starts, pairs, problems=None):
    """One stage's parameters from its own responses, and a failure where the data do not fix them.

    pairs holds (shape, data, weight): shape maps the parameters to the model's response on
    the data's points, and each pair adds its log error, the phase weighted by PHASE_WEIGHT.
    """
    def residual(x):
        p = dict(zip(names, np.exp(x)))
        parts = []
        for shape, data, weight in pairs:
            error = _log_error(shape(p), data)
            parts += [weight * error.real, PHASE_WEIGHT * weight * error.imag]
        return np.concatenate(parts)

    return require_identified(_solve(residual, starts, names), f"model fit, {what}", problems)


def fit_forward(data, problems=None):
    """The forward path, stage by stage, each from the transfer across it outside EXCLUDED.

    The input one-port and stage 1 come from S11 and d1 per EMF, the coupling from g3 over
    d1, stage 2 from d3 over g3 and the output match from the voltage into 50 ohm over d3.
    """
    mask, freq, _ = _fit_grid(data, FORWARD)
    start = {name: value for name, _, value in FORWARD}
    s11, d1, g3, d3, t = (getattr(data, name)[mask] for name in ("s11", "d1", "g3", "d3", "s21"))
    t = t / 2

    def front(p):
        return forward({**start, **p}, freq)

    stages = [
        ("input and stage 1", ["r_in", "l_in", "c_in", "c_pad", "k1", "f1", "q1", "fz1"],
         [(lambda p: gamma(front(p)["z_in"]), s11, WEIGHTS["s11"]), (lambda p: front(p)["d1"], d1, WEIGHTS["d1"])]),
        ("coupling to g3", ["a2"], [(lambda p: np.full(freq.shape, p["a2"], dtype=complex), g3 / d1, WEIGHTS["g3"])]),
        ("stage 2", ["k2", "f3", "q3", "f5"],
         [(lambda p: -p["k2"] * tank(freq, p["f3"], p["q3"], p["f5"]), d3 / g3, WEIGHTS["d3"])]),
        ("output match", ["ao", "fo", "qo"],
         [(lambda p: p["ao"] * high_pass(freq, p["fo"], p["qo"]), t / d3, WEIGHTS["s21"])]),
    ]
    values = {}
    for what, names, pairs in stages:
        values.update(fit_stage(what, names, [start[name] for name in names], pairs, problems).values)
    return Fit(values=values, cost=0.0)


def fit_output(data, problems=None):
    mask, freq, names = _fit_grid(data, OUTPUT, OUTPUT_BANDS)

    def residual(x):
        error = _log_error(gamma(output_impedance(dict(zip(names, np.exp(x))), freq)), data.s22[mask])
        return np.concatenate([error.real, error.imag])

    fits = [_solve(residual, start, names) for start in OUTPUT_STARTS]
    return require_identified(min(fits, key=lambda fit: fit.cost), "model fit, output one-port", problems)


# bypass: the T switch from RFIN to RFOUT

BYPASS = [
    ("rb_in", "ohm", 3.0), ("rb_out", "ohm", 3.0), ("cb_mid", "F", 0.5e-12), ("lb_mid", "H", 3e-9),
    ("rb_mid", "ohm", 5.0),
]
# L8 and the switch widths are still being tuned, so the fit starts from three resonators
# near the band's centre and keeps the best; none of them reads the excluded band.
BYPASS_STARTS = [
    [3.0, 3.0, 1 / ((2 * np.pi * 4e9) ** 2 * inductance), inductance, 5.0] for inductance in (1.5e-9, 3e-9, 6e-9)
]
BYPASS_WEIGHTS = {"s21": 2.0, "s11": 1.0, "s22": 1.0}


@dataclass
class BypassData:
    """Transistor S-parameters in bypass, EN and BYP high."""
    freq: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s22: np.ndarray


def read_bypass(folder, name):
    """BypassData from the two driven runs NAME.txt and NAME2.txt of a folder."""
    network = sparam.network_from_runs(folder / f"{name}.txt", folder / f"{name}2.txt")
    s = network.s
    return BypassData(freq=network.f, s11=s[:, 0, 0], s21=s[:, 1, 0], s22=s[:, 1, 1])


def bypass_s(p, freq):
    """S11, S21 (equal to S12) and S22 of the T: rb_in, then cb_mid beside rb_mid and lb_mid
    in series to VSS, then rb_out."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z1, z2 = p["rb_in"], p["rb_out"]
    y = s * p["cb_mid"] + 1 / (p["rb_mid"] + s * p["lb_mid"])
    a, b, c, d = 1 + z1 * y, z1 + z2 + z1 * z2 * y, y, 1 + z2 * y
    denominator = a + b / R0 + c * R0 + d
    return {"s11": (a + b / R0 - c * R0 - d) / denominator, "s21": 2 / denominator,
            "s22": (-a + b / R0 - c * R0 + d) / denominator}


def fit_bypass(data, problems=None):
    """The T from the bypass S-parameters outside EXCLUDED.

    S21 counts as its log error, like the forward path. The matches are near 50 ohm, where
    a log error of the reflection means little, so S11 and S22 count as complex differences.
    """
    for name in ("freq", "s11", "s21", "s22"):
        values = getattr(data, name)
        if values.shape != data.freq.shape or not np.all(np.isfinite(values)):
            raise MeasurementError(f"bypass fit: {name} is not a finite response on the frequency grid")
    if np.any(data.s21 == 0):
        raise MeasurementError("bypass fit: s21 is zero on the frequency grid")
    mask = fit_mask(data.freq)
    freq = data.freq[mask]
    names = [name for name, _, _ in BYPASS]
    s11, s21, s22 = (getattr(data, name)[mask] for name in ("s11", "s21", "s22"))

    def residual(x):
        model = bypass_s(dict(zip(names, np.exp(x))), freq)
        error = _log_error(model["s21"], s21)
        parts = [BYPASS_WEIGHTS["s21"] * error.real, PHASE_WEIGHT * BYPASS_WEIGHTS["s21"] * error.imag]
        for name, values in (("s11", s11), ("s22", s22)):
            difference = model[name] - values
            parts += [BYPASS_WEIGHTS[name] * difference.real, BYPASS_WEIGHTS[name] * difference.imag]
        return np.concatenate(parts)

    fits = [_solve(residual, start, names) for start in BYPASS_STARTS]
    return require_identified(min(fits, key=lambda fit: fit.cost), "bypass fit, T switch", problems)


def noise_shapes(p, freq):
    """Source-EMF referred noise per unit of each white source: gate current, d1 voltage."""
    s = 2j * np.pi * freq
    ports = forward(p, freq)
    z_source = p["r_in"] + s * p["l_in"] + 1 / (1 / R0 + s * p["c_pad"])
    z_gate = 1 / (s * p["c_in"] + 1 / z_source)
    return [np.abs(z_gate / ports["gate"]) ** 2, 1 / np.abs(ports["d1"]) ** 2]


# A voltage in series with RFIN was fitted at zero at every corner, so the form has none.
NOISE_NAMES = ["si_g", "sv_d1"]


def fit_noise(p, freq, nf_db, problems=None):
    """White noise current at the gate and white noise voltage at d1, from the noise figure
    outside EXCLUDED; fails where either ends at zero or is not fixed by the data.

    F - 1 = (si_g |Zg / Vg|^2 + sv_d1 / |d1|^2) / (4 k T0 50), with Zg the impedance at the
    gate node and Vg and d1 the gate and d1 voltages per source EMF.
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
    design = matrix / scale * weights[:, None]
    coefficients, _ = nnls(design, excess * weights)
    if not np.all(np.isfinite(coefficients)):
        raise MeasurementError("model noise fit: the solver returned a value that is not finite")
    at_bound = [name for name, value in zip(NOISE_NAMES, coefficients) if value <= 0]
    spread = log_spread(design * np.where(coefficients > 0, coefficients, 1.0), NOISE_NAMES, RESIDUAL_SCALE)
    require_identified(Fit(values={}, cost=0.0, spread=spread, at_bound=at_bound), "model noise fit", problems)
    return {name: float(value) for name, value in zip(NOISE_NAMES, coefficients / scale)}


def model_nf_db(p, freq):
    freq = np.asarray(freq, dtype=float)
    total = sum(p[name] * shape for name, shape in zip(NOISE_NAMES, noise_shapes(p, freq)))
    return 10 * np.log10(1 + total / (4 * BOLTZMANN * T0 * R0))


# M3's current: i = gm (v - c3 v^3) of the g3 voltage v

ONE_DB = 1 - 10 ** (-1 / 20)


def fit_cubic(drive, gain):
    """c3 and the small-signal gain from stepped tones: g3 amplitudes and the gain to d3 at each.

    Under the cubic a tone of amplitude A at g3 passes with gain G (1 - 0.75 c3 A^2), a
    straight line in A^2, so G and G c3 are read from a line through the steps. c3 > 0
    compresses and c3 < 0 expands.
    """
    drive = np.asarray(drive, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if drive.shape != gain.shape or drive.size < 3:
        raise MeasurementError("cubic fit: need three or more steps with one gain each")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(gain))):
        raise MeasurementError("cubic fit: steps are not all finite")
    if np.any(drive <= 0) or np.any(gain <= 0):
        raise MeasurementError("cubic fit: amplitudes and gains must be positive")
    if np.unique(drive).size != drive.size:
        raise MeasurementError("cubic fit: two steps have the same amplitude")
    matrix = np.column_stack([np.ones(drive.size), -0.75 * drive ** 2])
    (small_signal, slope), *_ = np.linalg.lstsq(matrix, gain, rcond=None)
    if not small_signal > 0:
        raise MeasurementError("cubic fit: the steps give no positive small-signal gain")
    return float(slope / small_signal), float(small_signal)


def input_p1db_dbm(c3, g3_per_emf):
    """Available input power at which the cubic's fundamental is 1 dB down, for g3 per source EMF.

    A cubic that expands (c3 <= 0) never compresses, so its P1dB is infinite.
    """
    if c3 <= 0:
        return float("inf")
    amplitude = np.sqrt(ONE_DB / (0.75 * c3))
    emf = amplitude / abs(g3_per_emf)
    return float(10 * np.log10(emf ** 2 / (8 * R0) / 1e-3))


def cubic_scale_dbm(c3, g3_per_emf):
    """P1dB of a compressing cubic as large as c3: the power scale under which two tones are set.

    It is finite whether the fitted cubic compresses or expands; a cubic of zero fails.
    """
    if not np.isfinite(c3) or c3 == 0:
        raise MeasurementError(f"cubic term is {c3!r}, so no third-order figure can be placed")
    return input_p1db_dbm(abs(c3), g3_per_emf)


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

# RG1 and RG2 as drawn: rppd 0.5 um wide, 5 and 8 um long (lica_input_stage, lica_output_stage)
DRAWN = {"rg1": 2.8e3, "rg2": 4.3e3}
# the spread of the bias capacitances is judged for states in error by 1 mV
ENABLE_RESIDUAL_SCALE = 1e-3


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


def fit_enable(trace, vdd, enable_falls, window=50e-9, problems=None):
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
    names = ["c_vb", "c_g1", "c_g3"]

    # The gate resistors stay at their drawn values: the trace fixes each gate's time
    # constant and the charge drawn from vb, not a resistor and a capacitance apart.
    def residual(x):
        p = {**DRAWN, **dict(zip(names, np.exp(x)))}
        states = bias_states(p, t, reference, traced[:, 0], final["reference"], final["vb"], vt1, vs1)
        return (states - traced).ravel()

    x0 = np.log([1e-12, 12e-12, 3e-12])
    fit = bounded_fit(residual, x0, x0 - np.log(SPAN), x0 + np.log(SPAN), names, ENABLE_RESIDUAL_SCALE, max_nfev=400)
    require_identified(fit, "enable fit", problems)
    states = {**DRAWN, **{name: float(value) for name, value in fit.values.items()}}

    return {
        "g_sref": final["reference"] / (final["iref"] - final["vb"]),
        "iref0": final["reference"], "vb0": final["vb"], **states,
        "vt1": vt1, "vs1": vs1, "vt3": vt3, "vs3": vs3,
        "i1": final["i1"], "i3": final["i3"], "i_rest": max(final["supply"] - final["i1"] - final["i3"], 0.0),
        "i_off": max(off, 0.0), "vdd0": vdd,
    }


# mode states: BYP delay of the decode, disconnect gates and T gates

# the decode's threshold is read where its output crosses half of VDD
MODE_LAGS = {
    "tau_bd": ("BYP delay", [("byp", "bypd"), ("bypn", "bypnd")]),
    "tau_dis": ("disconnect gates", [("eni", "gdi"), ("eni", "gdo")]),
    "tau_t": ("T series gates", [("ton", "gt1"), ("ton", "gt2")]),
}
MODE_NODES = ["byp", "bypn", "bypd", "bypnd", "eni", "ton", "gdi", "gdo", "gt1", "gt2"]
# states in error by 1 mV of a 1 V swing
MODE_RESIDUAL_SCALE = 1e-3
MODE_TAU_START = 5e-9
# a state within this share of its swing of where it ends has settled
MODE_SETTLED = 0.01
# and is judged this long before an edge of BYP
MODE_EDGE_MARGIN = 2e-9


def first_order(time, drive, start, tau):
    """A lag tau dy/dt = drive - y from y = start, exact for a drive linear between the points."""
    time = np.asarray(time, dtype=float)
    drive = np.asarray(drive, dtype=float)
    state = np.empty(time.size)
    state[0] = start
    step = np.diff(time)
    decay = np.exp(-step / tau)
    slope = np.diff(drive) / step
    for n in range(1, time.size):
        state[n] = drive[n] - slope[n - 1] * tau + (state[n - 1] - drive[n - 1] + slope[n - 1] * tau) * decay[n - 1]
    return state


def crossings(time, values, level):
    """Times at which values cross level upward and downward, interpolated."""
    above = values >= level
    times = {"up": [], "down": []}
    for n in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - values[n]) / (values[n + 1] - values[n])
        times["up" if above[n + 1] else "down"].append(time[n] + fraction * (time[n + 1] - time[n]))
    return times


def fit_lag(time, pairs, what, problems=None):
    """One time constant for every (drive, response) pair, each normalised to VDD."""
    def residual(x):
        tau = float(np.exp(x[0]))
        return np.concatenate([first_order(time, drive, response[0], tau) - response for drive, response in pairs])

    x0 = np.log([MODE_TAU_START])
    fit = bounded_fit(residual, x0, x0 - np.log(SPAN), x0 + np.log(SPAN), ["tau"], MODE_RESIDUAL_SCALE,
                      max_nfev=200)
    require_identified(fit, f"mode fit, {what}", problems)
    return fit.values["tau"]


def fit_modes(trace, vdd, problems=None):
    """Time constants and the decode threshold from a transient without a tone.

    trace holds time and the MODE_NODES voltages, with EN high throughout and BYP rising
    once and falling once; every state must settle before each edge and at the end.
    """
    missing = [name for name in ["time", *MODE_NODES] if name not in trace]
    if missing:
        raise MeasurementError("mode fit: the trace has no " + ", ".join(missing))
    time = np.asarray(trace["time"], dtype=float)
    levels = {}
    for name in MODE_NODES:
        values = np.asarray(trace[name], dtype=float) / vdd
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasurementError(f"mode fit: {name} is not a finite trace on the time points")
        levels[name] = values
    if time.size < 50 or np.any(np.diff(time) <= 0):
        raise MeasurementError("mode fit: need 50 or more increasing time points")

    edges = crossings(time, levels["byp"], 0.5)
    if len(edges["up"]) != 1 or len(edges["down"]) != 1 or not edges["up"][0] < edges["down"][0]:
        raise MeasurementError(f"mode fit: BYP rises {len(edges['up'])} and falls {len(edges['down'])} times, "
                               "expected once each, rising first")
    rise, fall = edges["up"][0], edges["down"][0]

    # each state must have settled before each edge and at the end, or its lag is cut short
    for name in MODE_NODES:
        for end in (rise - MODE_EDGE_MARGIN, fall - MODE_EDGE_MARGIN, time[-1]):
            index = int(np.searchsorted(time, end, side="right")) - 1
            if abs(levels[name][index] - np.round(levels[name][index])) > MODE_SETTLED:
                raise MeasurementError(f"mode fit: {name} is at {levels[name][index]:.3g} of VDD at "
                                       f"{end * 1e9:.4g} ns, so it has not settled")

    values = {}
    for key, (what, pairs) in MODE_LAGS.items():
        values[key] = fit_lag(time, [(levels[drive], levels[response]) for drive, response in pairs], what, problems)

    # the decode switches where a delayed copy crosses its threshold: ton rises as bypd
    # rises, and eni as bypnd rises
    thresholds = []
    for output, delayed, after in (("ton", "bypd", rise), ("eni", "bypnd", fall)):
        up = [moment for moment in crossings(time, levels[output], 0.5)["up"] if moment > after]
        if not up:
            raise MeasurementError(f"mode fit: {output} never rises after BYP's edge at {after * 1e9:.4g} ns")
        thresholds.append(float(np.interp(up[0], time, levels[delayed])))
    threshold = float(np.mean(thresholds))
    if not 0.1 < threshold < 0.9:
        raise MeasurementError(f"mode fit: the decode's threshold reads {threshold:.3g} of VDD, outside 0.1 to 0.9")
    values["th_dec"] = threshold
    return values


# the transistors' benches rerun on the model

def model_deck(text, record, renamed):
    """The body of a transistor bench's deck for the model's fixture: its title and .include lines
    dropped, and the files it writes, record.txt and record.par, renamed."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{record}: the deck has no title line")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    if not any(line.strip().lower() == ".end" for line in body):
        raise MeasurementError(f"{record}: the deck has no .end")
    files = re.compile(rf"(?<![\w.]){re.escape(record)}\.(txt|par)\b")
    body = "\n".join(body)
    for suffix, verb in (("txt", "wrdata"), ("par", "echo")):
        writes = re.findall(rf"^\s*{verb}\b.*(?<![\w.]){re.escape(record)}\.{suffix}\b", body, flags=re.M)
        if not writes:
            raise MeasurementError(f"{record}: the deck writes no {record}.{suffix}")
    return files.sub(lambda match: f"{renamed}.{match[1]}", body) + "\n"


def worst(values, pick):
    """Key and value of the worst entry of a mapping; pick is min or max."""
    if not values:
        raise MeasurementError("worst: nothing to choose from")
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


def db(x):
    return 20 * np.log10(np.abs(x))
