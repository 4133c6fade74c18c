"""Track bench measurement tests"""

import math
import re
from pathlib import Path

import pytest

from bench_runner import run_bench as run_full, run_deck, spec_row
from cases.comparator_bench_cases import hold
from cases.track_bench_cases import INNER, switch

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "track.sp"
SCHEMATIC = ROOT / "cells" / "vtc_switch.spice"

VDD = 3.3
HOLD = 2.3e-12
SOURCE_OHM = 50
RAMP = 50e-6
CLOCK = 10e6
PHASE = math.radians(20)

# A shorter record for the runs that do not need the full one
SHORT = (8, 3)

# Pairs of inner nets that the deck probes in each half, as (high, low)
INNER_PAIRS = [("g", "ct"), ("ct", "pg"), ("g", "pg"), ("bot", "g"), ("stn", "bot"), ("dis", "stn")]

DEVICE = re.compile(r"sky130_fd_pr__[np]fet_\w+")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_\w+")
PROBE = re.compile(r"let stress\d+ = max\(stress\d+, across\(v\(([\w.]+)\), v\(([\w.]+)\)\)\)", re.IGNORECASE)


def run_bench(tmp_path, cell, record=SHORT):
    """Run the deck on stand-ins with a shorter record and return its result and figures."""
    title, body = BENCH.read_text().split("\n", 1)
    match = re.fullmatch(r"(?s)(.*\n)\.end\s*", body)
    assert match, "track.sp does not end with .end"

    # set the record after the deck's own .param line, because ngspice keeps the last definition
    conversions, cycles = record
    deck = f"{title}\n.param vdd={VDD}\n{cell}\n{match[1]}.param conversions={conversions} cycles={cycles}\n.end\n"
    return run_deck(tmp_path, BENCH.name, deck)


def deck_record():
    """Return the conversions and cycles that the deck itself sets."""
    found = re.findall(r"(?m)^\.param conversions=(\d+) cycles=(\d+)\b", BENCH.read_text())
    assert len(found) == 1, f"{len(found)} record parameter lines in track.sp"
    return tuple(map(int, found[0]))


def record_of(result):
    """Return the record line's two numbers and the conversion times in ps by index."""
    records = re.findall(r"(?m)^record (\d+) (\d+)$", result.stdout)
    conversions = re.findall(r"(?m)^conversion (\d+) (\S+)$", result.stdout)
    print(f"records {records}, {len(conversions)} conversions")
    assert len(records) == 1
    return tuple(map(int, records[0])), [(int(index), float(time)) for index, time in conversions]


def sampled(time, amplitude, delay, frequency):
    """Return the level and slope of an input of the given amplitude behind a one-pole lag."""
    omega = 2 * math.pi * frequency
    gain = amplitude / math.hypot(1, omega * delay)
    angle = omega * time + PHASE - math.atan(omega * delay)
    return 1.65 + gain * math.sin(angle), gain * omega * math.cos(angle)


def hand_values(record, input_ohm, reference_p_ohm, reference_n_ohm, common_ohm, offset_p=0.0, offset_n=0.0):
    """Return the crossing times in ps and the two residuals in mV that the stand-ins give by hand."""
    conversions, cycles = record
    frequency = CLOCK * cycles / conversions

    # Each B settles to VREF + offset plus the drop of the tracking current in its own switch
    delay_p = (reference_p_ohm + input_ohm + SOURCE_OHM) * HOLD
    delay_n = (reference_n_ohm + input_ohm + SOURCE_OHM) * HOLD
    residual_p = residual_n = 0.0
    times = []
    for index in range(1, conversions + 1):
        _, slope_p = sampled(49.9e-9 + index * 100e-9, 0.5, delay_p, frequency)
        _, slope_n = sampled(49.9e-9 + index * 100e-9, -0.5, delay_n, frequency)
        residual_p = max(residual_p, abs(offset_p + reference_p_ohm * HOLD * slope_p))
        residual_n = max(residual_n, abs(offset_n + reference_n_ohm * HOLD * slope_n))

        # B opens at 50 ns and T then moves to VCM, less the ramp's drop in the VCM switch
        level_p, _ = sampled(50e-9 + index * 100e-9, 0.5, delay_p, frequency)
        level_n, _ = sampled(50e-9 + index * 100e-9, -0.5, delay_n, frequency)
        gap = (2.2 + offset_n - level_n) - (0.8 + offset_p - level_p) - 2 * RAMP * common_ohm
        times.append(1e12 * HOLD * gap / (2 * RAMP))
    return times, 1000 * residual_p, 1000 * residual_n


# Coverage of the gate pairs

def logical_lines(text):
    """Return (line number, text) of each line with its continuations, less comments and blank lines."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
            continue
        lines.append((number, stripped))
    return lines


def gate_pairs(schematic):
    """Return the ports of vtc_switch and the unordered gate-to-source and gate-to-drain net pairs of its MOS devices."""
    ports = None
    pairs = set()
    ended = False
    for number, line in logical_lines(schematic):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(words) < 3 or words[1].lower() != "vtc_switch":
                raise ValueError(f"line {number}: unexpected subcircuit line {line!r}")
            ports = [word.lower() for word in words[2:]]
            continue
        if ports is None or ended:
            raise ValueError(f"line {number}: {line!r} lies outside the vtc_switch subcircuit")
        if keyword == ".ends":
            ended = True
            continue

        # split a device into its nets and model, ahead of its parameters
        if keyword[0] not in "xm":
            raise ValueError(f"line {number}: {line!r} is not a MOS device or a MIM capacitor")
        fields = [word for word in words[1:] if "=" not in word]
        if any("=" in word for word in words[1:len(fields) + 1]):
            raise ValueError(f"line {number}: a parameter comes before the model in {line!r}")
        if not fields:
            raise ValueError(f"line {number}: no model in {line!r}")
        *nets, model = fields
        if CAPACITOR.fullmatch(model) and len(nets) == 2:
            continue
        if not DEVICE.fullmatch(model) or len(nets) != 4:
            raise ValueError(f"line {number}: {line!r} is not a MOS device with four nets or a MIM capacitor")

        drain, gate, source, _ = (net.lower() for net in nets)
        pairs |= {frozenset((gate, other)) for other in (drain, source) if other != gate}
    if ports is None or not ended:
        raise ValueError("no complete vtc_switch subcircuit")
    if not pairs:
        raise ValueError("vtc_switch has no MOS device")
    return ports, pairs


def instance_nets(deck, instance, ports):
    """Return a map from each port and inner net of vtc_switch to the deck's net for an instance."""
    found = [line.split() for _, line in logical_lines(deck) if line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instance lines for {instance}")
    words = found[0]
    if words[-1].lower() != "vtc_switch" or len(words) != len(ports) + 2:
        raise ValueError(f"instance {instance} is not a vtc_switch with {len(ports)} ports: {' '.join(words)!r}")
    return {port: net.lower() for port, net in zip(ports, words[1:-1])}


def probed_pairs(deck):
    """Return the unordered net pairs of every across() line of the deck."""
    pairs = set()
    for number, line in logical_lines(deck):
        if "across(" not in line or line.startswith("define across("):
            continue
        match = PROBE.fullmatch(line)
        if not match:
            raise ValueError(f"line {number}: cannot read the pair of {line!r}")
        pairs.add(frozenset((match[1].lower(), match[2].lower())))
    if not pairs:
        raise ValueError("the deck probes no pair")
    return pairs


def missing_pairs(schematic, deck, instances=("Xp", "Xn")):
    """Return (instance, net, net) for each gate pair of each instance that the deck does not probe."""
    ports, pairs = gate_pairs(schematic)
    probed = probed_pairs(deck)
    missing = []
    for instance in instances:
        nets = instance_nets(deck, instance, ports)
        for pair in pairs:
            named = frozenset(nets.get(net, f"{instance}.{net}".lower()) for net in pair)
            if len(named) == 2 and named not in probed:
                missing.append((instance, *sorted(named)))
    return sorted(missing)


def test_every_gate_pair_is_probed():
    missing = missing_pairs(SCHEMATIC.read_text(), BENCH.read_text())
    print(f"missing {missing}")
    assert missing == []


@pytest.mark.parametrize("probe, pair", [
    ("across(v(xn.g), v(xn.ct))", ("Xn", "xn.ct", "xn.g")),
    ("across(v(sc), v(tp))", ("Xp", "sc", "tp")),
    ("across(v(VDD), v(xp.dis))", ("Xp", "vdd", "xp.dis")),
])
def test_removed_pair_is_reported(probe, pair):
    deck = BENCH.read_text()
    lines = [line for line in deck.splitlines() if probe in line]
    assert len(lines) == 1
    line = lines[0]
    missing = missing_pairs(SCHEMATIC.read_text(), deck.replace(line + "\n", ""))
    print(f"missing {missing}")
    assert missing == [pair]


@pytest.mark.parametrize("old, new", [
    ("XMS1 T g IN VSS sky130", "XMS1 T g IN sky130"),
    ("XMC1 bot stn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2", "XMC1 bot stn VSS VSS w=2 sky130_fd_pr__nfet_g5v0d10v5"),
    ("XMB3 pg ST bot VSS sky130_fd_pr__nfet", "XMB3 pg ST bot VSS sky130_fd_pr__nmos"),
    ("XCB ct bot sky130", "XCB ct bot VSS sky130"),
    ("\n.ends", "\n"),
    ("XMD1 g VDD dis VSS", "RMD1 g VDD dis VSS"),
], ids=["three_nets", "parameter_first", "unknown_model", "capacitor_nets", "no_ends", "not_a_device"])
def test_garbled_schematic_raises(old, new):
    schematic = SCHEMATIC.read_text()
    assert schematic.count(old) == 1
    with pytest.raises(ValueError) as error:
        missing_pairs(schematic.replace(old, new), BENCH.read_text())
    print(error.value)


@pytest.mark.parametrize("old, new", [
    ("across(v(xp.g), v(tp))", "across(v(xp.g) v(tp))"),
    ("Xn VDD vss inn tn bn vrefn vcm sb st sc vtc_switch", "Xn VDD vss inn tn bn vrefn vcm sb st vtc_switch"),
    ("Xp VDD", "* Xp VDD"),
], ids=["probe", "instance_ports", "no_instance"])
def test_garbled_deck_raises(old, new):
    deck = BENCH.read_text()
    assert deck.count(old) == 1
    with pytest.raises(ValueError) as error:
        missing_pairs(SCHEMATIC.read_text(), deck.replace(old, new))
    print(error.value)


# Deck on stand-in cells

def test_known_resistances(tmp_path):
    # The whole record as signed off, with unequal B switches
    values = {"input_ohm": 200, "reference_p_ohm": 300, "reference_n_ohm": 150, "common_ohm": 200}
    result, figures = run_full(tmp_path, BENCH, switch(**values) + hold(), VDD)
    record, conversions = record_of(result)
    assert record == deck_record()
    assert [index for index, _ in conversions] == list(range(1, record[0] + 1))

    times, residual_p, residual_n = hand_values(record, **values)
    errors = [time - hand for (_, time), hand in zip(conversions, times)]
    print(f"crossing errors from {min(errors):.1f} ps to {max(errors):.1f} ps")
    assert [time for _, time in conversions] == pytest.approx(times, abs=20)
    assert figures["residual_p_mv"] == pytest.approx(residual_p, rel=0.01)
    assert figures["residual_n_mv"] == pytest.approx(residual_n, rel=0.01)
    assert figures["switch_stress_v"] == pytest.approx(VDD, rel=1e-6)


def test_short_record_override(tmp_path):
    result, figures = run_bench(tmp_path, switch() + hold())
    record, conversions = record_of(result)
    assert record == SHORT
    assert [index for index, _ in conversions] == list(range(1, SHORT[0] + 1))
    assert figures["switch_stress_v"] == pytest.approx(VDD, rel=1e-6)


@pytest.mark.parametrize("volts_p, volts_n", [(4.8, 4.2), (4.2, 4.8)], ids=["p_larger", "n_larger"])
@pytest.mark.parametrize("high, low", INNER_PAIRS)
def test_planted_stress(tmp_path, high, low, volts_p, volts_n):
    stress = [("p", high, low, volts_p), ("n", high, low, volts_n)]
    _, figures = run_bench(tmp_path, switch(stress=stress) + hold())
    assert figures["switch_stress_v"] == pytest.approx(max(volts_p, volts_n), rel=0.01)


@pytest.mark.parametrize("half", ["p", "n"])
def test_planted_stress_in_one_half(tmp_path, half):
    volts = 4.6 if half == "p" else 5.1
    _, figures = run_bench(tmp_path, switch(stress=[(half, "pg", "ct", volts)]) + hold())
    assert figures["switch_stress_v"] == pytest.approx(volts, rel=0.01)


@pytest.mark.parametrize("half, step, passes", [
    ("p", 0.01, False), ("p", -0.01, True), ("n", 0.01, False), ("n", -0.01, True),
])
def test_stress_at_the_limit(tmp_path, half, step, passes):
    limit = spec_row("switch_stress_v")["max"]
    _, figures = run_bench(tmp_path, switch(stress=[(half, "g", "bot", limit + step)]) + hold())
    value = figures["switch_stress_v"]
    print(f"switch_stress_v: {value} against a max of {limit}")
    assert value == pytest.approx(limit + step, abs=0.002)
    assert (value <= limit) == passes


@pytest.mark.parametrize("offset_p, offset_n", [(0.003, 0.007), (0.007, 0.003), (-0.009, 0.004)])
def test_residual_on_its_own_half(tmp_path, offset_p, offset_n):
    # Small B switches keep the tracking drop well under the offsets
    values = {"input_ohm": 200, "reference_p_ohm": 20, "reference_n_ohm": 20, "common_ohm": 200}
    cell = switch(**values, offset_p=offset_p, offset_n=offset_n) + hold()
    result, figures = run_bench(tmp_path, cell)
    _, residual_p, residual_n = hand_values(record_of(result)[0], **values, offset_p=offset_p, offset_n=offset_n)
    print(f"hand residuals {residual_p:.4f} mV and {residual_n:.4f} mV")
    assert figures["residual_p_mv"] == pytest.approx(residual_p, abs=0.02)
    assert figures["residual_n_mv"] == pytest.approx(residual_n, abs=0.02)
    assert figures["residual_p_mv"] == pytest.approx(1000 * abs(offset_p), abs=1)
    assert figures["residual_n_mv"] == pytest.approx(1000 * abs(offset_n), abs=1)


@pytest.mark.parametrize("cell", [hold(), switch()], ids=["no_switch", "no_hold"])
def test_missing_cell_prints_no_figure(tmp_path, cell):
    result, figures = run_bench(tmp_path, cell)
    assert result.returncode != 0
    assert not {"residual_p_mv", "residual_n_mv", "switch_stress_v"} & set(figures)
    assert "conversion " not in result.stdout
    assert re.search(r"(?i)error", result.stdout + result.stderr)


@pytest.mark.parametrize("net", INNER)
def test_missing_inner_net_fails(tmp_path, net):
    result, figures = run_bench(tmp_path, switch(leave_out=[net]) + hold())
    assert result.returncode != 0 or "switch_stress_v" not in figures


@pytest.mark.parametrize("net", INNER)
def test_missing_inner_net_is_an_ngspice_error(tmp_path, net):
    result, figures = run_bench(tmp_path, switch(leave_out=[net]) + hold())
    assert re.search(rf"(?im)^Error: .*\bx[pn]\.{net}\b", result.stdout + result.stderr)
    assert figures.get("switch_stress_v") != 0
