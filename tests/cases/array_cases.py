"""MIM array check cases"""

import os
from dataclasses import dataclass, field

import gdstk

from fogmatch.tech import LABELS, LAYERS

# Lengths below are in nm
UNIT = 9600
GAP = 2000
PITCH = UNIT + GAP
ENCLOSURE = 200

# Bottom plate tab below the capm, where a dummy ties its plates together
TAB = 700

# Pattern keys of dummies, special signal units and empty places
DUMMY = "D"
NAMED_DUMMY = "N"
NO_MET3 = "M"
ROUTED = "R"
EMPTY = "."
DUMMY_NET = "VSS"

# Top and bottom plate nets of each signal unit key
PLATES = {
    "A": ("A", "COM"),
    "B": ("B", "COM"),
    "C": ("C", "COM"),
    "X": ("A", "B"),
    NO_MET3: ("A", "COM"),
}

COMMON_CENTROID = [
    "DDDDDD",
    "DABBAD",
    "DBAABD",
    "DDDDDD",
]


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))


def unit_cell(library, name, bottom=True):
    cell = library.new_cell(name)

    # Draw capm over its met3 plate, and bring the top plate up to a met4 pad
    middle = UNIT // 2
    box(cell, "capm", 0, 0, UNIT, UNIT)
    if bottom:
        box(cell, "met3", -ENCLOSURE, -TAB, UNIT + ENCLOSURE, UNIT + ENCLOSURE)
    box(cell, "via3", middle - 100, middle - 100, middle + 100, middle + 100)
    box(cell, "met4", middle - 300, middle - 300, middle + 300, middle + 300)
    return cell


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def route_down(top, x, y):
    """Take the top plate of the unit centred on x, with its capm bottom at y, down to a met2 pad labelled A."""
    middle = UNIT // 2
    landing = y - TAB - 500
    box(top, "met4", x - 300, landing - 300, x + 300, y + middle)
    square(top, "met3", x, landing, 300)
    square(top, "via3", x, landing, 100)
    square(top, "via2", x, landing, 100)
    square(top, "met2", x, landing, 300)
    square(top, "via", x, landing, 100)
    box(top, "met1", x - 3300, landing - 300, x + 300, landing + 300)
    square(top, "via", x - 3000, landing, 100)
    square(top, "met2", x - 3000, landing, 300)
    label(top, "met2", "A", x - 3000, landing)


def array(library, top, pattern, moves=None):
    """Draw one unit for each key of the pattern, top row first, each moved by (dx, dy) nm in moves."""
    moves = moves or {}
    unit = unit_cell(library, "mim_unit")
    without_met3 = unit_cell(library, "mim_unit_no_met3", bottom=False)
    middle = UNIT // 2
    for row, keys in enumerate(pattern):
        for column, key in enumerate(keys):
            if key == EMPTY:
                continue
            dx, dy = moves.get((row, column), (0, 0))
            x = column * PITCH + dx
            y = (len(pattern) - 1 - row) * PITCH + dy
            top.add(gdstk.Reference(without_met3 if key == NO_MET3 else unit, (x / 1000, y / 1000)))

            # Tie a named dummy's plates by their labels alone
            if key == NAMED_DUMMY:
                label(top, "met4", DUMMY_NET, x + middle, y + middle)
                label(top, "met3", DUMMY_NET, x, y - TAB + 250)
                continue

            # Tie a dummy's pad down to its met3 tab
            if key == DUMMY:
                box(top, "via3", x + middle - 100, y - TAB + 150, x + middle + 100, y - TAB + 350)
                box(top, "met4", x + middle - 300, y - TAB + 50, x + middle + 300, y + middle)
                label(top, "met3", DUMMY_NET, x, y - TAB + 250)
                continue

            # Label the top plate of a routed unit on met2 only, through met3, met2 and met1 below the unit
            if key == ROUTED:
                route_down(top, x + middle, y)
                label(top, "met3", "COM", x, y - TAB + 250)
                continue

            # Label both plates of a signal unit
            top_net, bottom_net = PLATES[key]
            label(top, "met4", top_net, x + middle, y + middle)
            label(top, "met3", bottom_net, x, y - TAB + 250)


@dataclass
class Case:
    check: str
    pattern: list
    passes: bool
    text: str
    nets: list = field(default_factory=list)
    moves: dict = field(default_factory=dict)


def replace(pattern, row, column, key):
    rows = list(pattern)
    rows[row] = rows[row][:column] + key + rows[row][column + 1:]
    return rows


def shifted(dx, dy=0):
    """Move the A unit at row 1, column 1 by (dx, dy) nm."""
    return {(1, 1): (dx, dy)}


# One net each of two units a row, away from one another in x
THREE_NETS = [
    "ABC",
    "CBA",
]
THREE_MOVES = {(0, 0): (6, 0), (0, 1): (-6, 0), (1, 0): (2, 0)}

# Dummies left of the A unit at row 1, column 1, moved to leave a gap of 10 um and 1 nm either side
FAR = 10000 - GAP

CASES = {
    # Centroid
    "common_centroid": Case(
        "centroid", COMMON_CENTROID, True, "ok net A: 4 units, centroid (33.8000, 22.2000)", ["A", "B"]
    ),
    "common_centroid_counts": Case("centroid", COMMON_CENTROID, True, "ok net B: 4 units", ["A:4", "B:4"]),
    "count_differs": Case("centroid", COMMON_CENTROID, False, "net B: 4 units, expected 3", ["A:4", "B:3"]),
    "more_a_than_b": Case(
        "centroid", replace(COMMON_CENTROID, 1, 2, "A"), False, "unit counts differ (A 5, B 3)", ["A", "B"]
    ),
    "more_b_than_a": Case(
        "centroid", replace(COMMON_CENTROID, 1, 1, "B"), False, "unit counts differ (A 3, B 5)", ["A", "B"]
    ),
    "offset_4_75_nm": Case("centroid", COMMON_CENTROID, True, "greatest distance 4.750 nm", ["A", "B"], shifted(19)),
    "offset_5_nm": Case("centroid", COMMON_CENTROID, True, "greatest distance 5.000 nm", ["A", "B"], shifted(20)),
    "offset_5_25_nm": Case(
        "centroid", COMMON_CENTROID, False, "5.250 nm apart, more than 5 nm", ["A", "B"], shifted(21)
    ),
    "diagonal_5_nm": Case("centroid", COMMON_CENTROID, True, "greatest distance 5.000 nm", ["A", "B"], shifted(12, 16)),
    "diagonal_5_66_nm": Case(
        "centroid", COMMON_CENTROID, False, "5.657 nm apart, more than 5 nm", ["A", "B"], shifted(16, 16)
    ),
    "unit_on_two_nets": Case(
        "centroid",
        replace(COMMON_CENTROID, 1, 1, "X"),
        False,
        "at (16.400, 28.000) belongs to both A and B",
        ["A", "B"],
    ),
    "unit_without_met3": Case(
        "centroid",
        replace(COMMON_CENTROID, 1, 1, NO_MET3),
        False,
        "at (16.400, 28.000) has no met3 under its capm",
        ["A", "B"],
    ),
    "top_plate_through_met1": Case(
        "centroid", replace(COMMON_CENTROID, 1, 1, ROUTED), True, "ok net A: 4 units", ["A", "B"]
    ),
    "net_not_found": Case("centroid", COMMON_CENTROID, False, "net Z: not found in net_not_found", ["A", "Z"]),
    "net_without_unit": Case(
        "centroid", COMMON_CENTROID, False, "net VSS: no signal unit has a plate on it", ["A", DUMMY_NET]
    ),
    "three_nets": Case(
        "centroid", THREE_NETS, False, "greatest distance 6.000 nm between A and B", ["A", "B", "C"], THREE_MOVES
    ),
    "three_nets_reversed": Case(
        "centroid", THREE_NETS, False, "greatest distance 6.000 nm between A and B", ["C", "A", "B"], THREE_MOVES
    ),
    "no_mim_centroid": Case("centroid", [], False, "net B: not found in no_mim_centroid", ["A", "B"]),
    # Dummy ring
    "ringed_array": Case("dummy-ring", COMMON_CENTROID, True, "dummy ring: 8 signal units, 0 failed"),
    "bare_left": Case(
        "dummy-ring",
        replace(COMMON_CENTROID, 1, 0, EMPTY),
        False,
        "FAIL unit A over COM at (16.400, 28.000): left side bare (no unit within 10 um)",
    ),
    "bare_right": Case(
        "dummy-ring",
        replace(COMMON_CENTROID, 2, 5, EMPTY),
        False,
        "FAIL unit B over COM at (51.200, 16.400): right side bare (no unit within 10 um)",
    ),
    "bare_top": Case(
        "dummy-ring",
        replace(COMMON_CENTROID, 0, 3, EMPTY),
        False,
        "FAIL unit B over COM at (39.600, 28.000): top side bare (no unit within 10 um)",
    ),
    "bare_bottom": Case(
        "dummy-ring",
        replace(COMMON_CENTROID, 3, 2, EMPTY),
        False,
        "FAIL unit A over COM at (28.000, 16.400): bottom side bare (no unit within 10 um)",
    ),
    "dummy_past_10_um": Case(
        "dummy-ring", COMMON_CENTROID, False, "left side bare (no unit within 10 um)", moves={(1, 0): (-FAR - 1, 0)}
    ),
    "dummy_at_10_um": Case(
        "dummy-ring", COMMON_CENTROID, True, "8 signal units, 0 failed", moves={(1, 0): (-FAR, 0)}
    ),
    "dummy_inside_10_um": Case(
        "dummy-ring", COMMON_CENTROID, True, "8 signal units, 0 failed", moves={(1, 0): (-FAR + 1, 0)}
    ),
    "dummy_raised": Case(
        "dummy-ring",
        COMMON_CENTROID,
        False,
        "FAIL unit A over COM at (16.400, 28.000): left side bare at y 23.200 to 24.700",
        moves={(1, 0): (-1000, 1500)},
    ),
    "dummy_row_staggered": Case(
        "dummy-ring",
        COMMON_CENTROID,
        False,
        "FAIL unit A over COM at (16.400, 28.000): top side bare at x 15.400 to 17.400",
        moves={(0, column): (PITCH // 2, 0) for column in range(6)},
    ),
    "dummy_tied_by_label": Case(
        "dummy-ring", replace(COMMON_CENTROID, 1, 0, NAMED_DUMMY), True, "dummy ring: 8 signal units, 0 failed"
    ),
    "bare_unit_without_met3": Case(
        "dummy-ring",
        replace(COMMON_CENTROID, 1, 1, NO_MET3),
        False,
        "FAIL unit A over no met3 at (16.400, 28.000): no met3 under its capm",
    ),
    "dummies_only": Case(
        "dummy-ring", ["DDD", "DDD"], False, "FAIL no signal unit among 6 MIM units in dummies_only, nothing to judge"
    ),
    "no_mim_dummy_ring": Case(
        "dummy-ring", [], False, "FAIL no MIM unit (capm 89/44) in no_mim_dummy_ring, nothing to judge"
    ),
}


def write(name, folder):
    """Draw one case into folder and return the file path. The top cell is named after the case."""
    case = CASES[name]
    library = gdstk.Library()
    top = library.new_cell(name)
    if case.pattern:
        array(library, top, case.pattern, case.moves)
    else:
        # Leave a labelled met3 strip and no capm
        box(top, "met3", 0, 0, 10000, 1000)
        label(top, "met3", "A", 500, 500)
    path = os.path.join(folder, f"{name}.gds")
    library.write_gds(path)
    return path
