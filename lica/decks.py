"""ngspice decks of LICA's command benches, run one thread each in a run folder."""

import os
import subprocess
from pathlib import Path

from lica import schematic, twotone
from lica.errors import MeasurementError
from lica.spicedata import read_table

ROOT = Path(__file__).resolve().parent.parent

def reltol_options(reltol):
    """The line of .options that a deck sets after the corner's header for its own reltol."""
    return f".options reltol={reltol:g}"


# ngspice's reltol sets a floor under small tones: at the corner headers' 1e-4 a third-order
# product read 7 dB high and a stepped tone's compression 25 % low (typical corner, schematic),
# so the decks that read them set this after the header.
TIGHT = ".options reltol=1e-6"

HEAD = """* LICA {title}
.include {header}
{dut}
.include {kit_cells}
.include {root}/benches/fixture.sp
.include {root}/spice/lica_coil.spice
"""

SINGLE_TONE = """ven en_in 0 {{vdd}}
vbyp byp_in 0 0
vport1 src1 0 sin(0 {emf:.6e} {freq:g})
vport2 src2 0 0

.save {nodes}
.tran {step:g} {stop:g} 0 {step:g}

.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {nodes}
.endc
.end
"""

TWO_TONE = """ven en_in 0 {{vdd}}
vbyp byp_in 0 0
vport1 src1 tone2 sin(0 {emf:.6e} {low:.10g})
vtone2 tone2 0 sin(0 {emf:.6e} {high:.10g})
vport2 src2 0 0

.save {nodes}
.tran {step:g} {stop:g} 0 {step:g}

.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {nodes}
.endc
.end
"""


class Run:
    """Decks of one corner in the run folder, each simulated by ngspice with one thread."""

    def __init__(self, folder, header):
        self.folder = folder
        self.header = header
        self.kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), schematic.KIT_CELLS)

    def simulate(self, name, title, dut, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(HEAD.format(title=title, header=self.header, dut=dut, kit_cells=self.kit_cells,
                                    root=ROOT) + "\n" + body)
        log = self.folder / f"{name}.log"
        with log.open("w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out,
                                  stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace")
        if done.returncode != 0 or "Error" in text or "Timestep too small" in text:
            raise MeasurementError(f"ngspice failed on {deck.name}; see {log}")



def two_tone_phasors(run, dut, centre, spacing, pin, name, step, settle, window, nodes, options=""):
    """Phasors of the two tones and their products (in the order of twotone.products) at each node."""
    freqs = twotone.products(centre, spacing)
    run.simulate(name, f"two tones of {pin:g} dBm around {centre:g} Hz", dut,
                 options + "\n" + TWO_TONE.format(emf=twotone.emf(pin), low=freqs[0], high=freqs[1], step=step,
                                                  stop=settle + window, table=f"{name}.txt", nodes=" ".join(nodes)))
    _, data = read_table(run.folder / f"{name}.txt", min_rows=100, expect=["time", *nodes])
    return {node: twotone.phasors(data["time"], data[node], freqs, settle, window) for node in nodes}


def two_tone(run, dut, centre, spacing, pins, tag, step, settle, window, options=""):
    """Tone and third-order product powers at RFOUT for each per-tone input power in pins.

    options is a line of .options that the deck sets after the corner's header, such as a
    tighter reltol.
    """
    rows = []
    for pin in pins:
        found = two_tone_phasors(run, dut, centre, spacing, pin, f"{tag}_{pin:+05.1f}", step, settle, window,
                                 ["v(p2)"], options)
        rows.append(twotone.power_dbm(found["v(p2)"]))
    return rows


def schematic_dut():
    return schematic.includes() + f"\n.include {ROOT}/spice/lica.spice"


def model_dut(card):
    return f".include {ROOT}/model/lica_model.spice\n.include {card}"
