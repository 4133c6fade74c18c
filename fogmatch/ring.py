"""Contacted guard ring"""

import math
from dataclasses import dataclass

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.mos import LICON_PITCH, MCON_PITCH, tag
from fogmatch.shapes import Box, rect
from fogmatch.tech import DEVICE_GAP, RING_WIDTH, RULES, on_grid, snap, snap_down


CACHE = {}


@dataclass
class Ring:
    kind: str
    box: Box
    width: float
    outer: Box
    cell: gdstk.Cell = None

    @property
    def walls(self):
        return walls(self.box, self.width)


def walls(box, width):
    """The four sides of a ring of a width around a box, the corners going to top and bottom."""
    outer = box.grown(width)
    return {
        "bottom": Box(outer.x0, outer.y0, outer.x1, box.y0),
        "top": Box(outer.x0, box.y1, outer.x1, outer.y1),
        "left": Box(outer.x0, box.y0, box.x0, box.y1),
        "right": Box(box.x1, box.y0, outer.x1, box.y1),
    }


def cuts(low, high, size, pitch):
    """Lower edges of cuts on a grid fixed to the origin, so that rings sharing a wall share their cuts."""
    first = math.ceil(snap(low) / pitch - 1e-9)
    last = math.floor(snap(high - size) / pitch + 1e-9)
    return [index * pitch for index in range(first, last + 1)]


def band(cell, layer, outer, box, margin=0.0):
    """Draw the ring between two boxes as four sides."""
    outer = outer.grown(margin)
    box = box.grown(-margin)
    rect(cell, layer, Box(outer.x0, outer.y0, outer.x1, box.y0))
    rect(cell, layer, Box(outer.x0, box.y1, outer.x1, outer.y1))
    rect(cell, layer, Box(outer.x0, box.y0, box.x0, box.y1))
    rect(cell, layer, Box(box.x1, box.y0, outer.x1, box.y1))


def guard_ring(kind, box, width=RING_WIDTH, fill=True):
    """A closed ring of tap around a box, contacted all round up to met1.

    Kind "p" is p+ tap in the substrate, for n-channel devices; kind "n" is n+
    tap in an nwell that covers the ring and everything inside it, for
    p-channel devices. Both lie under hvi. With fill, the inside is covered
    with the implants its devices take (nsdm and hvntm inside a p ring, psdm
    inside an n ring), so that gaps between devices need no rules of their own.
    """
    if kind not in ("p", "n"):
        raise ParameterError(f"kind must be 'p' or 'n', not {kind!r}")
    least = RULES["licon.1"] + 2 * RULES["licon.5c"]
    if width < least - 1e-9:
        raise ParameterError(
            f"width = {width} um is below {least:.2f} um, one licon with its tap enclosure (licon.1, licon.5c)"
        )
    if not on_grid(width):
        raise ParameterError(f"width = {width} um is off the 5 nm drawing grid")
    corners = (box.x0, box.y0, box.x1, box.y1)
    if not all(on_grid(value) for value in corners):
        raise ParameterError(f"box {box} has a corner off the 5 nm drawing grid")
    least = 2 * RULES["hvntm.6a"] + RULES["hvntm.1"]
    if min(box.width, box.height) < least - 1e-9:
        raise ParameterError(
            f"box {box} is too small for a ring, whose inside takes hvntm at least {least:.2f} um wide (hvntm.1, hvntm.6a)"
        )

    key = (kind, box, width, fill)
    if key in CACHE:
        return CACHE[key]
    corners = "_".join(tag(value) for value in (box.x0, box.y0, box.x1, box.y1))
    name = f"ring_{kind}_{corners}_{tag(width)}" + ("" if fill else "_open")
    cell = gdstk.Cell(name)
    outer = box.grown(width)
    ring = Ring(kind, box, width, outer, cell)

    # Draw tap, li and met1 all round
    for layer in ("tap", "li", "met1"):
        band(cell, layer, outer, box)
    band(cell, "psdm" if kind == "p" else "nsdm", outer, box, RULES["psd.5a"])

    # Place contacts, leaving the corners to the top and bottom sides
    for size, pitch, layer, along in (
        (RULES["licon.1"], LICON_PITCH, "licon", RULES["licon.7"]),
        (RULES["ct.1"], MCON_PITCH, "mcon", RULES["m1.5"]),
    ):
        middle = snap_down((width - size) / 2)
        low, high = snap(outer.y0 + middle), snap(box.y1 + middle)
        for y in (low, high):
            for x in cuts(outer.x0 + along, outer.x1 - along, size, pitch):
                rect(cell, layer, Box(x, y, x + size, y + size))

        # Keep the side walls' cuts a spacing clear of the rows of cuts in the corners
        spacing = pitch - size
        for x in (outer.x0 + middle, box.x1 + middle):
            for y in cuts(low + size + spacing, high - spacing, size, pitch):
                rect(cell, layer, Box(x, y, x + size, y + size))

    # Add the well, the inside fill and the thick-oxide marker
    if kind == "n":
        well = outer.grown(RULES["hvdifftap.19"])
        rect(cell, "nwell", well)
        rect(cell, "hvi", well)
        if fill:
            rect(cell, "psdm", box.grown(-RULES["psd.5a"]))
    else:
        rect(cell, "hvi", outer.grown(RULES["hvdifftap.22"]))
        if fill:
            rect(cell, "nsdm", box.grown(-RULES["nsd.5a"]))
            rect(cell, "hvntm", box.grown(-RULES["hvntm.6a"]))
    CACHE[key] = (cell, ring)
    return cell, ring
