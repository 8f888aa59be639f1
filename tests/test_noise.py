import numpy as np
import pytest

from conftest import parse_figures, run_ngspice, run_post
from lica import noise
from lica.errors import MeasurementError
from lica.spicedata import read_table


def test_matched_pad(tmp_path):
    # known answer: power loss 4 at 300.15 K gives NF = 10 log10(1 + 3 * 300.15 / 290) = 6.13 dB
    run_ngspice("pad.cir", tmp_path)
    _, data = read_table(tmp_path / "noise.txt")
    nf = noise.nf_db(data["frequency"], data["inoise_spectrum"])
    expected = 10 * np.log10(1 + 3 * 300.15 / 290)
    assert np.max(np.abs(nf - expected)) < 0.01

    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    for name in ("nf_max_db", "nf_3g_db", "nf_4g_db", "nf_5g_db"):
        assert figures[name] == pytest.approx(expected, abs=0.01)


def test_nf_of_source_noise_alone():
    # known answer: input noise equal to the source's own sqrt(4 k 290 K 50 ohm) gives 3.01 dB
    inoise = np.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise.nf_db([4e9], [inoise])[0] == pytest.approx(10 * np.log10(2), abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_in_band_either_order(order):
    # known answer: greatest in-band NF is 4 dB, at 3 GHz or, reversed, at 5 GHz; 9 dB lies out of band
    freq = np.array([1e9, 3e9, 3.5e9, 4e9, 4.5e9, 5e9, 6e9])
    nf = np.array([9, 4, 2.5, 2, 3, 3.5, 9])[::order]
    figures = noise.figures(freq, nf)
    assert figures["nf_max_db"] == pytest.approx(4)
    assert figures["nf_4g_db"] == pytest.approx(2)
    assert figures["nf_3g_db"] == pytest.approx(nf[1])
    assert figures["nf_5g_db"] == pytest.approx(nf[5])


def test_interpolates_at_4ghz():
    # known answer: 2 dB at 3.8 GHz and 3 dB at 4.2 GHz read 2.5 dB at 4 GHz
    figures = noise.figures([3e9, 3.8e9, 4.2e9, 5e9], [2, 2, 3, 3])
    assert figures["nf_4g_db"] == pytest.approx(2.5)


def test_band_not_covered_fails():
    # known answer: a sweep ending at 4.9 GHz is refused
    with pytest.raises(MeasurementError, match="do not cover"):
        noise.figures([3e9, 4e9, 4.9e9], [2, 2, 2])
