"""Device rows in guard rings"""

from dataclasses import dataclass, field

import gdstk

from fogmatch.ring import DEVICE_GAP
from fogmatch.route import vertical, via_stack
from fogmatch.shapes import Box, around, rect
from fogmatch.tech import snap

RING_WIDTH = 0.6
TIE = DEVICE_GAP + RING_WIDTH / 2

# Gap between the diffusions of two single devices, so their pins clear each other
DEVICE_SPACING = 2.0

# A gate pin sits this far left of its strap
GATE_REACH = 1.0

# Gap between the outer edges of two guard rings on one side
RING_GAP = 1.0


@dataclass
class Block:
    cell: gdstk.Cell
    ring: Box
    pins: dict
    edge: float
    kind: str = ""
    devices: dict = field(default_factory=dict)


def gate_pin(cell, strap, edge, layer="met3"):
    """Take a gate out left of its strap and up to the edge."""
    gate_x = snap(strap.x0 - GATE_REACH)
    gate_y = snap(strap.center[1])
    rect(cell, "met1", Box(gate_x - 0.2, strap.y0, strap.x0, strap.y1))
    via_stack(cell, gate_x, gate_y, "met1", layer)
    return vertical(cell, layer, gate_x, gate_y - 0.2, edge)


def region_pins(cell, regions, edge, pins, layer="met3"):
    """Take each (region, net) up from the middle of its strip to the edge."""
    for region, net in regions:
        y = snap(region.strip.center[1])
        via_stack(cell, region.x, y, "met1", layer)
        pins.setdefault(net, []).append(vertical(cell, layer, region.x, y - 0.2, edge))


def supply_pin(cell, box, edge):
    """Take a ring's supply up from its top left corner on met3 to the edge."""
    corner_x = snap(box.x0 - RING_WIDTH / 2)
    corner_y = snap(box.y1 + RING_WIDTH / 2)
    via_stack(cell, corner_x, corner_y, "met1", "met3")
    return vertical(cell, "met3", corner_x, corner_y - 0.2, edge)


def cover(cell, rings, layers):
    """Cover a side's rings and the gaps between them with one shape a layer, so that no notch is left."""
    outer = around([ring.grown(RING_WIDTH) for ring in rings])
    for layer, margin in layers:
        rect(cell, layer, outer.grown(margin))


def check_channel(columns):
    """Refuse two met3 columns of different nets that would touch in the channel."""
    for index, (net, x, low, high) in enumerate(columns):
        for other, x_other, low_other, high_other in columns[index + 1 :]:
            if net != other and abs(x - x_other) < 0.7 and low < high_other + 0.3 and low_other < high + 0.3:
                raise ValueError(f"channel columns of {net} and {other} collide at x = {x} um")
