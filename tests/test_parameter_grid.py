"""Every primitive over a fixed parameter grid"""

import pytest

from cases import parameter_grid as grid
from cell_layers import odd_cuts, off_grid
from fogmatch.cap_array import DUMMY, cap_array, common_centroid
from fogmatch.errors import ParameterError
from fogmatch.mim import mim
from fogmatch.mirror import Cascode, mirror
from fogmatch.mos import mos
from fogmatch.pair import pair
from fogmatch.ring import guard_ring

# What each cell drawn so far showed, by name, as every cell name stands for one drawing
CHECKED = {}

# Calls that still crash, each with its cause, until it is mended
MISSES = {}


def draw_mos(case):
    return mos(**case)[0]


def draw_ring(case):
    return guard_ring(case["kind"], case["box"], case["width"])[0]


def draw_pair(case):
    return pair(**case)[0]


def draw_mim(case):
    return mim(case["w"], case["l"])[0]


def centroid_order(case):
    """Return the order, after checking its counts and its centroids."""
    pattern = common_centroid(case["counts"], case["rows"])
    assert len({len(row) for row in pattern}) == 1
    cells = {}
    for row_index, row in enumerate(pattern):
        for column, key in enumerate(row):
            cells.setdefault(key, []).append((2 * column - (len(row) - 1), 2 * row_index - (len(pattern) - 1)))
    assert set(cells) - {DUMMY} == set(case["counts"])
    for key, count in case["counts"].items():
        assert len(cells[key]) == count
        assert sum(x for x, _ in cells[key]) == 0 and sum(y for _, y in cells[key]) == 0
    return None


def draw_array(case):
    pattern = common_centroid(case["counts"], case["rows"])
    nets = {key: (f"T{key}", f"B{key}") for key in case["counts"]}
    return cap_array(case["w"], case["l"], pattern, nets)[0]


def draw_mirror(case):
    w = case["w"]
    units = {"ref": [w], "out": [w, w]}
    if case["reference"] == "last":
        units = {"out": units["out"], "ref": units["ref"]}
    cascode = Cascode(*case["cascode"], {"ref": 2, "out": 4}, "cas") if case["cascode"] else None
    outputs = {name: name.upper() for name in units}
    return mirror(case["kind"], units, l=case["l"], reference="ref", outputs=outputs, cascode=cascode)[0]


DRAWERS = {
    "mos": (draw_mos, grid.MOS),
    "ring": (draw_ring, grid.RINGS),
    "pair": (draw_pair, grid.PAIRS),
    "mim": (draw_mim, grid.MIMS),
    "centroid": (centroid_order, grid.CENTROIDS),
    "array": (draw_array, grid.ARRAYS),
    "mirror": (draw_mirror, grid.MIRRORS),
}

CASES = []
for primitive, (_, cases) in DRAWERS.items():
    for index in range(len(cases)):
        marks = []
        if (primitive, index) in MISSES:
            marks.append(pytest.mark.xfail(strict=True, reason=MISSES[(primitive, index)]))
        CASES.append(pytest.param(primitive, index, marks=marks, id=f"{primitive}{index}"))


@pytest.mark.parametrize("primitive, index", CASES)
def test_draws_cleanly_or_refuses(primitive, index):
    draw, cases = DRAWERS[primitive]
    case = cases[index]
    try:
        cell = draw(case)
    except ParameterError as error:
        print(f"{primitive} {case}: refused, {error}")
        return
    if cell is None:
        print(f"{primitive} {case}: a valid order")
        return
    wrong = []
    for each in [cell] + list(cell.dependencies(True)):
        if each.name not in CHECKED:
            CHECKED[each.name] = odd_cuts(each, depth=0) + off_grid(each, depth=0)
        wrong += CHECKED[each.name]
    print(f"{primitive} {case}: drawn as {cell.name}, {len(wrong)} cuts off their rule size or vertices off the grid")
    assert not wrong
