import numpy as np
import pytest
import skrf

from conftest import parse_figures, run_ngspice, run_post, write_table
from lica import sparam
from lica.errors import MeasurementError


@pytest.mark.parametrize("deck, s11, s22", [
    ("divider.cir", 0.2, -0.2),
    ("divider_reversed.cir", -0.2, 0.2),
])
def test_resistive_divider(tmp_path, deck, s11, s22):
    # known answer: S21 = S12 = 0.4; shunt at port 2 gives S11 = +0.2, S22 = -0.2
    run_ngspice(deck, tmp_path)
    network = sparam.network_from_runs(tmp_path / "sparam.txt", tmp_path / "sparam2.txt")
    s = network.s
    assert np.max(np.abs(s[:, 1, 0] - 0.4)) < 1e-6
    assert np.max(np.abs(s[:, 0, 1] - 0.4)) < 1e-6
    assert np.max(np.abs(s[:, 0, 0] - s11)) < 1e-6
    assert np.max(np.abs(s[:, 1, 1] - s22)) < 1e-6

    # known answer: Delta = S11 S22 - S12 S21, K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)
    delta = s11 * s22 - 0.4 * 0.4
    k_hand = (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * 0.4 * 0.4)
    b1_hand = 1 + s11 ** 2 - s22 ** 2 - delta ** 2
    k, b1 = sparam.rollett(network)
    assert np.allclose(k, k_hand, atol=1e-5)
    assert np.allclose(b1, b1_hand, atol=1e-5)

    result = run_post("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["s21_4g_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert figures["k_min"] == pytest.approx(k_hand, abs=1e-4)
    assert figures["b1_min"] == pytest.approx(b1_hand, abs=1e-4)

    written = sparam.write_touchstone(network, tmp_path / "divider.s2p")
    assert np.allclose(skrf.Network(str(written)).s, s, atol=1e-9)



@pytest.mark.parametrize("deck, s11, s22", [
    ("divider.cir", 0.2, -0.2),
    ("divider_reversed.cir", -0.2, 0.2),
])
def test_post_writes_touchstone(tmp_path, deck, s11, s22):
    # known answer: the post's sparam.s2p reads back as S21 = S12 = 0.4 with S11 and S22 in port order
    run_ngspice(deck, tmp_path)
    result = run_post("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    written = skrf.Network(str(tmp_path / "sparam.s2p"))
    assert written.f[0] == pytest.approx(0.1e9)
    assert written.f[-1] == pytest.approx(20e9)
    assert np.allclose(written.s[:, 1, 0], 0.4, atol=1e-6)
    assert np.allclose(written.s[:, 0, 1], 0.4, atol=1e-6)
    assert np.allclose(written.s[:, 0, 0], s11, atol=1e-6)
    assert np.allclose(written.s[:, 1, 1], s22, atol=1e-6)
    assert np.allclose(written.z0, 50)


def test_post_without_second_run_writes_no_touchstone(tmp_path):
    run_ngspice("divider.cir", tmp_path)
    (tmp_path / "sparam2.txt").unlink()
    result = run_post("sparam", tmp_path)
    assert result.returncode != 0
    assert "sparam2.txt: file is missing" in result.stderr
    assert not (tmp_path / "sparam.s2p").exists()


def test_non_reciprocal_two_port(tmp_path):
    # known answer: node voltages made from a chosen S (V = a + b, b = S a, a = EMF / 2) give S back
    freq = np.linspace(0.1e9, 20e9, 12)
    chosen = np.array([[0.2 + 0.1j, 0.05j], [3 - 1j, -0.3j]])
    zeros = np.zeros(12, dtype=complex)
    emfs = [np.full(12, 2 * np.exp(0.5j)), np.full(12, 0.5 * np.exp(-0.8j))]
    for port, name in enumerate(("sparam.txt", "sparam2.txt")):
        incident = np.zeros((12, 2), dtype=complex)
        incident[:, port] = emfs[port] / 2
        voltage = incident + incident @ chosen.T
        sources = [emfs[0] if port == 0 else zeros, emfs[1] if port == 1 else zeros]
        write_table(tmp_path / name, sparam.COLUMNS,
                    [freq, sources[0], voltage[:, 0], sources[1], voltage[:, 1]])
    result = sparam.network_from_runs(tmp_path / "sparam.txt", tmp_path / "sparam2.txt")
    assert np.allclose(result.s, chosen, atol=1e-7)


def test_rollett_by_hand():
    # known answer: S11 = 0.5, S22 = 0.2, S21 = 2, S12 = 0.05 give Delta = 0,
    # K = (1 - 0.25 - 0.04) / 0.2 = 3.55 and B1 = 1 + 0.25 - 0.04 = 1.21
    k, b1 = sparam.rollett(network([1e9, 2e9], 0.5, 2, 0.05, 0.2))
    assert np.allclose(k, 3.55)
    assert np.allclose(b1, 1.21)

    # known answer: swapping the ports gives B1 = 1 + 0.04 - 0.25 = 0.79 and the same K
    k, b1 = sparam.rollett(network([1e9, 2e9], 0.2, 0.05, 2, 0.5))
    assert np.allclose(k, 3.55)
    assert np.allclose(b1, 0.79)


def network(freq, s11, s21, s12, s22):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)


FREQ = np.array([0.1e9, 2e9, 3e9, 3.5e9, 4e9, 4.5e9, 5e9, 8e9, 20e9])
# Out-of-band points are the worst of all and must be left out of band figures.
S21_DB = np.array([-30, 0, 15, 18, 20, 19, 16, -5, -40])
S11_DB = np.array([0, -1, -9, -12, -15, -14, -10, -2, 0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_band_either_order(order):
    # known answer: in 3 to 5 GHz least S21 is 15 dB and greatest S11 -9 dB, at 3 GHz or, reversed, 5 GHz
    s21_db = S21_DB[::order]
    s11_db = S11_DB[::order]
    figures = sparam.figures(network(FREQ, 10 ** (s11_db / 20), 10 ** (s21_db / 20),
                                     0.01, 0.1))
    in_band = (FREQ >= 3e9) & (FREQ <= 5e9)
    assert figures["s21_min_db"] == pytest.approx(s21_db[in_band].min())
    assert figures["s21_peak_db"] == pytest.approx(20)
    assert figures["s11_max_db"] == pytest.approx(s11_db[in_band].max())
    assert figures["s21_4g_db"] == pytest.approx(20)
    assert figures["s12_max_db"] == pytest.approx(-40)
    assert figures["s22_max_db"] == pytest.approx(-20)


@pytest.mark.parametrize("order", [1, -1])
def test_least_stability_either_order(order):
    # known answer: with S11 = S22 = 0 (1e-6 here), K = (1 + |S12 S21|^2) / (2 |S12 S21|),
    # least at |S12 S21| = 1.2, at 20 GHz or, reversed, 0.1 GHz
    s21 = np.array([1.0, 2, 3, 4, 5, 6, 7, 8, 12])[::order]
    s12 = 0.1
    product = s21 * s12
    figures = sparam.figures(network(FREQ, 1e-6, s21, s12, 1e-6))
    assert figures["k_min"] == pytest.approx(np.min((1 + product ** 2) / (2 * product)))
    assert figures["k_min"] == pytest.approx((1 + 1.2 ** 2) / 2.4)
    # known answer: B1 = 1 - |Delta|^2 = 1 - 1.44 at the largest product
    assert figures["b1_min"] == pytest.approx(1 - 1.2 ** 2)


def test_interpolates_at_4ghz():
    # known answer: S21 of 10 dB at 3.9 GHz and 20 dB at 4.3 GHz reads 12.5 dB at 4 GHz
    freq = np.array([0.1e9, 2.9e9, 3.9e9, 4.3e9, 5.2e9, 20e9])
    s21_db = np.array([0, 16, 10, 20, 22, 0])
    figures = sparam.figures(network(freq, 0.1, 10 ** (s21_db / 20), 0.01, 0.1))
    assert figures["s21_4g_db"] == pytest.approx(12.5)


def test_band_edges_count():
    # known answer: 20 dB at 3.5 and 4.5 GHz, 10 dB at 2.5 and 5.5 GHz, so 15 dB at both edges
    freq = np.array([0.1e9, 2.5e9, 3.5e9, 4.5e9, 5.5e9, 20e9])
    s21_db = np.array([0, 10, 20, 20, 10, 0])
    figures = sparam.figures(network(freq, 0.1, 10 ** (s21_db / 20), 0.01, 0.1))
    assert figures["s21_min_db"] == pytest.approx(15)


def test_band_not_covered_fails():
    # known answer: a sweep from 3.5 GHz misses the band, one up to 5 GHz misses 20 GHz
    freq = np.array([0.1e9, 1e9, 3.5e9, 5e9, 20e9])
    with pytest.raises(MeasurementError, match="do not cover 3e\\+09 to 5e\\+09"):
        sparam.figures(network(freq[2:], 0.1, 1, 0.01, 0.1))
    with pytest.raises(MeasurementError, match="do not cover 1e\\+08 to 2e\\+10"):
        sparam.figures(network(freq[1:], 0.1, 1, 0.01, 0.1))


def test_different_grids_fail(tmp_path):
    # known answer: grids 1 % apart are refused
    freq = np.linspace(0.1e9, 20e9, 12)
    ones = np.ones(12, dtype=complex)
    zeros = np.zeros(12, dtype=complex)
    write_table(tmp_path / "sparam.txt", sparam.COLUMNS, [freq, ones, ones / 2, zeros, zeros])
    write_table(tmp_path / "sparam2.txt", sparam.COLUMNS,
                [freq * 1.01, zeros, zeros, ones, ones / 2])
    with pytest.raises(MeasurementError, match="frequency grids differ"):
        sparam.network_from_runs(tmp_path / "sparam.txt", tmp_path / "sparam2.txt")


def test_same_port_driven_twice_fails(tmp_path):
    # known answer: two runs driving port 1 leave A singular
    freq = np.linspace(0.1e9, 20e9, 12)
    ones = np.ones(12, dtype=complex)
    zeros = np.zeros(12, dtype=complex)
    for name in ("sparam.txt", "sparam2.txt"):
        write_table(tmp_path / name, sparam.COLUMNS, [freq, ones, ones / 2, zeros, zeros])
    with pytest.raises(MeasurementError, match="independent"):
        sparam.network_from_runs(tmp_path / "sparam.txt", tmp_path / "sparam2.txt")
