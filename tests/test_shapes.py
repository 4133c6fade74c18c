"""Geometry helper tests"""

import pytest

from fogmatch.shapes import Box, largest, tap_reach

RING = Box(0, 0, 40, 20)


def test_reach_of_one_diffusion_by_hand():
    # A 10 um x 4 um diffusion in the middle of a 40 um x 20 um box: 10 um to the
    # bottom wall's centre line at 0.3 um below the box, 15.3 um to the side walls
    diff = Box(15, 8, 25, 12)
    print(f"reach {tap_reach([diff], RING, 0.6):.3f} um, by hand 10.3 um")
    assert tap_reach([diff], RING, 0.6) == pytest.approx(10.3)


@pytest.mark.parametrize("order", [1, -1])
def test_reach_takes_the_farthest_diffusion_in_either_order(order):
    near = Box(1, 1, 3, 3)
    far = Box(18, 9, 22, 11)
    diffs = [near, far][::order]
    print(f"order {order}: reach {tap_reach(diffs, RING, 0.6):.3f} um")
    assert tap_reach(diffs, RING, 0.6) == pytest.approx(10.3)


def test_reach_of_a_diffusion_off_the_middle_is_to_its_nearest_point_of_balance():
    # Only the top half is diffusion, so the farthest point is the box's middle line, y = 10
    print(f"reach {tap_reach([Box(5, 10, 35, 19)], RING, 0.6):.3f} um")
    assert tap_reach([Box(5, 10, 35, 19)], RING, 0.6) == pytest.approx(10.3)
    assert tap_reach([Box(5, 12, 35, 19)], RING, 0.6) == pytest.approx(8.3)


def test_largest_on_the_grid():
    holds = lambda value: value <= 3.0025
    print(f"largest {largest(holds, 1.0, 10.0, 0.005)}")
    assert largest(holds, 1.0, 10.0, 0.005) == 3.0
    assert largest(holds, 1.0, 2.0, 0.005) == 2.0
    assert largest(holds, 4.0, 10.0, 0.005) is None
    assert largest(lambda value: value < 3.0, 1.0, 10.0, 0.005) == 2.995
