"""Guard ring tests"""

import klayout.db as db
import pytest

from cell_layers import odd_cuts, off_grid, region
from fogmatch.errors import ParameterError
from fogmatch.ring import guard_ring
from fogmatch.shapes import Box
from fogmatch.tech import RULES


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_closed_and_contacted(kind, implant):
    box = Box(0, 0, 20, 10)
    cell, ring = guard_ring(kind, box, 0.6)
    tap = region(cell, "tap")
    print(f"{kind} ring: {tap.count()} tap polygon with {list(tap.each())[0].holes()} hole")
    assert tap.count() == 1 and list(tap.each())[0].holes() == 1

    # Contacts on every side, each covered by li and the tap's implant
    licon = region(cell, "licon")
    for side, wall in ring.walls.items():
        corners = (round(value * 1000) for value in (wall.x0, wall.y0, wall.x1, wall.y1))
        inside = licon & db.Region(db.Box(*corners))
        print(f"{kind} ring {side}: {inside.count()} licon")
        assert inside.count() > 0
    assert (licon - region(cell, "li")).is_empty()
    assert (tap - region(cell, implant)).is_empty()
    assert not region(cell, "mcon").is_empty()

    # An nwell ring covers the whole box, and hvi covers the nwell
    if kind == "n":
        well = region(cell, "nwell")
        assert (tap - well).is_empty() and (well - region(cell, "hvi")).is_empty()


def test_forbidden_parameters():
    with pytest.raises(ValueError, match="kind must be 'p' or 'n'"):
        guard_ring("x", Box(0, 0, 10, 10), 0.6)
    with pytest.raises(ValueError, match="width = 0.2 um is below 0.29 um"):
        guard_ring("p", Box(0, 0, 10, 10), 0.2)


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("width", [0.29, 0.295, 0.605, 1.055])
def test_cuts_keep_their_size_and_spacing_at_odd_widths(kind, width):
    cell, _ = guard_ring(kind, Box(-0.4, -0.4, 3.005, 1.595), width)
    wrong = odd_cuts(cell)
    close = {
        layer: region(cell, layer).space_check(round(RULES[rule] * 1000), False, db.Region.Projection).count()
        for layer, rule in (("licon", "licon.2"), ("mcon", "ct.2"))
    }
    print(f"{kind} ring {width} um: {len(wrong)} cuts off their rule size, cut pairs too close {close}")
    assert not wrong and not off_grid(cell)
    assert close == {"licon": 0, "mcon": 0}


def test_refuses_a_box_or_width_off_the_grid():
    with pytest.raises(ParameterError, match="off the 5 nm drawing grid"):
        guard_ring("p", Box(0, 0, 10.0025, 10), 0.6)
    with pytest.raises(ParameterError, match=r"width = 0.6025 um is off the 5 nm drawing grid"):
        guard_ring("p", Box(0, 0, 10, 10), 0.6025)
