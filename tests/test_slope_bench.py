"""Slope bench and post script tests"""

import re
import tomllib
from pathlib import Path

import pytest

from bench_runner import run_bench, run_script
from cases.bias_bench_cases import bias
from cases.ramp_bench_cases import stub
from cases.slope_bench_cases import hold, log

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slope.sp"
POST = ROOT / "benches" / "slope.py"


def row(name):
    with open(ROOT / "signoff" / "vtc.limits.toml", "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[name]


def run_post(tmp_path, text=None, arguments=None, environment=None):
    """Run the post script on a log and return its result and the figures it printed."""
    arguments = [str(tmp_path / "run.log")] if arguments is None else arguments
    return run_script(tmp_path, POST, arguments, text, environment)

# Post script

def test_equal_slopes_give_zero(tmp_path):
    result, figures = run_post(tmp_path, log(source_ua=50, sink_ua=50, cap_p_ff=2000, cap_n_ff=2000))
    assert result.returncode == 0
    assert figures["slope_p_mv_ns"] == pytest.approx(25, rel=1e-9)
    assert figures["slope_n_mv_ns"] == pytest.approx(25, rel=1e-9)
    assert figures["mismatch_pct"] == 0


@pytest.mark.parametrize("figures, sign", [
    ({"source_ua": 51, "sink_ua": 49}, 1),
    ({"source_ua": 49, "sink_ua": 51}, -1),
    ({"cap_p_ff": 1960, "cap_n_ff": 2040}, 1),
    ({"cap_p_ff": 2040, "cap_n_ff": 1960}, -1),
])
def test_unequal_slopes_in_either_order(tmp_path, figures, sign):
    # Both pairs are 2 % either side of their mean, so each gives 4 % one way
    values = {"source_ua": 50, "sink_ua": 50, "cap_p_ff": 2000, "cap_n_ff": 2000, **figures}
    result, printed = run_post(tmp_path, log(**values))
    assert result.returncode == 0
    assert printed["mismatch_pct"] == pytest.approx(sign * 4, rel=1e-9)


def test_hand_calculation(tmp_path):
    # S_P = 50.5 uA / 2100 fF = 24.047619 mV/ns
    # S_N = 49.6 uA / 2085 fF = 23.788969 mV/ns
    # mismatch = 100 x 0.258650 / 23.918294 = 1.0813908 %
    expected = 1.0813907688
    assert 100 * (50.5 / 2100 - 49.6 / 2085) / ((50.5 / 2100 + 49.6 / 2085) / 2) == pytest.approx(expected, rel=1e-9)

    _, figures = run_post(tmp_path, log(source_ua=50.5, sink_ua=49.6, cap_p_ff=2100, cap_n_ff=2085))
    assert figures["slope_p_mv_ns"] == pytest.approx(24.047619048, rel=1e-6)
    assert figures["slope_n_mv_ns"] == pytest.approx(23.788968825, rel=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, values", [
    ("slope_mismatch", {"source_ua": 50.7525, "sink_ua": 49.2475}),
    ("slope_mismatch", {"cap_p_ff": 2030.1, "cap_n_ff": 1969.9}),
])
def test_just_past_the_rows(tmp_path, name, values):
    limits = row(name)
    _, figures = run_post(tmp_path, log(**{"cap_p_ff": 2000, "cap_n_ff": 2000, **values}))
    value = figures["mismatch_pct"]
    print(f"{name}: {value} against {limits['min']} to {limits['max']}")
    assert not limits["min"] <= value <= limits["max"]
    assert abs(value - limits["min"]) < 0.02 or abs(value - limits["max"]) < 0.02


def test_repeated_equal_value_is_accepted(tmp_path):
    result, figures = run_post(tmp_path, log(extra=["cap_p_ff = 2.0914000000e+03"]))
    assert result.returncode == 0
    assert figures["mismatch_pct"] == 0


def test_reads_the_run_log_in_the_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(log(source_ua=51, sink_ua=49))
    result, figures = run_post(tmp_path, arguments=[], environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert figures["mismatch_pct"] == pytest.approx(4, rel=1e-9)


@pytest.mark.parametrize("case", [
    {"drop": ["source_ua"]},
    {"drop": ["sink_ua"]},
    {"drop": ["cap_p_ff"]},
    {"drop": ["cap_n_ff"]},
    {"drop": ["source_ua", "sink_ua", "cap_p_ff", "cap_n_ff"]},
    {"cap_p_ff": "2.09x+03"},
    {"cap_n_ff": "2.0914000000e+03,0.0000000000e+00"},
    {"sink_ua": "nan"},
    {"source_ua": "inf"},
    {"cap_n_ff": ""},
    {"cap_p_ff": 0},
    {"cap_n_ff": -2091.4},
    {"source_ua": -50},
    {"sink_ua": 0},
    {"extra": ["cap_n_ff = 2.0000000000e+03"]},
    {"extra": ["source_ua = 5.1000000000e+01"]},
])
def test_bad_log_fails(tmp_path, case):
    result, figures = run_post(tmp_path, log(**case))
    assert result.returncode != 0
    assert "mismatch_pct" not in figures
    assert "mismatch_pct" not in result.stdout


@pytest.mark.parametrize("arguments, environment", [
    (["{tmp}/absent.log"], {}),
    ([], {"SIGNOFF_DIR": "{tmp}/absent"}),
    ([], {}),
    (["{tmp}/run.log", "{tmp}/run.log"], {}),
])
def test_missing_input_fails(tmp_path, arguments, environment):
    (tmp_path / "run.log").write_text(log())
    arguments = [argument.format(tmp=tmp_path) for argument in arguments]
    environment = {key: value.format(tmp=tmp_path) for key, value in environment.items()}
    result, figures = run_post(tmp_path, arguments=arguments, environment=environment)
    assert result.returncode != 0
    assert "mismatch_pct" not in figures


# Deck on stand-in cells

def test_deck_reads_back_the_stand_ins(tmp_path):
    cell = stub(source=50.5e-6, sink=49.6e-6) + bias() + hold(cap_p=2100e-15, cap_n=2085e-15)
    _, figures = run_bench(tmp_path, BENCH, cell)
    assert figures["source_ua"] == pytest.approx(50.5, rel=1e-5)
    assert figures["sink_ua"] == pytest.approx(49.6, rel=1e-5)
    assert figures["cap_p_ff"] == pytest.approx(2100, rel=1e-5)
    assert figures["cap_n_ff"] == pytest.approx(2085, rel=1e-5)


def test_coupling_counts_twice_and_ground_once(tmp_path):
    # Antiphase drive puts twice the swing across the coupling capacitor
    cell = stub() + bias() + hold(cap_p=2100e-15, cap_n=2085e-15, coupling=100e-15, ground_p=30e-15, ground_n=70e-15)
    _, figures = run_bench(tmp_path, BENCH, cell)
    assert figures["cap_p_ff"] == pytest.approx(2100 + 2 * 100 + 30, rel=1e-5)
    assert figures["cap_n_ff"] == pytest.approx(2085 + 2 * 100 + 70, rel=1e-5)


def test_outputs_are_held_where_the_slope_is_measured(tmp_path):
    # A stand-in whose currents change with voltage reads its current at 1.1 V and 1.9 V
    cell = stub(source_knee=1.0, source_low=1e6, source_high=1e6, sink_knee=2.0, sink_low=1e6, sink_high=1e6)
    _, figures = run_bench(tmp_path, BENCH, cell + bias() + hold())
    assert figures["source_ua"] == pytest.approx(50 - 0.1, rel=1e-5)
    assert figures["sink_ua"] == pytest.approx(50 - 0.1, rel=1e-5)


def test_deck_and_post_script_together(tmp_path):
    cell = stub(source=50.5e-6, sink=49.6e-6) + bias() + hold(cap_p=2100e-15, cap_n=2085e-15)
    result, _ = run_bench(tmp_path, BENCH, cell)
    _, figures = run_post(tmp_path, result.stdout)
    assert figures["mismatch_pct"] == pytest.approx(1.0813907688, rel=1e-5)


@pytest.mark.parametrize("cell, absent", [
    (bias() + hold(), ["source_ua", "sink_ua"]),
    (stub() + bias(), ["cap_p_ff", "cap_n_ff"]),
    (stub() + hold(), ["source_ua", "sink_ua", "cap_p_ff", "cap_n_ff"]),
], ids=["no_ramp", "no_hold", "no_bias"])
def test_missing_cell_prints_no_figure(tmp_path, cell, absent):
    result, figures = run_bench(tmp_path, BENCH, cell)
    for name in absent:
        assert name not in figures
    assert re.search(r"(?i)error|unknown subckt|could not find", result.stdout + result.stderr)
    _, figures = run_post(tmp_path, result.stdout)
    assert "mismatch_pct" not in figures
