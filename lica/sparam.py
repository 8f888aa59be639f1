"""Two-port S-parameters from two driven ngspice .ac runs."""

from pathlib import Path

import numpy as np
import skrf

from lica.band import BAND, in_band, require_cover, value_at
from lica.errors import MeasurementError
from lica.spicedata import read_table

COLUMNS = ["frequency", "v(src1)", "v(p1)", "v(src2)", "v(p2)"]
STABILITY_RANGE = (0.1e9, 20e9)
MIN_ROWS = 10


def _waves(data, z0):
    """Voltage waves a and b at both ports, shape (frequency, port)."""
    a = []
    b = []
    for port in (1, 2):
        voltage = np.asarray(data[f"v(p{port})"], dtype=complex)
        current = (np.asarray(data[f"v(src{port})"], dtype=complex) - voltage) / z0
        a.append((voltage + z0 * current) / 2)
        b.append((voltage - z0 * current) / 2)
    return np.stack(a, axis=1), np.stack(b, axis=1)


def network_from_runs(path1, path2, z0=50):
    _, run1 = read_table(path1, min_rows=MIN_ROWS, expect=COLUMNS)
    _, run2 = read_table(path2, min_rows=MIN_ROWS, expect=COLUMNS)
    freq = run1["frequency"]
    if len(freq) != len(run2["frequency"]) or not np.allclose(
            freq, run2["frequency"], rtol=1e-9, atol=0):
        raise MeasurementError(f"{path1} and {path2}: frequency grids differ")

    # Columns of A and B are the two excitations, so S = B A^-1 holds
    # for any drive amplitude and phase.
    a1, b1 = _waves(run1, z0)
    a2, b2 = _waves(run2, z0)
    incident = np.stack([a1, a2], axis=2)
    reflected = np.stack([b1, b2], axis=2)
    determinant = np.abs(np.linalg.det(incident))
    scale = np.max(np.abs(incident), axis=(1, 2)) ** 2
    if np.any(determinant <= 1e-9 * scale):
        raise MeasurementError(
            f"{path1} and {path2}: the two excitations do not drive independent ports")
    s = np.linalg.solve(np.swapaxes(incident, 1, 2), np.swapaxes(reflected, 1, 2))
    s = np.swapaxes(s, 1, 2)

    frequency = skrf.Frequency.from_f(freq, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0, name=Path(path1).stem)


def rollett(network):
    """Rollett K and B1 (Pozar, Microwave Engineering, two-port stability)."""
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = network.stability
    b1 = 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(delta) ** 2
    return k, b1


def figures(network):
    freq = network.f
    require_cover(freq, *BAND, network.name or "network")
    require_cover(freq, *STABILITY_RANGE, network.name or "network")
    s_db = network.s_db
    s11, s12, s21, s22 = s_db[:, 0, 0], s_db[:, 0, 1], s_db[:, 1, 0], s_db[:, 1, 1]
    k, b1 = rollett(network)
    return {
        "s21_min_db": float(np.min(in_band(freq, s21))),
        "s11_max_db": float(np.max(in_band(freq, s11))),
        "s22_max_db": float(np.max(in_band(freq, s22))),
        "s21_4g_db": value_at(freq, s21, 4e9),
        "s21_peak_db": float(np.max(in_band(freq, s21))),
        "s21_ripple_db": float(np.ptp(in_band(freq, s21))),
        "k_min": float(np.min(k)),
        "b1_min": float(np.min(b1)),
        "s12_max_db": float(np.max(in_band(freq, s12))),
    }


def write_touchstone(network, path):
    """Write network to path, which must end in .s2p."""
    path = Path(path)
    if path.suffix != ".s2p":
        raise MeasurementError(f"{path}: a two-port Touchstone file ends in .s2p")
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=path.stem, dir=path.parent, skrf_comment=False)
    return path
