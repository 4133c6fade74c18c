"""Thick-oxide MOS row tests"""

import re

import pytest

from cell_layers import odd_cuts, off_grid
from fogmatch.errors import ParameterError
from fogmatch.mos import mos, tap_distance
from fogmatch.ring import DEVICE_GAP
from fogmatch.tech import RULES, on_grid

TIE = DEVICE_GAP + 0.3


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


@pytest.mark.parametrize(
    "kind, w, l, fingers, dummies",
    [
        ("nfet", 2.905, 1.0, 2, False),
        ("nfet", 2.905, 1.005, 4, True),
        ("pfet", 0.665, 0.505, 3, False),
        ("pfet", [1.0, 2.005, 2.005, 1.0], 0.505, 4, True),
        ("nfet", 0.425, 20.195, 1, False),
    ],
)
def test_cuts_keep_their_size_at_odd_multiples_of_5_nm(kind, w, l, fingers, dummies):
    cell, _ = mos(kind, w, l, fingers, dummies=dummies)
    wrong = odd_cuts(cell)
    print(f"mos({kind}, {w}, {l}, {fingers}): {len(wrong)} cuts off their rule size, first {wrong[:3]}")
    assert not wrong and not off_grid(cell)


@pytest.mark.parametrize("w", [0.42, 0.425, 0.66, 0.665, 0.7, 0.71])
def test_narrow_strips_hold_the_least_met1_area(w):
    _, device = mos("pfet", w, 0.5, 3)
    areas = [region.strip.width * region.strip.height for region in device.regions]
    print(f"w = {w}: strip areas {[round(area, 4) for area in areas]} um2, least {RULES['m1.6']} um2 (m1.6)")
    assert min(areas) >= RULES["m1.6"] - 1e-9


@pytest.mark.parametrize("kind, rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_widest_finger_of_a_long_row(kind, rule):
    widest = 28.07
    _, device = mos(kind, widest, 5.0, 6, dummies=True, tie=TIE)
    print(f"{kind}: {widest} um accepted, reach {tap_distance((widest,) * 8, 5.0, TIE):.3f} um")
    assert device.w == widest
    message = f"w = 28.075 um is above {widest} um, the widest finger of a row of 8 gates 5.0 um long"
    with pytest.raises(ParameterError, match=re.escape(message) + f".*{re.escape(rule)}"):
        mos(kind, 28.075, 5.0, 6, dummies=True, tie=TIE)


def test_short_row_reaches_its_side_walls():
    print("two 100 um fingers 1.005 um long: within reach of the side walls")
    assert tap_distance((100.0, 100.0), 1.005, TIE) < RULES["LU.2"]
    mos("pfet", 100.0, 1.005, 2, tie=TIE)
    with pytest.raises(ParameterError, match=re.escape("w = 100.005 um is above 100 um, the widest that the kit's models")):
        mos("pfet", 100.005, 1.005, 2)


def test_reach_of_a_row_by_hand():
    # One 20 um finger 2 um long in the usual ring: its middle is 10 + 0.4 + 0.3 um from the bottom
    # and top walls' taps along y, and 1.29 + 0.7 um from the side walls along x
    print(f"reach {tap_distance((20.0,), 2.0, 0.0):.3f} um, by hand {0.29 + 1.0 + 0.7:.3f} um")
    assert tap_distance((20.0,), 2.0, 0.0) == pytest.approx(0.29 + 1.0 + 0.7)
