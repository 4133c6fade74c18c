"""Offset bench measurement tests"""

import re
from pathlib import Path

import pytest

from bench_runner import run_bench as run_deck, spec_row as row
from cases.comparator_bench_cases import PORTS, comparator

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"
FIGURES = ["offset_mv", "hysteresis_mv", "dc_offset_mv", "method_gap_mv"]


def run_bench(tmp_path, cell):
    return run_deck(tmp_path, BENCH, cell)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_has_the_sign_of_the_input_at_the_trip(tmp_path, offset):
    _, figures = run_bench(tmp_path, comparator(offset=offset))
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.05)
    assert figures["dc_offset_mv"] == pytest.approx(1e3 * offset, abs=0.05)
    assert figures["hysteresis_mv"] == pytest.approx(0, abs=0.01)
    assert figures["method_gap_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("offset, hysteresis", [(1e-3, 1e-3), (-0.5e-3, 0.2e-3)])
def test_hysteresis_leaves_the_offset_alone(tmp_path, offset, hysteresis):
    _, figures = run_bench(tmp_path, comparator(offset=offset, hysteresis=hysteresis))
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.01)
    assert figures["hysteresis_mv"] == pytest.approx(1e3 * hysteresis, abs=0.01)


def test_dc_search_of_a_latch_held_on_a_capacitor(tmp_path):
    # The stand-in keeps its latch on a capacitor, which a DC sweep does not
    # see, so both sweeps find the rising trip point and half the hysteresis
    # shows as a gap between the methods.
    _, figures = run_bench(tmp_path, comparator(offset=1e-3, hysteresis=1e-3))
    assert figures["dc_offset_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["method_gap_mv"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("rise_shift, fall_shift, hysteresis", [(1e-3, -1e-3, 2), (-1e-3, 1e-3, -2)])
def test_unequal_trip_points_in_either_order(tmp_path, rise_shift, fall_shift, hysteresis):
    # Trip points of 2 mV up and 0 down, then 0 up and 2 mV down
    _, figures = run_bench(tmp_path, comparator(offset=1e-3, rise_shift=rise_shift, fall_shift=fall_shift))
    assert figures["offset_mv"] == pytest.approx(1, abs=0.01)
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis, abs=0.01)
    assert figures["dc_offset_mv"] == pytest.approx(1, abs=0.01)
    assert figures["method_gap_mv"] == pytest.approx(0, abs=0.01)


def test_just_past_the_offset_row(tmp_path):
    limits = row("comparator_offset")
    _, figures = run_bench(tmp_path, comparator(offset=2.05e-3))
    value = figures["offset_mv"]
    print(f"comparator_offset: {value} against a max of {limits['max']}")
    assert value == pytest.approx(2.05, abs=0.01)
    assert value > limits["max"]


def test_slope_dependent_offset_gives_a_known_gap(tmp_path):
    # Both trip points move up by 0.5 mV while the input moves, and not in DC
    _, figures = run_bench(tmp_path, comparator(rise_shift=0.5e-3, fall_shift=0.5e-3))
    assert figures["offset_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["hysteresis_mv"] == pytest.approx(0, abs=0.01)
    assert figures["dc_offset_mv"] == pytest.approx(0, abs=0.01)
    assert figures["method_gap_mv"] == pytest.approx(0.5, abs=0.01)


def test_output_delay_cancels_in_the_mean(tmp_path):
    # 100 ns at 10 mV/us moves the rising trip up and the falling trip down by 1 mV
    _, figures = run_bench(tmp_path, comparator(offset=1e-3, delay=100e-9))
    assert figures["offset_mv"] == pytest.approx(1, abs=0.01)
    assert figures["hysteresis_mv"] == pytest.approx(2, abs=0.01)
    assert figures["dc_offset_mv"] == pytest.approx(1, abs=0.01)
    assert figures["method_gap_mv"] == pytest.approx(0, abs=0.01)


def test_just_past_the_method_gap_row(tmp_path):
    limits = row("comparator_offset_methods")
    _, figures = run_bench(tmp_path, comparator(rise_shift=0.31e-3, fall_shift=0.31e-3))
    value = figures["method_gap_mv"]
    print(f"comparator_offset_methods: {value} against a max of {limits['max']}")
    assert value == pytest.approx(0.31, abs=0.01)
    assert value > limits["max"]


@pytest.mark.parametrize("shift, gap", [(0.95e-3, 0.95), (1.05e-3, None)])
def test_dc_search_window(tmp_path, shift, gap):
    # The DC search covers 1 mV either side of the transient offset
    _, figures = run_bench(tmp_path, comparator(rise_shift=shift, fall_shift=shift))
    assert figures["offset_mv"] == pytest.approx(1e3 * shift, abs=0.01)
    if gap is None:
        assert "dc_offset_mv" not in figures
        assert "method_gap_mv" not in figures
    else:
        assert figures["method_gap_mv"] == pytest.approx(gap, abs=0.01)


def test_wide_hysteresis_puts_the_dc_trip_outside_the_window(tmp_path):
    _, figures = run_bench(tmp_path, comparator(offset=1e-3, hysteresis=4e-3))
    assert figures["offset_mv"] == pytest.approx(1, abs=0.01)
    assert figures["hysteresis_mv"] == pytest.approx(4, abs=0.01)
    assert "dc_offset_mv" not in figures
    assert "method_gap_mv" not in figures


@pytest.mark.parametrize("values", [
    {"stuck": True},
    {"offset": -15e-3, "hysteresis": 20e-3},
], ids=["never_rises", "never_falls"])
def test_stop_without_both_edges_prints_no_offset(tmp_path, values):
    _, figures = run_bench(tmp_path, comparator(**values))
    for name in FIGURES:
        assert name not in figures


@pytest.mark.parametrize("cell", ["", comparator().replace(PORTS, "VDD VSS ICMP INP INN")], ids=["missing", "garbled"])
def test_bad_cell_prints_no_offset(tmp_path, cell):
    result, figures = run_bench(tmp_path, cell)
    for name in FIGURES:
        assert name not in figures
    assert re.search(r"(?i)error|unknown subckt|too (few|many)", result.stdout + result.stderr)
