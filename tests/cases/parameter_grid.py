"""Fixed parameter grid for every primitive"""

import itertools

from fogmatch.shapes import Box

KINDS = ["nfet", "pfet"]

# Widths and lengths at each limit, just past it, and at odd multiples of 5 nm
MOS_WIDTHS = [0.415, 0.42, 0.665, 2.905, 28.07, 28.075, 100.0, 100.005, 1.0025]
MOS_LENGTHS = [0.495, 0.5, 0.505, 1.575, 20.2, 20.205]
MOS_FINGERS = [0, 1, 2, 3]
MOS = [
    dict(kind=kind, w=w, l=l, fingers=fingers, dummies=dummies)
    for kind, w, l, fingers, dummies in itertools.product(KINDS, MOS_WIDTHS, MOS_LENGTHS, MOS_FINGERS, [False, True])
] + [
    dict(kind="nfet", w=[1.0, 2.005, 2.005, 1.0], l=0.505, fingers=4, dummies=True),
    dict(kind="pfet", w=[0.42, 28.075], l=5.0, fingers=2, dummies=False, tie=0.7),
    dict(kind="nmos", w=1.0, l=1.0, fingers=1),
]

RINGS = [
    dict(kind=kind, box=box, width=width)
    for kind, box, width in itertools.product(
        ["p", "n", "x"],
        [Box(0, 0, 2.0, 2.0), Box(-0.4, -0.4, 3.005, 1.595), Box(0, 0, 0.5, 0.5), Box(0, 0, 10.0025, 5.0)],
        [0.285, 0.29, 0.295, 0.605, 1.055, 3.0, 0.6025],
    )
]

# Pairs over width, length, pattern and kind, with units, fingers and ring width taken in turn
PAIR_WIDTHS = [1.385, 1.39, 1.395, 2.905, 14.3, 14.305, 100.0]
PAIR_LENGTHS = [0.5, 0.505, 5.0, 20.2]
PAIR_TURNS = [(2, 2, 0.29), (4, 4, 0.605), (1, 2, 0.6), (2, 3, 0.295), (2, 2, 0.6), (4, 2, 0.285)]
PAIRS = [
    dict(kind=kind, w=w, l=l, units=turn[0], pattern=pattern, fingers=turn[1], ring_width=turn[2])
    for (kind, w, l, pattern), turn in zip(
        itertools.product(KINDS, PAIR_WIDTHS, PAIR_LENGTHS, ["abba", "cross", "abab"]), itertools.cycle(PAIR_TURNS)
    )
]

MIM_SIDES = [1.995, 2.0, 2.005, 9.6, 29.995, 30.0, 30.005]
MIMS = [dict(w=w, l=l) for w, l in itertools.product(MIM_SIDES, MIM_SIDES)]

CENTROID_COUNTS = [
    {"A": 1},
    {"A": 2, "B": 2},
    {"A": 3, "B": 4, "C": 1},
    {"A": 3, "B": 3},
    {"A": 3, "B": 5, "C": 7},
    {"A": 1, "B": 1},
    {"A": 5, "B": 2, "C": 2, "D": 1},
]
CENTROIDS = [dict(counts=counts, rows=rows) for counts, rows in itertools.product(CENTROID_COUNTS, [1, 2, 3, 4, 5])]

# Arrays from the orders above at the least, an odd and the greatest unit
ARRAY_UNITS = [(2.0, 2.0), (2.005, 4.995), (30.0, 30.0)]
ARRAYS = [
    dict(w=w, l=l, counts=counts, rows=rows)
    for (w, l), (counts, rows) in itertools.product(
        ARRAY_UNITS, [({"A": 2, "B": 2}, 2), ({"A": 3, "B": 4, "C": 1}, 3), ({"A": 1}, 1)]
    )
]

# Mirrors over kind, length, unit width and cascode, the reference first or last in turn
MIRROR_WIDTHS = [0.42, 1.7, 2.905, 14.3, 15.0]
MIRROR_LENGTHS = [0.5, 1.575, 20.2]
MIRROR_CASCODES = [None, (0.6, 13.8), (5.005, 0.505), (24.0, 6.0)]
MIRRORS = [
    dict(kind=kind, w=w, l=l, cascode=cascode, reference=reference)
    for (kind, w, l, cascode), reference in zip(
        itertools.product(KINDS, MIRROR_WIDTHS, MIRROR_LENGTHS, MIRROR_CASCODES), itertools.cycle(["first", "last"])
    )
]
