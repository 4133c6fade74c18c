"""vtc_hold layout"""

import gdstk

from fogmatch.cap_array import cap_array
from fogmatch.ring import guard_ring, walls
from fogmatch.route import label, vertical, via_stack

NAME = "vtc_hold"

# One unit of C_H, 11 of them a half
UNIT = 9.6

# Common centroid of both halves in a 5 x 5 core, top row first. The three
# dummies in the middle column make 11 and 11 with equal first moments, and
# each half has as many dummy neighbours as the other, across rows and along them
PATTERN = [
    "PNPNN",
    "NPDPP",
    "PNDNP",
    "NNDNP",
    "PPNPN",
]
NETS = {"P": ("BP", "TP"), "N": ("BN", "TN")}

# Mirror the negative half's leads, tracks and buses about the positive
# half's, so that each B sits next to its own T only and both halves see
# the same crossings
DOWNWARD = ["N"]
ORDER = ["BP", "TP", "VSS", "TN", "BN"]
LEFT = ["VSS", "TP", "BP"]
RIGHT = ["VSS", "TN", "BN"]

RING_WIDTH = 0.6
RING_MARGIN = 1.0


def build():
    """Draw vtc_hold and return its top cell."""
    top = gdstk.Cell(NAME)
    array_cell, array = cap_array(
        UNIT,
        UNIT,
        PATTERN,
        NETS,
        "VSS",
        name="vtc_hold_array",
        order=ORDER,
        downward=DOWNWARD,
        left=LEFT,
        right=RIGHT,
        labels=False,
    )
    top.add(gdstk.Reference(array_cell))

    # Tie the substrate under the array to VSS with a p+ ring
    box = array.extent.grown(RING_MARGIN)
    ring_cell, _ = guard_ring("p", box, RING_WIDTH, fill=False)
    top.add(gdstk.Reference(ring_cell))
    bottom = walls(box, RING_WIDTH)["bottom"]
    wall_y = bottom.center[1]

    # Run both VSS buses down to the ring
    for bus in array.buses["VSS"]:
        x = bus.center[0]
        vertical(top, "met3", x, wall_y - 0.2, bus.y0 + 0.2)
        via_stack(top, x, wall_y, "met1", "met3")

    # Label the ports in the top cell, each on its first bus
    for net, buses in array.buses.items():
        label(top, "met3", net, buses[0])
    label(top, "met1", "VSS", bottom)
    return top
