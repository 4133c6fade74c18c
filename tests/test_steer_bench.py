"""Steer bench and post script tests"""

import math
import re
from pathlib import Path

import pytest

from bench_runner import load_script, run_bench, run_deck, run_script
from cases.bias_bench_cases import bias
from cases.comparator_bench_cases import STEER_LAG, hold
from cases.steer_bench_cases import STARTS_N, STARTS_P, TIME_N, TIME_P, conversions, line, log, ramp

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "steer.sp"
POST = ROOT / "benches" / "steer.py"

AMPLITUDE = 0.5
HOLD = 2.3e-12
CURRENT = 50e-6
SLOPE = CURRENT / HOLD

# START is the window pulse while STOP is low, and reaches half the supply
# at the middle of its 0.2 ns edge, 57 ns into the period, which is where
# the deck times from. The ramp stand-in changes over there, through its
# own lag, so the hand time to a level is the charge time plus that lag.
LEVEL_P = 1.45
LEVEL_N = 1.55
OFFSET = STEER_LAG

# outp and outn are read 5 ns after START
READ = 5e-9


steer = load_script(POST)


def run_post(tmp_path, text=None, arguments=None, environment=None):
    """Run the post script on a log and return its result and the figures it printed."""
    arguments = [str(tmp_path / "run.log")] if arguments is None else arguments
    return run_script(tmp_path, POST, arguments, text, environment)


def hd2(curve, slope):
    return 20 * math.log10(abs(curve) * AMPLITUDE / (2 * abs(slope)))


def refused(result, figures, message):
    assert result.returncode == 1
    assert not figures
    assert re.search(message, result.stderr), result.stderr


# Post script on written logs

def test_quadratic_times_give_the_hand_hd2(tmp_path):
    # B_P: t = 50 ns - 40 ns/V x + 2 ns/V^2 x^2, so at the mean start of
    # 0.8 V the slope is -40 + 2 x 2 x 0.8 = -36.8 ns/V, and HD2 is
    # 20 log10(2 x 0.5 / (2 x 36.8)) = -37.3376 dBc. B_N is written about
    # its mean start of 2.2 V, 38 ns/V and -3 ns/V^2, so -34.0944 dBc.
    assert hd2(TIME_P[2], TIME_P[1] + 2 * TIME_P[2] * 0.8) == pytest.approx(-37.33756, abs=1e-4)
    assert hd2(TIME_N[2], TIME_N[1]) == pytest.approx(-34.09445, abs=1e-4)

    result, figures = run_post(tmp_path, log())
    assert result.returncode == 0
    assert figures["hd2_p_dbc"] == pytest.approx(-37.33756, abs=0.01)
    assert figures["hd2_n_dbc"] == pytest.approx(-34.09445, abs=0.01)


def test_line_with_a_small_bow(tmp_path):
    # Raising the middle start's time by 1 ps over a line of -46 ns/V moves
    # the fitted quadratic by -16/7 ps/V^2 and leaves the slope, so HD2 is
    # 20 log10(16/7 x 1 ps x 0.5 / (2 x 46 ns)) = -98.1159 dBc
    rows = conversions()
    for row in rows:
        row["time_p"] = 40e3 - 46e3 * (row["start_p"] - 0.8) + (1 if row["start_p"] == 0.8 else 0)
    result, figures = run_post(tmp_path, log(rows))
    assert result.returncode == 0
    assert figures["hd2_p_dbc"] == pytest.approx(-98.1159, abs=0.01)


def test_exactly_straight_times_are_refused(tmp_path):
    # Starts and times exact in binary, so the fitted quadratic is exactly zero
    rows = conversions()
    for row, start in zip(rows, (0.25, 0.5, 0.75, 1.0, 1.25)):
        row["start_p"] = start
        row["time_p"] = 4 - 2 * start
    result, figures = run_post(tmp_path, log(rows))
    refused(result, figures, "exactly on a line")


@pytest.mark.parametrize("starts", [(0.3, 0.3, 1.3, 1.3, 1.3), (0.8,) * 5])
def test_starts_that_span_fewer_than_three_values_are_refused(tmp_path, starts):
    rows = conversions()
    for row, start in zip(rows, starts):
        row["start_p"] = start
    result, figures = run_post(tmp_path, log(rows))
    refused(result, figures, "three distinct")


@pytest.mark.parametrize("half", ["p", "n"])
@pytest.mark.parametrize("steps, expected", [
    ((-0.20, -0.30, -0.25, -0.21, -0.22), -300),
    ((-0.30, -0.20, -0.25, -0.21, -0.22), -300),
    ((0.20, 0.25, -0.30, 0.10, 0.15), -300),
    ((0.25, 0.20, 0.15, 0.10, 0.12), 250),
    ((0.10, 0.12, 0.15, 0.20, 0.25), 250),
], ids=["negative_last", "negative_first", "negative_over_positive", "positive_first", "positive_last"])
def test_step_is_the_value_of_greatest_magnitude(tmp_path, half, steps, expected):
    rows = conversions()
    for row, step in zip(rows, steps):
        row[f"step_{half}"] = 1e3 * step
    _, figures = run_post(tmp_path, log(rows))
    assert figures[f"step_{half}_mv"] == pytest.approx(expected, rel=1e-9)
    assert figures[f"step_spread_{half}_mv"] == pytest.approx(1e3 * (max(steps) - min(steps)), rel=1e-9)


# Each excursion's log unit per unit of its figure
@pytest.mark.parametrize("field, figure, scale", [
    ("pcas", "pcas_mv", 1), ("ncas", "ncas_mv", 1), ("ibout", "ibout_ua", 1e3), ("icmp", "icmp_na", 1),
])
@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0, 1.5, 2.5), (3.0, 1.0, 2.0, 2.5, 1.5)], ids=["middle", "first"])
def test_excursion_is_the_greatest(tmp_path, field, figure, scale, values):
    rows = conversions()
    for row, value in zip(rows, values):
        row[field] = value * scale
    _, figures = run_post(tmp_path, log(rows))
    assert figures[figure] == pytest.approx(3.0, rel=1e-9)


def test_curves_against_hand_values(tmp_path):
    # Steps of -0.35 V + 40 mV/V^2 (start - 0.8 V)^2 over the starts of B_P
    # give a quadratic part of 40 mV x 0.5^2 = 10 mV, spread over 10 mV from
    # the start at 0.8 V to those at 0.3 V and 1.3 V. B_N gets -20 mV/V^2
    # about 2.2 V, so 5 mV, and pcas and ICMP get 8 mV/V^2 and 60 nA/V^2
    # over the starts of B_P, so 2 mV and 15 nA.
    rows = conversions()
    for row in rows:
        row["step_p"] = 1e3 * (-0.35 + 0.04 * (row["start_p"] - 0.8) ** 2)
        row["step_n"] = 1e3 * (0.25 - 0.02 * (row["start_n"] - 2.2) ** 2)
        row["pcas"] = 1e3 * (0.012 + 0.008 * (row["start_p"] - 0.8) ** 2)
        row["icmp"] = 300 + 60 * (row["start_p"] - 0.8) ** 2
    _, figures = run_post(tmp_path, log(rows))
    assert figures["step_curve_p_mv"] == pytest.approx(10, rel=1e-6)
    assert figures["step_curve_n_mv"] == pytest.approx(5, rel=1e-6)
    assert figures["step_spread_p_mv"] == pytest.approx(10, rel=1e-6)
    assert figures["step_spread_n_mv"] == pytest.approx(5, rel=1e-6)
    assert figures["pcas_curve_mv"] == pytest.approx(2, rel=1e-6)
    assert figures["icmp_curve_na"] == pytest.approx(15, rel=1e-6)
    assert figures["ncas_curve_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["step_p_mv"] == pytest.approx(-350, rel=1e-9)
    assert figures["step_n_mv"] == pytest.approx(250, rel=1e-9)


def test_reads_the_run_log_in_the_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(log())
    result, figures = run_post(tmp_path, arguments=[], environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert figures["hd2_p_dbc"] == pytest.approx(-37.33756, abs=0.01)


def conversion_lines(change):
    lines = [line(number, row) for number, row in enumerate(conversions(), 1)]
    change(lines)
    return lines


def set_word(index, word):
    def change(lines):
        words = lines[2].split()
        words[index] = word
        lines[2] = " ".join(words)
    return change


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.pop(3), "conversion 5 where conversion 4 was due"),
    (lambda lines: lines.pop(), "4 conversions, expected 5"),
    (lambda lines: lines.insert(2, lines[1]), "conversion 2 where conversion 3 was due"),
    (lambda lines: lines.insert(1, lines.pop(2)), "conversion 3 where conversion 2 was due"),
    (set_word(4, "5.2e-8.1"), "time_p is not a finite number"),
    (set_word(7, "nan"), "step_n is not a finite number"),
    (set_word(10, "inf"), "ibout is not a finite number"),
    (set_word(4, "0"), "is not after it"),
    (set_word(5, "-1000"), "is not after it"),
    (lambda lines: lines.__setitem__(2, lines[2] + " 0.1"), "expected a conversion number and 10 numbers"),
    (lambda lines: lines.__setitem__(2, lines[2].rsplit(" ", 1)[0]), "expected a conversion number and 10 numbers"),
    (set_word(1, "x3"), "expected a conversion number"),
    (lambda lines: lines.__delitem__(slice(3, None)), "3 conversions, expected 5"),
    (lambda lines: lines.clear(), "0 conversions, expected 5"),
], ids=["missing_line", "missing_last_line", "duplicated", "out_of_order", "garbled", "nan", "inf", "zero_time",
        "negative_time", "extra_field", "missing_field", "garbled_conversion_number", "too_few", "none"])
def test_bad_log_fails(tmp_path, change, message):
    result, figures = run_post(tmp_path, log(lines=conversion_lines(change)))
    refused(result, figures, message)


@pytest.mark.parametrize("arguments, environment, message", [
    (["{tmp}/absent.log"], {}, "cannot read"),
    ([], {"SIGNOFF_DIR": "{tmp}/absent"}, "cannot read"),
    ([], {}, "SIGNOFF_DIR is not set"),
    (["{tmp}/run.log", "{tmp}/run.log"], {}, "at most one file"),
], ids=["missing_file", "missing_folder", "no_signoff_dir", "two_files"])
def test_missing_input_fails(tmp_path, arguments, environment, message):
    (tmp_path / "run.log").write_text(log())
    arguments = [argument.format(tmp=tmp_path) for argument in arguments]
    environment = {key: value.format(tmp=tmp_path) for key, value in environment.items()}
    result, figures = run_post(tmp_path, arguments=arguments, environment=environment)
    refused(result, figures, message)


# Deck on stand-in cells

def cells(**values):
    return ramp(**values) + bias() + hold(HOLD, HOLD)


def run_steer(tmp_path, cell, step=None):
    """Run the deck, at its own step or a finer one, and the post script on its output."""
    if step is None:
        result, _ = run_bench(tmp_path, BENCH, cell)
    else:
        title, body = BENCH.read_text().split("\n", 1)
        body, count = re.subn(r"(?m)^\.param step=\S+", f".param step={step}", body)
        assert count == 1, "steer.sp has no single step parameter"
        result, _ = run_deck(tmp_path, BENCH.name, f"{title}\n.param vdd=3.3\n{cell}\n{body}")
    (tmp_path / "run.log").write_text(result.stdout)
    rows = steer.read_conversions(tmp_path / "run.log")
    return (rows, *run_post(tmp_path))


def hand_times(rows):
    """Return the hand times of each half in ps."""
    times_p = [1e12 * ((LEVEL_P - row["start_p"]) / SLOPE + OFFSET) for row in rows]
    times_n = [1e12 * ((row["start_n"] - LEVEL_N) / SLOPE + OFFSET) for row in rows]
    return times_p, times_n


def test_starts_are_the_deck_starts(tmp_path):
    rows, _, _ = run_steer(tmp_path, cells())
    assert [row["start_p"] for row in rows] == pytest.approx(STARTS_P, abs=1e-6)
    assert [row["start_n"] for row in rows] == pytest.approx(STARTS_N, abs=1e-6)


def test_times_at_a_fine_step_against_hand_calculation(tmp_path):
    # At a 20 ps step the change-over's charge lands within a small part of
    # a ps, so the times agree with the hand values within 1 ps
    rows, _, _ = run_steer(tmp_path, cells(), step="20p")
    times_p, times_n = hand_times(rows)
    assert [row["time_p"] for row in rows] == pytest.approx(times_p, abs=1)
    assert [row["time_n"] for row in rows] == pytest.approx(times_n, abs=1)


def test_times_at_the_deck_step_share_one_offset(tmp_path):
    # At 0.1 ns the change-over falls between time points, which moves every
    # conversion's time by the same few ps (11 ps when written). Every time
    # is within a fifth of the step of its hand value, and all five move
    # together within 1 ps, so the offset leaves HD2 alone.
    rows, _, _ = run_steer(tmp_path, cells())
    times_p, times_n = hand_times(rows)
    errors = [row["time_p"] - hand for row, hand in zip(rows, times_p)]
    errors += [row["time_n"] - hand for row, hand in zip(rows, times_n)]
    print(f"errors from {min(errors):.1f} ps to {max(errors):.1f} ps")
    assert max(abs(error) for error in errors) < 20
    assert max(errors) - min(errors) < 1


def test_linear_ramp_has_negligible_hd2(tmp_path):
    # The ideal ramp's times carry only the echo's rounding to six digits,
    # which leaves either a tiny quadratic part or none at all. The script
    # refuses times exactly on a line, and that is what the stand-in gives
    # at the deck's own step.
    _, result, figures = run_steer(tmp_path, cells())
    if result.returncode:
        refused(result, figures, "exactly on a line")
    else:
        assert figures["hd2_p_dbc"] < -100
        assert figures["hd2_n_dbc"] < -100


def test_output_resistance_gives_the_budget_hd2(tmp_path):
    # Currents of 50 uA at the mean starts falling through 250 kohm give
    # 20 log10(0.5 / (4 x 50 uA x 250 kohm)) = -40 dBc. The fit of the exact
    # logarithmic times over these five starts reads -39.9962 dBc, as terms
    # past the quadratic add 0.004 dB, and six-digit times move the fit by
    # less than 0.002 dB, so 0.02 dB is allowed.
    ohm = 250e3
    formula = 20 * math.log10(AMPLITUDE / (4 * CURRENT * ohm))
    assert formula == pytest.approx(-40, abs=1e-9)

    def exact(start):
        return ohm * HOLD * math.log((CURRENT - (start - 0.8) / ohm) / (CURRENT - (LEVEL_P - 0.8) / ohm))

    fitted = steer.hd2(list(STARTS_P), [exact(start) for start in STARTS_P])
    assert fitted == pytest.approx(formula, abs=0.005)

    _, _, figures = run_steer(tmp_path, cells(ohm=ohm))
    assert figures["hd2_p_dbc"] == pytest.approx(formula, abs=0.02)
    assert figures["hd2_n_dbc"] == pytest.approx(formula, abs=0.02)


# 10 Mohm bows the times by -72 dBc, so the fit has a quadratic part to
# read, where an ideal ramp's times can lie exactly on a line
BOW_OHM = 10e6


def level_at_read(start, ohm, knee):
    """Return B at the step readout, its current falling through ohm from the knee."""
    span = CURRENT * ohm
    charged = READ - STEER_LAG
    sense = 1 if start < 1.5 else -1
    return knee + sense * (span - (span - sense * (start - knee)) * math.exp(-charged / (ohm * HOLD)))


def test_steps_and_excursions_read_back_the_stand_in(tmp_path):
    cell = cells(ohm=BOW_OHM, step_p=-0.35, step_n=0.25, pcas=0.012, ncas=-0.004, ibout=0.3e-6)
    _, _, figures = run_steer(tmp_path, cell)
    assert figures["step_p_mv"] == pytest.approx(-350, abs=0.01)
    assert figures["step_n_mv"] == pytest.approx(250, abs=0.01)
    assert figures["step_spread_p_mv"] == pytest.approx(0, abs=0.01)
    assert figures["step_spread_n_mv"] == pytest.approx(0, abs=0.01)
    assert figures["pcas_mv"] == pytest.approx(12, abs=0.01)
    assert figures["ncas_mv"] == pytest.approx(4, abs=0.01)
    assert figures["ibout_ua"] == pytest.approx(0.3, abs=1e-4)
    assert figures["icmp_na"] == pytest.approx(300, abs=0.1)


def test_step_curves_read_back_the_stand_in(tmp_path):
    # outp steps by -0.35 V + 40 mV/V^2 (B_P - 0.8 V)^2 and outn by 0.25 V
    # - 20 mV/V^2 (B_N - 2.2 V)^2, read 5 ns after START, so the quadratic
    # parts over the starts are close to the stand-in's curves times 0.5^2,
    # 10 mV and 5 mV. Each current is 0.1 % of itself from its knee, which
    # takes 0.02 % off that. At a 20 ps step, B at the readout comes within
    # 1 uV of its hand value.
    cell = cells(ohm=BOW_OHM, curve_p=0.04, curve_n=-0.02)
    rows, _, figures = run_steer(tmp_path, cell, step="20p")
    steps_p = [-0.35 + 0.04 * (level_at_read(start, BOW_OHM, 0.8) - 0.8) ** 2 for start in STARTS_P]
    steps_n = [0.25 - 0.02 * (level_at_read(start, BOW_OHM, 2.2) - 2.2) ** 2 for start in STARTS_N]
    assert [1e-3 * row["step_p"] for row in rows] == pytest.approx(steps_p, abs=2e-6)
    assert [1e-3 * row["step_n"] for row in rows] == pytest.approx(steps_n, abs=2e-6)
    assert figures["step_curve_p_mv"] == pytest.approx(10, abs=0.01)
    assert figures["step_curve_n_mv"] == pytest.approx(5, abs=0.01)
    assert figures["step_spread_p_mv"] == pytest.approx(1e3 * (max(steps_p) - min(steps_p)), abs=0.01)
    assert figures["step_spread_n_mv"] == pytest.approx(1e3 * (max(steps_n) - min(steps_n)), abs=0.01)
    assert figures["step_p_mv"] == pytest.approx(1e3 * min(steps_p), abs=0.01)
    assert figures["step_n_mv"] == pytest.approx(1e3 * max(steps_n), abs=0.01)


@pytest.mark.parametrize("missing", ["vtc_ramp", "vtc_bias", "vtc_hold"])
def test_missing_cell_fails(tmp_path, missing):
    parts = {"vtc_ramp": ramp(), "vtc_bias": bias(), "vtc_hold": hold(HOLD, HOLD)}
    parts[missing] = ""
    result, _ = run_bench(tmp_path, BENCH, "".join(parts.values()))
    assert "steer 1 " not in result.stdout
    assert re.search(r"(?i)error|unknown subckt|could not find", result.stdout + result.stderr)
    post, figures = run_post(tmp_path, result.stdout)
    refused(post, figures, "0 conversions")
