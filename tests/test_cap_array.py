"""Capacitor array tests"""

import itertools
import math
import time

import gdstk
import pytest

from fogmatch.cap_array import DUMMY, cap_array, common_centroid, lead_offsets
from fogmatch.check.centroid import centroid
from fogmatch.check.dummy_ring import dummy_ring
from fogmatch.errors import ParameterError
from fogmatch.mim import mim
from vtc import array_sizes, hold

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
    (["AB"], {"column_gap": 1.475}, r"column_gap = 1.475 um is below 1.48 um, .*capm.11"),
    (["AB"], {"column_gap": 2.003}, "column_gap = 2.003 um is off the 5 nm grid"),
    (["AB"], {"column_gap": math.inf}, "column_gap = inf is not a length"),
])
def test_refused_arrays(pattern, options, message):
    with pytest.raises(ValueError, match=message):
        build(pattern, **options)


def test_least_column_gap_is_accepted():
    _, array = build(column_gap=1.48)
    pitch = array.units[1].capm.x0 - array.units[0].capm.x0
    print(f"column_gap 1.48 um: unit pitch {pitch:.3f} um")
    assert pitch == pytest.approx(4.0 + 1.48)


def test_pattern_is_a_list_of_rows():
    with pytest.raises(ParameterError, match="pattern = 'AB' must be a list of rows"):
        cap_array(4.0, 4.0, "AB", NETS)


def test_dummy_key_is_kept():
    with pytest.raises(ValueError, match="kept for dummies"):
        cap_array(4.0, 4.0, ["AD"], {"A": ("TA", "BA"), DUMMY: ("X", "Y")})


@pytest.mark.parametrize("nets, message", [
    ({"A": ("TA", "TA")}, "net key 'A' has both plates on TA"),
    ({"A": ("TA",)}, r"net key 'A' takes a \(top plate, bottom plate\) pair"),
    ({"A": ("TA", "")}, "net name '' must be a non-empty string"),
    ({"A": ("T A", "BA")}, "net name 'T A' must be a non-empty string without spaces"),
    ({"AB": ("TA", "BA")}, "net key 'AB' must be one character"),
    ([("TA", "BA")], "must map each key"),
])
def test_refused_nets(nets, message):
    print(f"nets {nets}")
    with pytest.raises(ParameterError, match=message):
        cap_array(4.0, 4.0, ["A"], nets)


@pytest.mark.parametrize("w, l, accepted", [
    (2.0, 2.0, True),
    (1.995, 2.0, False),
    (30.0, 30.0, True),
    (30.0, 30.005, False),
    (2.005, 4.995, True),
    (2.003, 4.995, False),
])
def test_unit_sides(w, l, accepted):
    print(f"{w} um x {l} um units, {'accepted' if accepted else 'refused'}")
    if accepted:
        _, array = cap_array(w, l, ["A"], {"A": ("TA", "BA")})
        assert (array.w, array.l) == (w, l)
    else:
        with pytest.raises(ParameterError, match=r"(outside 2 um to 30 um|off the 5 nm grid)"):
            cap_array(w, l, ["A"], {"A": ("TA", "BA")})


def test_leads_keep_their_shares_on_the_hold_unit():
    _, unit = mim(hold.UNIT, hold.UNIT)
    offsets = lead_offsets(hold.UNIT, unit, True)
    print(f"hold unit leads at {offsets}")
    assert list(offsets.values()) == [1.2, 3.6, 6.0, 8.4]


def test_leads_stay_on_their_plates_on_narrow_units():
    # Step through the widths where a lead at its share of w can leave the met4 pad
    tried = 0
    for step in range(400, 1201):
        w = round(step * 0.005, 3)
        _, unit = mim(w, 2.0)
        for downward in (False, True):
            try:
                offsets = lead_offsets(w, unit, downward)
            except ParameterError:
                assert downward and w < 2.88
                continue
            tried += 1
            for (_, plate), x in offsets.items():
                pad = unit.top if plate == "top" else unit.plate
                assert pad.x0 + 0.2 - 1e-9 <= x <= pad.x1 - 0.2 + 1e-9, (w, plate, x)
            xs = list(offsets.values())
            assert all(b - a >= 0.7 - 1e-9 for a, b in zip(xs, xs[1:]))
    print(f"{tried} lead placements from 2 um to 6 um, each lead on its own plate")


@pytest.mark.parametrize("w, accepted", [(2.875, False), (2.88, True)])
def test_downward_keys_need_room_for_four_leads(w, accepted):
    print(f"w = {w} um with a downward key, {'accepted' if accepted else 'refused'}")
    nets = {"P": ("TP", "BP"), "N": ("TN", "BN")}
    if accepted:
        cap_array(w, 2.0, ["PN"], nets, downward=["N"])
    else:
        with pytest.raises(ParameterError, match=rf"w = {w} um is too narrow .* downward key: kept m3.2"):
            cap_array(w, 2.0, ["PN"], nets, downward=["N"])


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
    ({"A": 3, "B": 4, "C": 1}, 3, (3, 5)),
    ({"A": 1, "B": 3}, 3, (3, 3)),
    ({"A": 1, "B": 3}, 1, (1, 7)),
    ({"A": 3, "B": 3, "C": 3, "E": 3}, 1, (1, 15)),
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
    ({"A": 1, "B": 1, "C": 2}, 1, r"counts \{'A': 1, 'B': 1, 'C': 2\} on rows = 1: nets \['A', 'B'\] have one unit"),
    ({"A": 3, "B": 4}, 2, r"nets \['A'\] have odd counts"),
    ({"A": 3, "B": 4, "C": 1}, 4, r"on rows = 4: nets \['A', 'C'\] have odd counts"),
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


def test_common_centroid_accepts_at_each_refusal_limit():
    for counts, rows in (({"A": 1, "C": 2}, 1), ({"A": 3, "B": 4}, 3), ({"A": 3, "B": 4, "C": 1}, 5)):
        pattern = common_centroid(counts, rows)
        print(f"{counts} on {rows} rows: {pattern}")
        assert len(pattern) == rows


def order_fault(counts, rows, pattern):
    """Tell what is wrong with an order, or return None for a valid one."""
    if len(pattern) != rows or len({len(row) for row in pattern}) != 1:
        return f"shape {[len(row) for row in pattern]}"
    stray = set("".join(pattern)) - set(counts) - {DUMMY}
    if stray:
        return f"stray keys {sorted(stray)}"
    columns = len(pattern[0])
    for key, count in counts.items():
        cells = [(2 * column - (columns - 1), 2 * row - (rows - 1))
                 for row, text in enumerate(pattern) for column, name in enumerate(text) if name == key]
        if len(cells) != count:
            return f"{key} has {len(cells)} units"
        if sum(x for x, _ in cells) or sum(y for _, y in cells):
            return f"{key} is off the centre"
    return None


def test_common_centroid_over_a_grid_of_counts_and_rows():
    # Every call returns a valid order or refuses; any other exception fails the test
    start = time.perf_counter()
    for size in range(1, 5):
        keys = "ABCE"[:size]
        for rows in range(1, 6):
            orders, refusals, widest = 0, 0, 0
            for values in itertools.product(range(1, 8), repeat=size):
                counts = dict(zip(keys, values))
                try:
                    pattern = common_centroid(counts, rows)
                except ParameterError:
                    refusals += 1
                    continue
                fault = order_fault(counts, rows, pattern)
                assert fault is None, f"{counts} on {rows} rows: {fault} in {pattern}"
                orders += 1
                widest = max(widest, len(pattern[0]))
            print(f"{size} nets of 1 to 7 units, rows = {rows}: {orders} orders, up to {widest} columns, "
                  f"{refusals} refused")
    print(f"{time.perf_counter() - start:.2f} s")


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
    report = centroid(gds, "cc_array", group)
    print(*report.lines(), sep="\n")
    assert report.passed and report.distance < 0.001
    report = dummy_ring(gds, "cc_array")
    print(*report.lines()[-1:], sep="\n")
    assert report.passed


def test_array_sizes_labels_every_bus_once():
    top = array_sizes.build()
    names = [label.text for label in top.labels]
    print(f"{top.name}: {len(names)} labels, {sorted(names)}")
    assert top.name == "array_sizes"
    assert len(names) == len(set(names))
    for index, (_, _, counts, _, _) in enumerate(array_sizes.ARRAYS):
        expected = {f"D{index}"} | {net for pair in array_sizes.nets(index, counts).values() for net in pair}
        assert expected <= set(names)
    assert "VSS" in names
