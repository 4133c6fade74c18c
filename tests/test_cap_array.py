"""Capacitor array tests"""

import gdstk
import pytest

from fogmatch import check
from fogmatch.cap_array import DUMMY, cap_array, common_centroid
from vtc import hold

NETS = {"A": ("TA", "BA"), "B": ("TB", "BB")}


def build(pattern=("AB", "BA"), **options):
    return cap_array(4.0, 4.0, list(pattern), NETS, **options)


def neighbours(units, item):
    where = {(unit.row, unit.column): unit for unit in units}
    return [where.get((item.row + dy, item.column + dx)) for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1))]


def test_ring_of_dummies_around_the_pattern():
    _, array = build()
    rows = max(unit.row for unit in array.units) + 1
    columns = max(unit.column for unit in array.units) + 1
    print(f"{rows} x {columns} units, {sum(unit.dummy for unit in array.units)} dummies")
    assert (rows, columns) == (4, 4)
    for unit in array.units:
        edge = unit.row in (0, rows - 1) or unit.column in (0, columns - 1)
        assert unit.dummy == edge
        if not unit.dummy:
            assert all(neighbours(array.units, unit))
    assert [unit.key for unit in array.units if unit.row == 2][1:3] == ["A", "B"]
    assert {(unit.top_net, unit.bottom_net) for unit in array.units if unit.dummy} == {("VSS", "VSS")}


def test_every_net_has_a_labelled_bus_and_a_track_in_every_channel():
    cell, array = build(left=["VSS", "TA", "BA"], right=["TB", "BB"])
    labels = sorted(label.text for label in cell.labels)
    print(f"labels {labels}, tracks {[(net, len(heights)) for net, heights in array.tracks.items()]}")
    assert labels == ["BA", "BB", "TA", "TB", "VSS"]
    assert all(len(heights) == 5 for heights in array.tracks.values())
    assert array.buses["TA"][0].x1 < array.units[0].capm.x0 < array.buses["TB"][0].x0


def test_hold_halves_share_a_centroid():
    _, array = cap_array(hold.UNIT, hold.UNIT, hold.PATTERN, hold.NETS, order=hold.ORDER,
                         downward=hold.DOWNWARD, left=hold.LEFT, right=hold.RIGHT)
    counts = {key: len(units) for key, units in array.groups.items()}
    positive, negative = array.centroid("P"), array.centroid("N")
    print(f"hold: {counts} units, centroids {positive} and {negative}")
    assert counts == {"P": 11, "N": 11}
    assert positive == pytest.approx(negative, abs=1e-6)
    assert sum(unit.dummy for unit in array.units) == 27


def test_hold_halves_have_as_many_dummy_neighbours():
    _, array = cap_array(hold.UNIT, hold.UNIT, hold.PATTERN, hold.NETS, order=hold.ORDER,
                         downward=hold.DOWNWARD, left=hold.LEFT, right=hold.RIGHT)
    for axis, steps in (("along rows", ((1, 0), (-1, 0))), ("across rows", ((0, 1), (0, -1)))):
        where = {(unit.row, unit.column): unit for unit in array.units}
        counts = {}
        for key in ("P", "N"):
            counts[key] = sum(where[(unit.row + dy, unit.column + dx)].dummy
                              for unit in array.groups[key] for dx, dy in steps)
        print(f"dummy neighbours {axis}: {counts}")
        assert counts["P"] == counts["N"]


@pytest.mark.parametrize("pattern, options, message", [
    ([], {}, "non-empty list of rows"),
    (["AB", "B"], {}, "rows of equal length"),
    (["AX"], {}, "unit key 'X' is neither"),
    (["AA"], {}, "net key 'B' has no unit"),
    (["AB"], {"order": ["VSS", "TA", "BA", "TB"]}, "must name each of"),
    (["AB"], {"left": ["VSS", "TA"], "right": ["BA"]}, r"no bus for \['BB', 'TB'\]"),
    (["AB"], {"left": ["VSS", "VSS", "TA", "BA", "TB", "BB"]}, "at most once a side"),
    (["AB"], {"downward": ["C"]}, "downward names 'C'"),
    (["AB"], {"column_gap": 1.4}, "column_gap = 1.4 um"),
])
def test_refused_arrays(pattern, options, message):
    with pytest.raises(ValueError, match=message):
        build(pattern, **options)


def test_dummy_key_is_kept():
    with pytest.raises(ValueError, match="kept for dummies"):
        cap_array(4.0, 4.0, ["AD"], {"A": ("TA", "BA"), DUMMY: ("X", "Y")})


# Common-centroid orders

def cells_of(pattern, key):
    rows = len(pattern)
    return [(column, rows - 1 - row) for row, text in enumerate(pattern) for column, name in enumerate(text) if name == key]


@pytest.mark.parametrize("counts, rows, shape", [
    ({"P": 11, "N": 11}, 5, (5, 5)),
    ({"A": 1, "C": 2, "E": 4, "F": 8}, 3, (3, 5)),
    ({"A": 4, "B": 4}, 2, (2, 4)),
    ({"A": 3, "B": 5, "C": 7}, 3, (3, 5)),
    ({"A": 5, "B": 5}, 1, (1, 11)),
    ({"A": 2, "B": 2, "C": 2}, 1, (1, 6)),
])
def test_common_centroid_orders(counts, rows, shape):
    pattern = common_centroid(counts, rows)
    print(f"{counts} on {rows} rows:", *pattern, sep="\n  ")
    assert (len(pattern), len(pattern[0])) == shape
    centre = ((shape[1] - 1) / 2, (shape[0] - 1) / 2)
    for key, count in counts.items():
        cells = cells_of(pattern, key)
        assert len(cells) == count
        assert (sum(x for x, _ in cells) / count, sum(y for _, y in cells) / count) == pytest.approx(centre, abs=1e-12)
    assert sum(text.count(DUMMY) for text in pattern) == shape[0] * shape[1] - sum(counts.values())


@pytest.mark.parametrize("counts, rows, message", [
    ({"A": 1, "B": 1}, 3, r"nets \['A', 'B'\] have one unit each"),
    ({"A": 3, "B": 4}, 2, r"nets \['A'\] have odd counts"),
    ({}, 3, "no net to place"),
    ({DUMMY: 2}, 1, "must be one character other than"),
    ({"AB": 2}, 1, "must be one character"),
    ({"A": 0}, 1, "positive whole number of units"),
    ({"A": 2.0}, 1, "positive whole number of units"),
    ({"A": 2}, 0, "rows = 0"),
])
def test_common_centroid_refuses(counts, rows, message):
    with pytest.raises(ValueError, match=message):
        common_centroid(counts, rows)


@pytest.mark.parametrize("counts, rows", [({"A": 3, "B": 5, "C": 7}, 3), ({"A": 4, "B": 4}, 2)])
def test_drawn_common_centroid_array_passes_the_checks(tmp_path, counts, rows):
    # Draw the order and judge the GDS with the library's own checks
    nets = {key: (f"T{key}", f"B{key}") for key in counts}
    cell, _ = cap_array(4.0, 4.0, common_centroid(counts, rows), nets, name="cc_array")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    gds = tmp_path / "cc_array.gds"
    library.write_gds(gds)

    group = [f"T{key}:{count}" for key, count in counts.items()]
    report = check.centroid(gds, "cc_array", group)
    print(*report.lines(), sep="\n")
    assert report.passed and report.distance < 0.001
    report = check.dummy_ring(gds, "cc_array")
    print(*report.lines()[-1:], sep="\n")
    assert report.passed
