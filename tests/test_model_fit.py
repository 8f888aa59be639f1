import numpy as np
import pytest

from conftest import ROOT, write_table
from lica import model
from lica.errors import MeasurementError

FREQ = np.linspace(2e9, 9e9, 281)
I4 = int(np.argmin(np.abs(FREQ - 4e9)))

# a circuit unlike the starting point of the fit in every parameter
KNOWN = {
    "r_in": 45.0, "l_in": 2.0e-9, "c_in": 0.7e-12, "c_pad": 0.2e-12, "k1": 12.0, "f1": 4.1e9, "q1": 1.9,
    "fz1": 8e9, "a2": 0.6, "k2": 3.2, "f3": 3.4e9, "q3": 1.1, "f5": 0.35e9, "ao": 0.9, "fo": 1.2e9, "qo": 0.3,
    "ro_s": 12.0, "lo_s": 1.2e-9, "co_s": 0.9e-12, "ro_p": 100.0, "lo_p": 1.6e-9, "co_p": 0.6e-12,
}


def synthetic(p=KNOWN, factor=None):
    figures = model.s_parameters(p, FREQ)
    data = model.AcData(freq=FREQ, s11=figures["s11"], s21=figures["s21"], s22=figures["s22"],
                        d1=figures["d1"], g3=figures["g3"], d3=figures["d3"])
    if factor is not None:
        for name in ("s21", "d1", "g3", "d3"):
            setattr(data, name, getattr(data, name) * factor)
    return data


def test_forward_fit_recovers_the_circuit():
    fitted = model.fit_forward(synthetic()).values
    for name in ("f1", "q1", "a2", "k2", "f3", "q3", "ao", "fo", "qo"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.02), name
    predicted = model.transfers(fitted, FREQ)
    known = model.transfers(KNOWN, FREQ)
    # 4 GHz lies outside the fit bands, so this is the prediction the model row judges
    assert model.db(predicted["s21"][I4]) == pytest.approx(model.db(known["s21"][I4]), abs=0.05)
    assert np.max(np.abs(model.db(predicted["g3"]) - model.db(known["g3"]))[(FREQ > 3e9) & (FREQ < 5e9)]) < 0.1


def test_output_fit_recovers_the_one_port():
    fitted = model.fit_output(synthetic()).values
    assert fitted["ro_p"] == pytest.approx(KNOWN["ro_p"], rel=0.05)
    data = synthetic()
    error = np.abs(model.db(model.gamma(model.output_impedance(fitted, FREQ)) / data.s22))
    assert np.max(error[(FREQ > 3e9) & (FREQ < 5e9)]) < 0.1


def test_a_notch_at_4_ghz_reads_as_model_error():
    # a parallel tank of 80 ohm at 4 GHz in series with the input, as C1 tuned into the band gives
    s = 2j * np.pi * FREQ
    inductance = 0.32e-9
    capacitance = 1 / ((2 * np.pi * 4e9) ** 2 * inductance)
    tank = 1 / (1 / (2.0 + s * inductance) + s * capacitance)
    notch = 50 / (50 + tank)
    data = synthetic(factor=notch)
    fitted = model.fit_forward(data).values
    error = abs(model.db(model.transfers(fitted, FREQ)["s21"][I4]) - model.db(data.s21[I4]))
    assert error > 1.0


def test_fit_never_reads_the_excluded_band():
    mask = model.fit_mask(FREQ)
    assert not np.any(mask & (FREQ > model.EXCLUDED[0]) & (FREQ < model.EXCLUDED[1]))
    # a response changed only inside the excluded band gives the same fit
    data = synthetic()
    inside = (FREQ > model.EXCLUDED[0]) & (FREQ < model.EXCLUDED[1])
    data.s21 = np.where(inside, data.s21 * 3, data.s21)
    data.d3 = np.where(inside, data.d3 * 2, data.d3)
    changed = model.fit_forward(data).values
    clean = model.fit_forward(synthetic()).values
    for name in ("k1", "f1", "q1", "k2", "fo"):
        assert changed[name] == pytest.approx(clean[name], rel=1e-6)


def test_garbled_response_fails():
    data = synthetic()
    data.g3 = data.g3.copy()
    data.g3[10] = np.nan
    with pytest.raises(MeasurementError, match="g3"):
        model.fit_forward(data)
    short = model.AcData(freq=FREQ[:5], s11=data.s11[:5], s21=data.s21[:5], s22=data.s22[:5],
                         d1=data.d1[:5], g3=data.g3[:5], d3=data.d3[:5])
    with pytest.raises(MeasurementError, match="points"):
        model.fit_forward(short)


def output_with_extra_zero(freq, p):
    """The output high-pass with a zero and a pole kz apart: where the data hold none, fz and kz
    only move together and neither is fixed."""
    s = 1j * freq
    return p["ao"] * model.high_pass(freq, p["fo"], p["qo"]) * (1 + s / p["fz"]) / (1 + s / (p["fz"] * p["kz"]))


def test_a_parameter_that_the_data_do_not_fix_is_reported():
    data = synthetic()
    mask = model.fit_mask(FREQ)
    ratio = (data.s21 / 2 / data.d3)[mask]
    names = ["ao", "fo", "qo", "fz", "kz"]
    start = [0.8, 1.5e9, 0.4, 6e9, 1.5]
    with pytest.raises(MeasurementError, match=r"not fixed by the data: .*fz.*kz|ends at a bound.*(fz|kz)"):
        model.fit_stage("output match with an extra zero", names, start,
                        [(lambda p: output_with_extra_zero(FREQ[mask], p), ratio, 1.0)])
    # the same stage without the extra pair is fixed
    fit = model.fit_stage("output match", names[:3], start[:3],
                          [(lambda p: p["ao"] * model.high_pass(FREQ[mask], p["fo"], p["qo"]), ratio, 1.0)])
    assert fit.values["fo"] == pytest.approx(KNOWN["fo"], rel=1e-3)
    assert max(fit.spread.values()) < model.IDENTIFIED


def test_a_parameter_that_ends_at_a_bound_is_reported():
    # a high-pass fitted to data with no corner in the band: fo runs to the bottom of its range
    mask = model.fit_mask(FREQ)
    flat = np.full(np.count_nonzero(mask), 0.9 + 0j)
    with pytest.raises(MeasurementError, match="ends at a bound of its range"):
        model.fit_stage("output match", ["ao", "fo", "qo"], [0.8, 1.5e9, 0.4],
                        [(lambda p: p["ao"] * model.high_pass(FREQ[mask], p["fo"], p["qo"]), flat, 1.0)])


def test_log_spread_of_a_product():
    # two parameters seen only as their product are not fixed one by one
    jacobian = np.column_stack([np.ones(10), np.ones(10), np.arange(10.0)])
    spread = model.log_spread(jacobian, ["a", "b", "c"], 0.01)
    assert spread["a"] == np.inf and spread["b"] == np.inf
    assert spread["c"] < 0.01


def write_ac(folder, data, drop=None):
    """Tables as the model bench's .ac decks write them, with ideal ports."""
    z0 = 50
    for name, drive in (("core_sparam", 0), ("core_sparam2", 1)):
        s = np.array([[data.s11, data.s21 * 0 + 1e-6], [data.s21, data.s22]])
        s = np.moveaxis(s, 2, 0)
        a = np.zeros((len(FREQ), 2), complex)
        a[:, drive] = 0.5
        b = np.einsum("fij,fj->fi", s, a)
        voltage = a + b
        source = 2 * a
        columns = [source[:, 0], voltage[:, 0], source[:, 1], voltage[:, 1]]
        write_table(folder / f"{name}.txt", ["frequency", "v(src1)", "v(p1)", "v(src2)", "v(p2)"], [FREQ, *columns])
    write_table(folder / "core_nodes.txt", model.NODE_COLUMNS,
                [FREQ, np.ones(len(FREQ), complex), data.d1, data.g3, data.d3])
    if drop:
        (folder / drop).unlink()


def test_read_ac_round_trip(tmp_path):
    data = synthetic()
    write_ac(tmp_path, data)
    read = model.read_ac(tmp_path, "core_sparam", "core_nodes")
    assert np.allclose(read.s21, data.s21, rtol=1e-6)
    assert np.allclose(read.s22, data.s22, rtol=1e-6, atol=1e-6)
    assert np.allclose(read.d3, data.d3, rtol=1e-6)


@pytest.mark.parametrize("missing", ["core_nodes.txt", "core_sparam2.txt"])
def test_read_ac_missing_table_fails(tmp_path, missing):
    write_ac(tmp_path, synthetic(), drop=missing)
    with pytest.raises(MeasurementError, match="missing"):
        model.read_ac(tmp_path, "core_sparam", "core_nodes")


def test_read_ac_garbled_table_fails(tmp_path):
    write_ac(tmp_path, synthetic())
    path = tmp_path / "core_nodes.txt"
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_ac(tmp_path, "core_sparam", "core_nodes")


def test_noise_fit_recovers_the_sources():
    p = dict(KNOWN, si_g=3e-24, sv_d1=4e-17)
    nf = model.model_nf_db(p, FREQ)
    fitted = model.fit_noise(KNOWN, FREQ, nf)
    for name in model.NOISE_NAMES:
        assert fitted[name] == pytest.approx(p[name], rel=1e-3)


def test_noise_fit_refuses_a_source_at_zero():
    # a noise figure that the d1 source alone makes leaves the gate current at zero, its bound
    p = dict(KNOWN, si_g=0.0, sv_d1=4e-17)
    with pytest.raises(MeasurementError, match="si_g"):
        model.fit_noise(KNOWN, FREQ, model.model_nf_db(p, FREQ))


def stepped(c3, drive, gain=5.0):
    return gain * (1 - 0.75 * c3 * np.asarray(drive) ** 2)


@pytest.mark.parametrize("c3", [0.8, -0.3], ids=["compressing", "expanding"])
def test_cubic_fit_recovers_c3(c3):
    drive = np.array([0.02, 0.03, 0.05, 0.08])
    fitted, small_signal = model.fit_cubic(drive, stepped(c3, drive))
    assert fitted == pytest.approx(c3, rel=1e-9)
    assert small_signal == pytest.approx(5.0, rel=1e-12)


def test_cubic_scale_is_finite_for_either_sign_and_fails_at_zero():
    up = model.cubic_scale_dbm(0.8, 3.0)
    assert up == pytest.approx(model.input_p1db_dbm(0.8, 3.0))
    assert model.cubic_scale_dbm(-0.8, 3.0) == pytest.approx(up)
    assert model.input_p1db_dbm(-0.8, 3.0) == float("inf")
    with pytest.raises(MeasurementError):
        model.cubic_scale_dbm(0.0, 3.0)


def test_cubic_fit_refuses_bad_steps():
    with pytest.raises(MeasurementError):
        model.fit_cubic([0.1, 0.2], [0.99, 0.98])
    with pytest.raises(MeasurementError):
        model.fit_cubic([0.1, 0.2, 0.3], [0.99, np.nan, 0.9])
    with pytest.raises(MeasurementError):
        model.fit_cubic([0.1, 0.1, 0.3], [0.99, 0.99, 0.9])


def test_input_p1db_of_a_known_cubic():
    # 1 dB down where 0.75 c3 A^2 = 1 - 10^(-1/20), A the g3 amplitude, g3 = 3 per EMF
    c3, g3 = 0.8, 3.0
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * c3))
    expected = 10 * np.log10((amplitude / g3) ** 2 / 400 / 1e-3)
    assert model.input_p1db_dbm(c3, g3) == pytest.approx(expected, abs=1e-9)


def trace_of(p, enable_falls=700e-9, step=1e-9, stop=1700e-9):
    """An enable record made from the model's own bias equations."""
    time = np.arange(0, stop + step / 2, step)
    en = np.where((time > 20e-9) & (time < enable_falls), 1.2, 0.0)
    reference = np.where(en > 0, p["iref0"], 0.0)
    on = (time >= 25e-9) & (time < enable_falls)
    states = np.zeros((3, time.size))
    states[:, on] = model.bias_states(p, time[on], reference[on], [0.45, 0.1, 0.15], p["iref0"], p["vb0"],
                                      p["vt1"], p["vs1"])
    states[:, (time >= enable_falls)] = 0
    vb, g1, g3 = states
    i1 = np.where(on, 8e-3 * model.current_law(g1, p["vt1"], p["vs1"], p["vb0"]), 0)
    i3 = np.where(on, 3e-3 * model.current_law(g3, p["vt3"], p["vs3"], p["vb0"]), 0)
    supply = np.where(on, i1 + i3 + 0.2e-3, 1e-8)
    return {"time": time, "en": en, "iref": np.where(on, vb + p["iref0"] / 5e-3, 1.2), "vb": vb, "g1": g1,
            "g3": g3, "supply": supply, "reference": reference, "i1": i1, "i3": i3}


def test_enable_fit_recovers_the_bias_network():
    p = {"iref0": 200e-6, "vb0": 0.66, "vt1": 0.42, "vs1": 0.09, "vt3": 0.42, "vs3": 0.08,
         "c_vb": 1.5e-12, "rg1": 2800.0, "c_g1": 14e-12, "rg2": 4300.0, "c_g3": 2.5e-12}
    fitted = model.fit_enable(trace_of(p), 1.2, 700e-9)
    assert fitted["rg1"] == model.DRAWN["rg1"] and fitted["rg2"] == model.DRAWN["rg2"]
    assert fitted["c_g1"] == pytest.approx(p["c_g1"], rel=0.05)
    assert fitted["c_g3"] == pytest.approx(p["c_g3"], rel=0.05)
    assert fitted["vt1"] == pytest.approx(p["vt1"], abs=0.01)
    assert fitted["g_sref"] == pytest.approx(5e-3, rel=0.01)
    assert fitted["i1"] == pytest.approx(8e-3, rel=1e-3)
    assert fitted["i_rest"] == pytest.approx(0.2e-3, rel=1e-2)
    assert fitted["i_off"] == pytest.approx(1e-8, rel=1e-3)


def test_enable_fit_refuses_a_record_that_has_not_settled():
    p = {"iref0": 200e-6, "vb0": 0.66, "vt1": 0.42, "vs1": 0.09, "vt3": 0.42, "vs3": 0.08,
         "c_vb": 1.5e-12, "rg1": 2800.0, "c_g1": 14e-12, "rg2": 4300.0, "c_g3": 2.5e-12}
    trace = trace_of(p, enable_falls=150e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        model.fit_enable(trace, 1.2, 150e-9)


def test_worst_in_both_orders():
    values = {"typ": 0.3, "slow": 0.9, "fast": 0.1}
    assert model.worst(values, max) == ("slow", 0.9)
    assert model.worst(dict(reversed(list(values.items()))), max) == ("slow", 0.9)
    assert model.worst(values, min) == ("fast", 0.1)
    assert model.worst(dict(reversed(list(values.items()))), min) == ("fast", 0.1)
    with pytest.raises(MeasurementError):
        model.worst({}, max)


def test_a_bench_may_collect_what_the_fit_does_not_fix():
    # with a list given, the failure is listed and the fitted values still come back
    data = synthetic()
    mask = model.fit_mask(FREQ)
    ratio = (data.s21 / 2 / data.d3)[mask]
    problems = []
    fit = model.fit_stage("output match with an extra zero", ["ao", "fo", "qo", "fz", "kz"], [0.8, 1.5e9, 0.4, 6e9, 1.5],
                          [(lambda p: output_with_extra_zero(FREQ[mask], p), ratio, 1.0)], problems)
    assert len(problems) == 1 and "extra zero" in problems[0]
    assert np.all(np.isfinite(list(fit.values.values())))


# bypass

BYPASS_KNOWN = {"rb_in": 3.4, "rb_out": 2.6, "cb_mid": 0.7e-12, "lb_mid": 2.2e-9, "rb_mid": 6.5}


def bypass_synthetic(p=BYPASS_KNOWN, factor=None):
    figures = model.bypass_s(p, FREQ)
    s21 = figures["s21"] if factor is None else figures["s21"] * factor
    return model.BypassData(freq=FREQ, s11=figures["s11"], s21=s21, s22=figures["s22"])


# L8 and the switch widths may move, so the fit must find a T far from any one start
@pytest.mark.parametrize("known", [
    BYPASS_KNOWN,
    {"rb_in": 1.8, "rb_out": 2.1, "cb_mid": 1.6e-12, "lb_mid": 1.1e-9, "rb_mid": 3.0},
    {"rb_in": 6.0, "rb_out": 5.0, "cb_mid": 0.3e-12, "lb_mid": 4.8e-9, "rb_mid": 12.0},
], ids=["near", "wide switches", "narrow switches"])
def test_bypass_fit_recovers_the_t(known):
    data = bypass_synthetic(known)
    fitted = model.fit_bypass(data).values
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=0.01), name
    # 4 GHz lies outside the fit bands, so this is the prediction the row model_byp_s21 judges
    predicted = model.bypass_s(fitted, FREQ)["s21"][I4]
    assert model.db(predicted) == pytest.approx(model.db(data.s21[I4]), abs=0.01)


def test_bypass_is_reciprocal_and_lossy():
    figures = model.bypass_s(BYPASS_KNOWN, FREQ)
    power = np.abs(figures["s11"]) ** 2 + np.abs(figures["s21"]) ** 2
    assert np.all(power < 1) and np.all(power > 0.5)
    # a symmetric T has equal matches
    symmetric = dict(BYPASS_KNOWN, rb_out=BYPASS_KNOWN["rb_in"])
    figures = model.bypass_s(symmetric, FREQ)
    assert np.allclose(figures["s11"], figures["s22"])


def test_a_bypass_notch_at_4_ghz_reads_as_model_error():
    # a parallel tank of 80 ohm at 4 GHz in series with the through path
    s = 2j * np.pi * FREQ
    inductance = 0.32e-9
    capacitance = 1 / ((2 * np.pi * 4e9) ** 2 * inductance)
    tank = 1 / (1 / (2.0 + s * inductance) + s * capacitance)
    data = bypass_synthetic(factor=100 / (100 + tank))
    fitted = model.fit_bypass(data, problems=[]).values
    error = abs(model.db(model.bypass_s(fitted, FREQ)["s21"][I4]) - model.db(data.s21[I4]))
    assert error > 1.0


def test_bypass_fit_never_reads_the_excluded_band():
    data = bypass_synthetic()
    inside = (FREQ > model.EXCLUDED[0]) & (FREQ < model.EXCLUDED[1])
    data.s21 = np.where(inside, data.s21 * 0.5, data.s21)
    data.s11 = np.where(inside, 0.5, data.s11)
    changed = model.fit_bypass(data).values
    clean = model.fit_bypass(bypass_synthetic()).values
    for name in BYPASS_KNOWN:
        assert changed[name] == pytest.approx(clean[name], rel=1e-6)


def test_garbled_bypass_response_fails():
    data = bypass_synthetic()
    data.s22 = data.s22.copy()
    data.s22[20] = np.inf
    with pytest.raises(MeasurementError, match="s22"):
        model.fit_bypass(data)


def write_bypass(folder, data, name="core_bypass_sparam"):
    """Tables as the model bench's bypass .ac decks write them, with ideal ports."""
    for suffix, drive in (("", 0), ("2", 1)):
        s = np.moveaxis(np.array([[data.s11, data.s21], [data.s21, data.s22]]), 2, 0)
        a = np.zeros((len(FREQ), 2), complex)
        a[:, drive] = 0.5
        voltage = a + np.einsum("fij,fj->fi", s, a)
        source = 2 * a
        write_table(folder / f"{name}{suffix}.txt", ["frequency", "v(src1)", "v(p1)", "v(src2)", "v(p2)"],
                    [FREQ, source[:, 0], voltage[:, 0], source[:, 1], voltage[:, 1]])


def test_read_bypass_round_trip(tmp_path):
    data = bypass_synthetic()
    write_bypass(tmp_path, data)
    read = model.read_bypass(tmp_path, "core_bypass_sparam")
    assert np.allclose(read.s21, data.s21, rtol=1e-6)
    assert np.allclose(read.s11, data.s11, rtol=1e-5, atol=1e-7)


def test_read_bypass_missing_column_fails(tmp_path):
    write_bypass(tmp_path, bypass_synthetic())
    path = tmp_path / "core_bypass_sparam2.txt"
    lines = path.read_text().splitlines()
    # drop v(p2), its real and imaginary columns, from the header and every row
    path.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="v\\(p2\\)|header"):
        model.read_bypass(tmp_path, "core_bypass_sparam")


# mode states

def mode_trace(tau_bd=24e-9, tau_dis=4e-9, tau_t=2.5e-9, threshold=0.45, rise=20e-9, fall=320e-9, stop=620e-9,
               vdd=1.2):
    """A decode made of first-order lags and ideal gates, sampled finely and kept every 1 ns."""
    fine = np.arange(0, stop + 1e-12, 5e-12)
    byp = np.clip((fine - rise) / 0.1e-9, 0, 1) - np.clip((fine - fall) / 0.1e-9, 0, 1)
    bypn = 1 - byp
    bypd = model.first_order(fine, byp, 0.0, tau_bd)
    bypnd = model.first_order(fine, bypn, 1.0, tau_bd)
    eni = ((bypn > 0.5) & (bypnd > threshold)).astype(float)
    ton = ((byp > 0.5) & (bypd > threshold)).astype(float)
    gdi = model.first_order(fine, eni, 1.0, tau_dis)
    gt = model.first_order(fine, ton, 0.0, tau_t)
    keep = np.isclose(fine / 1e-9, np.round(fine / 1e-9), atol=1e-6) | (np.abs(np.diff(eni + ton, prepend=0)) > 0)
    # the simulator steps finely across each edge, so the record holds the points around it
    for edge in np.nonzero(np.diff(byp + eni + ton) != 0)[0]:
        keep[max(edge - 2, 0):edge + 3] = True
    levels = {"byp": byp, "bypn": bypn, "bypd": bypd, "bypnd": bypnd, "eni": eni, "ton": ton, "gdi": gdi,
              "gdo": gdi, "gt1": gt, "gt2": gt}
    return {"time": fine[keep], **{name: vdd * values[keep] for name, values in levels.items()}}


def test_mode_fit_recovers_the_lags_and_threshold():
    fitted = model.fit_modes(mode_trace(), 1.2)
    assert fitted["tau_bd"] == pytest.approx(24e-9, rel=0.02)
    assert fitted["tau_dis"] == pytest.approx(4e-9, rel=0.05)
    assert fitted["tau_t"] == pytest.approx(2.5e-9, rel=0.05)
    assert fitted["th_dec"] == pytest.approx(0.45, abs=0.02)


def test_mode_fit_tells_unequal_lags_apart_in_both_orders():
    one = model.fit_modes(mode_trace(tau_dis=2e-9, tau_t=6e-9), 1.2)
    other = model.fit_modes(mode_trace(tau_dis=6e-9, tau_t=2e-9), 1.2)
    assert one["tau_dis"] == pytest.approx(other["tau_t"], rel=0.05)
    assert one["tau_t"] == pytest.approx(other["tau_dis"], rel=0.05)
    assert one["tau_t"] > 2 * one["tau_dis"]


def test_mode_fit_refuses_a_record_that_has_not_settled():
    with pytest.raises(MeasurementError, match="not settled"):
        model.fit_modes(mode_trace(tau_bd=150e-9), 1.2)


def test_mode_fit_refuses_a_missing_node_and_a_second_edge():
    trace = mode_trace()
    del trace["gt2"]
    with pytest.raises(MeasurementError, match="gt2"):
        model.fit_modes(trace, 1.2)
    trace = mode_trace()
    trace["byp"] = np.where((trace["time"] > 400e-9) & (trace["time"] < 420e-9), 1.2, trace["byp"])
    with pytest.raises(MeasurementError, match="rises 2"):
        model.fit_modes(trace, 1.2)
    trace = mode_trace()
    trace["eni"] = trace["eni"].copy()
    trace["eni"][30] = np.nan
    with pytest.raises(MeasurementError, match="eni"):
        model.fit_modes(trace, 1.2)


# transistor benches rerun on the model

BENCH = """* LICA a bench
.include fixture.sp
.include ../spice/lica.spice
vbyp byp_in 0 0
.tran 5p 100n 0 5p
.control
run
wrdata tone.txt v(byp) v(p2)
echo "freq 4e9" > tone.par
echo "pin_dbm -40" >> tone.par
.endc
.end
"""


def test_model_deck_drops_title_and_includes_and_renames_the_records():
    body = model.model_deck(BENCH, "tone", "model_tone")
    assert body == ("vbyp byp_in 0 0\n.tran 5p 100n 0 5p\n.control\nrun\nwrdata model_tone.txt v(byp) v(p2)\n"
                    'echo "freq 4e9" > model_tone.par\necho "pin_dbm -40" >> model_tone.par\n.endc\n.end\n')


def test_model_deck_leaves_other_files_alone():
    text = BENCH.replace("wrdata tone.txt v(byp) v(p2)", "wrdata tone.txt v(byp) v(p2)\nwrdata overtone.txt v(p2)")
    body = model.model_deck(text, "tone", "model_tone")
    assert "wrdata overtone.txt" in body and "wrdata model_tone.txt" in body


@pytest.mark.parametrize("bench, record", [("mode_bypass", "mode_bypass"), ("mode_gain", "mode_gain"),
                                           ("wakeup", "wakeup")])
def test_model_deck_of_each_bench(bench, record):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    body = model.model_deck(text, record, f"model_{record}")
    assert ".include" not in body and not body.startswith("* LICA")
    assert f"wrdata model_{record}.txt" in body and f"> model_{record}.par" in body
    assert f" {record}." not in body
    # the stimulus and the times stay as the transistors' bench has them
    assert [line for line in text.splitlines() if line.startswith(".tran") or line.startswith("vbyp")] == \
        [line for line in body.splitlines() if line.startswith(".tran") or line.startswith("vbyp")]


@pytest.mark.parametrize("text, match", [
    ("", "title"),
    (BENCH.replace("* LICA a bench\n", ""), "title"),
    (BENCH.replace(".end\n", ""), r"\.end"),
    (BENCH.replace("wrdata tone.txt", "wrdata other.txt"), r"tone\.txt"),
    (BENCH.replace("> tone.par", "> other.par").replace(">> tone.par", ">> other.par"), r"tone\.par"),
    (BENCH.replace("tone.txt", "overtone.txt"), r"tone\.txt"),
])
def test_model_deck_refuses_garbled_decks(text, match):
    with pytest.raises(MeasurementError, match=match):
        model.model_deck(text, "tone", "model_tone")

