"""Mismatch current bench measurement tests"""

import re
import tomllib
from pathlib import Path

import pytest

from bench_runner import run_bench as run_deck
from cases.bias_bench_cases import bias
from cases.ramp_bench_cases import stub

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "currents.sp"


def run_bench(tmp_path, bench, cell, bias_cell=None):
    return run_deck(tmp_path, bench, cell + (bias() if bias_cell is None else bias_cell))


def row(name):
    with open(ROOT / "signoff" / "vtc.toml", "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[name]


def test_nominal_currents(tmp_path):
    _, figures = run_bench(tmp_path, BENCH, stub())
    assert figures["source_ua"] == pytest.approx(50, rel=1e-6)
    assert figures["sink_ua"] == pytest.approx(50, rel=1e-6)
    assert figures["source_gain"] == pytest.approx(5, rel=1e-6)
    assert figures["sink_gain"] == pytest.approx(5, rel=1e-6)
    assert figures["current_mismatch_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("source, sink, sign", [(51e-6, 49e-6, 1), (49e-6, 51e-6, -1)])
def test_unequal_currents_in_either_order(tmp_path, source, sink, sign):
    _, figures = run_bench(tmp_path, BENCH, stub(source=source, sink=sink))
    assert figures["source_gain"] == pytest.approx(source / 10e-6, rel=1e-6)
    assert figures["sink_gain"] == pytest.approx(sink / 10e-6, rel=1e-6)
    assert figures["current_mismatch_pct"] == pytest.approx(sign * 4, rel=1e-6)


@pytest.mark.parametrize("name, figure, stand_in", [
    ("ramp_source_gain_mc", "source_gain", {"source": 51.01e-6}),
    ("ramp_source_gain_mc", "source_gain", {"source": 48.99e-6}),
    ("ramp_sink_gain_mc", "sink_gain", {"sink": 51.01e-6}),
    ("ramp_sink_gain_mc", "sink_gain", {"sink": 48.99e-6}),
])
def test_just_past_the_rows(tmp_path, name, figure, stand_in):
    limits = row(name)
    _, figures = run_bench(tmp_path, BENCH, stub(**stand_in))
    value = figures[figure]
    print(f"{name}: {value} against {limits['min']} to {limits['max']}")
    assert not limits["min"] <= value <= limits["max"]
    assert abs(value - limits["min"]) < 0.002 or abs(value - limits["max"]) < 0.002


def test_outputs_are_held_where_the_slope_is_measured(tmp_path):
    # A stand-in whose currents change with voltage reads its current at 1.1 V and 1.9 V
    cell = stub(source_knee=1.0, source_low=1e6, source_high=1e6, sink_knee=2.0, sink_low=1e6, sink_high=1e6)
    _, figures = run_bench(tmp_path, BENCH, cell)
    assert figures["source_ua"] == pytest.approx(50 - 0.1, rel=1e-6)
    assert figures["sink_ua"] == pytest.approx(50 - 0.1, rel=1e-6)


def test_missing_cell_prints_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, BENCH, "")
    assert "source_gain" not in figures
    assert "sink_gain" not in figures
    assert re.search(r"(?i)error|unknown subckt|could not find", result.stdout + result.stderr)
