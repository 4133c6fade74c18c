"""MIM unit tests"""

import math

import klayout.db as db
import pytest

from cell_layers import region
from fogmatch.mim import SIDE_MAX, SIDE_MIN, mim
from fogmatch.tech import RULES
from vtc import hold, mim_sizes


@pytest.mark.parametrize("w, l", [(SIDE_MIN, SIDE_MIN), (9.6, 9.6), (SIDE_MAX, 4.5), (SIDE_MAX, SIDE_MAX)])
def test_plates_and_contacts(w, l):
    cell, unit = mim(w, l)
    capm = region(cell, "capm")
    print(f"{w} x {l}: capm {capm.bbox()}, {region(cell, 'via3').count()} via3")
    assert capm.count() == 1 and capm.bbox() == db.Box(0, 0, round(w * 1000), round(l * 1000))
    assert (unit.capm.width, unit.capm.height) == (w, l)

    # Bottom plate encloses capm by capm.3 and no more
    plate = region(cell, "met3")
    assert plate.bbox() == capm.bbox().enlarged(round(RULES["capm.3"] * 1000))

    # Every via3 lies on capm with capm.4 to spare, and met4 covers it by m4.3
    via3 = region(cell, "via3")
    assert via3.count() >= 4
    assert (via3 - capm.sized(-round(RULES["capm.4"] * 1000))).is_empty()
    assert (via3.sized(round(RULES["m4.3"] * 1000)) - region(cell, "met4")).is_empty()
    assert (region(cell, "met4") - capm).is_empty()


@pytest.mark.parametrize("w, l, message", [
    (1.995, 9.6, r"w = 1.995 um is outside 2 um to 30 um"),
    (9.6, 30.005, r"l = 30.005 um is outside 2 um to 30 um"),
    (0, 9.6, r"w = 0 um is outside"),
    (9.6, -5, r"l = -5 um is outside"),
    (9.602, 9.6, r"w = 9.602 um is off the 5 nm grid"),
    (math.nan, 9.6, r"w = nan is not a length"),
    ("9.6", 9.6, r"w = '9.6' is not a length"),
])
def test_sizes_the_kit_forbids(w, l, message):
    with pytest.raises(ValueError, match=message):
        mim(w, l)


def test_signed_off_cell_holds_both_extremes():
    # mim_sizes goes through signoff's drc, lvs and pex with the hold array's unit
    assert {(SIDE_MIN, SIDE_MIN), (SIDE_MAX, SIDE_MAX), (hold.UNIT, hold.UNIT)} <= set(mim_sizes.SIZES)
