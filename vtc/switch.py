"""vtc_switch layout"""

import math
from dataclasses import dataclass

import gdstk

from fogmatch.mim import mim
from fogmatch.mirror import EDGE_MARGIN
from fogmatch.mos import mos
from fogmatch.ring import DEVICE_GAP, guard_ring, walls
from fogmatch.route import VIA2_INSET, horizontal, label, vertical, via_band, via_stack
from fogmatch.shapes import Box, Placement, placed, rect
from fogmatch.tech import RULES, snap
from vtc.comparator import channel_clear
from vtc.rows import DEVICE_SPACING, GATE_REACH, RING_GAP, RING_WIDTH, TIE, Block, cover, gate_pin, region_pins, supply_pin

NAME = "vtc_switch"
L = 0.5


@dataclass(frozen=True)
class Spec:
    w: float
    fingers: int
    gate: str
    drain: str
    source: str = None
    wide: bool = False


# Inverters making the phase complements
XMI1N = Spec(2.0, 1, "SB", "sbn")
XMI1P = Spec(4.0, 1, "SB", "sbn")
XMI2N = Spec(1.0, 1, "ST", "stn")
XMI2P = Spec(2.0, 1, "ST", "stn")
XMI3N = Spec(2.0, 1, "SC", "scn")
XMI3P = Spec(4.0, 1, "SC", "scn")

# Bootstrapped input switch
XMS = Spec(5.0, 4, "g", "T", "IN", wide=True)

# Bootstrap devices, a source of None being tied to the ring
XMC1 = Spec(2.0, 1, "stn", "bot")
XMB2 = Spec(2.0, 1, "g", "bot", "IN")
XMB3 = Spec(1.0, 1, "ST", "pg", "bot")
XMB4 = Spec(1.0, 1, "g", "pg", "bot")
XMB5 = Spec(1.0, 1, "ST", "pg")
XMD1 = Spec(2.0, 1, "VDD", "g", "dis")
XMD2 = Spec(2.0, 1, "stn", "dis")

# Devices in the ct well, each with its ct terminal on the ring
XMC2 = Spec(2.0, 1, "g", "VDD")
XMB1 = Spec(4.0, 1, "pg", "g")

# Transmission gates T to VCM and B to VREF
XMTN = Spec(5.0, 2, "SC", "T", "VCM", wide=True)
XMTP = Spec(5.0, 4, "scn", "T", "VCM", wide=True)
XMRN = Spec(5.0, 3, "SB", "B", "VREF", wide=True)
XMRP = Spec(10.0, 6, "sbn", "B", "VREF", wide=True)

# Bootstrap capacitor, top plate on ct and bottom plate on bot
CAP_SIDE = 20.0

# Device rings, the n side from the capacitor outward
N_RINGS = [
    [XMI2N, XMD2, XMC1, XMB3, XMB4, XMD1, XMB2],
    [XMS, XMTN, XMRN, XMI3N, XMI1N],
]
CT_RING = [XMC2, XMB1]
VDD_RING = [XMI2P, XMB5, XMTP, XMRP, XMI3P, XMI1P]

# Keep the ct nwell this far from the VDD nwell, well over the kit's 2 um for
# nwells at different potentials (nwell.8), because ct rises about 5.7 V above VSS
WELL_GAP = 3.0
NWELL_SPACING = 2.0

# Keep the capacitor this far from every ring, past capm.11 with a via pad
CAP_GAP = 2.5

# Bring a met3 lead this far out of the bottom plate before dropping to met2
LEAD_REACH = snap(RULES["capm.11"] + 0.3)

# Channel tracks from the n side up, with the nets that swing with the
# bootstrap kept at the bottom and the wide switches' nets grouped above
CHANNEL = ["bot", "dis", "g", "pg", "stn", "VDD", "ST", "SC", "SB", "IN", "T", "VCM", "VREF", "B", "scn", "sbn"]
TRACK_WIDTHS = {"IN": 1.0, "T": 1.0, "B": 1.0, "VREF": 1.0, "VCM": 0.8}
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.5
PORTS = ["IN", "T", "B", "VREF", "VCM", "SB", "ST", "SC"]

# Nets that swing with the bootstrap, and the switched nets kept off their neighbouring tracks
BOOTSTRAP = {"g", "pg", "bot"}
SWITCHED = {"IN", "T", "B"}
ADJACENT_PENALTY = 20.0

# A column runs at least this far past its track's centre, to enclose the via2 (m3.4)
COLUMN_END = 0.2

# Least centre distance of two met3 columns of different nets side by side (m3.1, m3.2)
COLUMN_PITCH = 0.7

# Weights of each net's track length in the placement of the p side
WEIGHTS = {"g": 4.0, "pg": 2.0, "bot": 2.0, "IN": 2.0, "T": 2.0, "B": 1.0, "VREF": 1.0, "VCM": 1.0}

# Search ranges of the p rings' shifts, in steps of 0.1 um
VDD_SHIFTS = range(-30, 31)
CT_SHIFTS = range(0, 300, 2)

# Width of the met4 lead from the top plate to the ct ring
CT_LEAD = 1.0

VIA1_PITCH = RULES["via.1a"] + RULES["via.2"]
VIA2_PITCH = RULES["via2.1a"] + RULES["via2.2"]


def spread(low, high, pitch):
    """Centres from low to high at a pitch, centred in the span."""
    count = max(1, math.floor((high - low) / pitch + 1e-9) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


def row_length(spec):
    return mos("nfet", spec.w, L, spec.fingers)[1].diff.width


def wide_column(cell, strip, edge):
    """Carry a region up on met3 with via1 and via2 all along its met1 strip, for low resistance."""
    x = snap(strip.center[0])
    low, high = via_band(strip)
    half = RULES["via.1a"] / 2
    for y in spread(low, high, VIA1_PITCH):
        rect(cell, "via", Box(x - half, y - half, x + half, y + half))
    rect(cell, "met2", Box(x - 0.15, strip.y0, x + 0.15, strip.y1))
    half = RULES["via2.1a"] / 2
    for y in spread(strip.y0 + VIA2_INSET, strip.y1 - VIA2_INSET, VIA2_PITCH):
        rect(cell, "via2", Box(x - half, y - half, x + half, y + half))
    return vertical(cell, "met3", x, strip.y0, edge)


def devices(name, kind, specs, supply=None, gaps=None):
    """Single devices side by side in one guard ring, with gate, drain and source pins at the top edge.

    Each device is placed DEVICE_SPACING after the one before, or at the gap
    that gaps gives it by its place in specs.
    """
    cell = gdstk.Cell(name)
    x = GATE_REACH
    placed_devices = []
    for index, spec in enumerate(specs):
        tie = TIE if spec.source is None else 0.0
        device_cell, device = mos(kind, spec.w, L, spec.fingers, tie=tie)
        if placed_devices:
            x = snap(x + (gaps or {}).get(index, DEVICE_SPACING))
        cell.add(gdstk.Reference(device_cell, (x, 0)))
        device = placed(device, Placement(x, 0))
        placed_devices.append((device, spec))
        x = device.diff.x1

    top = max(device.strap.y1 for device, _ in placed_devices)
    box = Box(-DEVICE_GAP, -DEVICE_GAP, snap(x + DEVICE_GAP), snap(top + DEVICE_GAP))
    cell.add(gdstk.Reference(guard_ring("p" if kind == "nfet" else "n", box, RING_WIDTH)[0]))
    edge = snap(box.y1 + RING_WIDTH + EDGE_MARGIN)

    # Take each gate out left of its strap and each region from its strip
    pins = {}
    for device, spec in placed_devices:
        pins.setdefault(spec.gate, []).append(gate_pin(cell, device.strap, edge))
        regions = [(region, spec.drain) for region in device.drains]
        if spec.source is not None:
            regions += [(region, spec.source) for region in device.sources]
        if not spec.wide:
            region_pins(cell, regions, edge, pins)
            continue
        for region, net in regions:
            pins.setdefault(net, []).append(wide_column(cell, region.strip, edge))

    # Take the supply up from the ring's corner
    if supply:
        pins[supply] = [supply_pin(cell, box, edge)]
    return Block(cell, box, pins, edge)


def row(name, blocks, gaps):
    """Place blocks left to right with their ring bottoms in line, each after its gap between ring outsides."""
    cell = gdstk.Cell(name)
    x = 0.0
    rings = []
    pins = {}
    for block, gap in zip(blocks, gaps):
        x = snap(x + gap)
        dx = snap(x - (block.ring.x0 - RING_WIDTH))
        cell.add(gdstk.Reference(block.cell, (dx, 0)))
        ring = block.ring.moved(dx, 0)
        rings.append(ring)
        for net, boxes in block.pins.items():
            pins.setdefault(net, []).extend(box.moved(dx, 0) for box in boxes)
        x = ring.x1 + RING_WIDTH
    return cell, rings, pins, max(block.edge for block in blocks)


def join(cell, left, right):
    """Join two rings of one net along their bottom walls on met1."""
    rect(cell, "met1", Box(left.x1, left.y0 - RING_WIDTH, right.x0, left.y0))


def channel_tracks(order, floor):
    """Centre and width of every channel track in an order, stacked from the floor up."""
    tracks = {}
    y = floor
    for net in order:
        width = TRACK_WIDTHS.get(net, TRACK_WIDTH)
        center = snap(y + TRACK_SPACE + width / 2)
        tracks[net] = (center, width)
        y = center + width / 2
    return tracks, snap(y + TRACK_SPACE)


def track_order(n_pins, p_pins):
    """An order of the channel tracks in which every n column ends below every p column it passes, or None.

    An n column and a p column of different nets less than a column pitch
    apart must not overlap, so the n column's track must lie below the p
    column's. Of the orders that allow this, the one nearest CHANNEL is taken.
    """
    n_columns = [(net, snap(box.center[0])) for net, boxes in n_pins.items() for box in boxes]
    p_columns = [(net, snap(box.center[0])) for net, boxes in p_pins.items() for box in boxes]
    below = {net: set() for net in CHANNEL}
    for net, x in n_columns:
        for other, x_other in p_columns:
            if net != other and abs(x - x_other) < COLUMN_PITCH:
                below[other].add(net)

    # Sort topologically, taking the earliest net of CHANNEL whenever there is a choice
    order = []
    left = list(CHANNEL)
    while left:
        ready = [net for net in left if below[net] <= set(order)]
        if not ready:
            return None
        order.append(ready[0])
        left.remove(ready[0])
    return order


def order_cost(order):
    """Penalty for every quiet track that runs next to a bootstrap track, and for leaving CHANNEL."""
    cost = 0.0
    for lower, upper in zip(order, order[1:]):
        if {lower, upper} & BOOTSTRAP and {lower, upper} & SWITCHED:
            cost += ADJACENT_PENALTY
    cost += sum(abs(index - CHANNEL.index(net)) for index, net in enumerate(order)) * 0.1
    return cost


def span(columns, net):
    xs = [x for name, x, _, _ in columns if name == net]
    return max(xs) - min(xs) if xs else 0.0


def channel_columns(n_pins, p_pins, tracks):
    """Drawn extent of every met3 column, n side up to the far edge of its track and p side down to the near edge."""
    columns = []
    for pins, upward in ((n_pins, True), (p_pins, False)):
        for net, boxes in pins.items():
            center, width = tracks[net]
            reach = max(width / 2, COLUMN_END)
            for box in boxes:
                if upward:
                    columns.append((net, snap(box.center[0]), box.y0, snap(center + reach)))
                else:
                    columns.append((net, snap(box.center[0]), snap(center - reach), box.y1))
    return columns


def track_vias(cell, x, center, width):
    """Drop from a met3 column to its met2 track, with as many via2 as the track's width holds."""
    half = RULES["via2.1a"] / 2
    for y in spread(center - width / 2 + VIA2_INSET, center + width / 2 - VIA2_INSET, VIA2_PITCH):
        rect(cell, "via2", Box(x - half, y - half, x + half, y + half))


def arrange(n_pins, n_edge, blocks, vdd_pins):
    """Cost, reflections, columns and tracks of one placement of the p rings, or None where columns collide."""
    p_pins = {net: list(boxes) for net, boxes in vdd_pins.items()}
    block, dx = blocks["ct"]
    for net, boxes in placed(block.pins, Placement(dx, 0)).items():
        p_pins.setdefault(net, []).extend(boxes)
    order = track_order(n_pins, p_pins)
    if order is None:
        return None
    tracks, ceiling = channel_tracks(order, n_edge)
    flips = {name: Placement(dx, ceiling + block.edge, True) for name, (block, dx) in blocks.items()}
    flipped = {}
    for name, (block, _) in blocks.items():
        for net, boxes in placed(block.pins, flips[name]).items():
            flipped.setdefault(net, []).extend(boxes)
    columns = channel_columns(n_pins, flipped, tracks)
    if not channel_clear(columns):
        return None
    cost = sum(weight * span(columns, net) for net, weight in WEIGHTS.items())
    cost += sum(span(columns, net) for net in CHANNEL if net not in WEIGHTS)
    cost += order_cost(order)
    return cost, flips, columns, tracks


def build():
    """Draw vtc_switch and return its top cell."""
    top = gdstk.Cell(NAME)

    # Draw the n side, its rings joined on VSS
    # Space XMRN from XMTN as XMRP is spaced from XMTP, so that the two transmission
    # gates can stand one over the other with their columns of one net in line
    stretch = snap(row_length(XMTP) - row_length(XMTN))
    n_gaps = [{}, {N_RINGS[1].index(XMRN): DEVICE_SPACING + stretch}]
    n_blocks = [
        devices(f"vtc_switch_n{index}", "nfet", specs, gaps=gaps)
        for index, (specs, gaps) in enumerate(zip(N_RINGS, n_gaps))
    ]
    n_cell, n_rings, n_pins, n_edge = row("vtc_switch_n", n_blocks, [0.0] + [RING_GAP] * (len(n_blocks) - 1))
    for left, right in zip(n_rings, n_rings[1:]):
        join(n_cell, left, right)
    cover(n_cell, n_rings, [("hvi", RULES["hvdifftap.22"])])

    # Draw the p side's two rings, to be placed apart
    ct_block = devices("vtc_switch_ct", "pfet", CT_RING)
    vdd_block = devices("vtc_switch_vdd", "pfet", VDD_RING, supply="VDD")
    well_gap = snap(WELL_GAP + 2 * RULES["hvdifftap.19"])

    # Reflect both rings over the channel, each with its pins' ends on the ceiling, the VDD ring near the shift that stands its
    # first VCM column over the n side's, and the ct ring anywhere left of it past the
    # well gap. Keep the pair with the least weighted track lengths whose columns clear
    first_vcm = snap(min(box.x0 for box in n_pins["VCM"]) - min(box.x0 for box in vdd_block.pins["VCM"]))
    best = None
    for vdd_step in VDD_SHIFTS:
        vdd_dx = snap(first_vcm + 0.1 * vdd_step)
        vdd_pins = placed(vdd_block.pins, Placement(vdd_dx, 0))
        ct_right = snap(vdd_dx + vdd_block.ring.x0 - 2 * RING_WIDTH - well_gap - ct_block.ring.x1)
        for ct_step in CT_SHIFTS:
            ct_dx = snap(ct_right - 0.1 * ct_step)
            found = arrange(n_pins, n_edge, {"ct": (ct_block, ct_dx), "vdd": (vdd_block, vdd_dx)}, vdd_pins)
            if found and (best is None or found[0] < best[0] - 1e-6):
                best = found
    if best is None:
        raise ValueError("no placement of the p rings clears the channel")
    _, flips, columns, tracks = best
    top.add(gdstk.Reference(n_cell))
    for name, block in (("ct", ct_block), ("vdd", vdd_block)):
        top.add(flips[name].reference(block.cell))
    p_boxes = [placed(block.ring, flips[name]) for name, block in (("ct", ct_block), ("vdd", vdd_block))]

    # Carry every pin to its channel track
    reach = {net: [] for net in CHANNEL}
    for net, x, low, high in columns:
        vertical(top, "met3", x, low, high)
        center, width = tracks[net]
        track_vias(top, x, center, width)
        reach[net].append(x)

    # Place the capacitor left of both sides, its bottom plate across the bot track
    left = min(box.x0 for box in n_rings + p_boxes) - RING_WIDTH
    cap_cell, cap = mim(CAP_SIDE, CAP_SIDE)
    bot_y, bot_width = tracks["bot"]
    cap_x = snap(left - CAP_GAP - CAP_SIDE)
    cap_y = snap(n_rings[0].y0 - RING_WIDTH)
    top.add(gdstk.Reference(cap_cell, (cap_x, cap_y)))
    capm = cap.capm.moved(cap_x, cap_y)
    plate = cap.plate.moved(cap_x, cap_y)
    top_plate = cap.top.moved(cap_x, cap_y)

    # Lead the bottom plate out on met3 to the bot track
    lead_x = snap(capm.x1 + LEAD_REACH)
    horizontal(top, "met3", plate.x1 - 0.4, lead_x + 0.2, bot_y, bot_width + 0.1)
    track_vias(top, lead_x, bot_y, bot_width)
    reach["bot"].append(lead_x)

    # Lead the top plate out on met4 to the ct ring's left wall
    ct_ring = p_boxes[0]
    wall = walls(ct_ring, RING_WIDTH)["left"]
    wall_x = snap(wall.center[0])
    wall_y = snap(wall.center[1])
    lead_y = snap(min(wall_y, top_plate.y1 - CT_LEAD / 2))
    horizontal(top, "met4", top_plate.x1 - CT_LEAD, wall_x + CT_LEAD / 2, lead_y, CT_LEAD)
    vertical(top, "met4", wall_x, lead_y, wall_y + CT_LEAD / 2, CT_LEAD)
    via_stack(top, wall_x, wall_y, "met1", "met4")

    # Run the channel tracks and label the ports on them, each at its middle
    for net, xs in reach.items():
        center, width = tracks[net]
        track = horizontal(top, "met2", min(xs) - 0.3, max(xs) + 0.3, center, width)
        if net in PORTS:
            middle = snap((min(xs) + max(xs)) / 2)
            label(top, "met2", net, Box(middle - 0.5, track.y0, middle + 0.5, track.y1))

    # Label the supplies on their rings
    label(top, "met1", "VSS", walls(n_rings[-1], RING_WIDTH)["bottom"])
    label(top, "met1", "VDD", walls(p_boxes[-1], RING_WIDTH)["top"])
    return top
