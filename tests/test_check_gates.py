"""Gate centroid check tests"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from cases import array_cases, gate_cases
from check_runner import assert_case, run_main, unreadable_layouts
from fogmatch.check.__main__ import main
from fogmatch.check.centroid import centroid
from fogmatch.check.common import CENTROID_LIMIT
from fogmatch.mirror import Cascode, mirror
from fogmatch.mos import mos
from fogmatch.ring import guard_ring
from fogmatch.route import label
from fogmatch.tech import LABELS, LAYERS

ROOT = Path(__file__).resolve().parent.parent

# A small n mirror drawn as vtc_ramp draws its n half
MIRROR_UNITS = {"nr": [5.0], "ns": [5.0, 5.0], "nb": [5.0]}
MIRROR_CASCODES = {"nr": 2, "ns": 4, "nb": 2}
MIRROR_OUTPUTS = {"nr": "IBIAS", "ns": "OUTN", "nb": "IBOUT"}
MIRROR_GATE = "nm"
MIRROR_SPECS = ["drain=nr:4", "drain=ns:8", "drain=nb:4"]
RING_WIDTH = 0.6


def judge(name, tmp_path):
    case = gate_cases.CASES[name]
    path = gate_cases.write(name, tmp_path)
    report = centroid(path, name, case.specs)
    lines = report.lines()
    print(*lines, sep="\n")
    return report, lines


def draw_mirror(folder):
    """Draw the mirror in its rings and label its drain tracks and its mirror gate."""
    cell, sink = mirror(
        "nfet",
        MIRROR_UNITS,
        l=4.0,
        reference="nr",
        outputs=MIRROR_OUTPUTS,
        cascode=Cascode(w=5.0, l=3.0, fingers=MIRROR_CASCODES, gate="ncas"),
        ring_width=RING_WIDTH,
        name="gates_mirror",
    )
    top = gdstk.Cell("gates_mirror_top")
    top.add(gdstk.Reference(cell))
    for box in sink.boxes:
        top.add(gdstk.Reference(guard_ring("p", box, RING_WIDTH)[0]))

    # Label each group's drain track where a drain of the first row drops onto it
    row = sink.rows[0]
    vias = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS["via"]]
    for region, group in zip(row.device.drains, row.cells):
        for via in vias:
            (x0, y0), (x1, y1) = via.bounding_box()
            inside = row.device.diff.y0 <= y0 and y1 <= row.device.diff.y1
            if abs((x0 + x1) / 2 - region.x) < 1e-6 and inside:
                layer, texttype = LABELS["met2"]
                top.add(gdstk.Label(group, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=texttype))
                break
        else:
            raise AssertionError(f"no via on the drain of {group} at x {region.x}")
    label(top, "met1", MIRROR_GATE, row.device.strap)

    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    path = Path(folder) / "gates_mirror.gds"
    library.write_gds(path)
    return path


@pytest.mark.parametrize("name", list(gate_cases.CASES))
def test_case(name, tmp_path):
    report, lines = judge(name, tmp_path)
    assert_case(report, lines, gate_cases.CASES[name], "centroid")


def test_abba_lines(tmp_path):
    _, lines = judge("abba_gates", tmp_path)
    assert lines == [
        "centroid: ok gate=A: 4 fingers, gate area 8.000 um2, centroid (12.4000, 1.0000)",
        "centroid: ok gate=B: 4 fingers, gate area 8.000 um2, centroid (12.4000, 1.0000)",
        "centroid: ok row at (2.725, 1.000): 4 fingers, a dummy at both ends",
        "centroid: ok row at (9.175, 1.000): 4 fingers, a dummy at both ends",
        "centroid: ok row at (15.625, 1.000): 4 fingers, a dummy at both ends",
        "centroid: ok row at (22.075, 1.000): 4 fingers, a dummy at both ends",
        "centroid: 2 groups in 4 rows, greatest distance 0.000 nm between gate=A and gate=B, 0 problems",
    ]


@pytest.mark.parametrize("name, moved", [("a_off_5_5_nm", "gate=A"), ("b_off_5_5_nm", "gate=B")])
def test_displaced_group(name, moved, tmp_path):
    report, _ = judge(name, tmp_path)
    centers = {net.title: net.x for net in report.nets}
    assert report.distance == pytest.approx(5.5)
    assert centers[moved] == pytest.approx(12.4055)
    assert [x for title, x in centers.items() if title != moved] == [pytest.approx(12.4)]


@pytest.mark.parametrize("name", ["three_groups", "three_groups_reversed"])
def test_greatest_distance_picked(name, tmp_path):
    report, _ = judge(name, tmp_path)
    assert report.distance == pytest.approx(6.0)
    assert set(report.pair) == {"gate=A", "gate=B"}


def test_gate_area_weights(tmp_path):
    report, _ = judge("one_wide_row", tmp_path)

    # Weight the two fingers of the first row by their width of 2.5 um and those of the last by 2 um
    wide, narrow = gate_cases.WIDE, gate_cases.WIDTH
    first = [gate.center[0] for gate in mos("nfet", wide, gate_cases.LENGTH, 2, dummies=True)[1].active_gates]
    last = [gate.center[0] + 3 * gate_cases.column_pitch() for gate in mos("nfet", narrow, gate_cases.LENGTH, 2, dummies=True)[1].active_gates]
    expected = (wide * sum(first) + narrow * sum(last)) / (2 * wide + 2 * narrow)
    centers = {net.title: net.x for net in report.nets}
    print(f"gate=A at x {centers['gate=A']:.4f}, expected {expected:.4f}")
    assert centers["gate=A"] == pytest.approx(expected, abs=1e-6)
    assert report.distance > CENTROID_LIMIT


@pytest.mark.parametrize(
    "name, side, other",
    [
        ("no_left_dummy", "left", "right"),
        ("no_right_dummy", "right", "left"),
        ("untied_dummy", "right", "left"),
        ("no_left_dummy_turned", "bottom", "top"),
    ],
)
def test_missing_dummy_names_its_end(name, side, other, tmp_path):
    report, lines = judge(name, tmp_path)
    failed = [row for row in report.rows if row.problems]
    assert len(failed) == 1
    assert len(failed[0].problems) == 1
    assert f"no dummy at the {side} end" in failed[0].problems[0]
    assert not any(f"no dummy at the {other} end" in line for line in lines)


def test_unstrapped_row_leaves_the_group(tmp_path):
    report, _ = judge("unstrapped_row", tmp_path)
    assert [net.count for net in report.nets] == [2, 4]
    assert len(report.rows) == 3


def test_exit_codes(tmp_path, capsys):
    for name, code in [("abba_gates", 0), ("abba_drains", 0), ("a_off_5_5_nm", 1), ("no_left_dummy", 1), ("count_wrong", 1)]:
        path = gate_cases.write(name, tmp_path)
        result, output = run_main(capsys, "centroid", path, name, *gate_cases.CASES[name].specs)
        lines = output.out.splitlines()
        assert result == code
        assert lines[-1].startswith("centroid: ")
        assert all(line.startswith(("centroid: ok", "centroid: FAIL")) for line in lines[:-1])
        assert any(line.startswith("centroid: FAIL") for line in lines) == bool(code)


def test_command_line(tmp_path):
    path = gate_cases.write("abba_gates", tmp_path)
    command = [sys.executable, "-m", "fogmatch.check", "centroid", path, "abba_gates", "gate=A:4", "gate=B:4"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr + result.stdout)
    assert result.returncode == 0
    assert "centroid: gate=A has 4 fingers" in result.stderr
    assert "has 4 fingers" not in result.stdout


@pytest.mark.parametrize("spec", ["gate=", "gate=A:0", "gate=A:x", "gate=:4", "source=A", "=A", "drain=A:"])
def test_garbled_spec(spec, tmp_path, capsys):
    path = gate_cases.write("abba_gates", tmp_path)
    with pytest.raises(SystemExit) as stop:
        main(["centroid", str(path), "abba_gates", "gate=B", spec])
    print(capsys.readouterr().err)
    assert stop.value.code == 2


@pytest.mark.parametrize(
    "specs, message",
    [
        (["A", "gate=B"], "cannot be mixed"),
        (["drain=A", "B:4"], "cannot be mixed"),
        (["gate=A"], "at least two nets"),
        (["gate=A", "gate=A:4"], "named twice"),
        (["--gate", "nm", "gate=A", "gate=B"], "narrows drain= groups only"),
        (["--gate", "nm", "A", "B"], "narrows drain= groups only"),
    ],
)
def test_bad_groups(specs, message, tmp_path, capsys):
    path = gate_cases.write("abba_gates", tmp_path)
    code, output = run_main(capsys, "centroid", path, "abba_gates", *specs)
    assert code == 2
    assert "centroid: ERROR" in output.err and message in output.err
    assert output.out == ""


def test_unreadable_input(tmp_path, capsys):
    good = gate_cases.write("abba_gates", tmp_path)
    for path, top, message in unreadable_layouts(good, "abba_gates", tmp_path):
        code, output = run_main(capsys, "centroid", path, top, "gate=A", "gate=B")
        assert code == 2
        assert f"centroid: ERROR {message}" in output.err
        assert ": ok" not in output.out


def test_mim_lines_unchanged(tmp_path, capsys):
    path = array_cases.write("common_centroid", tmp_path)
    code, output = run_main(capsys, "centroid", path, "common_centroid", "A:4", "B")
    assert code == 0
    assert output.out.splitlines() == [
        "centroid: ok net A: 4 units, centroid (33.8000, 22.2000)",
        "centroid: ok net B: 4 units, centroid (33.8000, 22.2000)",
        "centroid: 2 nets, greatest distance 0.000 nm between A and B, 0 problems",
    ]


def test_mirror_passes_with_its_gate(tmp_path, capsys):
    path = draw_mirror(tmp_path)
    code, output = run_main(capsys, "centroid", path, "gates_mirror_top", "--gate", MIRROR_GATE, *MIRROR_SPECS)
    assert code == 0
    assert "centroid: 3 groups in 2 rows, greatest distance 0.000 nm" in output.out


def test_mirror_cascodes_join_drain_groups(tmp_path):
    path = draw_mirror(tmp_path)
    report = centroid(path, "gates_mirror_top", MIRROR_SPECS)
    print(*report.lines(), sep="\n")

    # Each cascode source is on its group's drain net, so its fingers count too
    assert [net.count for net in report.nets] == [4 + 2, 8 + 4, 4 + 2]
    assert len(report.rows) == 5


@pytest.mark.xfail(
    strict=True,
    reason="the cascode sources share the mirror drain nets, so the cascode fingers join each drain= group "
    "and their rows have no dummies; the mirror passes only with --gate",
)
def test_mirror_passes_with_drain_groups(tmp_path):
    path = draw_mirror(tmp_path)
    report = centroid(path, "gates_mirror_top", MIRROR_SPECS)
    print(*report.lines(), sep="\n")
    assert report.passed
