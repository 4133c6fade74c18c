"""pair_sizes layout"""

import gdstk

from fogmatch.pair import pair
from fogmatch.ring import guard_ring, walls
from fogmatch.route import label
from fogmatch.shapes import Placement, placed
from fogmatch.tech import snap

NAME = "pair_sizes"

# Pairs as (kind, w, l, units, pattern, fingers, ring width), each in a ring of its own.
# The widths and lengths are the least, the greatest and odd multiples of 5 nm.
PAIRS = [
    ("nfet", 1.39, 0.5, 2, "abba", 2, 0.29),
    ("pfet", 2.905, 1.005, 2, "cross", 4, 0.605),
    ("nfet", 1.395, 0.505, 4, "cross", 2, 0.295),
    ("pfet", 1.39, 20.2, 2, "abba", 2, 0.6),
    ("nfet", 14.3, 5.0, 2, "cross", 2, 0.6),
    ("pfet", 100.0, 0.5, 2, "abba", 2, 0.6),
]

# Pin names of each role, numbered by pair
ROLES = {"a_gate": "GA", "a_drain": "DA", "source": "S", "b_drain": "DB", "b_gate": "GB"}

# Rings stand this far apart, beyond the spacing of two thick-oxide wells
RING_SPACING = 4.0


def build():
    """Draw every pair of PAIRS in its own ring, side by side, and return the top cell."""
    top = gdstk.Cell(NAME)
    x = 0.0
    for index, (kind, w, l, units, pattern, fingers, ring_width) in enumerate(PAIRS):
        cell, record = pair(kind, w, l, units, pattern, fingers, ring_width, name=f"{NAME}{index}")
        placement = Placement(snap(x - record.extent.x0), 0)
        top.add(placement.reference(cell))
        record = placed(record, placement)

        # Ring the pair and label its pins and its ring
        ring_cell, ring = guard_ring("p" if kind == "nfet" else "n", record.box, ring_width)
        top.add(gdstk.Reference(ring_cell))
        for role, prefix in ROLES.items():
            label(top, "met3", f"{prefix}{index}", record.pins[role][0])
        label(top, "met1", "VSS" if kind == "nfet" else f"W{index}", walls(record.box, ring_width)["bottom"])
        x = snap(ring.outer.x1 + RING_SPACING)
    return top
