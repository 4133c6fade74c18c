"""Thick-oxide MOS row tests"""

import re

import pytest

from cases import reach_cases
from cell_layers import odd_cuts, off_grid
from fogmatch.errors import ParameterError
from fogmatch.mos import length_reach, mos, tap_distance, widest_below, with_dummies
from fogmatch.ring import DEVICE_GAP
from fogmatch.tech import DEVICES, GRID, RING_WIDTH, RULES, on_grid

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
        (("nfet", [39.095, "wide"], 2.065, 2), "w = wide um is below the thick-oxide minimum of 0.42 um"),
        (("nfet", [], 2.065, 2), "w must be one width or one per finger, not 0 for 2 fingers"),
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
    message = (
        f"w = 28.075 um is above {widest} um, the widest finger of a row of 8 gates 5.0 um long "
        f"whose diffusion lies within 15 um of the taps of its guard ring ({rule})"
    )
    with pytest.raises(ParameterError) as error:
        mos(kind, 28.075, 5.0, 6, dummies=True, tie=TIE)
    print(error.value)
    assert str(error.value) == message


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


ISSUE_MESSAGE = (
    "w = 39.095 um is above 28.07 um, the widest that its widest finger can be, with the other fingers as given, "
    "in a row of 12 gates 2.065 um long whose diffusion lies within 15 um of the taps of its guard ring (LU.2)"
)

WIDTH_MESSAGE = re.compile(r"w = (\S+) um is above (\S+) um, the widest .*\((LU\.[23])\)")
LENGTH_MESSAGE = re.compile(r"row length = (\S+) um is above (\S+) um, the longest row .*\((LU\.[23])\), .*")


def widest_at(widths, width):
    """Widths with every finger at the greatest width set to another width."""
    asked = max(widths)
    return tuple(width if each == asked else each for each in widths)


def reaches(widths, l, dummies, tie, width):
    row = with_dummies(widest_at(widths, width), dummies)
    return tap_distance(row, l, tie) <= RULES["LU.2"] + 1e-9


def scan(widths, l, dummies, tie):
    """Greatest grid width below the widest finger that the taps reach, tried one grid step at a time."""
    step = round(max(widths) / GRID) - 1
    while step * GRID >= DEVICES["nfet"]["w_min"] - 1e-9:
        width = round(step * GRID, 6)
        if reaches(widths, l, dummies, tie, width):
            return width
        step -= 1
    return None


def refusal(*arguments, **options):
    with pytest.raises(ParameterError) as error:
        mos(*arguments, **options)
    print(error.value)
    return str(error.value)


def test_issue_row_names_a_bound_it_can_use():
    row, l = reach_cases.ISSUE_ROW, reach_cases.ISSUE_L
    assert refusal("nfet", list(row), l, 10, True, 0.0) == ISSUE_MESSAGE

    # Check the condition at the bound and one grid step above it
    print(f"reach at 28.07 um {tap_distance(with_dummies(widest_at(row, 28.07), True), l, 0.0):.4f} um")
    assert reaches(row, l, True, 0.0, 28.07)
    assert not reaches(row, l, True, 0.0, 28.075)

    # Draw the row at the bound and refuse it one grid step past
    _, device = mos("nfet", list(widest_at(row, 28.07)), l, 10, True, 0.0)
    assert max(gate.box.height for gate in device.gates) == pytest.approx(28.07)
    assert refusal("nfet", list(widest_at(row, 28.075)), l, 10, True, 0.0).startswith("w = 28.075 um is above 28.07 um")


def test_equal_row_at_the_issue_width_draws():
    # The old message named this row's bound, the asked width itself, as the side walls reach it at any width
    _, device = mos("nfet", 39.095, reach_cases.ISSUE_L, 10, True, 0.0)
    print(f"ten equal 39.095 um fingers: row {device.diff.width:.3f} um long")
    assert length_reach(device.diff.width, 100.0, 0.0) <= RULES["LU.2"]


@pytest.mark.parametrize("widths", [[30.0, 35.0], [35.0, 30.0]])
def test_bound_where_a_step_region_disappears(widths):
    # At 30 um the two fingers are equal and the row loses its step region, which brings it within reach
    assert reaches(widths, 13.82, False, 0.0, 30.0)
    assert not reaches(widths, 13.82, False, 0.0, 29.995)
    assert not reaches(widths, 13.82, False, 0.0, 30.005)
    assert refusal("nfet", widths, 13.82, 2).startswith("w = 35.0 um is above 30.0 um, the widest that its widest finger")
    mos("nfet", [30.0, 30.0], 13.82, 2)
    assert refusal("nfet", widest_at(widths, 30.005), 13.82, 2).startswith("w = 30.005 um is above 30.0 um")


@pytest.mark.parametrize("widths", [[30.0, 40.0, 35.0], [35.0, 40.0, 30.0]])
def test_row_too_long_at_any_width(widths):
    message = (
        "row length = 28.725 um is above 28.6 um, the longest row whose diffusion lies within 15 um of the taps "
        "of its guard ring at any finger width (LU.2), and no narrower width of its widest finger brings this row "
        "of 3 gates 9.115 um long within reach"
    )
    assert refusal("nfet", widths, 9.115, 3) == message
    assert scan(widths, 9.115, False, 0.0) is None

    # One length grid step shorter, a step region less is just within reach
    assert refusal("nfet", widths, 9.11, 3).startswith("w = 40.0 um is above 35.0 um, the widest that its widest finger")
    mos("nfet", widest_at(widths, 35.0), 9.11, 3)


@pytest.mark.parametrize(
    "widths, message",
    [
        ([2.0, 40.0, 40.0, 3.0], "w = 40.0 um is above 28.07 um, the widest that its 2 widest fingers can be"),
        ([30.0, 40.0, 40.0, 35.0], "no narrower width of its 2 widest fingers brings this row"),
    ],
)
def test_shared_widest_fingers_named(widths, message):
    assert message in refusal("nfet", widths, 9.11, 4)


@pytest.mark.parametrize("tie, message", [(15.0, "row length = "), (15.005, "tie = 15.005 um sets a guard ring so wide")])
def test_ring_too_wide_for_any_row(tie, message):
    assert refusal("nfet", [1.0, 2.0], 0.5, 2, tie=tie).startswith(message)


@pytest.mark.parametrize(
    "breaks, holding, expected",
    [
        ([], [], 1.5),
        ([2.0], [2.0], 2.0),
        ([2.0, 1.7], [2.0, 1.7], 2.0),
        ([1.7, 2.0], [2.0, 1.7], 2.0),
        ([2.995], [2.995], 2.995),
        ([2.995], [], 1.5),
        ([0.2, 9.0], [0.2, 9.0], 1.5),
    ],
)
def test_widest_below_tries_each_break(breaks, holding, expected):
    # Hold up to 1.5 and at the breaks listed as holding, as a row does where a step region disappears
    def holds(value):
        return value <= 1.5 + 1e-9 or value in holding

    found = widest_below(holds, 0.5, 3.0, breaks)
    print(f"breaks {breaks}, holding at {holding}: {found}")
    assert found == expected


def test_widest_below_at_its_limits():
    assert widest_below(lambda value: value <= 1.5 + 1e-9, 0.5, 1.505, []) == 1.5
    assert widest_below(lambda value: value <= 1.5 + 1e-9, 0.5, 1.5, []) == 1.495
    assert widest_below(lambda value: value <= 1.5 + 1e-9, 0.5, 1.5, [1.495]) == 1.495
    assert widest_below(lambda value: False, 0.5, 3.0, [1.0, 2.0]) is None
    assert widest_below(lambda value: True, 0.5, 0.5, []) is None


@pytest.mark.parametrize("row", reach_cases.ROWS, ids=lambda row: f"{row['widths']}-{row['l']}-{row['dummies']}-{row['tie']}")
def test_refused_rows_name_a_bound_they_can_use(row):
    widths, l, dummies, tie = list(row["widths"]), row["l"], row["dummies"], row["tie"]
    asked = max(widths)
    try:
        mos("nfet", widths, l, len(widths), dummies, tie)
    except ParameterError as error:
        message = str(error)
    else:
        print(f"{widths} at {l} um drawn")
        assert reaches(widths, l, dummies, tie, asked)
        return
    print(message)
    truth = scan(widths, l, dummies, tie)
    width_match = WIDTH_MESSAGE.fullmatch(message)
    length_match = LENGTH_MESSAGE.fullmatch(message)
    assert width_match or length_match

    # Name a width bound below the asked width, the greatest the taps reach, and draw the row at it
    if width_match:
        bound = float(width_match.group(2))
        assert float(width_match.group(1)) == asked and bound < asked and bound == truth
        assert reaches(widths, l, dummies, tie, bound)
        assert not reaches(widths, l, dummies, tie, round(bound + GRID, 6))
        mos("nfet", list(widest_at(widths, bound)), l, len(widths), dummies, tie)
        with pytest.raises(ParameterError):
            mos("nfet", list(widest_at(widths, round(bound + GRID, 6))), l, len(widths), dummies, tie)
        return

    # Otherwise name a length bound below the row's length, with no width of the widest fingers in reach
    length, longest = float(length_match.group(1)), float(length_match.group(2))
    tallest = max(widths)
    assert truth is None and longest < length
    assert length_reach(longest, tallest, tie) <= RULES["LU.2"] + 1e-9
    assert length_reach(round(longest + GRID, 6), tallest, tie) > RULES["LU.2"] + 1e-9


def test_sizes_cell_draws_the_issue_row_at_its_bound():
    # The mos_sizes row that the kit's DRC judges must be the refused row with its widest finger at the named bound
    from vtc.mos_sizes import ROWS

    row, l = reach_cases.ISSUE_ROW, reach_cases.ISSUE_L
    bound = float(refusal("nfet", list(row), l, 10, True, 0.0).split(" um is above ")[1].split(" um")[0])
    drawn = [entry for entry in ROWS if entry[2] == l and isinstance(entry[1], list) and len(entry[1]) == len(row)]
    print(f"bound {bound} um, rows drawn {drawn}")
    assert len(drawn) == 1
    kind, widths, _, fingers, dummies, ring_width = drawn[0]
    assert (kind, fingers, dummies, ring_width) == ("nfet", 10, True, RING_WIDTH)
    assert widths == list(widest_at(row, bound))
