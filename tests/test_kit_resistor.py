import numpy as np

from conftest import run_ngspice
from lica.spicedata import read_table

BOLTZMANN = 1.380649e-23


def test_rppd_makes_thermal_noise(tmp_path):
    # known answer: open-circuit noise density sqrt(4 k T R) at T = 300.15 K and the DC resistance
    run_ngspice("rppd_noise.cir", tmp_path, kit=True)
    names, sweep = read_table(tmp_path / "resistance.txt")
    resistance = sweep["v(a)"][0] / sweep[names[0]][0]
    assert 2000 < resistance < 3500

    _, data = read_table(tmp_path / "noise.txt")
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert np.max(np.abs(data["onoise_spectrum"] / expected - 1)) < 0.05
