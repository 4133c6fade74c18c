"""Centroid and dummy ring check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from cases import array_cases
from fogmatch import check

ROOT = Path(__file__).resolve().parent.parent


def judge(name, tmp_path):
    case = array_cases.CASES[name]
    path = array_cases.write(name, tmp_path)
    if case.check == "centroid":
        report = check.centroid(path, name, case.nets)
    else:
        report = check.dummy_ring(path, name)
    lines = report.lines()
    print(*lines, sep="\n")
    return report, lines


def run_main(capsys, *arguments):
    code = check.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.err + output.out)
    return code, output


@pytest.mark.parametrize("name", list(array_cases.CASES))
def test_case(name, tmp_path):
    case = array_cases.CASES[name]
    report, lines = judge(name, tmp_path)

    failures = [line for line in lines if ": FAIL" in line]
    assert report.passed == case.passes
    assert bool(failures) != case.passes
    assert any(case.text in line for line in lines)


def test_common_centroid_lines(tmp_path):
    _, lines = judge("common_centroid", tmp_path)
    assert lines == [
        "centroid: ok net A: 4 units, centroid (33.8000, 22.2000)",
        "centroid: ok net B: 4 units, centroid (33.8000, 22.2000)",
        "centroid: 2 nets, greatest distance 0.000 nm between A and B, 0 problems",
    ]


def test_ringed_array_judges_every_signal_unit(tmp_path):
    report, _ = judge("ringed_array", tmp_path)
    assert [finding.kind for finding in report.findings] == [
        "unit B over COM",
        "unit A over COM",
        "unit A over COM",
        "unit B over COM",
        "unit A over COM",
        "unit B over COM",
        "unit B over COM",
        "unit A over COM",
    ]


@pytest.mark.parametrize("name", ["bare_left", "bare_right", "bare_top", "bare_bottom", "dummy_past_10_um"])
def test_one_unit_bare(name, tmp_path):
    report, _ = judge(name, tmp_path)
    assert len(report.failed) == 1


@pytest.mark.parametrize("name", ["three_nets", "three_nets_reversed"])
def test_greatest_distance_picked(name, tmp_path):
    report, _ = judge(name, tmp_path)
    assert report.distance == pytest.approx(6.0)
    assert set(report.pair) == {"A", "B"}


def test_exit_codes(tmp_path, capsys):
    good = array_cases.write("common_centroid", tmp_path)
    bare = array_cases.write("bare_left", tmp_path)
    for arguments, code in [
        (["centroid", good, "common_centroid", "A", "B"], 0),
        (["centroid", good, "common_centroid", "A:4", "B:4"], 0),
        (["centroid", good, "common_centroid", "A:4", "B:5"], 1),
        (["dummy-ring", good, "common_centroid"], 0),
        (["dummy-ring", bare, "bare_left"], 1),
    ]:
        result, output = run_main(capsys, *arguments)
        assert result == code
        assert output.out.splitlines()[-1].startswith(f"{arguments[0].replace('-', ' ')}: ")


def test_command_line(tmp_path):
    path = array_cases.write("common_centroid", tmp_path)
    command = [sys.executable, "-m", "fogmatch.check", "centroid", path, "common_centroid", "A", "B"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr + result.stdout)
    assert result.returncode == 0
    assert "centroid: net A has 4 units" in result.stderr


def test_unreadable_input(tmp_path, capsys):
    good = array_cases.write("common_centroid", tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file\n" * 8)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(Path(good).read_bytes()[:300])

    for path, top, message in [
        (tmp_path / "missing.gds", "common_centroid", "no such file"),
        (garbled, "common_centroid", "not a GDS file"),
        (truncated, "common_centroid", "cannot read"),
        (good, "missing_top", "no cell missing_top"),
    ]:
        for name, nets in [("centroid", ["A", "B"]), ("dummy-ring", [])]:
            code, output = run_main(capsys, name, path, top, *nets)
            assert code == 2
            assert f"{name.replace('-', ' ')}: ERROR {message}" in output.err
            assert ": ok" not in output.out


def test_no_mim_unit(tmp_path, capsys):
    for name, nets in [("no_mim_centroid", ["A", "B"]), ("no_mim_dummy_ring", [])]:
        path = array_cases.write(name, tmp_path)
        check_name = array_cases.CASES[name].check
        code, output = run_main(capsys, check_name, path, name, *nets)
        assert code == 1
        assert ": ok" not in output.out


def test_bad_net_arguments(tmp_path, capsys):
    path = array_cases.write("common_centroid", tmp_path)
    for nets, message in [(["A"], "at least two nets"), (["A", "A"], "named twice")]:
        code, output = run_main(capsys, "centroid", path, "common_centroid", *nets)
        assert code == 2
        assert message in output.err

    for nets in [["A:x", "B"], ["A:0", "B"], [":4", "B"]]:
        with pytest.raises(SystemExit) as stop:
            check.main(["centroid", str(path), "common_centroid", *nets])
        print(capsys.readouterr().err)
        assert stop.value.code == 2
