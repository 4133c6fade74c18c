"""Centroid check tests on MIM arrays"""

import subprocess
import sys
from pathlib import Path

import pytest

from cases import array_cases
from check_runner import assert_case, judge_array as judge, run_main
from fogmatch.check.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CENTROID_CASES = [name for name, case in array_cases.CASES.items() if case.check == "centroid"]


@pytest.mark.parametrize("name", CENTROID_CASES)
def test_case(name, tmp_path):
    report, lines = judge(name, tmp_path)
    assert_case(report, lines, array_cases.CASES[name], "centroid")


def test_common_centroid_lines(tmp_path):
    _, lines = judge("common_centroid", tmp_path)
    assert lines == [
        "centroid: ok net A: 4 units, centroid (33.8000, 22.2000)",
        "centroid: ok net B: 4 units, centroid (33.8000, 22.2000)",
        "centroid: 2 nets, greatest distance 0.000 nm between A and B, 0 problems",
    ]


@pytest.mark.parametrize("name", ["three_nets", "three_nets_reversed"])
def test_greatest_distance_picked(name, tmp_path):
    report, _ = judge(name, tmp_path)
    assert report.distance == pytest.approx(6.0)
    assert set(report.pair) == {"A", "B"}


def test_command_line(tmp_path):
    path = array_cases.write("common_centroid", tmp_path)
    command = [sys.executable, "-m", "fogmatch.check", "centroid", path, "common_centroid", "A", "B"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr + result.stdout)
    assert result.returncode == 0
    assert "centroid: net A has 4 units" in result.stderr


def test_bad_net_arguments(tmp_path, capsys):
    path = array_cases.write("common_centroid", tmp_path)
    for nets, message in [(["A"], "at least two nets"), (["A", "A"], "named twice")]:
        code, output = run_main(capsys, "centroid", path, "common_centroid", *nets)
        assert code == 2
        assert message in output.err

    for nets in [["A:x", "B"], ["A:0", "B"], [":4", "B"]]:
        with pytest.raises(SystemExit) as stop:
            main(["centroid", str(path), "common_centroid", *nets])
        print(capsys.readouterr().err)
        assert stop.value.code == 2
