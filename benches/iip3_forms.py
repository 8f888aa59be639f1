"""Run by hand, never in CI: which memoryless cubic forms can follow the schematic's
third-order products across the band.

Two-tone transients of the schematic with its wire loads, at typical and slow, at the three
centres of make iip3's checks and three more between them, at the checks' powers and
reltol=1e-6, save the gate-source, g3 and d3 voltages beside RFOUT. At each node the product at 2 f1 - f2, referred to the
tones' phase and divided by the tone, gives a ratio R; a memoryless cubic x - c x^3 at a
node of tone amplitude a adds -0.75 c a^2 to R at every later node, and a cubic current
k v^3 out of d3 adds 0.75 k (d3 / g3) |d3|^2 / gm. Each form's real coefficients are fitted
to R at d3 at the centres it names, and its IIP3 is set against the schematic's at the check
centres: the form's IIP3 minus the schematic's is 10 log10(|R| / |R of the form|). The
gate-source voltage is the transistors' own, so a form that uses it is the best that the
model, whose gate node is fitted, could do. Prints one table; writes build/iip3_forms/.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lica import decks, model, twotone  # noqa: E402
from lica.errors import MeasurementError  # noqa: E402

import iip3  # noqa: E402

OUT = ROOT / "build/iip3_forms"
NODES = {"gate": ("v(xdut.xcore.xinput.g1)", "v(xdut.s1)"), "g3": ("v(xdut.xcore.xoutput.g3)", None),
         "d3": ("v(xdut.d3)", None)}
SAVED = ["v(xdut.xcore.xinput.g1)", "v(xdut.s1)", "v(xdut.xcore.xoutput.g3)", "v(xdut.d3)"]


def phasors(corner, ghz, pin):
    """Tone and product phasors at each node of one two-tone transient."""
    folder = iip3.MODEL_RUN / "spec/model" / corner
    work = OUT / corner
    work.mkdir(parents=True, exist_ok=True)
    run = decks.Run(work, folder / "header.spice")
    found = decks.two_tone_phasors(run, decks.schematic_dut(), ghz * 1e9, iip3.SPACING, pin,
                                   f"forms_{ghz:.1f}_{pin:+05.1f}", iip3.CHECK_STEP, iip3.SETTLE, iip3.WINDOW, SAVED,
                                   decks.TIGHT)
    return {node: found[plus] - (found[minus] if minus else 0) for node, (plus, minus) in NODES.items()}


CENTRES_GHZ = [3.2, 3.4, 3.6, 4.0, 4.4, 4.8]
CHECKS = iip3.CHECK_CENTRES_GHZ
FORMS = {
    "cubic on g3, fitted at 4.0 GHz (the model's)": (["g3"], [4.0]),
    "cubic on g3, fitted at the three check centres": (["g3"], CHECKS),
    "cubics on g3 and on the current out of d3, fitted at the three check centres": (["g3", "d3"], CHECKS),
    "cubics on the gate-source voltage and on g3, fitted at the three check centres": (["gate", "g3"], CHECKS),
    "cubics on the gate-source voltage and on g3, fitted at 3.4 and 4.4 GHz": (["gate", "g3"], [3.4, 4.4]),
    "cubics on the gate-source voltage and on g3, fitted at 3.6 and 4.4 GHz": (["gate", "g3"], [3.6, 4.4]),
    "cubics on the gate-source voltage and on g3, fitted at 3.4 and 4.0 GHz": (["gate", "g3"], [3.4, 4.0]),
    "cubics on the model's gate node and on g3, fitted at 3.4 and 4.4 GHz": (["model gate", "g3"], [3.4, 4.4]),
    "cubics on the model's gate node and on g3, fitted at the three check centres": (["model gate", "g3"], CHECKS),
}


def term(name, point):
    amplitude = {node: abs(point[node][0]) for node in NODES}
    if name == "model gate":
        return -0.75 * abs(point["model gate"]) ** 2 + 0j
    if name == "d3":
        return 0.75 * (point["d3"][0] / point["g3"][0]) * amplitude["d3"] ** 2
    return -0.75 * amplitude[name] ** 2 + 0j


def main():
    cases = [(corner, ghz, pin) for corner, pins in iip3.CHECK_PINS_DBM.items()
             for ghz in CENTRES_GHZ for pin in pins]
    os.environ["SPICE_USERINIT_DIR"] = str(iip3.MODEL_RUN / "spice")
    if not (iip3.MODEL_RUN / "spec/model/typ/header.spice").is_file():
        print("iip3_forms: run make iip3 first, whose model run gives the corner headers", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(iip3.WORKERS) as pool:
            points = dict(zip(cases, pool.map(lambda case: phasors(*case), cases)))
        # the model's gate node at the lower tone, from the corner's card of make iip3's run
        for corner, ghz, pin in cases:
            card = iip3.card_parameters(iip3.MODEL_RUN / "spec/model" / corner / f"lica_{corner}.mod")
            low = twotone.products(ghz * 1e9, iip3.SPACING)[0]
            points[(corner, ghz, pin)]["model gate"] = model.forward(card, np.array([low]))["gate"][0] * twotone.emf(pin)
    except MeasurementError as error:
        print(f"iip3_forms: {error}", file=sys.stderr)
        return 1
    print("form | corner | " + " | ".join(f"{ghz:.1f} GHz (dB)" for ghz in iip3.CHECK_CENTRES_GHZ) + " | coefficients")
    for form, (terms, fitted_at) in FORMS.items():
        for corner in iip3.CHECK_PINS_DBM:
            mine = [case for case in cases if case[0] == corner]
            used = [case for case in mine if case[1] in fitted_at]
            matrix = np.array([[term(name, points[case]) for name in terms] for case in used])
            measured = np.array([twotone.product_ratio(points[case]["d3"]) for case in used])
            real = np.vstack([matrix.real, matrix.imag])
            coefficients, *_ = np.linalg.lstsq(real, np.concatenate([measured.real, measured.imag]), rcond=None)
            cells = []
            for ghz in CHECKS:
                here = [case for case in mine if case[1] == ghz]
                moved = [10 * np.log10(abs(twotone.product_ratio(points[case]["d3"]))
                                       / abs(sum(c * term(name, points[case]) for c, name in zip(coefficients, terms))))
                         for case in here]
                cells.append(f"{np.mean(moved):+.1f}")
            print(f"{form} | {corner} | " + " | ".join(cells) + " | "
                  + ", ".join(f"{name} {value:.3g}" for name, value in zip(terms, coefficients)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
