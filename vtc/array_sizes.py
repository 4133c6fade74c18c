"""array_sizes layout"""

import gdstk

from fogmatch.cap_array import cap_array, common_centroid
from fogmatch.ring import guard_ring, walls
from fogmatch.route import label
from fogmatch.shapes import around
from fogmatch.tech import snap

NAME = "array_sizes"

# Unit w and l in um, units of each key, rows and the keys drawn downward.
# The least unit holds the order of three nets that once crashed
# common_centroid, and 2.885 um is an odd multiple of 5 nm just above the
# least w that takes downward keys.
ARRAYS = [
    (2.0, 2.0, {"A": 3, "B": 4, "C": 1}, 3, ()),
    (30.0, 30.0, {"A": 1}, 1, ()),
    (2.005, 4.995, {"A": 2, "B": 2}, 1, ()),
    (2.885, 2.0, {"P": 3, "N": 3}, 3, ("N",)),
]

# Keep the buses of one array more than capm.11 from the units of the next
SPACING = 3.0
RING_WIDTH = 0.6
RING_MARGIN = 1.0


def nets(index, counts):
    """Top and bottom plate nets of each key, named after the array's index."""
    return {key: (f"{key}{index}T", f"{key}{index}B") for key in counts}


def build():
    """Draw the arrays side by side in one p+ ring and return the top cell."""
    top = gdstk.Cell(NAME)
    x = 0.0
    extents = []
    for index, (w, l, counts, rows, downward) in enumerate(ARRAYS):
        pattern = common_centroid(counts, rows)
        array_cell, array = cap_array(
            w, l, pattern, nets(index, counts), f"D{index}", name=f"{NAME}_{index}", downward=downward, labels=False
        )

        # Place the array with its left bus at x
        shift = snap(x - array.extent.x0)
        top.add(gdstk.Reference(array_cell, (shift, 0)))
        extent = array.extent.moved(shift, 0)
        extents.append(extent)
        x = snap(extent.x1 + SPACING)

        # Label every bus in the top cell
        for net, buses in array.buses.items():
            label(top, "met3", net, buses[0].moved(shift, 0))

    # Tie the substrate to VSS with a p+ ring
    box = around(extents).grown(RING_MARGIN)
    ring_cell, _ = guard_ring("p", box, RING_WIDTH, fill=False)
    top.add(gdstk.Reference(ring_cell))
    label(top, "met1", "VSS", walls(box, RING_WIDTH)["bottom"])
    return top
