"""mim_sizes layout"""

import gdstk

from fogmatch.mim import SIDE_MAX, SIDE_MIN, mim
from fogmatch.ring import guard_ring, walls
from fogmatch.route import label, vertical
from fogmatch.shapes import Box, around
from fogmatch.tech import RULES, snap

NAME = "mim_sizes"

# The least, the hold array's and the greatest unit, with the pins of each
SIZES = [(SIDE_MIN, SIDE_MIN), (9.6, 9.6), (SIDE_MAX, SIDE_MAX)]

# Keep units and tabs more than capm.11 apart
SPACING = 5.0
TAB_LENGTH = 3.0
RING_WIDTH = 0.6
RING_MARGIN = 2.0


def build():
    """Draw the three MIM units side by side and return the top cell."""
    top = gdstk.Cell(NAME)
    x = 0.0
    boxes = []
    for index, (w, l) in enumerate(SIZES):
        cell, unit = mim(w, l)
        top.add(gdstk.Reference(cell, (x, 0)))

        # Bring the bottom plate out below the capm on a met3 tab, and label both plates
        plate = unit.plate.moved(x, 0)
        middle = snap(x + w / 2)
        tab = vertical(top, "met3", middle, plate.y0 - TAB_LENGTH, plate.y0 + 0.2, 1.0)
        label(top, "met3", f"B{index}", tab)
        label(top, "met4", f"A{index}", unit.top.moved(x, 0))
        boxes += [plate, tab]
        x = snap(x + w + RULES["capm.3"] * 2 + SPACING)

    # Tie the substrate to VSS with a p+ ring
    box = around(boxes).grown(RING_MARGIN)
    ring_cell, _ = guard_ring("p", box, RING_WIDTH, fill=False)
    top.add(gdstk.Reference(ring_cell))
    label(top, "met1", "VSS", walls(box, RING_WIDTH)["bottom"])
    return top
