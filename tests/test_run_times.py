"""Sign-off run time tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vtc import run_times

ROOT = Path(__file__).resolve().parent.parent
START = 1_800_000_000


def make_run(spec, bench, run, deck=0.0, log=None, post=None):
    # Write the run's files and set each one's time in seconds after START
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for name, offset in (("run.sp", deck), ("run.log", log), ("post.log", post)):
        if offset is not None:
            (folder / name).write_text(f"{name}\n")
            stamp = START * 10**9 + round(offset * 1e9)
            os.utime(folder / name, ns=(stamp, stamp))
    return folder


def run(spec, capsys):
    code = run_times.main([str(spec)])
    out, err = capsys.readouterr()
    print(out, err, sep="")
    return code, out, err


def rows(out):
    lines = out.splitlines()[2:]
    return {line.split()[0]: line.split()[1:] for line in lines}


def order(out):
    return [line.split()[0] for line in out.splitlines()[2:]]


# Sums and longest run

def test_sums_and_longest(tmp_path, capsys):
    for name, seconds in (("tt", 3.0), ("ss", 5.25), ("ff", 2.0)):
        make_run(tmp_path, "ramp", name, log=seconds)
    make_run(tmp_path, "delay", "tt", log=1.5)
    code, out, err = run(tmp_path, capsys)
    assert code == 0 and err == ""
    assert rows(out)["ramp"] == ["3", "10.250", "5.250", "ss"]
    assert rows(out)["delay"] == ["1", "1.500", "1.500", "tt"]
    assert rows(out)["total"] == ["4", "11.750", "5.250", "ramp/ss"]


@pytest.mark.parametrize("first, second", [(4.0, 9.0), (9.0, 4.0)])
def test_benches_sorted_by_summed_time(tmp_path, capsys, first, second):
    make_run(tmp_path, "alpha", "tt", log=first)
    make_run(tmp_path, "beta", "tt", log=second)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    expected = ["alpha", "beta"] if first > second else ["beta", "alpha"]
    assert order(out) == [*expected, "total"]


@pytest.mark.parametrize("first, second", [(2.0, 7.0), (7.0, 2.0)])
def test_longest_run_picked(tmp_path, capsys, first, second):
    make_run(tmp_path, "slope", "tt_sample_1", log=first)
    make_run(tmp_path, "slope", "tt_sample_2", log=second)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    longest = "tt_sample_1" if first > second else "tt_sample_2"
    assert rows(out)["slope"] == ["2", "9.000", "7.000", longest]
    assert rows(out)["total"][-1] == f"slope/{longest}"


@pytest.mark.parametrize("first, second", [(2.0, 7.0), (7.0, 2.0)])
def test_longest_bench_in_total(tmp_path, capsys, first, second):
    # Give beta the larger sum, so the longest run is not read from the first row
    make_run(tmp_path, "alpha", "tt", log=first)
    make_run(tmp_path, "beta", "ff", log=second)
    make_run(tmp_path, "beta", "ss", log=4.0)
    make_run(tmp_path, "beta", "tt", log=4.0)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert rows(out)["total"][-2:] == ["7.000", "alpha/tt" if first > second else "beta/ff"]


# Post script log

def test_later_post_log_counted(tmp_path, capsys):
    make_run(tmp_path, "track", "tt", log=3.0, post=5.5)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert rows(out)["track"][1] == "5.500"


def test_earlier_post_log_ignored(tmp_path, capsys):
    make_run(tmp_path, "track", "tt", log=3.0, post=1.0)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert rows(out)["track"][1] == "3.000"


# Limits of a run's times

def test_end_at_start_is_zero(tmp_path, capsys):
    make_run(tmp_path, "ramp", "tt", deck=2.0, log=2.0)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert rows(out)["ramp"][1] == "0.000"


@pytest.mark.parametrize("post", [None, 9.0])
def test_end_before_start_fails(tmp_path, capsys, post):
    make_run(tmp_path, "ramp", "tt", deck=2.0, log=1.999, post=post)
    code, out, err = run(tmp_path, capsys)
    assert code == 2 and out == ""
    assert "run.log is 0.001 s older than run.sp" in err


# Missing or garbled folders

def test_missing_folder_fails(tmp_path, capsys):
    code, out, err = run(tmp_path / "spec", capsys)
    assert code == 2 and out == ""
    assert "no such folder" in err


def test_file_as_folder_fails(tmp_path, capsys):
    (tmp_path / "spec").write_text("not a folder\n")
    code, out, err = run(tmp_path / "spec", capsys)
    assert code == 2 and out == ""
    assert "no such folder" in err


def test_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    code, out, err = run(tmp_path, capsys)
    assert code == 2 and out == ""
    assert "no bench folders" in err


def test_bench_without_runs_fails(tmp_path, capsys):
    make_run(tmp_path, "ramp", "tt", log=1.0)
    (tmp_path / "delay").mkdir()
    code, out, err = run(tmp_path, capsys)
    assert code == 2 and out == ""
    assert "delay: no run folders" in err


@pytest.mark.parametrize("missing", ["run.sp", "run.log"])
def test_run_without_file_fails(tmp_path, capsys, missing):
    make_run(tmp_path, "ramp", "tt", log=1.0)
    folder = make_run(tmp_path, "ramp", "ss", log=2.0, post=3.0)
    (folder / missing).unlink()
    code, out, err = run(tmp_path, capsys)
    assert code == 2 and out == ""
    assert f"ss: no {missing}" in err


# Command line

def test_command_line(tmp_path):
    built = tmp_path / "built"
    make_run(built, "ramp", "tt", log=1.25)
    make_run(built, "slope", "tt_sample_1", log=0.5, post=4.0)
    spec = tmp_path / "spec"
    shutil.copytree(built, spec)

    command = [sys.executable, "-m", "vtc.run_times", str(spec)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr, sep="")
    assert result.returncode == 0 and result.stderr == ""
    assert order(result.stdout) == ["slope", "ramp", "total"]
    assert rows(result.stdout)["total"] == ["2", "5.250", "4.000", "slope/tt_sample_1"]

    command[-1] = str(tmp_path / "missing")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr, sep="")
    assert result.returncode == 2 and result.stdout == ""
    assert "no such folder" in result.stderr
