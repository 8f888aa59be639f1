"""Voltages across the MOS of the extracted core under a strong tone.

Each extracted finger is named by the schematic device whose nets it shares,
the peaks of |Vds|, |Vgs| and |Vgd| are read over the last two windows of a
transient, and the input power at which any device first passes a level is
interpolated between the stepped powers.
"""

from dataclasses import dataclass

import numpy as np

from lica.errors import MeasurementError
from lica.spicedata import read_table
from lica.tone import curve, require_resolution

# The thin oxide is rated at the top of the specification's supply range. The hard limit is
# BVDSSN013, the NMOS drain breakdown, at least 2.0 V in SG13G2 Process Specification Rev. 1.2,
# section 2.1 (NMOS); the PMOS figure in section 2.2 is larger (at least 2.2 V).
RATING_V = 1.32
BREAKDOWN_V = 2.0

# A node between two off transistors floats and follows leakage for microseconds (x1 between
# M1 and M2 in bypass drifts about 0.5 mV/ns with its pairs near 0.15 V). Pairs that stay
# under half the rating are far from every crossing, so their drift is not held against a record.
JUDGED_FROM_V = RATING_V / 2

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK_OXIDE = ("sg13_hv_nmos", "sg13_hv_pmos")
PAIRS = {"ds": ("drain", "source"), "gs": ("gate", "source"), "gd": ("gate", "drain")}
PAIR_WORDS = {"ds": "drain-source", "gs": "gate-source", "gd": "gate-drain"}
# the bench's log line for each crossing, which the datasheet reads back
CROSSING_WORDS = {"rating": f"rating {RATING_V:g} V first passed by",
                  "rating_signal": f"rating {RATING_V:g} V first passed, away from the supply, by",
                  "breakdown": f"breakdown {BREAKDOWN_V:g} V first passed by"}
GROUND = ("0", "gnd")

# 256 samples a period read a sine's peak 0.008 % low
SAMPLES_PER_PERIOD = 256


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def key(self):
        # drain and source are interchangeable in a layout, so they are matched as a set
        return self.model, self.gate, self.bulk, frozenset((self.drain, self.source))

    @property
    def dummy(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def nets(self):
        return f"d={self.drain} g={self.gate} s={self.source} b={self.bulk}"


# netlists

def logical_lines(text, comments=False):
    """Lines of a SPICE netlist with continuations joined; comments only if asked for."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if comments:
                lines.append(line)
            continue
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise MeasurementError(f"netlist: continuation '{line[:40]}' follows no element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element lines (as fields) of every .subckt, by lower-case name."""
    found = {}
    body = None
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2:
                raise MeasurementError("netlist: .subckt without a name")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            body = []
            found[fields[1].lower()] = (ports, body)
        elif head == ".ends":
            body = None
        elif body is not None:
            body.append(fields)
    return found


def mos_line(fields):
    """The Mos of an element line, or None where it is not a kit MOS."""
    if len(fields) < 6 or not fields[0].lower().startswith("x"):
        return None
    model = fields[5].lower()
    if model in THICK_OXIDE:
        raise MeasurementError(f"{fields[0]} is a thick-oxide {model}, which the thin-oxide rating does not cover")
    if model not in THIN_OXIDE:
        return None
    drain, gate, source, bulk = (net.lower() for net in fields[1:5])
    return Mos(fields[0], model, drain, gate, source, bulk)


def extracted_mos(text, cell):
    """Ports of cell and its MOS, one for each extracted finger."""
    found = subcircuits(text).get(cell)
    if found is None:
        raise MeasurementError(f"netlist holds no .subckt {cell}")
    ports, body = found
    devices = [device for device in map(mos_line, body) if device is not None]
    if not devices:
        raise MeasurementError(f"{cell} holds no MOS")
    return ports, devices


def schematic_mos(core_text, leaf_texts, cell):
    """Every MOS of cell's schematic, named as in the schematic (XM1 is M1).

    The leaves are flattened as Magic names the nets of the extraction: a net
    inside instance xinput is xinput_NET, and a port takes the net it meets.
    """
    core = subcircuits(core_text).get(cell)
    if core is None:
        raise MeasurementError(f"schematic holds no .subckt {cell}")
    leaves = {}
    for text in leaf_texts:
        leaves.update(subcircuits(text))

    devices = []
    for fields in core[1]:
        device = mos_line(fields)
        if device is not None:
            devices.append(device)
            continue
        leaf = leaves.get(fields[-1].lower())
        if leaf is None:
            continue
        instance = fields[0].lower()
        ports, body = leaf
        nets = [net.lower() for net in fields[1:-1]]
        if len(nets) != len(ports):
            raise MeasurementError(f"{fields[0]}: {len(nets)} nets for the {len(ports)} ports of {fields[-1]}")
        outer = dict(zip(ports, nets))
        for element in body:
            device = mos_line(element)
            if device is not None:
                devices.append(_flattened(device, instance, outer))

    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"schematic: MOS names {', '.join(repeated)} repeat across the leaves")
    return devices


def _flattened(device, instance, outer):
    def net(name):
        return outer.get(name, f"{instance}_{name}")

    name = device.name[1:] if device.name[0] in "xX" else device.name
    return Mos(name, device.model, net(device.drain), net(device.gate), net(device.source), net(device.bulk))


def name_devices(extracted, schematic):
    """Schematic name of each extracted MOS, and the dummies (all four terminals on one net)."""
    by_key = {}
    for device in schematic:
        by_key.setdefault(device.key(), []).append(device.name)
    names = {}
    dummies = []
    for device in extracted:
        found = by_key.get(device.key(), [])
        if len(found) == 1:
            names[device.name] = found[0]
        elif device.dummy:
            dummies.append(device.name)
        elif not found:
            raise MeasurementError(f"extracted {device.name} ({device.model}, {device.nets()}) matches no "
                                   "schematic MOS")
        else:
            raise MeasurementError(f"extracted {device.name} ({device.nets()}) matches {', '.join(found)}")
    missing = sorted({device.name for device in schematic} - set(names.values()))
    if missing:
        raise MeasurementError(f"schematic MOS {', '.join(missing)} not found in the extraction")
    return names, dummies


def merge_fingers(text, cell):
    """The netlist with the MOS lines of cell that agree in every field but the name as one line with m.

    A finger and its neighbour of opposite orientation differ in their
    drain and source, so they stay apart, and the merge changes nothing in
    the circuit.
    """
    lines = []
    groups = {}
    inside = False
    for line in logical_lines(text, comments=True):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and mos_line(fields) is not None:
            if any(field.lower().startswith("m=") for field in fields[6:]):
                raise MeasurementError(f"{fields[0]} already carries m")
            key = " ".join(fields[1:])
            if key in groups:
                groups[key][1] += 1
                continue
            groups[key] = [len(lines), 1]
        lines.append(line)
    if not groups:
        raise MeasurementError(f"no MOS of {cell} to merge")
    for position, count in groups.values():
        lines[position] += f" m={count}"
    return "\n".join(lines) + "\n"


def top_level(text):
    """Element lines (as fields) outside every .subckt."""
    found = []
    depth = 0
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0:
            found.append(fields)
    return found


def instance_of(elements, subckt):
    """Name and nets of the one instance of subckt among elements."""
    found = [fields for fields in elements if fields[0].lower().startswith("x") and fields[-1].lower() == subckt]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} instances of {subckt}, expected one")
    return found[0][0].lower(), [net.lower() for net in found[0][1:-1]]


def core_vectors(nets, chain):
    """ngspice vector of each net of the core, None for ground.

    chain lists the instances from the top down to the core, each as its
    name, the ports of its subcircuit and the nets that it connects to them.
    """
    vectors = {}
    for net in nets:
        level = len(chain)
        name = net
        while level > 0:
            instance, ports, connected = chain[level - 1]
            if name not in ports:
                break
            name = connected[ports.index(name)]
            level -= 1
        if level == 0 and name in GROUND:
            vectors[net] = None
        else:
            vectors[net] = "v(" + ".".join([item[0] for item in chain[:level]] + [name]) + ")"
    return vectors


# peaks

def read_record(path, vectors, stop):
    """A transient table of exactly these vectors that reaches stop."""
    _, data = read_table(path, min_rows=100, expect=["time", *vectors])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: record ends at {data['time'][-1]:g} s, short of {stop:g} s")
    return data


def window_peaks(time, values, freq, window, source):
    """Largest |values| over the window before the last one and over the last one."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 4:
        raise MeasurementError(f"{source}: time and signal differ in length or are too short")
    start = time[-1] - 2 * window
    if window <= 0 or start < time[0]:
        raise MeasurementError(f"{source}: record is shorter than two windows of {window:g} s")
    periods = int(round(2 * window * freq))
    require_resolution(time, start, freq, periods, source)
    first = max(np.searchsorted(time, start) - 3, 0)
    spline = curve(time[first:], values[first:])
    count = int(np.ceil(SAMPLES_PER_PERIOD * freq * window))
    level = np.abs(spline(start + np.arange(2 * count + 1) * (window / count)))
    return float(level[:count + 1].max()), float(level[count:].max())


def device_peaks(time, data, devices, vectors, freq, window, source):
    """Peaks (before, last) of each device and pair, with drain and source as the schematic has them.

    Every extracted finger of a device has the schematic device's nets, so
    the schematic devices are read and the fingers need no reading of their own.
    """
    def level(net):
        vector = vectors[net]
        if vector is None:
            return np.zeros_like(time)
        if vector not in data:
            raise MeasurementError(f"{source}: no vector {vector}")
        return data[vector]

    across = {}
    peaks = {}
    for device in devices:
        for pair, (first, second) in PAIRS.items():
            ends = (getattr(device, first), getattr(device, second))
            if ends[0] == ends[1]:
                peaks[(device.name, pair)] = (0.0, 0.0)
                continue
            if ends not in across:
                across[ends] = window_peaks(time, level(ends[0]) - level(ends[1]), freq, window, source)
            peaks[(device.name, pair)] = across[ends]
    if not peaks:
        raise MeasurementError(f"{source}: no device")
    return peaks


def drift(peaks, floor=0.0):
    """Device, pair and volts of the largest change of a peak between the last two windows.

    Only pairs whose peak reaches floor in either window are judged; with
    none, the device and pair are None and the change is 0.
    """
    judged = {key: value for key, value in peaks.items() if max(value) >= floor}
    if not judged:
        return None, None, 0.0
    (name, pair), (before, last) = max(judged.items(), key=lambda item: abs(item[1][1] - item[1][0]))
    return name, pair, abs(last - before)


def settled(peaks, tolerance, source, floor=0.0):
    """The last window's peaks, refused where any that reaches floor moved by more than tolerance."""
    name, pair, change = drift(peaks, floor)
    if change > tolerance:
        raise MeasurementError(f"{source}: the {PAIR_WORDS[pair]} peak of {name} moves {change * 1e3:.3g} mV "
                               f"between the last two windows, more than {tolerance * 1e3:g} mV, so the "
                               "record has not settled")
    return {key: last for key, (_, last) in peaks.items()}, change


def largest(peaks):
    """Device, pair and volts of the largest peak."""
    if not peaks:
        raise MeasurementError("stress: no peaks")
    (name, pair), value = max(peaks.items(), key=lambda item: item[1])
    if not np.isfinite(value):
        raise MeasurementError(f"stress: peak of {name} {pair} is {value}")
    return name, pair, value


# crossings

def thresholds(quiet, level, margin):
    """Level that each pair must pass: level, or margin above its voltage without a tone if that is higher.

    A device across the supply already sits at the rating at 1.32 V with no
    tone, so it counts only once the tone takes it margin above that.
    """
    return {key: max(level, value + margin) for key, value in quiet.items()}


def _check(powers, peaks, limits):
    powers = np.asarray(powers, dtype=float)
    if powers.ndim != 1 or powers.size < 2 or len(peaks) != powers.size:
        raise MeasurementError("stress: need two or more powers, each with its peaks")
    if not np.all(np.isfinite(powers)) or np.any(np.diff(powers) <= 0):
        raise MeasurementError("stress: input powers are not finite and strictly ascending")
    keys = set(limits)
    for step in peaks:
        if not keys <= set(step):
            raise MeasurementError("stress: a device and pair with a limit has no peak at one of the powers")
        if not all(np.isfinite(value) for value in step.values()):
            raise MeasurementError("stress: a peak is not finite")
    return powers


def passed_at_lowest(powers, peaks, limits):
    """Pairs over their limit at the lowest power."""
    _check(powers, peaks, limits)
    return sorted(key for key, limit in limits.items() if peaks[0][key] > limit)


@dataclass(frozen=True)
class Crossing:
    pin_dbm: float
    device: str
    pair: str


def crossings(powers, peaks, limits):
    """Input power at which each pair first passes its limit, linear in dBm between the steps, earliest first.

    peaks holds one dict of (device, pair) to volts for each power. A pair
    that does not pass within the steps is left out; one over its limit at
    the lowest power has no crossing to read and is refused.
    """
    powers = _check(powers, peaks, limits)
    early = passed_at_lowest(powers, peaks, limits)
    if early:
        name, pair = early[0]
        raise MeasurementError(f"stress: {name} {PAIR_WORDS[pair]} is over {limits[early[0]]:.3g} V already at "
                               f"{powers[0]:g} dBm")
    found = []
    for key in sorted(limits):
        excess = np.array([step[key] for step in peaks]) - limits[key]
        over = np.nonzero(excess > 0)[0]
        if over.size:
            i = over[0]
            pin = powers[i - 1] + (powers[i] - powers[i - 1]) * -excess[i - 1] / (excess[i] - excess[i - 1])
            found.append(Crossing(float(pin), *key))
    return sorted(found, key=lambda crossing: crossing.pin_dbm)


def first_crossing(powers, peaks, limits):
    """The earliest of crossings(), or None where no pair passes within the steps."""
    found = crossings(powers, peaks, limits)
    return found[0] if found else None


# decks

BYPASS_OFF = "vbyp byp_in 0 0\n"
BYPASS_ON = "vbyp byp_in 0 {vdd}\n"


def bypass_deck(body):
    """A single-tone deck body with BYP driven high instead of low, refused where its BYP source is not the one line."""
    if body.count(BYPASS_OFF) != 1 or "vbyp" in body.replace(BYPASS_OFF, ""):
        raise MeasurementError("stress: the deck does not drive BYP low from one source 'vbyp byp_in 0 0'")
    return body.replace(BYPASS_OFF, BYPASS_ON)
