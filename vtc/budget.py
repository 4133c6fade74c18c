"""Converter sizing budget"""

import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vtc.limits.toml"
CONFIG = ROOT / "signoff" / "vtc.toml"
SCHEMATIC = ROOT / "cells" / "vtc_ramp.spice"
HOLD = ROOT / "cells" / "vtc_hold.spice"
COMPARATOR = ROOT / "cells" / "vtc_comparator.spice"
BIAS = ROOT / "cells" / "vtc_bias.spice"
EXTRACTED_HOLD = ROOT / "build" / "extracted" / "vtc_hold.spice"
MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous"

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Spread of a 30-seed sigma allowed against the budget's
MONTE_CARLO_AGREEMENT = 0.30

MODEL_NAMES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Plates of each half's C_H in vtc_hold, B first
HALVES = {"p": ("BP", "TP"), "n": ("BN", "TN")}

# SPICE scale factors that an extracted capacitance may carry
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CAPACITANCE = re.compile(rf"({NUMBER})([fpnum]?)f?", re.I)

# Units of the specification's rows, in SI; percent and dB stay as they are
UNITS = {"": 1.0, "%": 1.0, "dB": 1.0, "dBc": 1.0, "LSB": 1.0, "ns": 1e-9, "mV": 1e-3, "uA": 1e-6, "nA": 1e-9,
         "Mohm": 1e6, "MS/s": 1e6}

# Significant digits of a derived bound as written in signoff/vtc.toml
BOUND_DIGITS = 3


class BudgetError(Exception):
    """An input of the budget is missing or cannot be read."""


# Voltage-to-Time Converter thesis, chapter 4

def ktc_capacitance(bits, full_scale, temperature):
    """Least sampling capacitance whose kT/C stays under the quantisation noise (equation 4.3)."""
    return 12 * 2 ** (2 * bits) * BOLTZMANN * temperature / full_scale**2


def settling_resistance(time, bits, capacitance):
    """Greatest track-mode resistance that settles to half an LSB in the given time (equation 4.8)."""
    return time / (math.log(2 ** (bits + 1)) * capacitance)


def jitter_snr(frequency, jitter):
    """Jitter-limited SNR in dB of a full-scale sine (equation 4.5)."""
    return -20 * math.log10(2 * math.pi * frequency * jitter)


def jitter_for_snr(frequency, snr):
    """Greatest rms jitter that keeps the given SNR (equation 4.5 solved for the jitter)."""
    return 10 ** (-snr / 20) / (2 * math.pi * frequency)


def ramp_noise(transconductance, time, capacitance, temperature, gamma):
    """Rms noise voltage that a current source integrates on its capacitor (equation 4.16)."""
    return math.sqrt(2 * BOLTZMANN * temperature * gamma * transconductance * time) / capacitance


def ramp_noise_bits(full_scale, capacitance, transconductance, time, temperature, gamma):
    """Resolution whose quantisation noise equals the ramp noise (equation 4.17)."""
    ratio = (full_scale * capacitance) ** 2 / (24 * BOLTZMANN * temperature * gamma * transconductance * time)
    return 0.5 * math.log2(ratio)


def quantisation_noise(full_scale, bits):
    """Rms quantisation noise of an ideal converter (equation 4.2)."""
    return full_scale / 2**bits / math.sqrt(12)


def thesis_sfdr(current, resistance, gain, amplitude):
    """SFDR estimate in dB from the ramp's output resistance (equation 5.16)."""
    return 20 * math.log10(2 * current * resistance * 10 ** (gain / 20) / amplitude)


def ramp_hd2(amplitude, current, resistance):
    """Second harmonic in dBc of a ramp whose current falls with voltage as 1/R."""
    # A sine of peak A through the quadratic term of equation 4.13 gives half its
    # peak ratio A/(2 I R) at twice the frequency
    return 20 * math.log10(amplitude / (4 * current * resistance))


# Specification

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def kelvin(self):
        return self.temp + ZERO_CELSIUS


@dataclass
class Spec:
    corners: list
    rows: dict

    def bound(self, name, key):
        """A row's min or max, in SI units (percent and dB as written)."""
        row = self.rows.get(name)
        if row is None or key not in row:
            raise BudgetError(f"the specification has no {key} for row {name}")
        value = row[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BudgetError(f"row {name} has a {key} that is not a number: {value!r}")
        unit = row.get("unit", "")
        if unit not in UNITS:
            raise BudgetError(f"row {name} has the unknown unit {unit!r}")
        return float(value) * UNITS[unit]


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError as error:
        raise BudgetError(f"{path} is missing") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path} cannot be read: {error}") from error


def read_corners(table, path):
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(
                name=str(entry["name"]),
                process=str(entry["process"]),
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=str(entry.get("res", "nom")),
                cap=str(entry.get("cap", "nom")),
            ))
        except (KeyError, TypeError, ValueError) as error:
            raise BudgetError(f"{path} has a corner that cannot be read: {entry!r}") from error
    return corners


def read_spec(limits=LIMITS, config=CONFIG):
    """Read the locked specification and the project's own corners and rows."""
    locked = read_toml(limits)
    rows = {}
    for entry in locked.get("spec", []):
        if "name" not in entry:
            raise BudgetError(f"{limits} has a row without a name")
        rows[entry["name"]] = entry
    corners = read_corners(locked, limits)
    if not corners or not rows:
        raise BudgetError(f"{limits} has no corners or no rows")

    # Own corners and rows add to the locked ones and never replace them
    if config is not None:
        own = read_toml(config)
        corners += read_corners(own, config)
        for entry in own.get("spec", []):
            if entry.get("name") in rows:
                raise BudgetError(f"{config} repeats the locked row {entry['name']}")
            if "name" in entry:
                rows[entry["name"]] = entry

    for corner in corners:
        if corner.cap not in ("nom", "high", "low"):
            raise BudgetError(f"corner {corner.name} has an unknown cap {corner.cap!r}")
    return Spec(corners, rows)


# Kit

@dataclass
class Kit:
    vth_coefficient: dict
    mim_mismatch: float
    mim_area: dict
    mim_edge: dict

    def unit_capacitance(self, side, cap):
        """Capacitance of a square cap_mim_m3_1 unit, area and edge together."""
        drawn = side + self.mim_edge[cap]
        return self.mim_area[cap] * drawn**2


def model_parameter(text, name, path):
    match = re.search(rf"^\s*(?:\.param\s+|\+\s*){re.escape(name)}\s*=\s*({NUMBER})\s*(?:;|$)", text, re.M)
    if not match:
        raise BudgetError(f"{path} has no number for {name}")
    return float(match[1])


def corner_parameter(text, name, path):
    # The kit writes corner values as {nominal+corner_factor*shift}, and signoff
    # runs every corner with corner_factor=1
    pattern = rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
    match = re.search(pattern, text, re.M)
    if not match:
        raise BudgetError(f"{path} has no corner value for {name}")
    return float(match[1]) + float(match[2])


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError as error:
        raise BudgetError(f"{path} is missing") from error


def read_kit(pdk_root=None):
    """Read the mismatch and MIM coefficients from the kit's continuous models."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BudgetError("PDK_ROOT is not set")
    folder = Path(pdk_root) / MODELS

    path = folder / "models_global.spice"
    text = read_text(path)
    vth = {kind: model_parameter(text, f"sw_mm_vth0_{model}", path) for kind, model in MODEL_NAMES.items()}
    mim_mismatch = model_parameter(text, "sw_mm_cmim", path)

    area, edge = {}, {}
    for cap in ("nom", "high", "low"):
        path = folder / f"parameters_cap_{cap}.spice"
        text = read_text(path)
        area[cap] = corner_parameter(text, "sw_cap_mim_ca", path)
        edge[cap] = corner_parameter(text, "sw_cap_mim_dw", path) * 1e6
    return Kit(vth, mim_mismatch, area, edge)


# Drawn ramp mirrors

@dataclass
class Group:
    kind: str
    drain: str
    devices: list = field(default_factory=list)

    @property
    def area(self):
        return sum(width * length for width, length in self.devices)

    @property
    def strength(self):
        return sum(width / length for width, length in self.devices)


def device_lines(path):
    """Yield the number, nets, kind and w and l of every kit device line of a schematic."""
    text = read_text(path)
    kinds = {model: kind for kind, model in MODEL_NAMES.items()}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue

        # Skip the filter capacitors, which have two terminals
        if len(words) >= 4 and words[3] == MIM_MODEL:
            continue
        if len(words) < 6 or words[5] not in kinds:
            raise BudgetError(f"{path}:{number} is not a kit device line: {line.strip()}")
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError) as error:
            raise BudgetError(f"{path}:{number} has no w and l: {line.strip()}") from error
        yield number, words[1:4], kinds[words[5]], width, length


def read_mirrors(path=SCHEMATIC):
    """Collect the mirror devices of each drain net of the vtc_ramp schematic."""
    mirror_gates = {"nfet": ("IBIAS", "VSS"), "pfet": ("pgate", "VDD")}
    groups = {}
    for _, (drain, gate, source), kind, width, length in device_lines(path):
        if (gate, source) != mirror_gates[kind] or drain == gate:
            continue
        groups.setdefault((kind, drain), Group(kind, drain)).devices.append((width, length))
    return groups


def read_hold(path=HOLD):
    """Read the side and count of the square MIM units of each half's C_H from the vtc_hold schematic."""
    text = read_text(path)
    halves = {"BP": [], "BN": []}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if len(words) < 4 or words[3] != MIM_MODEL:
            raise BudgetError(f"{path}:{number} is not a {MIM_MODEL} line: {line.strip()}")
        sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError) as error:
            raise BudgetError(f"{path}:{number} has no w and l: {line.strip()}") from error
        if words[1] in halves:
            halves[words[1]].append((width, length))
    sizes = {size for units in halves.values() for size in units}
    counts = {net: len(units) for net, units in halves.items()}
    if 0 in counts.values():
        raise BudgetError(f"{path} has no unit with its top plate on {[net for net, count in counts.items() if not count]}")
    if len(set(counts.values())) != 1:
        raise BudgetError(f"{path} gives the halves unequal unit counts {counts}")
    if len(sizes) != 1 or len({side for size in sizes for side in size}) != 1:
        raise BudgetError(f"{path} has units of more than one size, or units that are not square: {sorted(sizes)}")
    return sizes.pop()[0], counts["BP"]


def read_wiring(path=EXTRACTED_HOLD):
    """Sum the wiring capacitance across each half's C_H, B to T, in an extracted vtc_hold.

    The MIM units are device lines and are left to LVS. Any other element, a
    capacitor line that does not read as two nets and a value, or a half with no
    wiring at all means that the netlist is not the extraction it should be.
    """
    text = read_text(path)
    wiring = {half: 0.0 for half in HALVES}
    found = {half: 0 for half in HALVES}
    opened = closed = False
    last = ""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            missing = [net for plates in HALVES.values() for net in plates if net not in words[2:]]
            if len(words) < 2 or words[1] != "vtc_hold" or missing:
                raise BudgetError(f"{where} is not the vtc_hold subcircuit with ports BP, TP, BN and TN: {line.strip()}")
            opened = True
        elif first == ".ends":
            closed = opened
        elif first.startswith("+"):
            if last != "x":
                raise BudgetError(f"{where} continues a line that is not a device line: {line.strip()}")
            continue
        elif first.startswith("x"):
            pass
        elif first.startswith("c"):
            match = CAPACITANCE.fullmatch(words[3]) if len(words) == 4 else None
            if match is None:
                raise BudgetError(f"{where} is not a capacitor between two nets: {line.strip()}")
            if not opened or closed:
                raise BudgetError(f"{where} lies outside the vtc_hold subcircuit: {line.strip()}")
            value = float(match[1]) * SCALES[match[2].lower()]
            if not 0 < value < 1e-9:
                raise BudgetError(f"{where} holds a capacitance out of range: {line.strip()}")
            for half, plates in HALVES.items():
                if set(words[1:3]) == set(plates):
                    wiring[half] += value
                    found[half] += 1
        else:
            raise BudgetError(f"{where} is neither a device, a capacitor nor a subcircuit line: {line.strip()}")
        last = first[0]
    if not opened or not closed:
        raise BudgetError(f"{path} holds no whole vtc_hold subcircuit")
    for half, (bottom, top) in HALVES.items():
        if not found[half]:
            raise BudgetError(f"{path} holds no capacitance between {bottom} and {top}")
    return wiring


@dataclass
class Comparator:
    pair_area: float
    load_area: float
    current: float


def read_comparator(path=COMPARATOR, icmp=10e-6):
    """Read the pair and load gate areas and the bias currents from the vtc_comparator schematic.

    The bias mirror copies ICMP into the tail and the gain stage in the
    ratio of its groups' W/L, so the comparator draws ICMP times the sum of
    the groups' strengths over the diode's.
    """
    pair = {"INP": 0.0, "INN": 0.0}
    load = {"a": 0.0, "o1": 0.0}
    bias = {}
    for _, (drain, gate, source), kind, width, length in device_lines(path):
        if kind == "nfet" and gate in pair and source == "tail":
            pair[gate] += width * length
        elif kind == "pfet" and gate == "a" and drain in load and source == "VDD":
            load[drain] += width * length
        elif kind == "nfet" and gate == "ICMP" and source == "VSS":
            bias[drain] = bias.get(drain, 0.0) + width / length
    for name, areas in (("input pair", pair), ("load mirror", load)):
        if 0 in areas.values() or len(set(areas.values())) != 1:
            raise BudgetError(f"{path} gives the {name} unequal or missing halves {areas}")
    if "ICMP" not in bias or len(bias) < 2:
        raise BudgetError(f"{path} has no ICMP diode with mirror outputs, only {sorted(bias)}")
    current = icmp * sum(bias.values()) / bias["ICMP"]
    return Comparator(pair["INP"], load["a"], current)


BIAS_OUTPUTS = ("ICMP", "IDLY")


def read_bias(path=BIAS):
    """Read the ratio of each vtc_bias output to the current of its IBOUT diode from its schematic."""
    strengths = {}
    for _, (drain, gate, source), kind, width, length in device_lines(path):
        if kind == "pfet" and source == "VDD" and drain in ("IBOUT",) + BIAS_OUTPUTS:
            strengths[drain] = strengths.get(drain, 0.0) + width / length
    missing = [net for net in ("IBOUT",) + BIAS_OUTPUTS if net not in strengths]
    if missing:
        raise BudgetError(f"{path} has no p-channel devices from VDD to {', '.join(missing)}")
    return {net: strengths[net] / strengths["IBOUT"] for net in BIAS_OUTPUTS}


# Design inputs

@dataclass
class Design:
    bits: int = 10
    # Voltage-to-Time Converter thesis, section 5.1.2: settle two bits finer
    settling_bits: int = 12
    half_swing: float = 1.0
    amplitude: float = 0.5
    pedestal: float = 1.4
    ibias: float = 10e-6

    # Hold capacitor of each half, and the extracted wiring across it by half
    unit_side: float = 9.6
    units: int = 11
    wiring: dict = None

    # Timing from CLK rising, and the parts of a conversion
    sample: float = 50e-9
    start: float = 57e-9
    delay_tt: float = 30e-9
    loading: float = 2.5e-9
    comparator_delay: float = 10.5e-9
    track_floor: float = 15e-9

    # Track-mode path, source to reference, at the bounds of rows
    # switch_input_ron and switch_reference_ron
    source_resistance: float = 50.0
    input_switch: float = 250.0
    reference_switch: float = 350.0

    # FFT bench tone and the jitter that the datasheet allows on CLK
    fft_cycles: int = 31
    fft_points: int = 64
    clock_jitter: float = 10e-12

    # 2 I_D / g_m of the mirror devices in the operating point of
    # cells/vtc_ramp.spice at tt, 10 uA a unit
    effective_overdrive: dict = field(default_factory=lambda: {"nfet": 0.492, "pfet": 0.474})
    gamma: float = 2 / 3

    # Comparator noise target, and the pair and load of vtc_comparator; the
    # areas and the current come from its schematic
    comparator_noise: float = 200e-6
    pair_kind: str = "nfet"
    pair_area: float = 100.0
    load_kind: str = "pfet"
    load_area: float = 25.0
    comparator_current: float = 140e-6

    # g_m of a load half over g_m of a pair half in the operating point of
    # cells/vtc_comparator.spice at tt with both inputs at 1.5 V (0.125 at ff
    # and 0.136 at ss)
    load_gm_ratio: float = 0.131

    # Other blocks' mean current and the error budget's distortion lines
    phases_current: float = 50e-6
    coupling_hd2: float = -70.0
    hd2_line: float = -70.0

    # Mirror chains from IBIAS to each ramp output, as (kind, reference, output)
    source_chain: tuple = (("nfet", "nr", "np"), ("pfet", "pr", "ps"))
    sink_chain: tuple = (("nfet", "nr", "ns"),)
    p_reference: tuple = ("nfet", "np")

    # Branches drawn from VDD, each a mirror group of vtc_ramp
    branches: tuple = (
        ("ramp source, BP", ("pfet", "ps")),
        ("ramp sink, BN", ("nfet", "ns")),
        ("IBIAS reference", ("nfet", "nr")),
        ("p mirror reference", ("nfet", "np")),
        ("p cascode bias", ("nfet", "nc")),
        ("n cascode bias", ("pfet", "pn")),
        ("IBOUT, vtc_bias reference", ("nfet", "nb")),
        ("p steering on level, gp", ("nfet", "gp")),
        ("n steering on level, gn", ("pfet", "gna")),
    )

    # vtc_bias outputs over its IBOUT current, read from its schematic
    bias_ratios: dict = field(default_factory=lambda: {"ICMP": 1.0, "IDLY": 1.0})

    # Capacitance of outp and outn with START high: an AC run of
    # cells/vtc_ramp.spice at tt gives 143 fF and 26 fF, and the extracted
    # wiring adds 102 fF and 40 fF
    drain_capacitance: dict = field(default_factory=lambda: {"p": 245e-15, "n": 66e-15})

    # I_D / g_ds of one ps and one ns unit in the operating point of
    # cells/vtc_ramp.spice at tt, each cascode line's sensitivity
    early_voltage: dict = field(default_factory=lambda: {"p": 27.4, "n": 8.5})


# Budget lines

@dataclass
class Line:
    quantity: str
    value: float
    bound: float
    sense: str
    unit: str
    scale: float = 1.0
    where: str = ""
    source: str = ""

    @property
    def part(self):
        return self.bound is None

    @property
    def margin(self):
        if self.part:
            return None
        return self.bound - self.value if self.sense == "max" else self.value - self.bound

    @property
    def holds(self):
        return self.part or self.margin >= 0

    def cells(self):
        def number(value):
            return f"{value / self.scale:.4g} {self.unit}".strip()

        if self.part:
            return [self.quantity, self.where, number(self.value), "", "", "part", self.source]
        relation = "<=" if self.sense == "max" else ">="
        return [
            self.quantity,
            self.where,
            number(self.value),
            f"{relation} {number(self.bound)}",
            number(self.margin),
            "ok" if self.holds else "FAIL",
            self.source,
        ]


def written_bound(value, sense, digits=BOUND_DIGITS):
    """A bound rounded to a few significant digits toward the tighter side, as a row writes it."""
    if value == 0 or not math.isfinite(value):
        raise BudgetError(f"a derived bound of {value} cannot be written")
    scale = 10 ** (digits - 1 - math.floor(math.log10(abs(value))))
    rounded = math.floor(value * scale) if sense == "max" else math.ceil(value * scale)
    return round(rounded / scale, 12)


def part(quantity, value, unit, scale=1.0, where="", source=""):
    return Line(quantity, value, None, "", unit, scale, where, source)


def worst(lines):
    """Keep the line with the least margin, the first of equals."""
    return min(lines, key=lambda line: line.margin / abs(line.bound) if line.bound else line.margin)


class Budget:
    def __init__(self, spec, kit, mirrors, design=None):
        self.spec = spec
        self.kit = kit
        self.mirrors = mirrors
        self.design = design or Design()
        self.period = 1 / spec.bound("sample_rate", "min")

    def group(self, kind, drain):
        found = self.mirrors.get((kind, drain))
        if found is None or not found.devices:
            raise BudgetError(f"the schematic has no {kind} mirror devices on {drain}")
        return found

    # Currents

    def gain(self, chain):
        result = 1.0
        for kind, reference, output in chain:
            result *= self.group(kind, output).strength / self.group(kind, reference).strength
        return result

    def branch_current(self, kind, drain):
        if kind == "nfet":
            return self.design.ibias * self.group(kind, drain).strength / self.group("nfet", "nr").strength
        reference = self.branch_current(*self.design.p_reference)
        return reference * self.group(kind, drain).strength / self.group("pfet", "pr").strength

    @property
    def source_current(self):
        return self.design.ibias * self.gain(self.design.source_chain)

    @property
    def sink_current(self):
        return self.design.ibias * self.gain(self.design.sink_chain)

    # Hold capacitor and timing at a corner

    def hold(self, corner):
        return self.design.units * self.kit.unit_capacitance(self.design.unit_side, corner.cap)

    def wired_hold(self, corner, half):
        """One half's C_H with the extracted wiring across it, when the budget has it."""
        wiring = self.design.wiring or {}
        return self.hold(corner) + wiring.get(half, 0.0)

    def slope(self, corner, half):
        current = self.source_current if half == "p" else self.sink_current
        return current / self.wired_hold(corner, half)

    @property
    def hold_source(self):
        return "MIM and extracted wiring" if self.design.wiring else "MIM units alone"

    def delay(self, corner):
        # The delay stage charges a MIM unit from IBIAS, so D follows C / I
        nominal = self.kit.unit_capacitance(self.design.unit_side, "nom")
        return self.design.delay_tt * self.kit.unit_capacitance(self.design.unit_side, corner.cap) / nominal

    def settling_bound(self, corner):
        """Greatest track-mode resistance that settles in the track phase on the larger C_H of a corner."""
        design = self.design
        return settling_resistance(design.sample - self.delay(corner), design.settling_bits,
                                   max(self.wired_hold(corner, half) for half in HALVES))

    def longest_ramp(self, corner, current):
        return (self.design.half_swing + self.design.pedestal) * self.hold(corner) / (2 * current)

    def transconductance(self, kind, current):
        return 2 * current / self.design.effective_overdrive[kind]

    # Mismatch

    def stage_sigma(self, kind, reference, output):
        """Sigma of one mirror stage's current ratio, as a fraction."""
        coefficient = self.kit.vth_coefficient[kind]
        gm_over_id = 2 / self.design.effective_overdrive[kind]
        areas = (self.group(kind, reference).area, self.group(kind, output).area)
        return gm_over_id * coefficient * math.sqrt(sum(1 / area for area in areas))

    def chain_weights(self, chain):
        # Each group's threshold error moves the chain's gain by -gm/Id on the
        # output side and +gm/Id on the reference side
        weights = {}
        for kind, reference, output in chain:
            gm_over_id = 2 / self.design.effective_overdrive[kind]
            weights[(kind, output)] = weights.get((kind, output), 0) - gm_over_id
            weights[(kind, reference)] = weights.get((kind, reference), 0) + gm_over_id
        return weights

    def weighted_sigma(self, weights):
        variance = 0.0
        for (kind, drain), weight in weights.items():
            variance += (weight * self.kit.vth_coefficient[kind]) ** 2 / self.group(kind, drain).area
        return math.sqrt(variance)

    def chain_sigma(self, chain):
        return self.weighted_sigma(self.chain_weights(chain))

    def current_match_sigma(self):
        # The shared reference cancels between the halves
        weights = self.chain_weights(self.design.source_chain)
        for key, weight in self.chain_weights(self.design.sink_chain).items():
            weights[key] = weights.get(key, 0) - weight
        return self.weighted_sigma({key: weight for key, weight in weights.items() if weight})

    def hold_match_sigma(self):
        drawn = self.design.unit_side + self.kit.mim_edge["nom"]
        unit = self.kit.mim_mismatch / drawn
        return math.sqrt(2) * unit / math.sqrt(self.design.units)

    def slope_sigma(self):
        return math.hypot(self.current_match_sigma(), self.hold_match_sigma())

    def drawn_slope_error(self):
        return self.gain(self.design.source_chain) / self.gain(self.design.sink_chain) - 1

    def offset_sigma(self):
        design = self.design
        pair = self.kit.vth_coefficient[design.pair_kind] * math.sqrt(2 / design.pair_area)
        load = self.kit.vth_coefficient[design.load_kind] * math.sqrt(2 / design.load_area) * design.load_gm_ratio
        return math.hypot(pair, load)

    # Noise and distortion

    def noise_power(self, corner):
        """Differential noise power of kT/C, ramp and comparator at a corner, in V^2."""
        design = self.design
        hold = self.hold(corner)
        sampled = 2 * BOLTZMANN * corner.kelvin / hold
        ramp = sum(
            ramp_noise(self.transconductance(kind, current), self.longest_ramp(corner, current), hold,
                       corner.kelvin, design.gamma) ** 2
            for kind, current in (("pfet", self.source_current), ("nfet", self.sink_current))
        )
        return sampled + ramp + design.comparator_noise**2

    def rout_floor(self):
        return min(self.spec.bound("ramp_source_rout", "min"), self.spec.bound("ramp_sink_rout", "min"))

    def ramp_distortion(self, resistance):
        return ramp_hd2(self.design.amplitude, min(self.source_current, self.sink_current), resistance)

    def distortion_power(self, signal):
        lines = (self.ramp_distortion(self.rout_floor()), self.design.coupling_hd2)
        return signal * sum(10 ** (line / 10) for line in lines)

    # Steered ramp

    def steer_room(self):
        """Distortion power, over the signal's, that the sfdr row leaves after the distortion lines."""
        signal = (2 * self.design.amplitude) ** 2 / 2
        return 10 ** (-self.spec.bound("sfdr", "min") / 10) - self.distortion_power(signal) / signal

    def steer_allowance(self):
        """HD2 amplitude, as a ratio, left to each of the steered ramps and the comparator's bias.

        The room that the sfdr row leaves after the distortion lines is split
        in amplitude between the ramps and the comparator's bias line. The
        crossing takes the mean of the two halves' time errors, so each half
        may use the ramps' whole share.
        """
        room = self.steer_room()
        if room <= 0:
            raise BudgetError("the distortion lines leave no room under the sfdr row for the steered ramp")
        return math.sqrt(room) / 2

    def steer_bounds(self):
        """Bounds of the steer bench's rows and the ramp bench's drain bows, as {row: (sense, value, unit)}."""
        design, corners = self.design, self.spec.corners
        allowance = self.steer_allowance()
        hold = min(self.hold(corner) for corner in corners)

        # A quadratic part q A^2 on the start moves the time by half of it at
        # twice the input frequency, against a fundamental of A
        # - a drain step's part moves B by C_d / C_H of it, and so does the
        #   bow of the drain's DC level over B's swing
        # - a cascode line's part moves the current by 1 / V_A a volt over
        #   the whole ramp, whose middle lasts pedestal / half swing times
        #   the fundamental's peak
        # - ICMP's part moves the comparator's delay in proportion, on the
        #   steepest ramp's fundamental of half swing / (2 S)
        bounds = {}
        for half in HALVES:
            bounds[f"steer_hd2_{half}"] = ("max", 20 * math.log10(allowance), "dBc")
            curve = 2 * design.amplitude * allowance * hold / design.drain_capacitance[half]
            bounds[f"steer_step_curve_{half}"] = ("max", curve / 1e-3, "mV")
            bounds[f"ramp_drain_bow_{half}"] = ("max", curve / 1e-3, "mV")
        for half, line in (("p", "pcas"), ("n", "ncas")):
            curve = 2 * design.half_swing / design.pedestal * design.early_voltage[half] * allowance
            bounds[f"steer_{line}_curve"] = ("max", curve / 1e-3, "mV")
        fundamental = min(design.half_swing / (2 * self.slope(corner, half)) for corner in corners for half in HALVES)
        icmp = self.branch_current("nfet", "nb") * design.bias_ratios["ICMP"]
        curve = 2 * fundamental * allowance * icmp / design.comparator_delay
        bounds["steer_icmp_curve"] = ("max", curve / 1e-9, "nA")
        return bounds

    # Table

    def lines(self):
        design, spec = self.design, self.spec
        corners = spec.corners
        lines = []

        # kT/C
        lines.append(worst([
            Line("C_H against kT/C, 10 bits on a 1 V pp half", self.hold(corner),
                 ktc_capacitance(design.bits, design.half_swing, corner.kelvin), "min", "fF", 1e-15,
                 corner.name, "eq. 4.3")
            for corner in corners
        ]))

        # Track-mode settling
        resistance = design.source_resistance + design.input_switch + design.reference_switch
        lines.append(worst([
            Line(f"track-mode R, {design.settling_bits}-bit settling", resistance, self.settling_bound(corner),
                 "max", "ohm", 1, corner.name, f"eq. 4.8, {self.hold_source}")
            for corner in corners
        ]))

        # Jitter against the noise target
        signal = (2 * design.amplitude) ** 2 / 2
        target = signal / 10 ** (spec.bound("sndr", "min") / 10)
        frequency = design.fft_cycles / design.fft_points / self.period
        jitter_lines = []
        for corner in corners:
            left = target - self.noise_power(corner) - self.distortion_power(signal)
            allowed = jitter_for_snr(frequency, 10 * math.log10(signal / left)) if left > 0 else 0.0
            jitter_lines.append(Line(f"CLK jitter at {frequency / 1e6:.3g} MHz for SNDR", design.clock_jitter,
                                     allowed, "max", "ps", 1e-12, corner.name, "eq. 4.5"))
        lines.append(worst(jitter_lines))

        # Ramp current noise on each half
        bound = quantisation_noise(design.half_swing, design.bits)
        for half, kind, current in (("p", "pfet", self.source_current), ("n", "nfet", self.sink_current)):
            lines.append(worst([
                Line(f"ramp noise, {half} half, longest ramp",
                     ramp_noise(self.transconductance(kind, current), self.longest_ramp(corner, current),
                                self.hold(corner), corner.kelvin, design.gamma),
                     bound, "max", "uV", 1e-6, corner.name, "eq. 4.16, 4.17")
                for corner in corners
            ]))

        # Time range and the conversion window
        # The steeper half bounds the range and the shallower one the conversion
        lines.append(worst([
            Line("time range C_H x 1 V / I_R", 1.0 / max(self.slope(corner, half) for half in HALVES),
                 spec.bound("time_range", "min"), "min", "ns", 1e-9, corner.name,
                 f"row time_range, {self.hold_source}")
            for corner in corners
        ]))
        swing = design.half_swing + design.pedestal
        lines.append(worst([
            Line("longest conversion in its window",
                 swing / (2 * min(self.slope(corner, half) for half in HALVES)) + design.loading
                 + design.comparator_delay,
                 self.period + self.delay(corner) - design.start, "max", "ns", 1e-9, corner.name,
                 f"window 100 ns + D - START, {self.hold_source}")
            for corner in corners
        ]))
        lines.append(worst([
            Line("track phase", design.sample - self.delay(corner), design.track_floor, "min", "ns", 1e-9,
                 corner.name, "floor")
            for corner in corners
        ]))

        # Distortion
        lines.append(Line("HD2 at the rout row floor", self.ramp_distortion(self.rout_floor()), design.hd2_line,
                          "max", "dBc", 1, "", "A / (4 I_R R)"))
        lines.append(Line("SFDR of the distortion lines", -10 * math.log10(self.distortion_power(signal) / signal),
                          spec.bound("sfdr", "min"), "min", "dB", 1, "", "row sfdr"))

        # Steered ramp rows, derived from what the sfdr row leaves
        room = self.steer_room()
        lines.append(Line("room under the sfdr row for the steered ramp", 1e6 * room, 0.0, "min", "ppm", 1, "",
                          "row sfdr"))
        if room > 0:
            for row, (sense, value, unit) in self.steer_bounds().items():
                relation = "<=" if sense == "max" else ">="
                lines.append(part(f"  row {row} {relation}", value, unit, 1, "", "steer bench"))

        # Slope mismatch stage by stage
        for label, chain in (("p", self.design.source_chain), ("n", self.design.sink_chain)):
            for kind, reference, output in chain:
                lines.append(part(f"  stage {reference} to {output}", 100 * self.stage_sigma(kind, reference, output),
                                  "%", 1, "mismatch", f"{label} chain"))
            lines.append(Line(f"{label} chain current ratio sigma", 100 * self.chain_sigma(chain),
                              spec.bound("slope_mismatch_sigma", "max"), "max", "%", 1, "mismatch",
                              "sum of stages"))
        lines.append(Line("source against sink sigma", 100 * self.current_match_sigma(),
                          spec.bound("slope_mismatch_sigma", "max"), "max", "%", 1, "mismatch", "nr cancels"))
        lines.append(Line("C_H against C_H sigma", 100 * self.hold_match_sigma(),
                          spec.bound("slope_mismatch_sigma", "max"), "max", "%", 1, "mismatch", "sw_mm_cmim"))
        lines.append(Line("slope mismatch sigma", 100 * self.slope_sigma(),
                          spec.bound("slope_mismatch_sigma", "max"), "max", "%", 1, "mismatch",
                          "row slope_mismatch_sigma"))
        lines.append(Line("drawn slope ratio error", 100 * abs(self.drawn_slope_error()),
                          spec.bound("ramp_current_mismatch", "max"), "max", "%", 1, "", "W/L of the schematic"))
        systematic = spec.bound("ramp_current_mismatch", "max")
        lines.append(Line("systematic plus three sigma", systematic + 300 * self.slope_sigma(),
                          spec.bound("slope_mismatch", "max"), "max", "%", 1, "mismatch", "row slope_mismatch"))
        lines.append(Line("comparator offset sigma", self.offset_sigma(), spec.bound("comparator_offset", "max"),
                          "max", "mV", 1e-3, "mismatch", "vtc_comparator"))
        lines.append(Line("comparator current", design.comparator_current, spec.bound("comparator_current", "max"),
                          "max", "uA", 1e-6, "static", "vtc_comparator"))

        # Current budget
        total = 0.0
        for name, (kind, drain) in design.branches:
            current = self.branch_current(kind, drain)
            total += current
            lines.append(part(f"  {name}", current, "uA", 1e-6, "", "vtc_ramp"))
        ibout = self.branch_current("nfet", "nb")
        for name, current, source in (("comparator and its bias", design.comparator_current, "vtc_comparator"),
                                      ("delay stage source, IDLY", ibout * design.bias_ratios["IDLY"], "vtc_bias"),
                                      ("phases, bootstrap, drivers", design.phases_current, "target")):
            total += current
            lines.append(part(f"  {name}", current, "uA", 1e-6, "", source))
        lines.append(Line("supply current", total, spec.bound("supply_current", "max"), "max", "uA", 1e-6,
                          "", "row supply_current"))
        return lines


# Figures of a sign-off run

def read_figures(path):
    """Read signoff's values.csv into {row: [(where, value), ...]}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise BudgetError(f"{path} has no row, where and value columns")
            figures = {}
            for number, entry in enumerate(reader, 2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError) as error:
                    raise BudgetError(f"{path}:{number} has no number: {entry}") from error
                figures.setdefault(entry["row"], []).append((entry["where"], value))
    except FileNotFoundError as error:
        raise BudgetError(f"{path} is missing") from error
    return figures


def sample_sigma(figures, row, least=30):
    """Relative sigma of a row's mismatch samples, as a fraction."""
    values = [value for where, value in figures.get(row, []) if " sample " in where]
    if len(values) < least:
        raise BudgetError(f"row {row} has {len(values)} mismatch samples, fewer than {least}")
    return statistics.stdev(values) / statistics.fmean(values)


def compare_lines(budget, figures):
    """Budget sigma of each mirror chain against the sampled sigma of its row."""
    lines = []
    for label, chain, row in (("p", budget.design.source_chain, "ramp_source_gain_mc"),
                              ("n", budget.design.sink_chain, "ramp_sink_gain_mc")):
        simulated = 100 * sample_sigma(figures, row)
        calculated = 100 * budget.chain_sigma(chain)
        spread = MONTE_CARLO_AGREEMENT * simulated
        lines.append(Line(f"{label} chain sigma, budget against {row}", abs(calculated - simulated), spread, "max",
                          "%", 1, f"{calculated:.3f} vs {simulated:.3f}", "30 % of the sampled sigma"))
    return lines


def offset_lines(budget, figures):
    """Budget offset sigma against the sampled sigma of the comparator_offset row."""
    values = [value for where, value in figures.get("comparator_offset", []) if "sigma of" in where]
    if len(values) != 1:
        raise BudgetError(f"the figures hold {len(values)} sigmas of comparator_offset, not one")
    simulated = values[0]
    calculated = budget.offset_sigma() * 1e3
    spread = MONTE_CARLO_AGREEMENT * simulated
    return [Line("comparator offset sigma, budget against comparator_offset", abs(calculated - simulated), spread,
                 "max", "mV", 1, f"{calculated:.3f} vs {simulated:.3f}", "30 % of the sampled sigma")]


def measured_lines(budget, figures):
    """HD2 at the least extracted output resistance of any corner."""
    values = []
    for row in ("ramp_source_rout", "ramp_sink_rout"):
        if row not in figures:
            raise BudgetError(f"the figures hold no {row}")
        values += [(value, f"{row} {where}") for where, value in figures[row]]
    resistance, where = min(values)
    return [Line("HD2 at the extracted rout", budget.ramp_distortion(resistance * 1e6), budget.design.hd2_line,
                 "max", "dBc", 1, where, f"{resistance:.4g} Mohm")]


def corner_figures(spec, figures, row):
    """A row's figure at every corner of the specification, as {corner: value}."""
    if row not in figures:
        raise BudgetError(f"the figures hold no {row}")
    names = [corner.name for corner in spec.corners]
    values = {}
    for where, value in figures[row]:
        if where not in names:
            raise BudgetError(f"row {row} has a figure at {where!r}, which is not a corner of the specification")
        if where in values:
            raise BudgetError(f"row {row} has more than one figure at {where}")
        values[where] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BudgetError(f"row {row} has no figure at {', '.join(missing)}")
    return values


def switch_lines(budget, figures):
    """Track-mode settling with the measured input and reference switches at each corner."""
    rows = ("switch_input_ron", "switch_reference_ron")
    measured = {}
    for row in rows:
        measured[row] = corner_figures(budget.spec, figures, row)

        # Refuse a drop that went the wrong way, since it would pass any bound
        for where, value in measured[row].items():
            if not 0 < value < math.inf:
                raise BudgetError(f"row {row} has an on-resistance at {where} that is not a positive number: {value}")

    lines = []
    for corner in budget.spec.corners:
        resistance = budget.design.source_resistance + sum(measured[row][corner.name] for row in rows)
        lines.append(Line("track-mode R, measured switches", resistance, budget.settling_bound(corner), "max",
                          "ohm", 1, corner.name, f"eq. 4.8, rows {' + '.join(rows)}"))
    return [worst(lines)]


def table(lines):
    header = ["quantity", "where", "value", "bound", "margin", "", "from"]
    rows = [header] + [line.cells() for line in lines]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m vtc.budget", description="Print the converter's sizing budget.")
    parser.add_argument("--limits", default=LIMITS, type=Path)
    parser.add_argument("--config", default=CONFIG, type=Path)
    parser.add_argument("--schematic", default=SCHEMATIC, type=Path)
    parser.add_argument("--hold", default=HOLD, type=Path, help="vtc_hold schematic, for the units of C_H")
    parser.add_argument("--comparator", default=COMPARATOR, type=Path,
                        help="vtc_comparator schematic, for the pair and load areas and the bias currents")
    parser.add_argument("--bias", default=BIAS, type=Path, help="vtc_bias schematic, for its output ratios")
    parser.add_argument("--extracted", type=Path,
                        help=f"extracted vtc_hold, for the wiring across C_H (default {shown(EXTRACTED_HOLD)}, "
                             "when it exists)")
    parser.add_argument("--figures", type=Path, help="values.csv of a sign-off run, for the measured lines")
    options = parser.parse_args(arguments)

    try:
        paths = (options.limits, options.config, options.schematic, options.hold, options.comparator, options.bias)
        print(f"reading {', '.join(shown(path) for path in paths)}", flush=True)
        spec = read_spec(options.limits, options.config)
        kit = read_kit()
        mirrors = read_mirrors(options.schematic)
        side, units = read_hold(options.hold)
        ratios = read_bias(options.bias)
        ibout = Budget(spec, kit, mirrors).branch_current("nfet", "nb")
        comparator = read_comparator(options.comparator, icmp=ibout * ratios["ICMP"])
        extracted = options.extracted or (EXTRACTED_HOLD if EXTRACTED_HOLD.exists() else None)
        wiring = None
        if extracted:
            print(f"reading {shown(extracted)}", flush=True)
            wiring = read_wiring(extracted)
            across = ", ".join(f"{HALVES[half][0]} to {HALVES[half][1]} {value * 1e15:.1f} fF"
                               for half, value in wiring.items())
            print(f"wiring across C_H: {across}", flush=True)
        else:
            print(f"no {shown(EXTRACTED_HOLD)}: C_H from the MIM units alone, without the wiring across it", flush=True)
        design = Design(unit_side=side, units=units, wiring=wiring, pair_area=comparator.pair_area,
                        load_area=comparator.load_area, comparator_current=comparator.current, bias_ratios=ratios)
        budget = Budget(spec, kit, mirrors, design)
        lines = budget.lines()
        if options.figures:
            print(f"reading {shown(options.figures)}", flush=True)
            figures = read_figures(options.figures)
            lines += measured_lines(budget, figures) + switch_lines(budget, figures)
            lines += compare_lines(budget, figures) + offset_lines(budget, figures)
    except BudgetError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 2

    print(*table(lines), sep="\n")
    failed = [line for line in lines if not line.holds]
    print(f"budget: {len(lines) - len(failed)} of {len(lines)} lines hold")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
