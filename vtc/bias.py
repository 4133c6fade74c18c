"""vtc_bias layout"""

import gdstk

from fogmatch.mim import mim
from fogmatch.mirror import EDGE_MARGIN
from fogmatch.mos import mos
from fogmatch.ring import DEVICE_GAP, guard_ring, walls
from fogmatch.route import VIA1_INSET, horizontal, label, vertical, via_stack
from fogmatch.shapes import Box, Placement, placed, rect
from fogmatch.tech import RULES, snap, snap_up
from vtc.comparator import CHANNEL_PITCH, channel_clear, channel_columns, plain_mirror, side, span
from vtc.rows import GATE_REACH, RING_GAP, RING_WIDTH, TIE, Block, cover, gate_pin, region_pins, supply_pin
from vtc.switch import CAP_GAP, LEAD_REACH

NAME = "vtc_bias"

# Reference diode and delay-stage source, one unit of four 4 um x 4 um fingers each
MIRROR_UNITS = {"IBOUT": [4.0], "IDLY": [4.0]}
MIRROR_L = 4.0

# Comparator source, drawn with end dummies so that its row is a copy of one matched row
XMC = dict(kind="pfet", w=4.0, l=4.0, fingers=4, dummies=True)
XMC_NETS = {"gate": "pgc", "drain": "ICMP"}

# Filter device, pgc on its left region to sit next to the capacitor
XMR = dict(kind="pfet", w=0.42, l=4.0, fingers=1)
XMR_NETS = {"gate": "VSS", "source": "pgc", "drain": "IBOUT"}

# Substrate tap beside the filter's n ring, a p+ ring on VSS with the smallest inside that
# guard_ring takes (hvntm.1, hvntm.6a), clear of the n ring's nwell by its enclosure of the
# n tap (hvdifftap.19) and the p tap's spacing to nwell (hvdifftap.20)
TAP_INSIDE = snap_up(2 * RULES["hvntm.6a"] + RULES["hvntm.1"])
TAP_GAP = snap_up(RULES["hvdifftap.19"] + RULES["hvdifftap.20"])

# Met2 runs this far past a via1 centre (via.1a, m2.5)
VIA1_REACH = RULES["via.1a"] / 2 + RULES["m2.5"]

# Filter capacitor, top plate on pgc and bottom plate on VDD
CAP_SIDE = 20.0

# Width of the met4 lead from the top plate to the pgc track
TOP_LEAD = 0.6

# Channel tracks from the lower side up, pgc between the two quiet nets
CHANNEL = ["VDD", "pgc", "IBOUT", "ICMP", "IDLY"]

# Weights of each net's track length in the placement of the upper side
WEIGHTS = {"pgc": 2.0, "IBOUT": 1.0}

# Search range of the upper side's shift, in steps of 0.1 um
SHIFTS = range(-300, 301)


def tap_box(ring):
    """Inside of the substrate tap ring right of a device's n ring."""
    x0 = snap(ring.x1 + 2 * RING_WIDTH + TAP_GAP)
    return Box(x0, ring.y0, snap(x0 + TAP_INSIDE), ring.y1)


def device(name, spec, nets, supply=None, tap=False):
    """One device in a guard ring of its kind, with its gate and region pins at the top edge.

    A device with no source net has its sources tied to the ring. With a
    supply, a pin of that name is taken up from the ring's top left corner.
    With tap, a p-channel device gets a p+ tap ring on VSS at tap_box of its
    ring, and its gate is tied to that ring instead of taking a pin.
    """
    kind = spec["kind"]
    if tap and kind != "pfet":
        raise ValueError(f"{name}: a tap ring goes beside the n ring of a p-channel device, not a {kind}")
    tie = TIE if "source" not in nets else 0.0
    device_cell, record = mos(**spec, tie=tie)

    # Leave room for the gate pin left of the strap
    cell = gdstk.Cell(name)
    dx = 0.0 if tap else snap(max(0.0, GATE_REACH - record.strap.x0))
    cell.add(gdstk.Reference(device_cell, (dx, 0)))
    record = placed(record, Placement(dx, 0))
    box = Box(-DEVICE_GAP, -DEVICE_GAP, snap(record.diff.x1 + DEVICE_GAP), snap(record.strap.y1 + DEVICE_GAP))
    cell.add(gdstk.Reference(guard_ring("p" if kind == "nfet" else "n", box, RING_WIDTH)[0]))
    edge = snap(box.y1 + RING_WIDTH + EDGE_MARGIN)

    # Tie the gate to the tap ring, or take it out left of its strap
    pins = {}
    strap = record.strap
    gate_y = snap(strap.center[1])
    if tap:
        # Place the tap ring under one hvi with the n ring's well, because the
        # gap between their own hvi shapes would be under hvi.2a
        cell.add(gdstk.Reference(guard_ring("p", tap_box(box), RING_WIDTH, fill=False)[0]))
        cover(cell, [box, tap_box(box)], [("hvi", RULES["hvdifftap.19"])])

        # Run met2 from the strap's right end over the n ring to the tap ring's left wall
        strap_x = snap(strap.x1 - VIA1_INSET)
        wall_x = snap(tap_box(box).x0 - RING_WIDTH / 2)
        via_stack(cell, strap_x, gate_y, "met1", "met2")
        via_stack(cell, wall_x, gate_y, "met1", "met2")
        horizontal(cell, "met2", strap_x - VIA1_REACH, wall_x + VIA1_REACH, gate_y)
    else:
        pins[nets["gate"]] = [gate_pin(cell, strap, edge)]

    # Take each region up from its strip
    regions = [(region, nets["drain"]) for region in record.drains]
    if "source" in nets:
        regions += [(region, nets["source"]) for region in record.sources]
    region_pins(cell, regions, edge, pins)

    # Take the supply up from the ring's corner
    if supply:
        pins[supply] = [supply_pin(cell, box, edge)]
    return Block(cell, box, pins, edge)


def row(name, blocks):
    """Place blocks left to right with their pin edges in line, and join the rings' top walls on met1."""
    cell = gdstk.Cell(name)
    edge = max(block.edge for block in blocks)
    x = 0.0
    rings = []
    pins = {}
    for block in blocks:
        dx = snap(x - (block.ring.x0 - RING_WIDTH))
        dy = snap(edge - block.edge)
        cell.add(gdstk.Reference(block.cell, (dx, dy)))
        ring = block.ring.moved(dx, dy)
        if rings:
            last = rings[-1]
            rect(cell, "met1", Box(last.x1, ring.y1, ring.x0, ring.y1 + RING_WIDTH))
        rings.append(ring)
        for net, boxes in block.pins.items():
            pins.setdefault(net, []).extend(box.moved(dx, dy) for box in boxes)
        x = ring.x1 + RING_WIDTH + RING_GAP
    return cell, rings, pins, edge


def arrange(lower_pins, lower_rings, upper_pins, upper_rings, track_y, flip):
    """Cost, capacitor lead and columns of one shift of the upper side, or None where columns collide."""
    columns = channel_columns(lower_pins, placed(upper_pins, flip), track_y)
    if not channel_clear(columns):
        return None

    # Measure pgc from the capacitor's lead, which lies left of every ring
    left = min(box.x0 for box in lower_rings + placed(upper_rings, flip)) - RING_WIDTH
    lead_x = snap(left - CAP_GAP + LEAD_REACH)
    pgc = max(x for net, x, _, _ in columns if net == "pgc") - lead_x
    cost = WEIGHTS["pgc"] * pgc + WEIGHTS["IBOUT"] * span(columns, "IBOUT")
    return cost, left, lead_x, columns


def build():
    """Draw vtc_bias and return its top cell."""
    top = gdstk.Cell(NAME)

    # Draw the filter device alone on the lower side, its n ring on VDD and its substrate tap on VSS
    filter_block = device("vtc_bias_filter", XMR, XMR_NETS, supply="VDD", tap=True)
    lower_cell, lower_rings, lower_pins, lower_edge = side("vtc_bias_lower", [filter_block])

    # Draw the upper side, the comparator source beside the mirror and nearest the capacitor,
    # both rings facing the channel
    upper_cell, upper_rings, upper_pins, upper_edge = row(
        "vtc_bias_upper",
        [
            device("vtc_bias_source", XMC, XMC_NETS, supply="VDD"),
            plain_mirror("pfet", MIRROR_UNITS, MIRROR_L, "IBOUT", "vtc_bias_mirror"),
        ],
    )
    cover(upper_cell, upper_rings, [("nwell", RULES["hvdifftap.19"]), ("hvi", RULES["hvdifftap.19"])])

    # Reflect the upper side over the channel at the shift that keeps pgc and IBOUT
    # shortest with no two pins of different nets colliding
    track_y = {net: snap(lower_edge + CHANNEL_PITCH * (index + 1)) for index, net in enumerate(CHANNEL)}
    ceiling = snap(lower_edge + CHANNEL_PITCH * (len(CHANNEL) + 1))
    best = None
    for shift in SHIFTS:
        flip = Placement(snap(0.1 * shift), ceiling + upper_edge, True)
        found = arrange(lower_pins, lower_rings, upper_pins, upper_rings, track_y, flip)
        if found and (best is None or found[0] < best[0][0] - 1e-6):
            best = (found, flip)
    if best is None:
        raise ValueError("no shift of the upper side clears the channel")
    (_, left, lead_x, columns), flip = best
    top.add(gdstk.Reference(lower_cell), flip.reference(upper_cell))
    upper_boxes = placed(upper_rings, flip)

    # Carry every pin to its channel track
    reach = {net: [] for net in CHANNEL}
    for net, x, low, high in columns:
        vertical(top, "met3", x, low - 0.2, high + 0.2)
        via_stack(top, x, track_y[net], "met2", "met3")
        reach[net].append(x)

    # Place the capacitor left of both sides, level with the n ring's bottom
    cap_cell, cap = mim(CAP_SIDE, CAP_SIDE)
    cap_x = snap(left - CAP_GAP - CAP_SIDE)
    cap_y = snap(lower_rings[0].y0 - RING_WIDTH + RULES["capm.3"])
    top.add(gdstk.Reference(cap_cell, (cap_x, cap_y)))
    plate = cap.plate.moved(cap_x, cap_y)
    top_plate = cap.top.moved(cap_x, cap_y)

    # Lead the bottom plate out on met3 to the VDD track
    vdd_y = track_y["VDD"]
    horizontal(top, "met3", plate.x1 - 0.4, lead_x + 0.2, vdd_y, 0.4)
    via_stack(top, lead_x, vdd_y, "met2", "met3")
    reach["VDD"].append(lead_x)

    # Lead the top plate out on met4 and drop it to the pgc track
    pgc_y = track_y["pgc"]
    horizontal(top, "met4", top_plate.x1 - TOP_LEAD, lead_x + TOP_LEAD / 2, pgc_y, TOP_LEAD)
    via_stack(top, lead_x, pgc_y, "met2", "met4")
    reach["pgc"].append(lead_x)

    # Run the channel tracks and label every net but VDD at its track's middle
    for net, xs in reach.items():
        track = horizontal(top, "met2", min(xs) - 0.3, max(xs) + 0.3, track_y[net])
        if net != "VDD":
            label(top, "met2", net, track)

    # Label the supplies on their rings, VSS on the substrate tap
    label(top, "met1", "VSS", walls(tap_box(lower_rings[0]), RING_WIDTH)["bottom"])
    label(top, "met1", "VDD", walls(upper_boxes[0], RING_WIDTH)["top"])
    return top
