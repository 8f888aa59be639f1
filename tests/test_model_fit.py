import numpy as np
import pytest

from conftest import write_table
from lica import model
from lica.errors import MeasurementError

FREQ = np.linspace(2e9, 9e9, 281)
I4 = int(np.argmin(np.abs(FREQ - 4e9)))

# a circuit unlike the starting point of the fit in every parameter
KNOWN = {
    "r_in": 45.0, "l_in": 2.3e-9, "c_in": 0.8e-12, "c_pad": 0.25e-12, "k1": 20.0, "f1": 3.9e9, "q1": 2.6,
    "gm2": 40e-3, "f2": 12e9, "c_miller": 10e-15, "g_d3": 5e-3, "c_d3": 0.45e-12, "l5": 2.5e-9, "r5": 12.0,
    "c5": 0.9e-12, "l6": 5e-9, "r6": 20.0, "l7": 0.3e-9, "r7": 1.0, "c6": 0.15e-12,
    "ro_s": 12.0, "lo_s": 1.2e-9, "co_s": 0.9e-12, "ro_p": 100.0, "lo_p": 1.6e-9, "co_p": 0.6e-12,
}


def synthetic(p=KNOWN, factor=None):
    figures = model.s_parameters(p, FREQ)
    z_back = model.forward(p, FREQ)["z_back"]
    # the forward match's own reflection stands in for S22 in the forward fit, so the
    # synthetic circuit shows that one at RFOUT; the output fit then sees the one-port
    data = model.AcData(freq=FREQ, s11=figures["s11"], s21=figures["s21"], s22=model.gamma(z_back),
                        d1=figures["d1"], d3=figures["d3"])
    if factor is not None:
        for name in ("s21", "d1", "d3"):
            setattr(data, name, getattr(data, name) * factor)
    return data


def test_forward_fit_recovers_the_circuit():
    fitted, _ = model.fit_forward(synthetic())
    assert fitted["f1"] == pytest.approx(KNOWN["f1"], rel=0.02)
    assert fitted["k1"] * fitted["gm2"] == pytest.approx(KNOWN["k1"] * KNOWN["gm2"], rel=0.2)
    predicted = model.transfers(fitted, FREQ)
    known = model.transfers(KNOWN, FREQ)
    # 4 GHz lies outside the fit bands, so this is the prediction the model row judges
    assert model.db(predicted["s21"][I4]) == pytest.approx(model.db(known["s21"][I4]), abs=0.05)
    assert np.max(np.abs(model.db(predicted["d3"]) - model.db(known["d3"]))[(FREQ > 3e9) & (FREQ < 5e9)]) < 0.1


def test_output_fit_recovers_the_one_port():
    data = synthetic()
    data.s22 = model.gamma(model.output_impedance(KNOWN, FREQ))
    fitted, _ = model.fit_output(data)
    assert fitted["ro_p"] == pytest.approx(KNOWN["ro_p"], rel=0.05)
    error = np.abs(model.db(model.gamma(model.output_impedance(fitted, FREQ)) / data.s22))
    assert np.max(error[(FREQ > 3e9) & (FREQ < 5e9)]) < 0.1


def test_a_notch_at_4_ghz_reads_as_model_error():
    # a parallel tank of 80 ohm at 4 GHz in series with the input, as a half-size C1 gives
    s = 2j * np.pi * FREQ
    inductance = 0.32e-9
    capacitance = 1 / ((2 * np.pi * 4e9) ** 2 * inductance)
    tank = 1 / (1 / (2.0 + s * inductance) + s * capacitance)
    notch = 50 / (50 + tank)
    data = synthetic(factor=notch)
    fitted, _ = model.fit_forward(data)
    error = abs(model.db(model.transfers(fitted, FREQ)["s21"][I4]) - model.db(data.s21[I4]))
    assert error > 1.0


def test_fit_never_reads_the_excluded_band():
    mask = model.fit_mask(FREQ)
    assert not np.any(mask & (FREQ > model.EXCLUDED[0]) & (FREQ < model.EXCLUDED[1]))
    # a response changed only inside the excluded band gives the same fit
    data = synthetic()
    inside = (FREQ > model.EXCLUDED[0]) & (FREQ < model.EXCLUDED[1])
    data.s21 = np.where(inside, data.s21 * 3, data.s21)
    changed, _ = model.fit_forward(data)
    clean, _ = model.fit_forward(synthetic())
    for name in ("k1", "f1", "q1", "gm2"):
        assert changed[name] == pytest.approx(clean[name], rel=1e-6)


def test_garbled_response_fails():
    data = synthetic()
    data.d3 = data.d3.copy()
    data.d3[10] = np.nan
    with pytest.raises(MeasurementError, match="d3"):
        model.fit_forward(data)
    short = model.AcData(freq=FREQ[:5], s11=data.s11[:5], s21=data.s21[:5], s22=data.s22[:5],
                         d1=data.d1[:5], d3=data.d3[:5])
    with pytest.raises(MeasurementError, match="points"):
        model.fit_forward(short)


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
    write_table(folder / "core_nodes.txt", model.NODE_COLUMNS, [FREQ, np.ones(len(FREQ), complex), data.d1, data.d3])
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
    p = dict(KNOWN, sv_in=2e-19, si_g=3e-24, sv_d1=4e-17)
    nf = model.model_nf_db(p, FREQ)
    fitted = model.fit_noise(KNOWN, FREQ, nf)
    for name in model.NOISE_NAMES:
        assert fitted[name] == pytest.approx(p[name], rel=1e-3)


@pytest.mark.parametrize("k3", [0.05, -0.02], ids=["compressing", "expanding"])
def test_cubic_fit_recovers_k3(k3):
    z_d3 = 60 - 25j
    linear = np.array([0.05, 0.1, 0.2])
    # fundamental at d3 of a current into z with a cubic current k3 v^3 out of the node
    amplitude = linear.copy()
    for _ in range(200):
        amplitude = linear * model.compression_factor(k3, z_d3, amplitude)
    fitted = model.fit_cubic(z_d3, amplitude, amplitude / linear)
    assert fitted == pytest.approx(k3, rel=1e-3)


def test_cubic_scale_is_finite_for_either_sign_and_fails_at_zero():
    up = model.cubic_scale_dbm(0.02, 100 + 0j, 10.0)
    assert up == pytest.approx(model.input_p1db_dbm(0.02, 100 + 0j, 10.0))
    assert model.cubic_scale_dbm(-0.02, 100 + 0j, 10.0) == pytest.approx(up)
    assert model.input_p1db_dbm(-0.02, 100 + 0j, 10.0) == float("inf")
    with pytest.raises(MeasurementError):
        model.cubic_scale_dbm(0.0, 100 + 0j, 10.0)


def test_cubic_fit_refuses_bad_steps():
    with pytest.raises(MeasurementError):
        model.fit_cubic(50 + 0j, [0.1], [0.99])
    with pytest.raises(MeasurementError):
        model.fit_cubic(50 + 0j, [0.1, 0.2], [0.99, np.nan])


def test_input_p1db_of_a_known_cubic():
    # a real node impedance: 1 dB down where 0.75 k3 R A^2 = 10^(1/20) - 1
    k3, resistance, gain = 0.02, 100.0, 10.0
    amplitude = np.sqrt((10 ** (1 / 20) - 1) / (0.75 * k3 * resistance))
    emf = amplitude * 10 ** (1 / 20) / gain
    expected = 10 * np.log10(emf ** 2 / 400 / 1e-3)
    assert model.input_p1db_dbm(k3, resistance + 0j, gain) == pytest.approx(expected, abs=1e-6)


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
         "c_vb": 1.5e-12, "rg1": 2500.0, "c_g1": 14e-12, "rg2": 5000.0, "c_g3": 2.5e-12}
    fitted = model.fit_enable(trace_of(p), 1.2, 700e-9)
    assert fitted["rg1"] * fitted["c_g1"] == pytest.approx(p["rg1"] * p["c_g1"], rel=0.05)
    assert fitted["rg2"] * fitted["c_g3"] == pytest.approx(p["rg2"] * p["c_g3"], rel=0.05)
    assert fitted["vt1"] == pytest.approx(p["vt1"], abs=0.01)
    assert fitted["g_sref"] == pytest.approx(5e-3, rel=0.01)
    assert fitted["i1"] == pytest.approx(8e-3, rel=1e-3)
    assert fitted["i_rest"] == pytest.approx(0.2e-3, rel=1e-2)
    assert fitted["i_off"] == pytest.approx(1e-8, rel=1e-3)


def test_enable_fit_refuses_a_record_that_has_not_settled():
    p = {"iref0": 200e-6, "vb0": 0.66, "vt1": 0.42, "vs1": 0.09, "vt3": 0.42, "vs3": 0.08,
         "c_vb": 1.5e-12, "rg1": 2500.0, "c_g1": 14e-12, "rg2": 5000.0, "c_g3": 2.5e-12}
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
