"""Ramp bench measurement tests"""

import math
import re
from pathlib import Path

import pytest

from bench_runner import run_bench as run_deck
from cases.bias_bench_cases import bias
from cases.ramp_bench_cases import stub

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ramp.sp"


def run_bench(tmp_path, cell, bias_cell=None):
    return run_deck(tmp_path, BENCH, cell + (bias() if bias_cell is None else bias_cell))


def test_linear_outputs(tmp_path):
    _, figures = run_bench(tmp_path, stub())
    assert figures["source_ua"] == pytest.approx(50, rel=1e-4)
    assert figures["sink_ua"] == pytest.approx(50, rel=1e-4)
    assert figures["bias_ua"] == pytest.approx(10, rel=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["rout_source_mohm"] == pytest.approx(10, rel=0.01)
    assert figures["rout_sink_mohm"] == pytest.approx(10, rel=0.01)
    assert figures["start_source_ua"] == pytest.approx(50, rel=1e-4)
    assert figures["start_sink_ua"] == pytest.approx(50, rel=1e-4)
    assert figures["late_source_ua"] == pytest.approx(50, rel=1e-4)
    assert figures["late_sink_ua"] == pytest.approx(50, rel=1e-4)
    assert figures["bias_low_ua"] == pytest.approx(10, rel=1e-4)
    assert figures["bias_high_ua"] == pytest.approx(10, rel=1e-4)
    assert figures["settle_us"] == 0
    assert figures["peak_ibias_v"] == pytest.approx(1.0, rel=1e-3)


def test_settling_time_against_hand_calculation(tmp_path):
    # A tail of 50 % decaying with 3 us leaves the 1 % band at 3 us x ln(50)
    _, figures = run_bench(tmp_path, stub(tail=0.5, tail_time=3e-6))
    assert figures["settle_us"] == pytest.approx(3 * math.log(50), abs=0.02)
    assert figures["start_source_ua"] == pytest.approx(50, rel=1e-3)


def test_compliance_limit_holds_ibias_below_the_supply(tmp_path):
    _, figures = run_bench(tmp_path, stub().replace("Rbias IBIAS VSS 100k", "Rbias IBIAS VSS 10Meg"))
    assert 2.95 < figures["peak_ibias_v"] < 3.0


def test_just_below_the_output_resistance_row(tmp_path):
    _, figures = run_bench(tmp_path, stub(source_low=7.9e6, source_high=7.9e6, sink_low=7.9e6, sink_high=7.9e6))
    assert figures["rout_source_mohm"] == pytest.approx(7.9, rel=0.01)
    assert figures["rout_sink_mohm"] == pytest.approx(7.9, rel=0.01)


@pytest.mark.parametrize("low, high", [(1e6, 100e6), (100e6, 1e6)])
def test_smallest_resistance_is_kept_in_either_part_of_the_swing(tmp_path, low, high):
    cell = stub(source_knee=1.0, source_low=low, source_high=high, sink_knee=2.0, sink_low=low, sink_high=high)
    _, figures = run_bench(tmp_path, cell)
    assert figures["rout_source_mohm"] == pytest.approx(1, rel=0.01)
    assert figures["rout_sink_mohm"] == pytest.approx(1, rel=0.01)


@pytest.mark.parametrize("source, sink, sign", [(51e-6, 49e-6, 1), (49e-6, 51e-6, -1)])
def test_mismatch_sign(tmp_path, source, sink, sign):
    _, figures = run_bench(tmp_path, stub(source=source, sink=sink))
    assert figures["source_ua"] == pytest.approx(source * 1e6, rel=1e-4)
    assert figures["sink_ua"] == pytest.approx(sink * 1e6, rel=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(sign * 4, rel=1e-3)


@pytest.mark.parametrize("knee", [0.85, 1.2])
def test_bias_current_is_read_from_0_9_v_to_vdd_less_1_v(tmp_path, knee):
    # The sweep moves IBOUT in 50 mV steps from 1.5 V above the diode's level
    # (1.8 V) to 2.5 V below it, so its last points inside the window lie
    # within 50 mV of 0.9 V and of VDD - 1 V. A knee below 0.9 V never
    # shows, and one at 1.2 V takes 1 uA a volt below it.
    _, figures = run_bench(tmp_path, stub(bias_knee=knee))
    lowest = figures["ibout_low_v"]
    assert 2.25 < figures["ibout_high_v"] <= 2.3
    assert 0.9 <= lowest < 0.95
    assert figures["bias_low_ua"] == pytest.approx(10 - max(0, knee - lowest), rel=1e-4)
    assert figures["bias_high_ua"] == pytest.approx(10, rel=1e-4)


def test_sweep_short_of_vdd_less_1_v_prints_no_bias_figure(tmp_path):
    # A diode that sits 3 V below VDD leaves IBOUT at most 1.8 V, short of 2.3 V
    diode = "Bdiode diode IBOUT I = 10u*pow(max(0, v(diode, IBOUT) - 0.8)/0.7, 2)"
    low = bias()
    assert diode in low
    result, figures = run_bench(tmp_path, stub(), bias_cell=low.replace(diode, diode.replace("- 0.8)", "- 2.3)")))
    assert figures["ibout_high_v"] < 2.25
    assert "bias_low_ua" not in figures and "bias_high_ua" not in figures
    assert "did not reach" in result.stdout
    assert figures["source_ua"] == pytest.approx(50, rel=1e-4)


def test_missing_bias_cell_prints_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, stub(), bias_cell="")
    assert "source_ua" not in figures
    assert "bias_low_ua" not in figures
    assert re.search(r"(?i)error|unknown subckt|could not find", result.stdout + result.stderr)


def test_missing_cell_prints_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, "")
    assert "rout_source_mohm" not in figures
    assert "source_ua" not in figures
    assert re.search(r"(?i)error|unknown subckt|could not find", result.stdout + result.stderr)
