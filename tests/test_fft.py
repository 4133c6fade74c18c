"""FFT post script tests"""

from pathlib import Path

import pytest

from bench_runner import run_script
from cases.fft_cases import RECORDS, fit_sfdr, harmonic_bin, log, parse, times

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "fft.py"
CASES = Path(__file__).resolve().parent / "cases"
NAMES = ("sfdr_db", "hd2_db", "hd3_db", "spur_order")


def run_post(tmp_path, text=None, arguments=None, environment=None, name="track"):
    """Run the post script on a log and return its result and the figures it printed, less the name."""
    arguments = [name, str(tmp_path / "run.log")] if arguments is None else arguments
    result, printed = run_script(tmp_path, POST, arguments, text, environment)
    figures = {key[len(name) + 1:]: value for key, value in printed.items() if key.startswith(f"{name}_")}
    return result, figures


def assert_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("fft: ")


# Harmonics and tones

@pytest.mark.parametrize("size, cycles", [(64, 31), (32, 15), (256, 101)])
@pytest.mark.parametrize("order, level", [(2, -72), (3, -78)])
def test_known_harmonic_reads_back(tmp_path, size, cycles, order, level):
    print(f"harmonic {order} at {level} dBc in {size} conversions over {cycles} cycles")
    result, figures = run_post(tmp_path, log(times(size, cycles, harmonics={order: level}), cycles))
    assert result.returncode == 0
    assert figures[f"hd{order}_db"] == pytest.approx(level, abs=0.5)
    assert figures[f"hd{5 - order}_db"] < level - 30
    assert figures["sfdr_db"] == pytest.approx(-level, abs=0.5)
    assert figures["spur_order"] == order


@pytest.mark.parametrize("harmonics, order", [({2: -70, 3: -76}, 2), ({2: -76, 3: -70}, 3)])
def test_larger_spur_sets_sfdr_in_either_order(tmp_path, harmonics, order):
    print(f"harmonics {harmonics}, harmonic {order} the larger")
    result, figures = run_post(tmp_path, log(times(harmonics=harmonics)))
    assert result.returncode == 0
    assert figures["hd2_db"] == pytest.approx(harmonics[2], abs=0.5)
    assert figures["hd3_db"] == pytest.approx(harmonics[3], abs=0.5)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.5)
    assert figures["spur_order"] == order


@pytest.mark.parametrize("size, cycles, bin, order", [
    (64, 31, 20, 0),
    (64, 31, 21, 0),
    (64, 31, 10, 10),
    (32, 15, 3, 0),
    (32, 15, 12, 0),
    (32, 15, 10, 10),
])
def test_tone_sets_sfdr_when_largest(tmp_path, size, cycles, bin, order):
    # Bin 21 of 64 and bin 3 of 32 hold harmonics 11 and 13, just past the orders that are named
    print(f"tone at -66 dBc in bin {bin} of {size}, harmonics at -80 and -84 dBc")
    values = times(size, cycles, harmonics={2: -80, 3: -84}, tones={bin: -66})
    result, figures = run_post(tmp_path, log(values, cycles))
    assert result.returncode == 0
    assert figures["sfdr_db"] == pytest.approx(66, abs=0.5)
    assert figures["hd2_db"] == pytest.approx(-80, abs=0.5)
    assert figures["spur_order"] == order
    assert f"largest spur in bin {bin} " in result.stderr


# Command line and log format

def test_reads_the_run_log_in_the_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(log(times(harmonics={2: -72})))
    result, figures = run_post(tmp_path, arguments=["chain"], environment={"SIGNOFF_DIR": str(tmp_path)}, name="chain")
    assert result.returncode == 0
    assert sorted(figures) == sorted(NAMES)
    assert figures["hd2_db"] == pytest.approx(-72, abs=0.5)


@pytest.mark.parametrize("name", ["track", "chain", "track_2", "T2"])
def test_names_that_are_words_are_accepted(tmp_path, name):
    result, figures = run_post(tmp_path, log(times(harmonics={3: -78})), name=name)
    assert result.returncode == 0
    assert sorted(figures) == sorted(NAMES)


def test_keywords_with_surrounding_whitespace(tmp_path):
    text = "\n".join(f" \t{line}  " for line in log(times(harmonics={2: -72})).splitlines())
    result, figures = run_post(tmp_path, text)
    assert result.returncode == 0
    assert figures["hd2_db"] == pytest.approx(-72, abs=0.5)


@pytest.mark.parametrize("arguments, environment", [
    (["track", "{tmp}/absent.log"], {}),
    (["track", "{tmp}"], {}),
    (["track"], {"SIGNOFF_DIR": "{tmp}/absent"}),
    (["track"], {"SIGNOFF_DIR": ""}),
    (["track"], {}),
    ([], {"SIGNOFF_DIR": "{tmp}"}),
    (["track", "{tmp}/run.log", "{tmp}/run.log"], {}),
    (["", "{tmp}/run.log"], {}),
    (["track-1", "{tmp}/run.log"], {}),
    (["fft.track", "{tmp}/run.log"], {}),
    (["two words", "{tmp}/run.log"], {}),
    (["tr\u00e4ck", "{tmp}/run.log"], {}),
])
def test_bad_command_line_fails(tmp_path, arguments, environment):
    (tmp_path / "run.log").write_text(log(times(harmonics={2: -72})))
    arguments = [argument.format(tmp=tmp_path) for argument in arguments]
    environment = {key: value.format(tmp=tmp_path) for key, value in environment.items()}
    result, _ = run_post(tmp_path, arguments=arguments, environment=environment)
    assert_refused(result)


@pytest.mark.parametrize("change", [
    pytest.param({"drop": [17]}, id="missing crossing"),
    pytest.param({"drop": [64]}, id="last conversion missing"),
    pytest.param({"extra": ["conversion 65 30512.3"]}, id="one conversion too many"),
    pytest.param({"replace": {6: "conversion 5 30512.3"}}, id="repeated conversion"),
    pytest.param({"replace": {5: "conversion 6 30512.3", 6: "conversion 5 30512.3"}}, id="out of order"),
    pytest.param({"replace": {1: "conversion 0 30512.3"}}, id="conversion 0"),
    pytest.param({"replace": {5: "conversion 5 3.05x+04"}}, id="garbled time"),
    pytest.param({"replace": {5: "conversion 5"}}, id="no time"),
    pytest.param({"replace": {5: "conversion 5.0 30512.3"}}, id="index not whole"),
    pytest.param({"replace": {5: "conversion 5 30512.3 30512.4"}}, id="two times"),
    pytest.param({"replace": {5: "conversion 5 nan"}}, id="nan"),
    pytest.param({"replace": {5: "conversion 5 inf"}}, id="inf"),
    pytest.param({"replace": {5: "conversion 5 1e999"}}, id="overflow"),
    pytest.param({"replace": {5: "conversion 5 0"}}, id="zero time"),
    pytest.param({"replace": {5: "conversion 5 -12.5"}}, id="negative time"),
    pytest.param({"record": ""}, id="no record line"),
    pytest.param({"extra": ["record 64 31"]}, id="two record lines"),
    pytest.param({"record": "record 64"}, id="record of one number"),
    pytest.param({"record": "record 64 31.0"}, id="record not whole"),
    pytest.param({"record": "record sixty-four 31"}, id="record of words"),
])
def test_bad_log_fails(tmp_path, change):
    print(f"log changed by {change}")
    result, _ = run_post(tmp_path, log(times(harmonics={2: -72}), **change))
    assert_refused(result)


# Record limits

@pytest.mark.parametrize("size, cycles", [(32, 15), (64, 1), (64, 31)])
def test_record_at_its_limits_is_accepted(tmp_path, size, cycles):
    print(f"{size} conversions over {cycles} cycles")
    result, figures = run_post(tmp_path, log(times(size, cycles, harmonics={2: -72}), cycles))
    assert result.returncode == 0
    assert figures["hd2_db"] == pytest.approx(-72, abs=0.5)


@pytest.mark.parametrize("size, cycles", [(16, 7), (31, 14), (64, 0), (64, 30), (64, 32), (64, 33)])
def test_record_past_its_limits_fails(tmp_path, size, cycles):
    # Sixteen conversions is short, 31 just short, and the rest are outside 1 to 31 or share a factor with 64
    print(f"{size} conversions over {cycles} cycles")
    result, _ = run_post(tmp_path, log(times(size, cycles), cycles))
    assert_refused(result)


@pytest.mark.parametrize("span", [31.3, 30.7, 31.1])
def test_incoherent_record_fails(tmp_path, span):
    print(f"sine over {span} cycles, recorded as 31")
    result, _ = run_post(tmp_path, log(times(span=span), 31))
    assert_refused(result)
    assert "not coherent" in result.stderr


def test_spur_above_the_carrier_fails(tmp_path):
    # Shrink the carrier so that the tone 1 dB above it leaves every time positive
    print("tone at +1 dBc in bin 20 with a carrier of 10000 ps")
    result, _ = run_post(tmp_path, log(times(tones={20: 1}, amplitude=10000)))
    assert_refused(result)
    assert "bin 20 is as large as the carrier in bin 31" in result.stderr


@pytest.mark.parametrize("size, cycles", [(32, 15), (64, 31)])
def test_harmonics_never_land_next_to_the_carrier(size, cycles):
    bins = {order: harmonic_bin(order, cycles, size) for order in range(2, 11)}
    print(f"harmonics 2 to 10 of bin {cycles} in {size} conversions land in {bins}")
    assert not set(bins.values()) & {0, cycles - 1, cycles, cycles + 1}


@pytest.mark.parametrize("size, cycles, bin", [(64, 31, 30), (64, 31, 32), (32, 15, 14), (32, 15, 16)])
@pytest.mark.parametrize("level, passes", [(-39.5, False), (-40.5, True)])
def test_neighbour_of_the_carrier(tmp_path, size, cycles, bin, level, passes):
    # Bins 32 of 64 and 16 of 32 are the Nyquist bins, judged the same way
    print(f"tone at {level} dBc in bin {bin}, next to the carrier in bin {cycles} of {size}")
    result, figures = run_post(tmp_path, log(times(size, cycles, tones={bin: level}), cycles))
    if passes:
        assert result.returncode == 0
        assert figures["sfdr_db"] == pytest.approx(-level, abs=0.05)
    else:
        assert_refused(result)
        assert f"bin {bin} is at {level:.2f} dBc" in result.stderr


# Sine fit

SYNTHETIC = {
    "hd2 of 64": (64, 31, {2: -72}),
    "hd3 of 64": (64, 31, {3: -78}),
    "two spurs of 64": (64, 31, {2: -70, 3: -74}),
    "hd2 of 32": (32, 15, {2: -72}),
    "hd3 of 32": (32, 15, {3: -78}),
    "two spurs of 32": (32, 15, {2: -76, 3: -71}),
}


@pytest.mark.parametrize("source", [*SYNTHETIC, *RECORDS])
def test_sfdr_agrees_with_a_sine_fit(tmp_path, source):
    if source in SYNTHETIC:
        size, cycles, harmonics = SYNTHETIC[source]
        text = log(times(size, cycles, harmonics=harmonics), cycles)
    else:
        text = (CASES.parent / source).read_text(errors="replace")
    result, figures = run_post(tmp_path, text)
    assert result.returncode == 0

    # The fit covers harmonics 2 to 5 alone, so the record's largest spur must be one of them
    fitted, amplitudes = fit_sfdr(*parse(text))
    print(f"{source}: fit gives {fitted:.3f} dB from amplitudes {amplitudes}, the script {figures['sfdr_db']:.3f} dB")
    assert 2 <= figures["spur_order"] <= 5
    assert figures["sfdr_db"] == pytest.approx(fitted, abs=0.5)
