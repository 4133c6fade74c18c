"""vtc_comparator layout"""

import gdstk

from fogmatch.mirror import EDGE_MARGIN, mirror
from fogmatch.mos import mos
from fogmatch.pair import pair
from fogmatch.ring import DEVICE_GAP, guard_ring, walls
from fogmatch.route import horizontal, label, vertical, via_stack
from fogmatch.shapes import Box, Placement, placed, rect
from fogmatch.tech import RULES, snap
from vtc.rows import (
    DEVICE_SPACING,
    GATE_REACH,
    RING_GAP,
    RING_WIDTH,
    TIE,
    Block,
    check_channel,
    cover,
    gate_pin,
    region_pins,
)

NAME = "vtc_comparator"

# Bias mirror from the ICMP diode, four 2.5 um x 1 um fingers to a 10 uA unit
BIAS_UNITS = {"ICMP": [2.5], "tail": [2.5] * 10, "o2": [2.5] * 3}
BIAS_L = 1.0

# Input pair, A on INN with its drain on a, B on INP with its drain on o1
PAIR = dict(kind="nfet", w=5.0, l=1.0, units=10, pattern="cross", fingers=2)
PAIR_NETS = {"a_gate": "INN", "a_drain": "a", "source": "tail", "b_drain": "o1", "b_gate": "INP"}

# Load mirror, a as the diode
LOAD_UNITS = {"a": [2.5], "o1": [2.5]}
LOAD_L = 2.5

# Single devices as (kind, w, l, fingers, gate net, drain net), sources on the ring
N_DEVICES = [("nfet", 1.0, 0.5, 1, "o2", "o3"), ("nfet", 2.0, 0.5, 1, "o3", "STOP")]
P_DEVICES = [
    ("pfet", 2.5, 1.0, 1, "o1", "o2"),
    ("pfet", 2.0, 0.5, 1, "o2", "o3"),
    ("pfet", 4.0, 0.5, 1, "o3", "STOP"),
]

# Channel tracks from the n side up, the n side's own nets first
CHANNEL = ["INP", "INN", "ICMP", "tail", "a", "o1", "o2", "o3", "STOP"]
CHANNEL_PITCH = 0.8
PORTS = ["ICMP", "INP", "INN", "STOP"]


# Nets whose wiring capacitance sets the delay
FAST_NETS = ["o1", "a"]


def channel_columns(lower_pins, upper_pins, track_y):
    """Extent of every met3 column, the lower side's up to its track and the upper side's down to it."""
    columns = []
    for pins, upward in ((lower_pins, True), (upper_pins, False)):
        for net, boxes in pins.items():
            for box in boxes:
                low, high = (box.y1, track_y[net]) if upward else (track_y[net], box.y0)
                columns.append((net, snap(box.center[0]), low, high))
    return columns


def devices(name, specs):
    """Single devices side by side in one guard ring, with gate and drain pins at the top edge."""
    cell = gdstk.Cell(name)
    x = GATE_REACH
    placed_devices = []
    for kind, w, l, fingers, gate, drain in specs:
        device_cell, device = mos(kind, w, l, fingers, tie=TIE)
        if placed_devices:
            x = snap(x + DEVICE_SPACING)
        cell.add(gdstk.Reference(device_cell, (x, 0)))
        device = placed(device, Placement(x, 0))
        placed_devices.append((device, gate, drain))
        x = device.diff.x1

    kind = specs[0][0]
    top = max(device.strap.y1 for device, _, _ in placed_devices)
    box = Box(-DEVICE_GAP, -DEVICE_GAP, snap(x + DEVICE_GAP), snap(top + DEVICE_GAP))
    cell.add(gdstk.Reference(guard_ring("p" if kind == "nfet" else "n", box, RING_WIDTH)[0]))
    edge = snap(box.y1 + RING_WIDTH + EDGE_MARGIN)

    # Take each gate out left of its strap and each drain from its strip
    pins = {}
    for device, gate, drain in placed_devices:
        pins.setdefault(gate, []).append(gate_pin(cell, device.strap, edge))
        region_pins(cell, [(region, drain) for region in device.drains], edge, pins)
    return Block(cell, box, pins, edge)


def plain_mirror(kind, units, l, reference, name):
    """A mirror without cascodes in a guard ring of its kind, with each group's drain as its pin."""
    cell, record = mirror(kind, units, l=l, reference=reference, ring_width=RING_WIDTH, name=name)
    block = gdstk.Cell(f"{name}_ring")
    ring = guard_ring("p" if kind == "nfet" else "n", record.boxes[0], RING_WIDTH)[0]
    block.add(gdstk.Reference(cell), gdstk.Reference(ring))
    return Block(block, record.boxes[0], record.pins, record.extent.y1)


def input_pair():
    cell, record = pair(**PAIR, ring_width=RING_WIDTH, name="vtc_comparator_pair")
    block = gdstk.Cell("vtc_comparator_pair_ring")
    block.add(gdstk.Reference(cell), gdstk.Reference(guard_ring("p", record.box, RING_WIDTH)[0]))
    pins = {}
    for role, boxes in record.pins.items():
        pins.setdefault(PAIR_NETS[role], []).extend(boxes)
    return Block(block, record.box, pins, record.extent.y1)


def side(name, blocks):
    """Place blocks left to right with their ring bottoms in line, and join the rings on met1."""
    cell = gdstk.Cell(name)
    x = 0.0
    rings = []
    pins = {}
    for block in blocks:
        dx = snap(x - (block.ring.x0 - RING_WIDTH))
        cell.add(gdstk.Reference(block.cell, (dx, 0)))
        ring = block.ring.moved(dx, 0)
        if rings:
            last = rings[-1]
            rect(cell, "met1", Box(last.x1, last.y0 - RING_WIDTH, ring.x0, last.y0))
        rings.append(ring)
        for net, boxes in block.pins.items():
            pins.setdefault(net, []).extend(box.moved(dx, 0) for box in boxes)
        x = ring.x1 + RING_WIDTH + RING_GAP
    return cell, rings, pins, max(block.edge for block in blocks)


def crowded(columns):
    """Whether two columns of one net land their vias on a track too close to share or clear each other."""
    for index, (net, x, _, _) in enumerate(columns):
        for other, x_other, _, _ in columns[index + 1 :]:
            if net == other and 0 < abs(x - x_other) < 0.8:
                return True
    return False


def channel_clear(columns):
    """Whether the columns keep the met3 rules and land their vias on their tracks."""
    try:
        check_channel(columns)
    except ValueError:
        return False
    return not crowded(columns)


def span(columns, net):
    xs = [x for name, x, _, _ in columns if name == net]
    return max(xs) - min(xs)


def build():
    """Draw vtc_comparator and return its top cell."""
    top = gdstk.Cell(NAME)

    # Draw the n side and the p side, each with its rings in one row
    n_cell, n_rings, n_pins, n_edge = side(
        "vtc_comparator_n",
        [
            plain_mirror("nfet", BIAS_UNITS, BIAS_L, "ICMP", "vtc_comparator_bias"),
            input_pair(),
            devices("vtc_comparator_n_devices", N_DEVICES),
        ],
    )
    cover(n_cell, n_rings, [("hvi", RULES["hvdifftap.22"])])
    p_cell, p_rings, p_pins, p_edge = side(
        "vtc_comparator_p",
        [
            plain_mirror("pfet", LOAD_UNITS, LOAD_L, "a", "vtc_comparator_load"),
            devices("vtc_comparator_p_devices", P_DEVICES),
        ],
    )
    cover(p_cell, p_rings, [("nwell", RULES["hvdifftap.19"]), ("hvi", RULES["hvdifftap.19"])])

    # Stack the p side reflected over the channel, at the shift that keeps the first stage's
    # outputs shortest with no two pins of different nets colliding
    track_y = {net: snap(n_edge + CHANNEL_PITCH * (index + 1)) for index, net in enumerate(CHANNEL)}
    ceiling = snap(n_edge + CHANNEL_PITCH * (len(CHANNEL) + 1))
    best = None
    for shift in range(-1000, 1001):
        flip = Placement(snap(0.1 * shift), ceiling + p_edge, True)
        columns = channel_columns(n_pins, placed(p_pins, flip), track_y)
        if not channel_clear(columns):
            continue
        length = sum(span(columns, net) for net in FAST_NETS)
        if best is None or length < best[0] - 1e-6:
            best = (length, flip, columns)
    if best is None:
        raise ValueError("no shift of the p side clears the channel")
    _, flip, columns = best
    top.add(gdstk.Reference(n_cell), flip.reference(p_cell))

    # Carry every pin to its channel track
    reach = {net: [] for net in CHANNEL}
    for net, x, low, high in columns:
        vertical(top, "met3", x, low - 0.2, high + 0.2)
        via_stack(top, x, track_y[net], "met2", "met3")
        reach[net].append(x)

    # Run the channel tracks, the ports' out to the left edge for their labels
    p_boxes = placed(p_rings, flip)
    left = min(box.x0 for box in n_rings + p_boxes) - RING_WIDTH
    for net, xs in reach.items():
        start = left if net in PORTS else min(xs) - 0.3
        track = horizontal(top, "met2", start, max(xs) + 0.3, track_y[net])
        label(top, "met2", net, Box(track.x0, track.y0, track.x0 + 1.0, track.y1))

    # Label the supplies on their rings
    label(top, "met1", "VSS", walls(n_rings[0], RING_WIDTH)["bottom"])
    label(top, "met1", "VDD", walls(p_boxes[0], RING_WIDTH)["top"])
    return top
