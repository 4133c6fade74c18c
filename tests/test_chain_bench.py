"""Chain bench measurement tests"""

import math
import re
from pathlib import Path

import pytest

from bench_runner import load_script, run_deck
from cases.bias_bench_cases import bias
from cases.chain_bench_cases import comparator_stuck_between, drifting_comparator
from cases.comparator_bench_cases import STEER_LAG, comparator, hold, ramp
from cases.track_bench_cases import DEFAULTS as SWITCH_DEFAULTS, switch

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "chain.sp"
STUDY = ROOT / "benches" / "chain_study.py"

VDD = 3.3
HOLD = 2.3e-12
RAMP = 50e-6
SLOPE = 2 * RAMP / HOLD
SOURCE_OHM = 50
CLOCK = 10e6
PERIOD = 100e-9
PHASE = math.radians(20)
SHORT = (8, 3)
DELAY = 5e-9

# B opens at the middle of the SB edge. STOP is low until the crossing, so
# the ramp's START follows the window pulse, and the ramp stand-in delivers
# the charge of a change-over at the middle of that pulse's 0.2 ns edge, at
# 57 ns, delayed by its own filter of STEER_LAG.
SAMPLED = 50e-9
STARTED = 57e-9
CLOSED = STARTED + STEER_LAG

# The deck steps at 0.1 ns at most, and the stand-ins' ideal switches change
# state at the first time point past a phase edge, so times here come within
# 40 ps of the hand values. Short runs at a 10 ps step agree within 0.2 ps in
# time and 0.1 ps in delay. Half a step is allowed for times, and 30 ps for
# delays, which are the difference of two interpolated points.
TIME_TOLERANCE_PS = 50
DELAY_TOLERANCE_NS = 0.03

SWITCH_OHMS = {name: SWITCH_DEFAULTS[name]
               for name in ("input_ohm", "reference_p_ohm", "reference_n_ohm", "common_ohm")}
IDEAL_SWITCH_OHMS = dict.fromkeys(SWITCH_OHMS, 1)

FIGURES = ("chain_longest_ns", "chain_delay_first_ns", "chain_delay_last_ns")
CONVERSION = re.compile(r"conversion (\d+) (\S+)")
RECORD = re.compile(r"record (\d+) (\d+)")


study = load_script(STUDY)


def cells(comparator_cell=None):
    return switch() + hold() + ramp() + bias() + (comparator(delay=DELAY) if comparator_cell is None else comparator_cell)


def run_chain(tmp_path, cell, record=SHORT, text=None):
    """Run the chain deck, or a variant of it, on stand-ins with a shorter record."""
    if text is None:
        text = BENCH.read_text()
    title, body = text.split("\n", 1)
    match = re.fullmatch(r"(?s)(.*\n)\.end\s*", body)
    assert match, "the chain deck does not end with .end"

    # set the record after the deck's own .param line, because ngspice keeps the last definition
    ending = "" if record is None else ".param conversions={} cycles={}\n".format(*record)
    deck = f"{title}\n.param vdd={VDD}\n{cell}\n{match[1]}{ending}.end\n"
    return run_deck(tmp_path, "chain.sp", deck)


def deck_record():
    found = re.findall(r"(?m)^\.param conversions=(\d+) cycles=(\d+)\b", BENCH.read_text())
    assert len(found) == 1, f"{len(found)} record parameter lines in chain.sp"
    return tuple(map(int, found[0]))


def read_log(stdout):
    """Return the record and the (index, ps) of each conversion line, refusing garbled lines."""
    records = []
    conversions = []
    for line in stdout.splitlines():
        words = line.split()
        if not words or words[0] not in ("record", "conversion"):
            continue
        if words[0] == "record":
            match = RECORD.fullmatch(line.strip())
            if not match:
                raise ValueError(f"garbled record line {line!r}")
            records.append((int(match[1]), int(match[2])))
            continue
        match = CONVERSION.fullmatch(line.strip())
        if not match:
            raise ValueError(f"garbled conversion line {line!r}")
        conversions.append((int(match[1]), float(match[2])))
    if len(records) != 1:
        raise ValueError(f"{len(records)} record lines")
    print(f"record {records[0]}, {len(conversions)} conversions")
    return records[0], conversions


def missing_count(stdout):
    found = re.findall(r"(?m)^Error: (\d+) crossings or STOP edges are missing$", stdout)
    return [int(count) for count in found]


def lagged(time, amplitude, delay, frequency):
    """Return the level of an input of the given amplitude behind a one-pole lag."""
    omega = 2 * math.pi * frequency
    gain = amplitude / math.hypot(1, omega * delay)
    return 1.65 + gain * math.sin(omega * time + PHASE - math.atan(omega * delay))


def hand_values(record, delay=DELAY, drift=0.0, ohms=None, closed=CLOSED):
    """Return STOP minus START in ps and STOP minus the crossing in ns of each conversion, by hand."""
    ohms = ohms or SWITCH_OHMS
    conversions, cycles = record
    frequency = CLOCK * cycles / conversions
    lag_p = (ohms["reference_p_ohm"] + ohms["input_ohm"] + SOURCE_OHM) * HOLD
    lag_n = (ohms["reference_n_ohm"] + ohms["input_ohm"] + SOURCE_OHM) * HOLD
    times = []
    delays = []
    for index in range(1, conversions + 1):
        # sample at 50 ns and lose the ramp's drop in each VCM switch at START
        level_p = lagged(SAMPLED + index * PERIOD, 0.5, lag_p, frequency)
        level_n = lagged(SAMPLED + index * PERIOD, -0.5, lag_n, frequency)
        gap = (2.2 - level_n) - (0.8 - level_p) - 2 * RAMP * ohms["common_ohm"]
        crossing = closed + index * PERIOD + gap / SLOPE

        # trip where the differential meets a threshold of drift x time
        trip = SLOPE * crossing / (SLOPE - drift)
        stop = trip + delay
        times.append(1e12 * (stop - STARTED - index * PERIOD))
        delays.append(1e9 * (stop - crossing))
    return times, delays


def assert_near_hand(conversions, times):
    assert len(conversions) == len(times)
    errors = [time - hand for (_, time), hand in zip(conversions, times)]
    print(f"errors from {min(errors):.1f} ps to {max(errors):.1f} ps")
    assert [time for _, time in conversions] == pytest.approx(times, abs=TIME_TOLERANCE_PS)


# Record and conversion lines

def test_short_record_lines(tmp_path):
    result, _ = run_chain(tmp_path, cells())
    record, conversions = read_log(result.stdout)
    assert record == SHORT
    assert [index for index, _ in conversions] == list(range(1, SHORT[0] + 1))


def test_whole_record(tmp_path):
    result, figures = run_chain(tmp_path, cells(), record=None)
    record, conversions = read_log(result.stdout)
    assert record == deck_record()
    assert [index for index, _ in conversions] == list(range(1, record[0] + 1))
    times, _ = hand_values(record)
    assert_near_hand(conversions, times)
    assert set(FIGURES) <= set(figures)


@pytest.mark.parametrize("delay", [2e-9, 7e-9])
def test_times_follow_the_comparator_delay(tmp_path, delay):
    result, figures = run_chain(tmp_path, cells(comparator(delay=delay)))
    record, conversions = read_log(result.stdout)
    times, delays = hand_values(record, delay=delay)
    assert_near_hand(conversions, times)
    assert figures["chain_delay_first_ns"] == pytest.approx(delays[0], abs=DELAY_TOLERANCE_NS)
    assert figures["chain_delay_last_ns"] == pytest.approx(delays[-1], abs=DELAY_TOLERANCE_NS)
    assert figures["chain_delay_first_ns"] == pytest.approx(1e9 * delay, abs=DELAY_TOLERANCE_NS)


# Comparator delay

@pytest.mark.parametrize("drift", [4.4e4, -4.4e4], ids=["last_longer", "first_longer"])
def test_first_and_last_delay(tmp_path, drift):
    # The threshold moves by about 40 mV over the record, so the last delay
    # differs from the first by about 0.75 ns in the sense of the drift.
    result, figures = run_chain(tmp_path, cells(drifting_comparator(DELAY, drift)))
    record, conversions = read_log(result.stdout)
    times, delays = hand_values(record, drift=drift)
    print(f"hand delays {delays[0]:.4f} ns and {delays[-1]:.4f} ns")
    assert_near_hand(conversions, times)
    first = figures["chain_delay_first_ns"]
    last = figures["chain_delay_last_ns"]
    assert first == pytest.approx(delays[0], abs=DELAY_TOLERANCE_NS)
    assert last == pytest.approx(delays[-1], abs=DELAY_TOLERANCE_NS)
    assert (last - first) * math.copysign(1, drift) > 0.5


def test_trip_before_the_crossing_prints_no_delay(tmp_path):
    # 100 mV of negative offset trips 2.3 ns ahead of the crossing, so STOP
    # rises 1.3 ns ahead of it and the steering stops B_P and B_N apart.
    result, figures = run_chain(tmp_path, cells(comparator(offset=-0.1, delay=1e-9)))
    record, conversions = read_log(result.stdout)
    times, _ = hand_values(record, delay=1e-9 - 0.1 / SLOPE)
    assert_near_hand(conversions, times)
    assert "chain_delay_first_ns" not in figures
    assert "chain_delay_last_ns" not in figures
    assert re.search(r"(?m)^Error: ", result.stdout)


# Longest conversion

@pytest.mark.parametrize("record, greatest", [((8, 3), 8), ((8, 1), 1), ((8, 5), 3)])
def test_longest_is_the_greatest_conversion(tmp_path, record, greatest):
    result, figures = run_chain(tmp_path, cells(), record=record)
    _, conversions = read_log(result.stdout)
    times, _ = hand_values(record)
    assert times.index(max(times)) + 1 == greatest
    assert_near_hand(conversions, times)
    index, longest = max(conversions, key=lambda conversion: conversion[1])
    print(f"greatest conversion {index} at {longest} ps")
    assert index == greatest
    assert 1000 * figures["chain_longest_ns"] == pytest.approx(longest, rel=1e-5)


# STOP missing and cells missing

def test_stop_that_never_rises_prints_no_figure(tmp_path):
    result, figures = run_chain(tmp_path, cells(comparator(delay=DELAY, stuck=True)))
    record, conversions = read_log(result.stdout)
    assert not set(FIGURES) & set(figures)
    assert missing_count(result.stdout) == [record[0]]
    assert all(time < 0 for _, time in conversions)


def test_stop_missing_in_two_conversions(tmp_path):
    # STOP is held low through the windows of conversions 3 and 4 only
    result, figures = run_chain(tmp_path, cells(comparator_stuck_between(340e-9, 560e-9, DELAY)))
    record, conversions = read_log(result.stdout)
    assert not set(FIGURES) & set(figures)
    assert missing_count(result.stdout) == [2]
    times, _ = hand_values(record)
    kept = [(conversion, time) for conversion, time in zip(conversions, times) if conversion[0] not in (3, 4)]
    assert_near_hand([conversion for conversion, _ in kept], [time for _, time in kept])
    assert [time < 0 for _, time in conversions] == [index in (3, 4) for index, _ in conversions]


@pytest.mark.parametrize("cell", [
    hold() + ramp() + bias() + comparator(delay=DELAY),
    switch() + ramp() + bias() + comparator(delay=DELAY),
    switch() + hold() + bias() + comparator(delay=DELAY),
    switch() + hold() + ramp() + comparator(delay=DELAY),
    switch() + hold() + ramp() + bias(),
    switch() + hold() + ramp() + bias() + comparator(delay=DELAY).replace("ICMP INP INN", "INP INN"),
], ids=["no_switch", "no_hold", "no_ramp", "no_bias", "no_comparator", "garbled_comparator"])
def test_missing_cell_fails(tmp_path, cell):
    result, figures = run_chain(tmp_path, cell)
    assert result.returncode != 0
    assert not set(FIGURES) & set(figures)
    assert "conversion " not in result.stdout
    assert re.search(r"(?i)error", result.stdout + result.stderr)


def test_garbled_log_is_refused():
    with pytest.raises(ValueError):
        read_log("record 8 3\nconversion 1 21703\nconversion 2 3.5e4.1\n")
    with pytest.raises(ValueError):
        read_log("conversion 1 21703\n")
    with pytest.raises(ValueError):
        read_log("record 8\nconversion 1 21703\n")


def test_stand_in_refuses_an_empty_window():
    with pytest.raises(ValueError):
        comparator_stuck_between(560e-9, 340e-9)


# Study variants

INSTANCES = {"switch": ("Xp", "Xn"), "ramp": ("Xr",), "comparator": ("Xc",)}
REAL = {"switch": "vtc_switch", "ramp": "vtc_ramp", "comparator": "vtc_comparator"}


def instance_lines(deck):
    return {line.split()[0]: line.split() for line in deck.splitlines() if line[:1] == "X"}


def subcircuit_ports(deck, name):
    found = [line.split()[2:] for line in deck.splitlines() if line.split()[:2] == [".subckt", name]]
    assert len(found) == 1, f"{len(found)} definitions of {name}"
    return found[0]


@pytest.mark.parametrize("part", ["switch", "ramp", "comparator"])
def test_variant_places_the_ideal_cell(part):
    deck = BENCH.read_text()
    made = study.variant(deck, part)
    ideal = f"ideal_{part}"
    lines = made.splitlines()
    print(lines[0])

    # check that each instance of the part is on the ideal cell, with a net for every port
    before = instance_lines(deck)
    after = instance_lines(made)
    assert set(after) == set(before)
    for name, words in after.items():
        if name in INSTANCES[part]:
            assert words[-1] == ideal
            assert words[:-1] == before[name][:-1]
            assert len(words) - 2 == len(subcircuit_ports(made, ideal))
        else:
            assert words == before[name]
    assert not [words for words in after.values() if words[-1] == REAL[part]]

    # find the whole ideal cell ahead of .control
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", ideal]]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends"]
    assert len(control) == 1 and len(start) == 1
    assert [index for index in ends if index > start[0]][0] < control[0]
    assert lines[0].startswith("*") and f"{part} ideal" in lines[0]

    # check that nothing else changed
    inserted = study.IDEAL[part][2].splitlines() + [""]
    found = [index for index in range(len(lines)) if lines[index:index + len(inserted)] == inserted]
    assert len(found) == 1 and found[0] + len(inserted) == control[0]
    kept = lines[1:found[0]] + lines[control[0]:]
    original = deck.splitlines()[1:]
    assert len(kept) == len(original)
    changed = [new for new, old in zip(kept, original) if new != old]
    assert len(changed) == len(INSTANCES[part])


@pytest.mark.parametrize("part, old, new", [
    ("switch", "\nXn ", "\n* Xn "),
    ("switch", "\nXp ", "\n* Xp "),
    ("ramp", "\nXr ", "\n* Xr "),
    ("comparator", "\nXc ", "\n* Xc "),
    ("comparator", " stop vtc_comparator\n", " stop vtc_ramp\n"),
], ids=["no_xn", "no_xp", "no_xr", "no_xc", "xc_on_another_cell"])
def test_variant_without_the_instance_raises(part, old, new):
    deck = BENCH.read_text()
    assert deck.count(old) == 1
    with pytest.raises(study.StudyError) as error:
        study.variant(deck.replace(old, new), part)
    print(error.value)


@pytest.mark.parametrize("part, name", [("switch", "Xp"), ("switch", "Xn"), ("ramp", "Xr"), ("comparator", "Xc")])
def test_variant_with_two_instances_raises(part, name):
    deck = BENCH.read_text()
    line = instance_lines(deck)[name]
    text = " ".join(line)
    assert deck.count(f"\n{text}\n") == 1
    with pytest.raises(study.StudyError) as error:
        study.variant(deck.replace(f"\n{text}\n", f"\n{text}\n{text}\n"), part)
    print(error.value)


@pytest.mark.parametrize("old, new", [(".control\n", ""), (".control\n", ".control\n.endc\n.control\n")],
                         ids=["no_control", "two_controls"])
@pytest.mark.parametrize("part", ["switch", "comparator"])
def test_variant_without_a_single_control_raises(part, old, new):
    deck = BENCH.read_text()
    assert deck.count(old) == 1
    with pytest.raises(study.StudyError) as error:
        study.variant(deck.replace(old, new), part)
    print(error.value)


def test_study_writes_every_variant(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "OUTPUT", tmp_path / "build" / "chain_study")
    assert study.main() == 0
    deck = BENCH.read_text()
    for part in ("switch", "ramp", "comparator"):
        written = tmp_path / "build" / "chain_study" / f"chain_ideal_{part}.sp"
        assert written.read_text() == study.variant(deck, part)


def test_study_without_the_chain_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(study, "CHAIN", tmp_path / "missing.sp")
    monkeypatch.setattr(study, "OUTPUT", tmp_path / "build")
    assert study.main() == 2
    assert capsys.readouterr().err.startswith("chain_study: ")


@pytest.mark.parametrize("part, cell, delay, ohms", [
    pytest.param("comparator", switch() + hold() + ramp() + bias(), 6.6e-9, SWITCH_OHMS, id="comparator"),
    pytest.param("ramp", switch() + hold() + bias() + comparator(delay=DELAY), DELAY, SWITCH_OHMS, id="ramp"),
    pytest.param("switch", hold() + ramp() + bias() + comparator(delay=DELAY), DELAY, IDEAL_SWITCH_OHMS, id="switch"),
])
def test_variant_runs_on_stand_ins(tmp_path, part, cell, delay, ohms):
    result, figures = run_chain(tmp_path, cell, text=study.variant(BENCH.read_text(), part))
    assert result.returncode == 0
    record, conversions = read_log(result.stdout)
    assert record == SHORT
    # The study's ideal ramp steers at the middle of START's edge, without
    # the stand-in's lag
    closed = STARTED if part == "ramp" else CLOSED
    times, delays = hand_values(record, delay=delay, ohms=ohms, closed=closed)
    assert_near_hand(conversions, times)
    assert figures["chain_delay_first_ns"] == pytest.approx(delays[0], abs=DELAY_TOLERANCE_NS)
    assert figures["chain_delay_last_ns"] == pytest.approx(delays[-1], abs=DELAY_TOLERANCE_NS)
    assert 1000 * figures["chain_longest_ns"] == pytest.approx(max(time for _, time in conversions), rel=1e-5)
