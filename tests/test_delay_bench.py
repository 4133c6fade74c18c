"""Delay bench measurement tests"""

import re
from pathlib import Path

import pytest

from bench_runner import run_bench as run_deck, spec_row as row
from cases.bias_bench_cases import bias
from cases.comparator_bench_cases import PORTS, SLOPE, comparator, hold, ramp

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "delay.sp"
STARTS = [0.4, 0.9, 1.4, 1.9, 2.4]


def run_bench(tmp_path, cell):
    """Run the bench and return its result, figures and the delay of each start in ns."""
    result, figures = run_deck(tmp_path, BENCH, cell)
    delays = [1e9 * float(value) for value in re.findall(r"(?m)^\d+\t(\S+)", result.stdout)]
    print(f"delays {delays}")
    return result, figures, delays


def cell(**values):
    return ramp() + bias() + hold() + comparator(**values)


def skewed(delay, skew):
    """Comparator values for a delay that is delay at the first start and grows by skew per volt of start."""
    return {"delay": delay - skew * STARTS[0], "start_skew": SLOPE * skew}


def test_known_delay(tmp_path):
    _, figures, delays = run_bench(tmp_path, cell(delay=5e-9))
    assert delays == pytest.approx([5] * 5, abs=0.001)
    assert figures["delay_ns"] == pytest.approx(5, abs=0.001)
    assert figures["delay_spread_ps"] == pytest.approx(0, abs=1)
    assert figures["current_ua"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("skew, longest, index", [(5e-12, 5.010, 4), (-5e-12, 5.000, 0)])
def test_delay_that_depends_on_the_start(tmp_path, skew, longest, index):
    _, figures, delays = run_bench(tmp_path, cell(**skewed(5e-9, skew)))
    expected = [5 + 1e9 * skew * (start - STARTS[0]) for start in STARTS]
    assert delays == pytest.approx(expected, abs=0.001)
    assert delays.index(max(delays)) == index
    assert figures["delay_ns"] == pytest.approx(longest, abs=0.001)
    assert figures["delay_spread_ps"] == pytest.approx(10, abs=1)


@pytest.mark.parametrize("supply, skew", [(86e-6, 10e-6), (114e-6, -10e-6)])
def test_current_that_depends_on_the_start(tmp_path, supply, skew):
    # 100 uA to 120 uA with ICMP, greatest at the last start and then at the first
    _, figures, _ = run_bench(tmp_path, cell(delay=5e-9, supply=supply, supply_skew=skew))
    assert figures["current_ua"] == pytest.approx(120, abs=0.05)


def test_current_counts_the_icmp_of_the_bias_cell(tmp_path):
    # 90 uA of comparator supply and 12 uA out of ICMP
    text = ramp() + bias(icmp=12e-6) + hold() + comparator(delay=5e-9)
    _, figures, _ = run_bench(tmp_path, text)
    assert figures["current_ua"] == pytest.approx(102, abs=0.01)


@pytest.mark.parametrize("name, values, figure, expected, tolerance", [
    ("comparator_delay", {"delay": 10.51e-9}, "delay_ns", 10.51, 0.001),
    ("comparator_delay_spread", skewed(5e-9, 10.25e-12), "delay_spread_ps", 20.5, 0.2),
    ("comparator_current", {"delay": 5e-9, "supply": 140.5e-6}, "current_ua", 150.5, 0.05),
])
def test_just_past_the_rows(tmp_path, name, values, figure, expected, tolerance):
    limits = row(name)
    _, figures, _ = run_bench(tmp_path, cell(**values))
    value = figures[figure]
    print(f"{name}: {value} against a max of {limits['max']}")
    assert value == pytest.approx(expected, abs=tolerance)
    assert value > limits["max"]


@pytest.mark.parametrize("stuck", [True, (0.3, 0.5), (2.3, 2.5)], ids=["always", "first_start", "last_start"])
def test_stop_that_never_rises_prints_no_delay(tmp_path, stuck):
    _, figures, _ = run_bench(tmp_path, cell(delay=5e-9, stuck=stuck))
    assert "delay_ns" not in figures
    assert "delay_spread_ps" not in figures


@pytest.mark.parametrize("text", [
    ramp() + bias() + hold(),
    ramp() + bias() + hold() + comparator().replace(PORTS, "VDD VSS ICMP INP INN"),
    ramp() + hold() + comparator(),
], ids=["missing", "garbled", "no_bias"])
def test_bad_cell_prints_no_delay(tmp_path, text):
    result, figures, _ = run_bench(tmp_path, text)
    assert "delay_ns" not in figures
    assert "delay_spread_ps" not in figures
    assert re.search(r"(?i)error|unknown subckt|too (few|many)", result.stdout + result.stderr)
