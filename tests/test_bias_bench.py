"""Bias bench measurement tests"""

import math
import re
from pathlib import Path

import pytest

from bench_runner import run_bench as run_deck, run_deck as run_text, spec_row
from cases.bias_bench_cases import COMPARATOR, bias, ramp

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias.sp"

# Row, figure and the stand-in value that sets it
ROWS = [
    ("bias_icmp_current", "icmp_ua", "icmp"),
    ("bias_delay_current", "idly_ua", "idly"),
    ("bias_late_icmp_current", "late_icmp_ua", "late_icmp"),
    ("bias_late_delay_current", "late_idly_ua", "late_idly"),
]


def run_bench(tmp_path, ramp_cell=None, bias_cell=None, comparator_cell=COMPARATOR, vdd=3.3):
    ramp_cell = ramp() if ramp_cell is None else ramp_cell
    bias_cell = bias() if bias_cell is None else bias_cell
    return run_deck(tmp_path, BENCH, ramp_cell + bias_cell + comparator_cell, vdd)


def run_fine(tmp_path, ramp_cell=None, bias_cell=None, step="2n", vdd=3.3):
    """Run the bench at a finer step, for stand-ins whose spikes are shorter than the bench's own step."""
    title, body = BENCH.read_text().split("\n", 1)
    body, count = re.subn(r"(?m)^\.param step=\S+$", f".param step={step}", body)
    assert count == 1, "bias.sp has no single step parameter"
    ramp_cell = ramp() if ramp_cell is None else ramp_cell
    bias_cell = bias() if bias_cell is None else bias_cell
    cells = ramp_cell + bias_cell + COMPARATOR
    return run_text(tmp_path, BENCH.name, f"{title}\n.param vdd={vdd}\n{cells}\n{body}")


def passes(name, value):
    row = spec_row(name)
    return row["min"] <= value <= row["max"]


@pytest.mark.parametrize("vdd", [3.0, 3.3])
def test_known_currents(tmp_path, vdd):
    result, figures = run_bench(tmp_path, vdd=vdd)
    assert result.returncode == 0
    for figure in ["icmp_ua", "idly_ua", "ibout_ua", "late_icmp_ua", "late_idly_ua", "peak_icmp_ua", "peak_idly_ua", "peak_ibout_ua"]:
        assert figures[figure] == pytest.approx(10, rel=5e-3), figure
    assert figures["ibout_v"] == pytest.approx(vdd - 1.5, abs=0.01)
    assert figures["settle_us"] < 1.5


def test_rows_read_the_bench_figures():
    for name, figure, _ in ROWS:
        assert spec_row(name)["figure"] == f"bias.{figure}"


@pytest.mark.parametrize("bound", ["min", "max"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
@pytest.mark.parametrize("name, figure, value", ROWS)
def test_row_limits(tmp_path, name, figure, value, bound, inside):
    # move the planted current 0.01 uA to one side of the limit
    limit = spec_row(name)[bound]
    step = 0.01 if (bound == "min") == inside else -0.01
    planted = limit + step
    values = {"late_icmp": 10e-6, "late_idly": 10e-6, value: planted * 1e-6}
    _, figures = run_bench(tmp_path, bias_cell=bias(**values))

    print(f"{name}: {figures[figure]} uA for {planted} uA planted, {bound} {limit}")
    assert figures[figure] == pytest.approx(planted, rel=1e-4)
    assert passes(name, figures[figure]) == inside
    for other, other_figure, _ in ROWS:
        if other != name:
            assert figures[other_figure] == pytest.approx(10, rel=1e-4), other


@pytest.mark.parametrize("icmp, idly", [(9.7, 10.3), (10.3, 9.7)])
def test_unequal_outputs_in_either_order(tmp_path, icmp, idly):
    _, figures = run_bench(tmp_path, bias_cell=bias(icmp=icmp * 1e-6, idly=idly * 1e-6))
    assert figures["icmp_ua"] == pytest.approx(icmp, rel=5e-3)
    assert figures["idly_ua"] == pytest.approx(idly, rel=5e-3)
    assert figures["late_icmp_ua"] == pytest.approx(icmp, rel=5e-3)
    assert figures["late_idly_ua"] == pytest.approx(idly, rel=5e-3)
    assert figures["ibout_ua"] == pytest.approx(10, rel=5e-3)


def test_late_figures_come_from_the_second_run(tmp_path):
    cell = bias(icmp=10.2e-6, idly=9.9e-6, late_icmp=9.8e-6, late_idly=10.1e-6)
    _, figures = run_bench(tmp_path, bias_cell=cell)
    assert figures["icmp_ua"] == pytest.approx(10.2, rel=1e-4)
    assert figures["idly_ua"] == pytest.approx(9.9, rel=1e-4)
    assert figures["late_icmp_ua"] == pytest.approx(9.8, rel=1e-4)
    assert figures["late_idly_ua"] == pytest.approx(10.1, rel=1e-4)


def test_late_ibias_reaches_the_bias_cell_late(tmp_path):
    # A cell that starts only on IBOUT current within 10 us passes the first run and fails the late one
    _, figures = run_bench(tmp_path, bias_cell=bias(needs_early_ibout=True))
    assert passes("bias_icmp_current", figures["icmp_ua"])
    assert passes("bias_delay_current", figures["idly_ua"])
    assert figures["late_icmp_ua"] == pytest.approx(0, abs=1e-3)
    assert figures["late_idly_ua"] == pytest.approx(0, abs=1e-3)
    assert not passes("bias_late_icmp_current", figures["late_icmp_ua"])
    assert not passes("bias_late_delay_current", figures["late_idly_ua"])


@pytest.mark.parametrize("icmp_tail, idly_tail", [(0.5, 0.05), (0.05, 0.5)])
def test_settling_time_against_hand_calculation(tmp_path, icmp_tail, idly_tail):
    # The larger tail of 50 % decaying with 3 us leaves the 1 % band at 3 us x ln(50)
    cell = bias(icmp_tail=icmp_tail, idly_tail=idly_tail, tail_time=3e-6)
    _, figures = run_bench(tmp_path, bias_cell=cell)
    assert figures["settle_us"] == pytest.approx(3 * math.log(50), abs=0.02)


def test_peak_of_ibout_overshoot(tmp_path):
    _, figures = run_bench(tmp_path, ramp_cell=ramp(overshoot=0.15))
    assert figures["peak_ibout_ua"] == pytest.approx(11.5, rel=1e-3)
    assert figures["peak_icmp_ua"] == pytest.approx(11.5, rel=1e-3)
    assert figures["peak_idly_ua"] == pytest.approx(11.5, rel=1e-3)
    assert figures["ibout_ua"] == pytest.approx(10, rel=1e-4)


@pytest.mark.parametrize("icmp_overshoot, idly_overshoot", [(0.2, 0.1), (0.1, 0.2)])
def test_peaks_of_unequal_overshoots_in_either_order(tmp_path, icmp_overshoot, idly_overshoot):
    cell = bias(icmp_overshoot=icmp_overshoot, idly_overshoot=idly_overshoot)
    _, figures = run_bench(tmp_path, bias_cell=cell)
    assert figures["peak_icmp_ua"] == pytest.approx(10 * (1 + icmp_overshoot), rel=1e-3)
    assert figures["peak_idly_ua"] == pytest.approx(10 * (1 + idly_overshoot), rel=1e-3)
    assert figures["peak_ibout_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["icmp_ua"] == pytest.approx(10, rel=1e-4)


@pytest.mark.parametrize("spike_end, peak", [(90e-9, 10), (110e-9, 100)], ids=["inside", "past"])
def test_spike_of_the_bias_outputs_near_100ns(tmp_path, spike_end, peak):
    # Until 110 ns the supply is below the IBIAS ceiling, so IBOUT carries nothing
    _, figures = run_fine(tmp_path, bias_cell=bias(spike=100e-6, spike_end=spike_end))
    assert figures["peak_icmp_ua"] == pytest.approx(peak, rel=1e-3)
    assert figures["peak_idly_ua"] == pytest.approx(peak, rel=1e-3)
    assert figures["peak_ibout_ua"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("spike_end, peak", [(90e-9, 10), (110e-9, 100)], ids=["inside", "past"])
def test_spike_of_ibout_near_100ns(tmp_path, spike_end, peak):
    _, figures = run_fine(tmp_path, ramp_cell=ramp(spike=100e-6, spike_end=spike_end))
    assert figures["peak_ibout_ua"] == pytest.approx(peak, rel=1e-3)
    assert figures["peak_icmp_ua"] == pytest.approx(peak, rel=1e-3)


def test_icmp_that_never_starts_fails_its_rows(tmp_path):
    _, figures = run_bench(tmp_path, bias_cell=bias(icmp_stuck=True))
    assert figures["icmp_ua"] == pytest.approx(0, abs=1e-3)
    assert figures["late_icmp_ua"] == pytest.approx(0, abs=1e-3)
    assert not passes("bias_icmp_current", figures["icmp_ua"])
    assert not passes("bias_late_icmp_current", figures["late_icmp_ua"])
    assert passes("bias_delay_current", figures["idly_ua"])

    # never report a stuck output as settled
    assert figures.get("settle_us", math.inf) > 39


@pytest.mark.parametrize("missing", ["vtc_ramp", "vtc_bias", "vtc_comparator", "garbled"])
def test_missing_or_garbled_cell_fails_the_run(tmp_path, missing):
    cells = {"vtc_ramp": ramp(), "vtc_bias": bias(), "vtc_comparator": COMPARATOR}
    if missing == "garbled":
        cells["vtc_bias"] = cells["vtc_bias"].replace("IBOUT ICMP IDLY\n", "IBOUT ICMP\n", 1)
    else:
        cells[missing] = ""
    result, figures = run_bench(tmp_path, cells["vtc_ramp"], cells["vtc_bias"], cells["vtc_comparator"])

    for _, figure, _ in ROWS:
        assert figure not in figures
    assert result.returncode != 0
    assert re.search(r"(?i)error|unknown subckt|could not find|mismatch", result.stdout + result.stderr)
