"""stress bench: peak voltages across every MOS of the extracted core under a strong 4 GHz tone, in high gain and in bypass."""

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lica import decks, stress, twotone  # noqa: E402
from lica.errors import MeasurementError  # noqa: E402
from lica.fold import is_extracted  # noqa: E402

CELL = "lica_core"
SCHEMATIC_CORE = ROOT / "spice/lica_core.spice"
SCHEMATIC_LEAVES = sorted((ROOT / "build/xschem/lvs").glob("*.spice"))
MACRO = ROOT / "spice/lica.spice"
FIXTURE = ROOT / "benches/fixture.sp"

FREQUENCY = 4e9
# Steps added below or above where a level is passed at the lowest step or not reached at
# the top, within each mode's bounds; beyond them the bench fails rather than guess.
EXTEND_DB = 5.0


@dataclass(frozen=True)
class Mode:
    name: str
    bypass: bool
    powers_dbm: tuple
    floor_dbm: float
    ceiling_dbm: float
    # prefix of the mode's figures and log lines, empty for high gain, which the datasheet reads as before
    prefix: str


# In bypass the amplifier is off and the T passes the tone at about -1 dB, so the off input
# disconnect sees nearly the whole swing at RFIN and the levels are passed some 15 dB later.
MODES = [Mode("high gain", False, (-20.0, -15.0, -10.0, -5.0, 0.0, 5.0), -40.0, 15.0, ""),
         Mode("bypass", True, (0.0, 5.0, 10.0, 15.0), -20.0, 25.0, "bypass")]

# Each run starts enabled from the operating point with the tone at full amplitude. The input
# network overshoots for about 2.5 ns, then the peaks on g1 creep for a few hundred ns as the
# tone's rectified current recharges the gate through RG1 (tau near 35 ns). We ran 300 ns
# records at typical +5 dBm, slow_hot +10 dBm and fast +10 dBm. The worst, fast, has its last
# two 10 ns windows of a 40 ns run 4.2 mV apart, and M1's gate-drain peak still 11 mV under its
# value at 300 ns (M3's gate-source, the largest, 4.5 mV), under 0.25 dB on a crossing. At
# typical the windows differ by 0.4 mV. 25 ns runs would leave 18 mV at fast, so runs are
# 40 ns with windows of 10 ns. A record that has not settled by then (fast at +10 dBm, on the
# core with L1 of 0.805 nH, moved 5.6 mV) is run once more at 80 ns, where the recharge has
# had more than three time constants, and fails if it still moves.
STOP = 40e-9
LONG_STOP = 80e-9
WINDOW = 10e-9
STEP = 4e-12
SETTLE_V = 5e-3

# At fast and fast_cold VDD is 1.32 V, so the inverters, the enable switches and Sc sit at the
# rating with no tone (EN high puts the bench's 1.32 V across MN1's gate, and vc and the VDD pin
# sit a few mV lower for the drop across the supply feed). The tone-free run gives each pair its
# own level, and a pair passes the rating only once the tone takes it QUIET_MARGIN_V above the
# higher of that level and 1.32 V. The ripple on vc does that at low power, so the crossing of
# the pairs that sit more than QUIET_MARGIN_V under the rating with no tone is printed as well.
QUIET_MARGIN_V = 10e-3
SAME_DB = 0.01


def extracted_core(netlist):
    text = Path(netlist).read_text(errors="replace")
    if not is_extracted(text):
        raise MeasurementError(f"{netlist}: lica_core is not the extracted core")
    return text


def chain_to_core(ports):
    """The instances from the bench's top level down to lica_core, for the vector names."""
    macro = stress.subcircuits(MACRO.read_text()).get("lica")
    if macro is None:
        raise MeasurementError(f"{MACRO}: no .subckt lica")
    top, top_nets = stress.instance_of(stress.top_level(FIXTURE.read_text()), "lica")
    core, core_nets = stress.instance_of(macro[1], CELL)
    return [(top, macro[0], top_nets), (core, ports, core_nets)]


def simulate(run, dut, name, pin_dbm, vectors, stop, bypass):
    emf = 0.0 if pin_dbm is None else twotone.emf(pin_dbm)
    title = "no tone" if pin_dbm is None else f"{pin_dbm:g} dBm at 4 GHz"
    nodes = sorted({vector for vector in vectors.values() if vector is not None})
    body = decks.SINGLE_TONE.format(emf=emf, freq=FREQUENCY, step=STEP, stop=stop, nodes=" ".join(nodes),
                                    table=f"{name}.txt")
    if bypass:
        body = stress.bypass_deck(body)
    run.simulate(name, f"stress{', bypass' if bypass else ''}, {title}", dut, body)
    return stress.read_record(run.folder / f"{name}.txt", nodes, stop)


def sweep(run, dut, schematic, vectors, mode):
    """Peaks with no tone and at each step of the tone in one mode, and the first crossings of each level."""
    tag = "stress_bypass" if mode.bypass else "stress"

    def peaks_at(pin_dbm):
        name = f"{tag}_quiet" if pin_dbm is None else f"{tag}_{pin_dbm:+05.1f}"
        for stop in (STOP, LONG_STOP):
            if stop == LONG_STOP:
                print(f"{name}: the {stress.PAIR_WORDS[pair]} peak of {device} moves {change * 1e3:.3g} mV "
                      f"between the last two windows of {STOP * 1e9:g} ns; run again to {LONG_STOP * 1e9:g} ns")
                name += "_long"
            data = simulate(run, dut, name, pin_dbm, vectors, stop, mode.bypass)
            found = stress.device_peaks(data["time"], data, schematic, vectors, FREQUENCY, WINDOW, name)
            device, pair, change = stress.drift(found, stress.JUDGED_FROM_V)
            if change <= SETTLE_V:
                break
        return stress.settled(found, SETTLE_V, name, stress.JUDGED_FROM_V)

    # no tone
    quiet, drift = peaks_at(None)
    rating = stress.thresholds(quiet, stress.RATING_V, QUIET_MARGIN_V)
    breakdown = stress.thresholds(quiet, stress.BREAKDOWN_V, QUIET_MARGIN_V)

    # stepped tone, extended where a level is not bracketed
    measured = {}
    powers = list(mode.powers_dbm)
    while True:
        for pin in powers:
            if pin not in measured:
                measured[pin] = peaks_at(pin)
                drift = max(drift, measured[pin][1])
        steps = [measured[pin][0] for pin in powers]
        if stress.passed_at_lowest(powers, steps, rating):
            if powers[0] - EXTEND_DB < mode.floor_dbm:
                raise MeasurementError(f"{mode.name}: a device passes {stress.RATING_V:g} V already at "
                                       f"{powers[0]:g} dBm")
            powers.insert(0, powers[0] - EXTEND_DB)
            continue
        if stress.first_crossing(powers, steps, breakdown) is None:
            if powers[-1] + EXTEND_DB > mode.ceiling_dbm:
                raise MeasurementError(f"{mode.name}: no device reaches {stress.BREAKDOWN_V:g} V up to "
                                       f"{powers[-1]:g} dBm")
            powers.append(powers[-1] + EXTEND_DB)
            continue
        break
    below = {key: limit for key, limit in rating.items() if quiet[key] + QUIET_MARGIN_V <= stress.RATING_V}
    passes = {"rating": stress.crossings(powers, steps, rating),
              "rating_signal": stress.crossings(powers, steps, below),
              "breakdown": stress.crossings(powers, steps, breakdown)}
    for label, found in passes.items():
        if not found:
            raise MeasurementError(f"{mode.name}: no {label} crossing up to {powers[-1]:g} dBm")
    return {"quiet": quiet, "powers": powers, "steps": steps, "passes": passes, "drift": drift,
            "runs": len(measured) + 1}


def report(mode, found, seconds):
    words = f"{mode.prefix} " if mode.prefix else ""
    figure = f"{mode.prefix}_" if mode.prefix else ""
    quiet = found["quiet"]
    at_rating = sorted(key for key, value in quiet.items() if value + QUIET_MARGIN_V > stress.RATING_V)
    for name, pair in at_rating:
        print(f"{words}with no tone {name} {stress.PAIR_WORDS[pair]} sits at {quiet[(name, pair)]:.4f} V, within "
              f"{QUIET_MARGIN_V * 1e3:g} mV of the {stress.RATING_V:g} V rating")
    name, pair, value = stress.largest(quiet)
    print(f"{words}largest with no tone: {name} {stress.PAIR_WORDS[pair]}")
    print(f"{figure}quiet_largest_v = {value:.4f}")
    for pin, steps in zip(found["powers"], found["steps"]):
        name, pair, value = stress.largest(steps)
        tag = f"{'m' if pin < 0 else 'p'}{abs(pin):02.0f}"
        print(f"{words}largest at {pin:+g} dBm: {name} {stress.PAIR_WORDS[pair]}")
        print(f"{figure}largest_v_{tag}dbm = {value:.4f}")
    for label, crossings in found["passes"].items():
        first = crossings[0]
        # devices across the same two nodes pass together, M3's gate-source with SG3's drain-source
        same = [crossing for crossing in crossings[1:] if crossing.pin_dbm - first.pin_dbm < SAME_DB]
        also = "".join(f", {crossing.device} {stress.PAIR_WORDS[crossing.pair]}" for crossing in same)
        print(f"{words}{stress.CROSSING_WORDS[label]}: {first.device} {stress.PAIR_WORDS[first.pair]}{also}")
        print(f"{figure}{label}_pin_dbm = {first.pin_dbm:.2f}")
    print(f"{figure}settle_drift_mv = {found['drift'] * 1e3:.3g}")
    print(f"{mode.name}: {found['runs']} powers in {seconds:.0f} s")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"stress: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1

    started_all = time.monotonic()
    run = decks.Run(folder, header)
    try:
        # The bench reads nominal devices: a mismatch sample is refused.
        if "mismatch" in Path(header).read_text(errors="replace"):
            raise MeasurementError("the header loads mismatch models; the stress bench runs nominal devices")

        # devices
        text = extracted_core(netlist)
        ports, devices = stress.extracted_mos(text, CELL)
        schematic = stress.schematic_mos(SCHEMATIC_CORE.read_text(),
                                         [path.read_text() for path in SCHEMATIC_LEAVES], CELL)
        names, dummies = stress.name_devices(devices, schematic)
        print(f"{len(devices)} MOS instances of the extracted {CELL} named as {len(set(names.values()))} "
              f"schematic devices, {len(dummies)} dummies with all terminals on one net")

        # the core arrives with its identical fingers folded into m (make extracted, lica/fold.py)
        dut = f".include {netlist}\n.include {MACRO}"

        nets = sorted({getattr(device, terminal) for device in schematic
                       for terminal in ("drain", "gate", "source")})
        vectors = stress.core_vectors(nets, chain_to_core(ports))

        found = {}
        for mode in MODES:
            started = time.monotonic()
            found[mode.name] = (sweep(run, dut, schematic, vectors, mode), time.monotonic() - started)
    except MeasurementError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    # report
    for mode in MODES:
        report(mode, *found[mode.name])
    print(f"total {time.monotonic() - started_all:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
