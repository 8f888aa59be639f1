"""model bench: fit model/lica.va to the extracted core at one corner, run it, and compare S21 at 4 GHz in both modes."""

import datetime
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lica import decks, model, modepost, noise, sparam, twotone, wakeup  # noqa: E402
from lica.errors import MeasurementError  # noqa: E402
from lica.fold import is_extracted  # noqa: E402
from lica.spicedata import read_params, read_table  # noqa: E402
from lica.tone import settled_amplitude  # noqa: E402

FREQUENCY = 4e9
AC_GRID = "lin 281 2e9 9e9"
NOISE_GRID = "lin 109 2.8e9 5.5e9"
STEPS_DBM = [-40.0, -36.0, -32.0, -28.0]
STEP_STOP = 20e-9
STEP_TIME = 4e-12
STEP_WINDOW = 5e-9
STEP_DRIFT_DB = 0.01
# At the corner headers' reltol of 1e-4 the top step's compression read 0.025 dB against
# 0.033 dB at 1e-6 (typical corner), a cubic a quarter small, so the steps run at decks.TIGHT.
# A cubic compresses 0.3 dB at 5 dB under its P1dB and a harder limit less, so a top
# step that compresses more than this is too near P1dB for the cubic to be read from it.
TOP_STEP_COMPRESSION_DB = 0.3
# M3's gate in the schematic's netlist
SCHEMATIC_G3 = "v(xdut.xcore.xoutput.g3)"
# the model's S21 error is also read out of band, where a system simulation puts its blockers
OUT_OF_BAND = {"s21_error_2g4_db": (2.4e9, 2.4e9), "s21_error_6_9g_db": (6e9, 9e9),
               "s21_error_2_8g_db": (2e9, 8e9)}
ENABLE_FALLS = 700e-9
TWO_TONE_SPACING = 20e6
TWO_TONE_BELOW_SCALE = [20.0, 12.0]
TWO_TONE_SETTLE = 20e-9
TWO_TONE_WINDOW = 100e-9
TWO_TONE_STEP = 2.5e-12
CONSISTENCY_DB = 0.05
BAND = (3e9, 5e9)

AC = """ven en_in 0 {{vdd}}
vbyp byp_in 0 {byp}
vport1 src1 0 dc 0 ac 1
vport2 src2 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
ac {grid}
wrdata {prefix}.txt v(src1) v(p1) v(src2) v(p2)
{nodes}
alter vport1 ac=0
alter vport2 ac=1
ac {grid}
wrdata {prefix}2.txt v(src1) v(p1) v(src2) v(p2)
.endc
.end
"""

NOISE = """ven en_in 0 {{vdd}}
vbyp byp_in 0 0
vport1 src1 0 dc 0 ac 1
vport2 src2 0 dc 0

.control
set wr_singlescale
set wr_vecnames
noise v(p2) vport1 {grid}
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
"""

ENABLE = """* enable rises at 20 ns and falls at {falls:g} s, no tone
ven en_in 0 pwl(0 0 20n 0 20.1n {{vdd}} {falls:g} {{vdd}} {falls_end:g} 0)
vbyp byp_in 0 0
vport1 src1 0 0
vport2 src2 0 0

.save v(en) v(iref) v(xdut.xcore.vb) v(xdut.xcore.xinput_g1) v(xdut.xcore.xoutput_g3) i(vsupply) i(viref) i(l.xdut.xl3.l1) i(l.xdut.xl5.l1)
.tran 1n {stop:g} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata enable.txt v(en) v(iref) v(xdut.xcore.vb) v(xdut.xcore.xinput_g1) v(xdut.xcore.xoutput_g3) i(vsupply) i(viref) i(l.xdut.xl3.l1) i(l.xdut.xl5.l1)
.endc
.end
"""
ENABLE_COLUMNS = ["time", "v(en)", "v(iref)", "v(xdut.xcore.vb)", "v(xdut.xcore.xinput_g1)",
                  "v(xdut.xcore.xoutput_g3)", "i(vsupply)", "i(viref)", "i(l.xdut.xl3.l1)", "i(l.xdut.xl5.l1)"]

MODES = """* BYP rises at {rise:g} s and falls at {fall:g} s with EN high, no tone
ven en_in 0 {{vdd}}
vbyp byp_in 0 pwl(0 0 {rise:g} 0 {rise_end:g} {{vdd}} {fall:g} {{vdd}} {fall_end:g} 0)
vport1 src1 0 0
vport2 src2 0 0

.save {nodes}
.tran 1n {stop:g} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.txt {nodes}
.endc
.end
"""
BYP_RISES = 20e-9
BYP_HOLD = 300e-9
# The model wakes with a longer tail than the transistors' at slow (0.08 dB between the last
# two windows at 360 ns), so its records of the wake-up and of the change into high gain run
# to 600 ns.
MODEL_WAKE_STOP = "600n"
# the transistors' mode-change benches, with the direction of BYP's edge
MODE_CHANGES = {"mode_bypass": (True, "mode change of the model into bypass", None),
                "mode_gain": (False, "mode change of the model into high gain", MODEL_WAKE_STOP)}


def core_node(path):
    """A node inside the extracted core, named as the extraction flattens the schematic's path."""
    return f"v(xdut.xcore.{path.replace('/', '_')})"


# decode and gate nodes of the mode states, in the order of model.MODE_NODES
MODE_PROBES = ["v(byp)", core_node("bypn"), core_node("xbias/bypd"), core_node("xbias/bypnd"), core_node("eni"),
               core_node("ton"), core_node("xinput/gdi"), core_node("xoutput/gdo"), core_node("xbypass/gt1"),
               core_node("xbypass/gt2")]


def extracted_core(netlist):
    text = Path(netlist).read_text(errors="replace")
    if not is_extracted(text):
        raise MeasurementError(f"{netlist}: lica_core is not the extracted core, which the model is fitted to")
    return f".include {netlist}\n.include {ROOT}/spice/lica.spice"


# transistor simulations

def transistor_ac(run, dut):
    nodes = "wrdata core_nodes.txt " + " ".join(model.NODE_COLUMNS[1:])
    run.simulate("core_ac", "S-parameters and the d1, g3 and d3 transfers of the extracted core", dut,
                 AC.format(grid=AC_GRID, nodes=nodes, prefix="core_sparam", byp="0"))
    return model.read_ac(run.folder, "core_sparam", "core_nodes")


def bypass_ac(run, name, title, dut):
    run.simulate(name, title, dut, AC.format(grid=AC_GRID, nodes="", prefix=f"{name}_sparam", byp="{vdd}"))
    return model.read_bypass(run.folder, f"{name}_sparam")


def mode_trace(run, dut, vdd, problems):
    fall = BYP_RISES + BYP_HOLD
    run.simulate("core_modes", "mode changes without a tone", dut,
                 MODES.format(rise=BYP_RISES, rise_end=BYP_RISES + 0.1e-9, fall=fall, fall_end=fall + 0.1e-9,
                              stop=fall + BYP_HOLD, nodes=" ".join(MODE_PROBES)))
    _, data = read_table(run.folder / "modes.txt", min_rows=100, expect=["time", *MODE_PROBES])
    trace = {"time": data["time"], **{name: data[probe] for name, probe in zip(model.MODE_NODES, MODE_PROBES)}}
    return model.fit_modes(trace, vdd, problems)


def noise_figure(run, name, dut):
    run.simulate(name, "noise figure", dut, NOISE.format(grid=NOISE_GRID))
    path = run.folder / "noise.txt"
    target = run.folder / f"{name}.txt"
    path.replace(target)
    _, data = read_table(target, min_rows=10, expect=["frequency", "inoise_spectrum"])
    return data["frequency"], noise.nf_db(data["frequency"], data["inoise_spectrum"])


def enable_trace(run, dut, vdd, problems):
    stop = ENABLE_FALLS + 1000e-9
    run.simulate("core_enable", "enable transient without a tone", dut,
                 ENABLE.format(falls=ENABLE_FALLS, falls_end=ENABLE_FALLS + 0.1e-9, stop=stop))
    _, data = read_table(run.folder / "enable.txt", min_rows=100, expect=ENABLE_COLUMNS)
    names = ["time", "en", "iref", "vb", "g1", "g3", "supply", "reference", "i1", "i3"]
    trace = dict(zip(names, (data[column] for column in ENABLE_COLUMNS)))
    trace["supply"] = -trace["supply"]
    trace["i3"] = -trace["i3"]
    return model.fit_enable(trace, vdd, ENABLE_FALLS, problems=problems)


def step_amplitudes(run, pin_dbm):
    """Amplitudes at g3 and d3 of a 4 GHz tone on the schematic with its wire loads."""
    name = f"step_{pin_dbm:+05.1f}"
    nodes = [SCHEMATIC_G3, "v(xdut.d3)"]
    body = decks.SINGLE_TONE.format(emf=twotone.emf(pin_dbm), freq=FREQUENCY, step=STEP_TIME, stop=STEP_STOP,
                                    nodes=" ".join(nodes), table=f"{name}.txt")
    run.simulate(name, f"{pin_dbm:g} dBm at 4 GHz on the schematic", decks.schematic_dut(), decks.TIGHT + "\n" + body)
    _, data = read_table(run.folder / f"{name}.txt", min_rows=100, expect=["time", *nodes])
    periods = int(round(STEP_WINDOW * FREQUENCY))
    return [settled_amplitude(data["time"], data[node], FREQUENCY, periods, STEP_DRIFT_DB, f"{name}: {node}")
            for node in nodes]


def cubic(run, problems):
    """M3's cubic c3 from the gain to d3 against the g3 amplitude over the steps."""
    steps = np.array([step_amplitudes(run, pin) for pin in STEPS_DBM])
    drive, gain = steps[:, 0], steps[:, 1] / twotone.emf(STEPS_DBM)
    c3, small_signal = model.fit_cubic(drive, gain)
    compression = float(-20 * np.log10(gain[-1] / small_signal))
    if compression > TOP_STEP_COMPRESSION_DB:
        problems.append(f"cubic fit: d3 compresses {compression:.3g} dB at the top step of {STEPS_DBM[-1]:g} dBm, "
                        f"more than {TOP_STEP_COMPRESSION_DB:g} dB, so that step is within 5 dB of P1dB")
    return c3, {"d3_compression_db": compression, "g3_top_step_v": float(drive[-1])}


# the card

def write_card(path, corner, parameters):
    today = datetime.date.today().isoformat()
    lines = [f"* LICA model card, corner {corner}: written by benches/model.py on {today} from the extracted",
             "* core (S-parameters in high gain and in bypass, the d1, g3 and d3 transfers, noise, enable",
             "* and mode transients) and the schematic (M3's cubic, from stepped tones at reltol=1e-6)",
             ".model lica_card lica_model"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


# model simulations

def model_two_tone(run, dut, centre, pins, tag):
    rows = decks.two_tone(run, dut, centre, TWO_TONE_SPACING, pins, tag, TWO_TONE_STEP, TWO_TONE_SETTLE,
                          TWO_TONE_WINDOW, options=decks.TIGHT)
    return twotone.intercept(pins, rows)


def model_bench(run, dut, bench, title, stop=None):
    """A transistor bench's deck, run on the model; its records get the prefix model_. A stop
    time replaces the deck's own, where the model settles later than the transistors."""
    name = f"model_{bench}"
    deck = model.model_deck((ROOT / f"benches/{bench}.sp").read_text(), bench, name)
    if stop is not None:
        deck, count = re.subn(r"^(\.tran\s+\S+\s+)\S+", rf"\g<1>{stop}", deck, flags=re.M)
        if count != 1:
            raise MeasurementError(f"{bench}: the deck has {count} .tran lines, expected one")
    run.simulate(name, title, dut, deck)
    return name


def model_wakeup(run, dut, vdd):
    name = model_bench(run, dut, "wakeup", "wake-up of the model in the wakeup bench's fixture", MODEL_WAKE_STOP)
    params = read_params(run.folder / f"{name}.par", ["freq", "pin_dbm", "settle_window"])
    _, data = read_table(run.folder / f"{name}.txt", min_rows=10, expect=["time", "v(en)", "v(p2)"])
    return wakeup.figures(data["time"], data["v(en)"], data["v(p2)"], vdd=vdd, **params)


def model_mode_changes(run, dut):
    """Change time and settled gain of the model through each mode-change bench, read as lica.modepost
    reads the transistors' records."""
    figures = {}
    for bench, (rising, title, stop) in MODE_CHANGES.items():
        name = model_bench(run, dut, bench, title, stop)
        found = modepost.mode_figures(run.folder, name, rising=rising)
        figures[f"{bench}_ns"] = found["change_ns"]
        figures[f"{bench}_gain_db"] = found["gain_db"]
    return figures


def band_error(freq, model_values, transistor_values, band=BAND):
    error = np.abs(model.db(model_values) - model.db(transistor_values))
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"no point from {band[0]:g} to {band[1]:g} Hz on the grid")
    return float(np.max(error[inside]))


def band_difference(freq, model_values, transistor_values, band=BAND):
    """Greatest magnitude of the complex difference in the band, in dB. The bypass matches sit
    near 50 ohm, where a difference of their dB values says little."""
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"no point from {band[0]:g} to {band[1]:g} Hz on the grid")
    return float(model.db(np.max(np.abs(model_values - transistor_values)[inside])))


def at(freq, values, point):
    index = int(np.argmin(np.abs(freq - point)))
    if abs(freq[index] - point) > 1e-6 * point:
        raise MeasurementError(f"no point at {point:g} Hz on the grid")
    return values[index]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1

    run = decks.Run(folder, header)
    try:
        core = extracted_core(netlist)

        # transistors
        data = transistor_ac(run, core)
        nf_freq, nf_core = noise_figure(run, "core_noise", core)
        # a parameter at a bound or not fixed by the data is listed, not raised, so that the
        # model is still measured; the row model_fit fails on any
        problems = []
        bias = enable_trace(run, core, vdd, problems)
        bypass = bypass_ac(run, "core_bypass", "bypass S-parameters of the extracted core", core)
        modes = mode_trace(run, core, vdd, problems)

        # fit
        linear = model.fit_forward(data, problems).values
        linear.update(model.fit_output(data, problems).values)
        linear.update(model.fit_noise(linear, nf_freq, nf_core, problems))
        linear["c3"], compression = cubic(run, problems)
        g3_4g = model.forward(linear, np.array([FREQUENCY]))["g3"][0]
        p1db = model.input_p1db_dbm(linear["c3"], g3_4g)
        scale = model.cubic_scale_dbm(linear["c3"], g3_4g)
        linear.update(bias)
        linear.update(model.fit_bypass(bypass, problems).values)
        linear.update(modes)
        card = folder / f"lica_{corner}.mod"
        write_card(card, corner, linear)
        dut = decks.model_dut(card)

        # the compiled model in the same fixture; its two tones sit under the P1dB of a
        # compressing cubic as large as its own, which is its P1dB where the cubic compresses
        run.simulate("model_ac", "S-parameters of the model", dut,
                     AC.format(grid=AC_GRID, nodes="", prefix="model_sparam", byp="0"))
        network = sparam.network_from_runs(folder / "model_sparam.txt", folder / "model_sparam2.txt")
        if not np.allclose(network.f, data.freq, rtol=1e-9, atol=0):
            raise MeasurementError("model and transistor grids differ")
        ms = network.s
        expected = model.s_parameters(linear, data.freq)
        if band_error(data.freq, ms[:, 1, 0], expected["s21"]) > CONSISTENCY_DB:
            raise MeasurementError("the compiled model's S21 departs from the fitted equations by more than "
                                   f"{CONSISTENCY_DB:g} dB, so model/lica.va and lica/model.py disagree")
        model_bypass = bypass_ac(run, "model_bypass", "bypass S-parameters of the model", dut)
        if not np.allclose(model_bypass.freq, bypass.freq, rtol=1e-9, atol=0):
            raise MeasurementError("model and transistor bypass grids differ")
        if band_error(bypass.freq, model_bypass.s21, model.bypass_s(linear, bypass.freq)["s21"]) > CONSISTENCY_DB:
            raise MeasurementError("the compiled model's bypass S21 departs from the fitted T by more than "
                                   f"{CONSISTENCY_DB:g} dB, so model/lica.va and lica/model.py disagree")
        nf_model_freq, nf_model = noise_figure(run, "model_noise", dut)
        woken = model_wakeup(run, dut, vdd)
        changes = model_mode_changes(run, dut)
        pins = [scale - below for below in TWO_TONE_BELOW_SCALE]
        try:
            iip3 = model_two_tone(run, dut, FREQUENCY, pins, "model_two_tone")
        except MeasurementError as error:
            # the model's own products out of the third-order region: listed with the fit's
            # failures, so that the model is still measured and the row model_fit fails
            problems.append(f"the model's two tones at 4 GHz: {error}")
            iip3 = None
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    s21_core = model.db(at(data.freq, data.s21, FREQUENCY))
    s21_model = model.db(at(data.freq, ms[:, 1, 0], FREQUENCY))
    byp_core = model.db(at(bypass.freq, bypass.s21, FREQUENCY))
    byp_model = model.db(at(bypass.freq, model_bypass.s21, FREQUENCY))
    figures = {
        "s21_error_db": abs(s21_model - s21_core),
        "s21_model_4g_db": s21_model,
        "s21_transistors_4g_db": s21_core,
        "s21_error_max_db": band_error(data.freq, ms[:, 1, 0], data.s21),
        "s11_error_max_db": band_error(data.freq, ms[:, 0, 0], data.s11),
        "s22_error_max_db": band_error(data.freq, ms[:, 1, 1], data.s22),
        "byp_s21_error_db": abs(byp_model - byp_core),
        "byp_s21_model_4g_db": byp_model,
        "byp_s21_transistors_4g_db": byp_core,
        "byp_s21_error_max_db": band_error(bypass.freq, model_bypass.s21, bypass.s21),
        "byp_s11_difference_db": band_difference(bypass.freq, model_bypass.s11, bypass.s11),
        "byp_s22_difference_db": band_difference(bypass.freq, model_bypass.s22, bypass.s22),
        "nf_4g_db": float(at(nf_model_freq, nf_model, FREQUENCY)),
        "nf_4g_transistors_db": float(at(nf_freq, nf_core, FREQUENCY)),
        "wake_ns": woken["wake_ns"],
        "gain_db": woken["gain_db"],
        **changes,
        "c3": linear["c3"],
        **{f"{name}_ns": linear[name] * 1e9 for name in ("tau_bd", "tau_dis", "tau_t")},
        **compression,
        "fit_problems": len(problems),
    }
    if iip3 is not None:
        figures["iip3_4g_dbm"] = iip3["iip3_dbm"]
    for name, (low, high) in OUT_OF_BAND.items():
        figures[name] = band_error(data.freq, ms[:, 1, 0], data.s21, (low, high))
    if np.isfinite(p1db):
        figures["p1db_cubic_dbm"] = p1db
    else:
        print(f"model: the stepped tone expands (c3 = {linear['c3']:.3g}), so the model has no P1dB", file=sys.stderr)
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
