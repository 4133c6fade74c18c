"""Dummy ring check tests"""

import pytest

from cases import array_cases
from check_runner import assert_case, judge_array as judge

RING_CASES = [name for name, case in array_cases.CASES.items() if case.check == "dummy-ring"]


@pytest.mark.parametrize("name", RING_CASES)
def test_case(name, tmp_path):
    report, lines = judge(name, tmp_path)
    assert_case(report, lines, array_cases.CASES[name], "dummy ring")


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
