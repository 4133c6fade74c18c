"""mos_sizes layout"""

import gdstk

from fogmatch.mos import mos
from fogmatch.ring import DEVICE_GAP, guard_ring, walls
from fogmatch.route import VIA1_INSET, horizontal, label, via_stack
from fogmatch.shapes import Box, Placement, placed
from fogmatch.tech import snap

NAME = "mos_sizes"

# Rows as (kind, w, l, fingers, dummies, ring width), each in a ring of its own.
# The widths and lengths are the least, the greatest and odd multiples of 5 nm.
ROWS = [
    ("nfet", 0.42, 0.5, 1, False, 0.29),
    ("pfet", 0.42, 0.5, 2, True, 0.29),
    ("nfet", 2.905, 1.005, 2, False, 0.605),
    ("pfet", 0.665, 0.505, 3, False, 1.055),
    ("nfet", [1.0, 2.005, 2.005, 1.0], 0.505, 4, True, 0.295),
    ("pfet", 5.005, 20.2, 1, False, 0.6),
    ("nfet", 28.07, 5.0, 6, True, 0.6),
    ("pfet", 100.0, 1.005, 2, False, 0.6),
    ("nfet", [1.815, 8.47, 3.415, 4.51, 0.495, 1.78, 4.855, 28.07, 0.88, 6.34], 2.065, 10, True, 0.6),
]

# Rings stand this far apart, beyond the spacing of two thick-oxide wells
RING_SPACING = 4.0


def drain_track(cell, device):
    """Join the drains of a row on a met2 track and return the metal to label."""
    drains = device.drains
    if len(drains) == 1:
        return drains[0].strip
    y = snap(max(region.strip.y0 for region in drains) + VIA1_INSET)
    for region in drains:
        via_stack(cell, region.x, y, "met1", "met2")
    return horizontal(cell, "met2", drains[0].x - 0.2, drains[-1].x + 0.2, y)


def build():
    """Draw every row of ROWS in its own ring, side by side, and return the top cell."""
    top = gdstk.Cell(NAME)
    x = 0.0
    for index, (kind, w, l, fingers, dummies, ring_width) in enumerate(ROWS):
        tie = DEVICE_GAP + ring_width / 2
        row_cell, device = mos(kind, w, l, fingers, dummies=dummies, tie=tie)
        origin = snap(x + ring_width + DEVICE_GAP)
        top.add(gdstk.Reference(row_cell, (origin, 0)))
        device = placed(device, Placement(origin, 0))

        # Ring the row, its sources tied to the ring
        box = Box(device.diff.x0 - DEVICE_GAP, -DEVICE_GAP, device.diff.x1 + DEVICE_GAP, device.strap.y1 + DEVICE_GAP)
        ring_cell, ring = guard_ring("p" if kind == "nfet" else "n", box, ring_width)
        top.add(gdstk.Reference(ring_cell))

        # Label the gate, the drains and the ring
        metal = "met2" if len(device.drains) > 1 else "met1"
        label(top, metal, f"D{index}", drain_track(top, device))
        label(top, "met1", f"G{index}", device.strap)
        label(top, "met1", "VSS" if kind == "nfet" else f"W{index}", walls(box, ring_width)["bottom"])
        x = snap(ring.outer.x1 + RING_SPACING)
    return top
