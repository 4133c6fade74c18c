"""Rows of unequal fingers near the latch-up reach"""

import itertools

# Row of issue 23, refused at 39.095 um with a bound of 39.095 um
ISSUE_ROW = (1.815, 8.47, 3.415, 4.51, 0.495, 1.78, 4.855, 39.095, 0.88, 6.34)
ISSUE_L = 2.065

# Widest finger first and last, shared by two fingers, and beside narrower fingers that
# are themselves past the reach of a long row
PATTERNS = [
    ISSUE_ROW,
    ISSUE_ROW[::-1],
    (39.095, 8.47, 39.095, 1.815),
    (30.0, 35.0),
    (35.0, 30.0),
    (30.0, 40.0, 35.0),
    (35.0, 40.0, 30.0),
    (2.0, 60.0, 2.0, 60.0),
]

# Lengths of short rows, of rows at and just past the side walls' reach, and of the longest gates
LENGTHS = [0.5, 2.065, 9.11, 9.115, 13.82, 20.2]

ROWS = [
    dict(widths=widths, l=l, dummies=dummies, tie=tie)
    for widths, l, dummies, tie in itertools.product(PATTERNS, LENGTHS, [False, True], [0.0, 0.7])
    if not (dummies and len(widths) % 2)
]
