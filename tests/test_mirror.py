"""Common-centroid mirror tests"""

import math

import pytest

from fogmatch.mirror import default_pattern, mirror
from vtc import ramp

TOLERANCE = 0.005


def build(kind, units=None):
    if kind == "nfet":
        arguments = (units or ramp.N_UNITS, ramp.N_L, *ramp.N_CASCODE, ramp.N_CASCODE_FINGERS, "nr", ramp.N_OUTPUTS, "ncas")
        pattern = ramp.N_PATTERN
    else:
        arguments = (units or ramp.P_UNITS, ramp.P_L, *ramp.P_CASCODE, ramp.P_CASCODE_FINGERS, "pr", ramp.P_OUTPUTS, "pcas")
        pattern = ramp.P_PATTERN
    return mirror(kind, *arguments, pattern=pattern, name=f"test_{kind}")[1]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_centroids_coincide(kind):
    record = build(kind)
    centroids = {name: group.centroid for name, group in record.groups.items()}
    reference = next(iter(centroids.values()))
    for name, (x, y) in centroids.items():
        fingers = len(record.groups[name].gates)
        print(f"{kind} {name}: {fingers} fingers, centroid ({x:.4f}, {y:.4f})")
        assert math.dist((x, y), reference) <= TOLERANCE


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_dummy_at_each_row_end(kind):
    for index, row in enumerate(build(kind).rows):
        print(f"{kind} row {index + 1}: {' '.join(row.cells)}, dummies at both ends {row.dummy_ends}")
        assert row.dummy_ends


def test_default_pattern():
    assert default_pattern(ramp.N_UNITS) == ramp.N_PATTERN
    assert default_pattern(ramp.P_UNITS) == ramp.P_PATTERN


def test_widened_unit_builds():
    units = {name: list(widths) for name, widths in ramp.P_UNITS.items()}
    units["ps"][2] = 11.25
    record = build("pfet", units)
    heights = sorted({round(gate.height, 3) for gate in record.groups["ps"].gates})
    print(f"ps finger widths {heights}")
    assert heights == [9.0, 11.25]
