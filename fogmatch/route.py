"""Straps, via stacks and port labels"""

import math

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.shapes import Box, rect
from fogmatch.tech import GRID, LABELS, RULES, snap, snap_down, snap_up

METALS = ["li", "met1", "met2", "met3", "met4"]

# Cut between each metal and the next: name, size, enclosure below and above (all round)
CUTS = {
    "li": ("mcon", RULES["ct.1"], 0.0, RULES["m1.5"]),
    "met1": ("via", RULES["via.1a"], RULES["via.5a"], RULES["m2.5"]),
    "met2": ("via2", RULES["via2.1a"], RULES["via2.5"], RULES["m3.4"]),
    "met3": ("via3", RULES["via3.1"], RULES["via3.5"], RULES["m4.3"]),
}

# Track widths that take a cut with its enclosure across them, rounded up to 0.1 um above met1
WIDTHS = {
    "li": RULES["li.1"],
    "met1": RULES["via.1a"] + 2 * RULES["via.4a"],
    "met2": 0.3,
    "met3": 0.4,
    "met4": 0.4,
}


def strap(cell, layer, box):
    """Draw a strap of metal."""
    rect(cell, layer, box)
    return box


def horizontal(cell, layer, x0, x1, y, width=None):
    """Draw a horizontal track centred on y."""
    half = (width or WIDTHS[layer]) / 2
    return strap(cell, layer, Box(min(x0, x1), y - half, max(x0, x1), y + half))


def vertical(cell, layer, x, y0, y1, width=None):
    """Draw a vertical track centred on x."""
    half = (width or WIDTHS[layer]) / 2
    return strap(cell, layer, Box(x - half, min(y0, y1), x + half, max(y0, y1)))


# A via1 centre stays this far inside the end of a met1 strip or strap (via.5a
# along it), and a via2 centre this far inside the end of a met2 track (via2.5)
VIA1_INSET = RULES["via.1a"] / 2 + RULES["via.5a"]
VIA2_INSET = RULES["via2.1a"] / 2 + RULES["via2.5"]


def via_band(strip):
    """Lowest and highest centre on the grid of a via1 that a met1 strip holds as drawn."""
    return snap_up(strip.y0 + VIA1_INSET), snap_down(strip.y1 - VIA1_INSET)

# Least area of an isolated pad on each metal
AREAS = {"met1": RULES["m1.6"], "met2": RULES["m2.6"], "met3": RULES["m3.6"], "met4": RULES["m4.4a"]}


def pad_side(levels, index):
    """Side of a square pad on one metal of a stack that covers the cuts below and above it."""
    sides = [math.ceil(math.sqrt(AREAS.get(levels[index], 0.0)) / GRID) * GRID]
    if index > 0:
        _, size, _, upper = CUTS[levels[index - 1]]
        sides.append(size + 2 * upper)
    if index < len(levels) - 1:
        _, size, lower, _ = CUTS[levels[index]]
        sides.append(size + 2 * lower)
    return max(sides)


def via_stack(cell, x, y, bottom, top, ends=False):
    """Stack cuts at a point from one metal up to another.

    Pads are drawn on every metal between the two, and with ends on the two
    end metals as well. Without them, the tracks at both ends must cover the
    cuts with their enclosures.
    """
    levels = METALS[METALS.index(bottom) : METALS.index(top) + 1]
    if len(levels) < 2:
        raise ParameterError(f"no cut between {bottom} and {top}")
    for metal in levels[:-1]:
        name, size, _, _ = CUTS[metal]
        rect(cell, name, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    for index, metal in enumerate(levels):
        inner = 0 < index < len(levels) - 1
        if (inner or ends) and metal != "li":
            half = pad_side(levels, index) / 2
            rect(cell, metal, Box(x - half, y - half, x + half, y + half))


def label(cell, layer, text, box):
    """Put a port label at the centre of a piece of metal."""
    number, datatype = LABELS[layer]
    x, y = box.center
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
