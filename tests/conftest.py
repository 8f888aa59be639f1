import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_ngspice(deck, folder, kit=False):
    """Run a deck from tests/cases in folder with one thread; fail if ngspice is absent."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder / deck)

    # own .spiceinit, so that no user or kit file changes the run
    lines = ["set num_threads=1"]
    if kit:
        lines.append(f"setcs sourcepath = ( $sourcepath {KIT_NGSPICE / 'models'} )")
        lines.append(f"osdi {KIT_NGSPICE / 'osdi' / 'r3_cmc.osdi'}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def run_post(bench, folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "lica.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def write_table(path, names, columns):
    """Write columns in wrdata's layout, complex vectors as two columns."""
    header = []
    fields = []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            fields += [column.real, column.imag]
        else:
            header.append(name)
            fields.append(column)
    lines = [" ".join(f"{name:<15}" for name in header)]
    for row in np.column_stack(fields):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
