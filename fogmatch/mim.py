"""MIM capacitor unit"""

import math
from dataclasses import dataclass

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.mos import tag
from fogmatch.shapes import Box, rect
from fogmatch.tech import RULES, is_length, on_grid, snap

# Sides the kit documents for one cap_mim_m3_1
SIDE_MIN = 2.0
SIDE_MAX = 30.0

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Top-plate contacts: via3 on a coarse grid, enough for a unit that carries microamperes
VIA3_PITCH = 0.8

CACHE = {}


@dataclass
class Mim:
    w: float
    l: float
    capm: Box
    plate: Box
    top: Box
    cell: gdstk.Cell = None

    @property
    def center(self):
        return self.capm.center


def check_size(w, l):
    """Refuse sides the kit does not allow for one unit."""
    for name, value in (("w", w), ("l", l)):
        if not is_length(value):
            raise ParameterError(f"{name} = {value!r} is not a length in um")
        if value < SIDE_MIN - 1e-9 or value > SIDE_MAX + 1e-9:
            raise ParameterError(
                f"{name} = {value} um is outside {SIDE_MIN:g} um to {SIDE_MAX:g} um, "
                f"the sides the kit allows for one {MODEL}"
            )
        if not on_grid(value):
            raise ParameterError(f"{name} = {value} um is off the 5 nm grid")


def via3_positions(low, high):
    """Centres of a row of via3 cuts between two edges, centred in the span."""
    size = RULES["via3.1"]
    count = int(math.floor((high - low - size) / VIA3_PITCH + 1e-9)) + 1
    first = (low + high) / 2 - (count - 1) * VIA3_PITCH / 2
    return [snap(first + index * VIA3_PITCH) for index in range(count)]


def mim(w, l):
    """One cap_mim_m3_1 unit: capm over a met3 bottom plate, its top plate brought up through via3 to met4.

    The capm rectangle runs from (0, 0) to (w, l).
    """
    check_size(w, l)
    key = (w, l)
    if key in CACHE:
        return CACHE[key]

    cell = gdstk.Cell(f"mim_{tag(w)}_{tag(l)}")
    capm = Box(0, 0, w, l)
    plate = capm.grown(RULES["capm.3"])

    # Draw the plates
    rect(cell, "capm", capm)
    rect(cell, "met3", plate)

    # Contact the top plate inside the capm enclosure of via3
    inner = capm.grown(-RULES["capm.4"])
    half = RULES["via3.1"] / 2
    xs = via3_positions(inner.x0, inner.x1)
    ys = via3_positions(inner.y0, inner.y1)
    for x in xs:
        for y in ys:
            rect(cell, "via3", Box(x - half, y - half, x + half, y + half))

    # Cover the cuts with met4
    cover = half + RULES["m4.3"]
    top = Box(snap(xs[0] - cover), snap(ys[0] - cover), snap(xs[-1] + cover), snap(ys[-1] + cover))
    rect(cell, "met4", top)

    unit = Mim(w, l, capm, plate, top, cell)
    CACHE[key] = (cell, unit)
    return cell, unit
