"""Boxes, placements and drawing"""

import dataclasses
from dataclasses import dataclass

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.tech import LAYERS, snap


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ParameterError(f"box corners out of order: {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(
            min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1)
        )


def around(boxes):
    """Bounding box of several boxes."""
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def rect(cell, layer, box):
    """Draw a box on a named layer, snapped to the grid."""
    number, datatype = LAYERS[layer]
    corners = (snap(box.x0), snap(box.y0)), (snap(box.x1), snap(box.y1))
    cell.add(gdstk.rectangle(*corners, layer=number, datatype=datatype))


@dataclass(frozen=True)
class Placement:
    """Reflection about the x axis (optional), then a shift, as a gdstk reference applies them."""

    dx: float = 0.0
    dy: float = 0.0
    reflect: bool = False

    def point(self, x, y):
        return (x + self.dx, (-y if self.reflect else y) + self.dy)

    def box(self, box):
        x0, y0 = self.point(box.x0, box.y0)
        x1, y1 = self.point(box.x1, box.y1)
        return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def y(self, y):
        return (-y if self.reflect else y) + self.dy

    def reference(self, cell):
        return gdstk.Reference(cell, (snap(self.dx), snap(self.dy)), x_reflection=self.reflect)


def placed(record, placement):
    """Copy a record with every box in it moved by a placement."""
    if isinstance(record, Box):
        return placement.box(record)
    if dataclasses.is_dataclass(record) and not isinstance(record, type):
        changes = {
            field.name: placed(getattr(record, field.name), placement)
            for field in dataclasses.fields(record)
            if field.name != "cell"
        }
        return dataclasses.replace(record, **changes)
    if isinstance(record, list):
        return [placed(item, placement) for item in record]
    if isinstance(record, tuple):
        return tuple(placed(item, placement) for item in record)
    if isinstance(record, dict):
        return {key: placed(value, placement) for key, value in record.items()}
    return record


def tap_reach(diffs, box, width):
    """Greatest distance from any point of the diffusions to the contact line of a ring around a box.

    Magic grows the ring's tap contacts by squares, so the distance is taken
    along x or y, whichever is less, to the middle of the nearest wall.
    """
    outer = box.grown(width / 2)
    reach = 0.0
    for diff in diffs:
        spans = []
        for low, high, start, end in ((outer.x0, outer.x1, diff.x0, diff.x1), (outer.y0, outer.y1, diff.y0, diff.y1)):
            farthest = min(max((low + high) / 2, start), end)
            spans.append(min(farthest - low, high - farthest))
        reach = max(reach, min(spans))
    return reach


def largest(holds, low, high, grid):
    """Greatest multiple of the grid from low to high for which a condition that fails from some point on holds."""
    low, high = round(low / grid), round(high / grid)
    if not holds(low * grid):
        return None
    if holds(high * grid):
        return round(high * grid, 6)
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle * grid):
            low = middle
        else:
            high = middle
    return round(low * grid, 6)
