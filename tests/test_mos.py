"""Thick-oxide MOS row tests"""

import re

import pytest

from fogmatch.mos import mos
from fogmatch.tech import on_grid


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("nfet", 0.4, 1.0, 2), "w = 0.4 um is below the thick-oxide minimum of 0.42 um"),
        (("pfet", 1.0, 0.45, 2), "l = 0.45 um is below the thick-oxide minimum of 0.5 um"),
        (("nfet", 5.0025, 1.0, 2), "w = 5.0025 um is off the 5 nm drawing grid"),
        (("pfet", 1.0, 20.002, 2), "l = 20.002 um is off the 5 nm drawing grid"),
        (("nfet", 1.0, 1.0, 0), "fingers must be a whole number of at least 1"),
        (("nfet", 1.0, 1.0, 1.5), "fingers must be a whole number of at least 1"),
        (("nmos", 1.0, 1.0, 2), "kind must be one of nfet, pfet"),
        (("pfet", [9.0, 9.0], 12.0, 4), "w must be one width or one per finger"),
        (("nfet", 5.0, 20.205, 2), "l = 20.205 um is above 20.2 um, the longest that the kit's models"),
    ],
)
def test_forbidden_parameters(arguments, message):
    print(f"mos{arguments}: expecting '{message}'")
    with pytest.raises(ValueError, match=re.escape(message)):
        mos(*arguments)


@pytest.mark.parametrize("kind, w, l", [("nfet", 0.42, 0.5), ("pfet", 5.0, 20.2)])
def test_limits_themselves_are_allowed(kind, w, l):
    print(f"mos({kind}, {w}, {l}): expecting a row")
    mos(kind, w, l, 2)


def test_odd_fingers_with_dummies():
    with pytest.raises(ValueError, match="fingers must be even with dummies"):
        mos("nfet", 5.0, 3.0, 3, dummies=True)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_row_record(kind):
    cell, device = mos(kind, 5.0, 3.0, 4, dummies=True)
    roles = [region.role for region in device.regions]
    print(f"{kind}: regions {' '.join(roles)}")
    assert roles == ["dummy", "source", "drain", "source", "drain", "source", "dummy"]
    assert [gate.dummy for gate in device.gates] == [True, False, False, False, False, True]
    assert all(gate.box.width == pytest.approx(3.0) for gate in device.gates)
    assert all(gate.box.height == pytest.approx(5.0) for gate in device.gates)

    # Every vertex lies on the drawing grid
    points = [point for polygon in cell.polygons for point in polygon.points]
    assert all(on_grid(x) and on_grid(y) for x, y in points)


def test_widths_per_finger():
    _, device = mos("pfet", [9.0, 9.0, 11.25, 11.25], 12.0, 4, dummies=True)
    heights = [gate.box.height for gate in device.gates]
    print(f"gate widths {heights}")
    assert heights == pytest.approx([9.0, 9.0, 9.0, 11.25, 11.25, 11.25])
