"""Switch on-resistance bench measurement tests"""

import re
from pathlib import Path

import pytest

from bench_runner import run_bench as run_deck, spec_row
from cases.track_bench_cases import PORTS, switch

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switch_ron.sp"
FIGURES = ("input_ohm", "input_spread_ohm", "reference_p_ohm", "reference_n_ohm", "reference_ohm")


def run_bench(tmp_path, cell):
    """Run the bench and return its result, figures and the input resistance at each level."""
    result, figures = run_deck(tmp_path, BENCH, cell)
    inputs = [float(value) for value in re.findall(r"(?m)^\d+\t(\S+)", result.stdout)]
    print(f"inputs {inputs}")
    return result, figures, inputs


def test_known_resistances(tmp_path):
    _, figures, inputs = run_bench(tmp_path, switch(input_ohm=200, reference_p_ohm=300, reference_n_ohm=150))
    assert inputs == pytest.approx([200] * 3, rel=0.01)
    assert figures["input_ohm"] == pytest.approx(200, rel=0.01)
    assert figures["input_spread_ohm"] == pytest.approx(0, abs=0.1)
    assert figures["reference_p_ohm"] == pytest.approx(300, rel=0.01)
    assert figures["reference_n_ohm"] == pytest.approx(150, rel=0.01)
    assert figures["reference_ohm"] == pytest.approx(300, rel=0.01)


@pytest.mark.parametrize("reference_p, reference_n", [(320, 180), (180, 320)])
def test_greater_reference_in_either_order(tmp_path, reference_p, reference_n):
    _, figures, _ = run_bench(tmp_path, switch(reference_p_ohm=reference_p, reference_n_ohm=reference_n))
    assert figures["reference_p_ohm"] == pytest.approx(reference_p, rel=0.01)
    assert figures["reference_n_ohm"] == pytest.approx(reference_n, rel=0.01)
    assert figures["reference_ohm"] == pytest.approx(320, rel=0.01)


@pytest.mark.parametrize("levels", [(230, 200, 190), (200, 230, 190), (190, 200, 230)],
                         ids=["lowest_input", "middle_input", "highest_input"])
def test_greatest_input_over_the_levels(tmp_path, levels):
    _, figures, inputs = run_bench(tmp_path, switch(input_ohm=levels))
    assert inputs == pytest.approx(list(levels), rel=0.01)
    assert figures["input_ohm"] == pytest.approx(230, rel=0.01)
    assert figures["input_spread_ohm"] == pytest.approx(40, rel=0.01)


@pytest.mark.parametrize("name, values, figure, expected, passes", [
    ("switch_input_ron", {"input_ohm": 250.5}, "input_ohm", 250.5, False),
    ("switch_input_ron", {"input_ohm": 249.5}, "input_ohm", 249.5, True),
    ("switch_input_ron", {"input_ohm": (200, 250.5, 200)}, "input_ohm", 250.5, False),
    ("switch_reference_ron", {"reference_p_ohm": 350.5}, "reference_ohm", 350.5, False),
    ("switch_reference_ron", {"reference_n_ohm": 350.5}, "reference_ohm", 350.5, False),
    ("switch_reference_ron", {"reference_p_ohm": 349.5, "reference_n_ohm": 349}, "reference_ohm", 349.5, True),
])
def test_rows_at_the_limits(tmp_path, name, values, figure, expected, passes):
    limit = spec_row(name)["max"]
    _, figures, _ = run_bench(tmp_path, switch(**values))
    value = figures[figure]
    print(f"{name}: {value} against a max of {limit}")
    assert value == pytest.approx(expected, abs=0.05)
    assert (value <= limit) == passes


@pytest.mark.parametrize("cell", ["", switch().replace(PORTS, PORTS.rsplit(" ", 1)[0])], ids=["missing", "garbled"])
def test_bad_switch_prints_no_figure(tmp_path, cell):
    result, figures, inputs = run_bench(tmp_path, cell)
    assert result.returncode != 0
    assert not set(FIGURES) & set(figures)
    assert inputs == []
    assert re.search(r"(?i)error", result.stdout + result.stderr)
