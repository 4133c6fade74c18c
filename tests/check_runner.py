"""Layout check test helpers"""

from pathlib import Path

from cases import array_cases
from fogmatch.check.__main__ import main
from fogmatch.check.centroid import centroid
from fogmatch.check.dummy_ring import dummy_ring


def run_main(capsys, *arguments):
    """Run the check command in this process and return its exit code and its output alone."""

    # Drop what earlier calls printed, so that only this run's output is judged
    capsys.readouterr()
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.err + output.out)
    return code, output


def unreadable_layouts(good, top, tmp_path):
    """A missing, a garbled and a truncated layout, and a good one without its top cell, each with its message."""
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file\n" * 8)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(Path(good).read_bytes()[:300])
    return [
        (tmp_path / "missing.gds", top, "no such file"),
        (garbled, top, "not a GDS file"),
        (truncated, top, "cannot read"),
        (good, "missing_top", "no cell missing_top"),
    ]


def judge_array(name, tmp_path):
    """Run its check on one of the MIM array cases and return the report and its lines."""
    case = array_cases.CASES[name]
    path = array_cases.write(name, tmp_path)
    report = centroid(path, name, case.nets) if case.check == "centroid" else dummy_ring(path, name)
    lines = report.lines()
    print(*lines, sep="\n")
    return report, lines


def assert_case(report, lines, case, title):
    """Hold a report to its case: pass or fail as the case says, with the case's text among its lines."""
    failures = [line for line in lines if line.startswith(f"{title}: FAIL")]
    assert report.passed == case.passes
    assert bool(failures) != case.passes
    assert any(case.text in line for line in lines)
