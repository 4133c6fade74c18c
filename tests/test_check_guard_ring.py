"""Guard ring check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from cases import guard_ring_cases
from check_runner import assert_case, unreadable_layouts
from fogmatch.check.guard_ring import guard_ring

ROOT = Path(__file__).resolve().parent.parent


def run_check(*arguments):
    command = [sys.executable, "-m", "fogmatch.check", "guard-ring", *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr + result.stdout)
    return result


@pytest.mark.parametrize("name", list(guard_ring_cases.CASES))
def test_case(name, tmp_path):
    case = guard_ring_cases.CASES[name]
    path = guard_ring_cases.write(name, tmp_path)
    report = guard_ring(path, name)
    lines = report.lines()
    print(*lines, sep="\n")

    assert_case(report, lines, case, "guard ring")


@pytest.mark.parametrize("name", ["ringed_then_bare", "bare_then_ringed"])
def test_one_of_two_devices_bare(name, tmp_path):
    lines = guard_ring(guard_ring_cases.write(name, tmp_path), name).lines()
    assert lines == [
        "guard ring: ok nfet at (1.000, 0.500)",
        "guard ring: FAIL nfet at (9.000, 0.500): not inside a closed p+ ring",
        "guard ring: 2 devices, 1 failed",
    ]


@pytest.mark.parametrize(
    "name, code",
    [("nfet_in_pplus_ring", 0), ("pfet_in_nplus_ring", 0), ("pplus_ring_with_gap", 1), ("thin_oxide_only", 1)],
)
def test_exit_code(name, code, tmp_path):
    result = run_check(guard_ring_cases.write(name, tmp_path), name)
    assert result.returncode == code
    assert result.stdout.splitlines()[-1].startswith("guard ring: ")


def test_unreadable_input(tmp_path):
    good = guard_ring_cases.write("nfet_in_pplus_ring", tmp_path)
    for path, top, message in unreadable_layouts(good, "nfet_in_pplus_ring", tmp_path):
        result = run_check(path, top)
        assert result.returncode == 2
        assert f"guard ring: ERROR {message}" in result.stderr
        assert "guard ring: ok" not in result.stdout
