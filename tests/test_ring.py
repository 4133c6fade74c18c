"""Guard ring tests"""

import klayout.db as db
import pytest

from cell_layers import region
from fogmatch.ring import guard_ring
from fogmatch.shapes import Box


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
