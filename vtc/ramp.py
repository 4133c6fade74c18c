"""vtc_ramp layout"""

from dataclasses import dataclass

import gdstk

from fogmatch.mim import mim
from fogmatch.mirror import EDGE_MARGIN, GROUP_GAP, Cascode, mirror
from fogmatch.mos import mos
from fogmatch.ring import DEVICE_GAP, guard_ring, walls
from fogmatch.route import horizontal, label, pad_side, vertical, via_stack
from fogmatch.shapes import Box, Placement, placed, rect
from fogmatch.tech import LAYERS, RULES, snap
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
    supply_pin,
)


@dataclass(frozen=True)
class Spec:
    kind: str
    w: float
    l: float
    fingers: int
    gate: str
    drain: str
    source: str = None


NAME = "vtc_ramp"

# n mirror unit widths, a unit being four fingers over the two matched rows
N_UNITS = {
    "nr": [5.0],
    "ns": [
        5.0,
        5.0,
        5.0,
        5.0,
        5.0,
    ],
    "np": [5.0],
    "nc": [5.0],
    "nb": [5.0],
}
N_L = 20.0
N_PATTERN = ["ns", "nr", "ns", "np", "ns", "nc", "ns", "nb", "ns"]
N_CASCODE = (5.0, 3.0)
N_CASCODE_FINGERS = {"nr": 2, "ns": 10, "np": 2, "nc": 2, "nb": 2}
N_OUTPUTS = {"nr": "IBIAS", "ns": "outn", "np": "pgate", "nc": "pcas", "nb": "IBOUT"}
N_DIODE = (5.0, 20.0)
N_START = (5.0, 1.0)

# p mirror unit widths; ps holds the five output units
P_UNITS = {
    "pr": [9.0],
    "ps": [
        9.0,
        9.0,
        9.0,
        9.0,
        9.0,
    ],
    "pn": [9.0],
}
P_L = 12.0
P_PATTERN = ["ps", "pr", "ps", "ps", "ps", "pn", "ps"]
P_DIODE = (9.0, 12.0)

# Keep p cascode fingers at 24 um, three a unit, because the middle of a wider
# diffusion lies more than 15 um from any tap (LU.3)
P_CASCODE = (24.0, 6.0)
P_CASCODE_FINGERS = {"pr": 3, "ps": 15, "pn": 3}
P_OUTPUTS = {"pr": "pgate", "ps": "outp", "pn": "ncas"}

# Steering switches, their drivers and the on-level devices, a device without a source net
# having its sources tied to the ring
XGPM = Spec("nfet", 5.0, 20.0, 2, "IBIAS", "gp")
XGPC = Spec("nfet", 5.0, 3.0, 1, "ncas", "gpt", "gp")
XGNL = Spec("nfet", 5.0, 20.0, 1, "nl", "nl")
XGNR = Spec("nfet", 0.5, 1.0, 1, "gn", "gn", "nl")
XIN1 = Spec("nfet", 2.0, 0.5, 1, "START", "startb")
XIN2 = Spec("nfet", 2.0, 0.5, 1, "startb", "sd")
XIN3 = Spec("nfet", 2.0, 0.5, 1, "startb", "pgd", "gp")
XIN4 = Spec("nfet", 2.0, 0.5, 1, "sd", "pgb", "gp")
XIN5 = Spec("nfet", 2.0, 0.5, 1, "START", "ngd")
XIN6 = Spec("nfet", 2.0, 0.5, 1, "startb", "ngb")
XGNM = Spec("pfet", 9.0, 12.0, 1, "pgate", "gna")
XGNC = Spec("pfet", 24.0, 6.0, 1, "pcas", "gn", "gna")
XGPT = Spec("pfet", 4.0, 1.0, 1, "gpt", "gpt")
XIP1 = Spec("pfet", 4.0, 0.5, 1, "START", "startb")
XIP2 = Spec("pfet", 4.0, 0.5, 1, "startb", "sd")
XIP3 = Spec("pfet", 4.0, 0.5, 1, "startb", "pgd")
XIP4 = Spec("pfet", 4.0, 0.5, 1, "sd", "pgb")
XIP5 = Spec("pfet", 4.0, 0.5, 1, "START", "ngd", "gn")
XIP6 = Spec("pfet", 4.0, 0.5, 1, "startb", "ngb", "gn")
XSPB = Spec("pfet", 5.0, 0.5, 4, "pgb", "BP", "outp")
XSPD = Spec("pfet", 5.0, 0.5, 4, "pgd", "DUMP", "outp")
XSNB = Spec("nfet", 10.0, 1.0, 1, "ngb", "BN", "outn")
XSND = Spec("nfet", 10.0, 1.0, 1, "ngd", "DUMP", "outn")

# The n-channel devices no wider than the cascodes share the n cascode ring, each driver
# under its p-channel partner so that their pins meet on the same columns
DRIVERS = {XIN1: XIP1, XIN2: XIP2, XIN3: XIP3, XIN4: XIP4, XIN5: XIP5, XIN6: XIP6}
N_BIAS = [XGPC, XGPM, XGNR, XGNL]

# The rest stand right of the p half in rings of their own, the n switches' p ring first and the
# tallest n ring next to it, so that the VDD bridge clears the p ring's pins below that ring's top
SIDE_RINGS = [[XSNB, XSND], [XGNM, XGNC], [XSPB, XSPD], [XIP5, XIP6, XIP1, XIP3, XIP2, XIP4, XGPT]]

# Gap between the outer edges of an n ring and a p ring
WELL_GAP = 2.0

# The VDD bridge to the side's n rings keeps this far past the pins it crosses
BRIDGE_CLEARANCE = 0.8

# Filter capacitors in two rows above the channel, each entry a stack of units on one net and
# supply with the rows it fills. The stacks are packed left to right over the p half, wherever its
# met3 leaves room, then over the side, where no pin uses met3. A unit is taller than the n half, and one there would
# cover the channel's columns. The two on VDD stand in the upper row over the p half, where their
# bottom plates reach its ring and they keep off the outp tracks of its cascode row.
CAPACITORS = [
    ("pgate", "VDD", (1,)),
    ("pcas", "VDD", (1,)),
    ("IBIAS", "VSS", (0,)),
    ("ncas", "VSS", (0,)),
    ("gp", "VSS", (0, 1)),
    ("gp", "VSS", (0, 1)),
    ("gp", "VSS", (0, 1)),
    ("gn", "VSS", (0,)),
]
CAP_SIDE = 30.0

# Gap between two capacitors' capm, past capm.11 from the other's plate
CAP_GAP = 2.0
CAP_PITCH = CAP_SIDE + CAP_GAP

# A unit's capm keeps this far from the p half's met3, a margin past capm.11
CAP_CLEARANCE = RULES["capm.11"] + 0.5

# Lift the capacitors above the channel, clear of the met3 of the pins below them (capm.11)
CAP_LIFT = 3.0

# Width of a top plate's met4 lead
TOP_LEAD = 0.6

# Channel between the two halves, one met2 track a net. The listed nets take their levels
# first and in order, and nets whose tracks do not overlap share a level.
CHANNEL = ["IBIAS", "outn", "IBOUT", "pgate", "pcas", "ncas", "outp", "BP", "BN", "START", "DUMP"]
CHANNEL_PITCH = 0.8
PORTS = ["IBIAS", "IBOUT", "BP", "BN", "START", "DUMP"]
TRACK_CLEARANCE = 1.0
COLUMN_PITCH = 0.8

# The side's met2 pins step up to met3 this far past the ceiling, on pads of this side
SIDE_STEP = 0.2
SIDE_PAD = pad_side(["met2", "met3"], 1)

# Room beside the start-up device for its VDD and IBIAS verticals
START_ROOM = 3.0


def place(cell, device_cell, device, x, y):
    """Add a device at a point and return its record moved there."""
    cell.add(gdstk.Reference(device_cell, (snap(x), snap(y))))
    return placed(device, Placement(snap(x), snap(y)))


def devices(cell, specs, x, y):
    """Place devices left to right from x with room for each gate pin, and return them."""
    placed_devices = []
    for spec in specs:
        device_cell, device = mos(spec.kind, spec.w, spec.l, spec.fingers, tie=0.0 if spec.source else TIE)
        device = place(cell, device_cell, device, x + GATE_REACH, y)
        placed_devices.append(device)
        x = device.diff.x1 + DEVICE_SPACING - GATE_REACH
    return placed_devices


def device_pins(cell, device, spec, edge, layer, pins):
    """Take a device's gate, drains and any source net up to the edge on a layer."""
    pins.setdefault(spec.gate, []).append(gate_pin(cell, device.strap, edge, layer))
    regions = [(region, spec.drain) for region in device.drains]
    if spec.source:
        regions += [(region, spec.source) for region in device.sources]
    region_pins(cell, regions, edge, pins, layer)


def ring_block(name, specs):
    """Devices of one kind in a guard ring, their pins on met2 up to the top edge.

    The pins keep off met3 so that a capacitor can stand over the ring. A p
    ring takes VSS up from its top left corner on met3.
    """
    # Place the devices and ring them
    cell = gdstk.Cell(name)
    kind = specs[0].kind
    placed_devices = devices(cell, specs, 0.0, 0.0)
    top = max(device.strap.y1 for device in placed_devices)
    box = Box(-DEVICE_GAP, -DEVICE_GAP, snap(placed_devices[-1].diff.x1 + DEVICE_GAP), snap(top + DEVICE_GAP))
    cell.add(gdstk.Reference(guard_ring("p" if kind == "nfet" else "n", box, RING_WIDTH)[0]))
    edge = snap(box.y1 + RING_WIDTH + EDGE_MARGIN)

    # Take the pins up, and VSS from a p ring's corner
    pins = {}
    for device, spec in zip(placed_devices, specs):
        device_pins(cell, device, spec, edge, "met2", pins)
    if kind == "nfet":
        pins["VSS"] = [supply_pin(cell, box, edge)]
    return Block(cell, box, pins, edge, kind, dict(zip(specs, placed_devices)))


def side_row():
    """Place the side rings left to right with their pin edges in line, and join the n rings' top walls."""
    cell = gdstk.Cell("vtc_ramp_side")
    blocks = [ring_block(f"vtc_ramp_side_{index}", specs) for index, specs in enumerate(SIDE_RINGS)]
    edge = max(block.edge for block in blocks)
    x = 0.0
    rings = []
    pins = {}
    placed_devices = {}
    for index, block in enumerate(blocks):
        if index and block.kind != blocks[index - 1].kind:
            x = snap(x - RING_GAP + WELL_GAP)
        dx = snap(x - (block.ring.x0 - RING_WIDTH))
        dy = snap(edge - block.edge)
        cell.add(gdstk.Reference(block.cell, (dx, dy)))
        ring = block.ring.moved(dx, dy)
        if index and block.kind == "pfet" and blocks[index - 1].kind == "pfet":
            last = rings[-1][1]
            rect(cell, "met1", Box(last.x1, ring.y1, ring.x0, ring.y1 + RING_WIDTH))
        rings.append((block.kind, ring))
        for net, boxes in block.pins.items():
            pins.setdefault(net, []).extend(box.moved(dx, dy) for box in boxes)
        placed_devices.update(placed(block.devices, Placement(dx, dy)))
        x = ring.x1 + RING_WIDTH + RING_GAP
    return cell, rings, pins, edge, placed_devices


def n_half(drivers, bias_x):
    cell = gdstk.Cell("vtc_ramp_n")
    diode_cell, diode = mos("nfet", *N_DIODE, 1, tie=TIE)
    start_cell, start = mos("nfet", *N_START, 1)
    spare = diode.diff.width + GROUP_GAP + start.diff.width + START_ROOM
    mirror_cell, sink = mirror(
        "nfet",
        N_UNITS,
        l=N_L,
        reference="nr",
        outputs=N_OUTPUTS,
        cascode=Cascode(*N_CASCODE, N_CASCODE_FINGERS, "ncas", spare),
        pattern=N_PATTERN,
        ring_width=RING_WIDTH,
        name="vtc_ramp_n_mirror",
    )
    cell.add(gdstk.Reference(mirror_cell))

    # Guard rings around the matched rows and the cascode row
    cell.add(gdstk.Reference(guard_ring("p", sink.boxes[0], RING_WIDTH)[0]))
    cell.add(gdstk.Reference(guard_ring("p", sink.boxes[1], RING_WIDTH)[0]))

    # Place the cascode bias diode and the start-up device beside the cascodes
    diode = place(cell, diode_cell, diode, sink.spare.x0, sink.spare.y0)
    start = place(cell, start_cell, start, diode.diff.x1 + GROUP_GAP, sink.spare.y0)
    source_y, drain_y = sink.levels
    edge = sink.extent.y1
    pins = {net: list(boxes) for net, boxes in sink.pins.items()}

    # Join the diode gate to the cascode gates
    strap = sink.cascode_strap
    rect(cell, "met1", Box(strap.x1, strap.y0, diode.strap.x0, strap.y1))

    # Tie diode drain, diode gate and start-up source to ncas
    ncas_x = snap(diode.active_gates[0].center[0])
    horizontal(cell, "met2", ncas_x - 0.3, start.sources[0].x + 0.3, source_y)
    via_stack(cell, diode.drains[0].x, source_y, "met1", "met2")
    via_stack(cell, start.sources[0].x, source_y, "met1", "met2")
    via_stack(cell, ncas_x, source_y, "met2", "met3")
    via_stack(cell, ncas_x, strap.center[1], "met1", "met3")
    pins["ncas"].append(vertical(cell, "met3", ncas_x, source_y - 0.2, edge))

    # Carry the start-up drain up as VDD
    drain = start.drains[0]
    vdd_x = snap(drain.x + START_ROOM / 2 - 0.2)
    horizontal(cell, "met2", drain.x - 0.2, vdd_x + 0.3, drain_y)
    via_stack(cell, drain.x, drain_y, "met1", "met2")
    via_stack(cell, vdd_x, drain_y, "met2", "met3")
    pins["VDD"] = [vertical(cell, "met3", vdd_x, drain_y - 0.2, edge)]

    # Carry the start-up gate up as IBIAS
    ibias_x = snap(drain.x + START_ROOM - 0.7)
    rect(cell, "met1", Box(start.strap.x1, start.strap.y0, ibias_x + 0.3, start.strap.y1))
    via_stack(cell, ibias_x, start.strap.center[1], "met1", "met3")
    pins["IBIAS"].append(vertical(cell, "met3", ibias_x, start.strap.center[1] - 0.2, edge))

    # Place each driver at its given left edge, and the on-level devices from a point right of them
    y = sink.spare.y0
    for spec, x in drivers:
        device_cell, device = mos(spec.kind, spec.w, spec.l, spec.fingers, tie=0.0 if spec.source else TIE)
        device_pins(cell, place(cell, device_cell, device, x, y), spec, edge, "met3", pins)
    for device, spec in zip(devices(cell, N_BIAS, bias_x, y), N_BIAS):
        device_pins(cell, device, spec, edge, "met3", pins)
    return cell, sink, pins


def p_half():
    cell = gdstk.Cell("vtc_ramp_p")
    diode_cell, diode = mos("pfet", *P_DIODE, 1, tie=TIE)
    mirror_cell, source = mirror(
        "pfet",
        P_UNITS,
        l=P_L,
        reference="pr",
        outputs=P_OUTPUTS,
        cascode=Cascode(*P_CASCODE, P_CASCODE_FINGERS, "pcas", diode.diff.width + GROUP_GAP),
        pattern=P_PATTERN,
        ring_width=RING_WIDTH,
        name="vtc_ramp_p_mirror",
    )
    cell.add(gdstk.Reference(mirror_cell))

    # Guard rings in one nwell around the matched rows and the cascode row
    cell.add(gdstk.Reference(guard_ring("n", source.boxes[0], RING_WIDTH)[0]))
    cell.add(gdstk.Reference(guard_ring("n", source.boxes[1], RING_WIDTH)[0]))

    # Place the cascode bias diode beside the cascodes
    diode = place(cell, diode_cell, diode, source.spare.x0, source.spare.y0)
    source_y, _ = source.levels
    pins = {net: list(boxes) for net, boxes in source.pins.items()}

    # Tie diode gate and drain to the cascode gates on pcas
    strap = source.cascode_strap
    rect(cell, "met1", Box(strap.x1, strap.y0, diode.diff.x1, strap.y1))
    pcas_x = snap(diode.active_gates[0].center[0])
    horizontal(cell, "met2", pcas_x - 0.3, diode.drains[0].x + 0.3, source_y)
    via_stack(cell, diode.drains[0].x, source_y, "met1", "met2")
    via_stack(cell, pcas_x, source_y, "met2", "met3")
    via_stack(cell, pcas_x, diode.strap.center[1], "met1", "met3")
    via_stack(cell, pcas_x, strap.center[1], "met1", "met3")
    pins["pcas"].append(vertical(cell, "met3", pcas_x, source_y - 0.2, source.extent.y1))
    return cell, source, pins


def free_x(low, high, taken):
    """Point of a span nearest its middle that keeps a met3 pitch from every taken column."""
    middle = snap((low + high) / 2)
    for step in range(int((high - low) / 0.2) + 2):
        for x in (snap(middle - 0.1 * step), snap(middle + 0.1 * step)):
            if low <= x <= high and all(abs(x - other) >= COLUMN_PITCH for other in taken):
                return x
    raise ValueError(f"no free column from x = {low} um to {high} um")


def levels(spans, order):
    """Give each net the lowest channel level whose tracks its span clears, and return them with their count."""
    used = []
    found = {}
    for net in order:
        low, high = spans[net]
        for index, tracks in enumerate(used):
            if all(low > right + TRACK_CLEARANCE or high < left - TRACK_CLEARANCE for left, right in tracks):
                tracks.append((low, high))
                found[net] = index
                break
        else:
            found[net] = len(used)
            used.append([(low, high)])
    return found, len(used)


def stack_x(blocks, start):
    """Left edge of each capacitor stack, packed left to right from a point with its units clear of the blocks.

    A block's y is its height above the ceiling.
    """
    xs = []
    x = start
    for _, _, rows in CAPACITORS:
        low = snap(CAP_LIFT + rows[0] * CAP_PITCH - CAP_CLEARANCE)
        high = snap(CAP_LIFT + rows[-1] * CAP_PITCH + CAP_SIDE + CAP_CLEARANCE)
        while True:
            left = snap(x - CAP_CLEARANCE)
            right = snap(x + CAP_SIDE + CAP_CLEARANCE)
            hits = [box.x1 for box in blocks if box.x0 < right and left < box.x1 and box.y0 < high and low < box.y1]
            if not hits:
                break
            x = snap(max(hits) + CAP_CLEARANCE)
        xs.append(x)
        x = snap(x + CAP_PITCH)
    return xs


def build():
    """Draw vtc_ramp and return its top cell."""
    top = gdstk.Cell(NAME)
    p_cell, source, p_pins = p_half()
    side_cell, side_rings, side_pins, side_edge, side_devices = side_row()

    # Set the side right of the p half, each driver of the n half under its partner, the on-level
    # devices of the n half right of the side's columns, and the capacitors over the p half and the side
    side_x = snap(source.boxes[1].x1 + RING_WIDTH + WELL_GAP)
    drivers = [(spec, snap(side_x + side_devices[partner].diff.x0)) for spec, partner in DRIVERS.items()]
    side_columns = max(box.center[0] for boxes in side_pins.values() for box in boxes)
    n_cell, sink, n_pins = n_half(drivers, snap(side_x + side_columns + COLUMN_PITCH))
    side_xs = placed(side_pins, Placement(side_x, 0))

    # Pack the capacitor stacks clear of the p half's met3, measured up from its pin edge at the ceiling
    edge = source.extent.y1
    blocks = []
    for polygon in p_cell.get_polygons(layer=LAYERS["met3"][0], datatype=LAYERS["met3"][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        blocks.append(Box(snap(x0), snap(edge - y1), snap(x1), snap(edge - y0)))
    cap_x = stack_x(blocks, source.extent.x0)

    # Pick each stack's top plate column and bottom plate lead clear of every pin and of the p half's met3,
    # a VDD lead over the p ring
    taken = [snap(box.center[0]) for pins in (n_pins, p_pins, side_xs) for boxes in pins.values() for box in boxes]
    taken += [snap(box.center[0]) for box in blocks]
    leads = []
    for x, (_, supply, _) in zip(cap_x, CAPACITORS):
        high = x + CAP_SIDE - 1.0
        if supply == "VDD":
            high = min(high, source.boxes[1].x1)
        supply_x = free_x(x + 1.0, high, taken)
        top_x = free_x(x + 1.0, x + CAP_SIDE - 1.0, taken + [supply_x])
        taken += [supply_x, top_x]
        leads.append((supply_x, top_x))

    # Give every net a channel level, the ports' tracks starting at the left edge
    left = min(sink.extent.x0, source.extent.x0)
    xs = {}
    for pins in (n_pins, p_pins, side_xs):
        for net, boxes in pins.items():
            if net not in ("VDD", "VSS"):
                xs.setdefault(net, []).extend(snap(box.center[0]) for box in boxes)
    for (net, _, _), (_, top_x) in zip(CAPACITORS, leads):
        xs[net].append(top_x)
    spans = {net: (left if net in PORTS else min(points) - 0.3, max(points) + 0.3) for net, points in xs.items()}
    order = CHANNEL + sorted((net for net in spans if net not in CHANNEL), key=lambda net: spans[net])
    level, count = levels(spans, order)

    # Stack the n half, the channel and the p half and the side reflected, so that every pin edge faces the channel
    bottom = sink.extent.y1
    track_y = {net: snap(bottom + CHANNEL_PITCH * (index + 1)) for net, index in level.items()}
    ceiling = snap(bottom + CHANNEL_PITCH * (count + 1))
    flip = Placement(0, ceiling + source.extent.y1, True)
    side_flip = Placement(side_x, ceiling + side_edge, True)
    top.add(gdstk.Reference(n_cell), flip.reference(p_cell), side_flip.reference(side_cell))
    p_pins = placed(p_pins, flip)
    p_boxes = placed(source.boxes, flip)
    side_pins = placed(side_pins, side_flip)
    side_rings = [(kind, side_flip.box(ring)) for kind, ring in side_rings]
    n_wall = walls(sink.boxes[1], RING_WIDTH)["top"].center[1]
    p_wall = walls(p_boxes[1], RING_WIDTH)["bottom"].center[1]

    # Carry every pin to its channel track, VDD on to the p ring above and VSS down to the n ring below
    columns = []
    reach = {net: [] for net in level}
    for side, pins in (("n", n_pins), ("p", p_pins), ("side", side_pins)):
        for net, boxes in pins.items():
            for box in boxes:
                x = snap(box.center[0])
                if net in ("VDD", "VSS"):
                    low, high = (bottom, p_wall) if net == "VDD" else (n_wall, ceiling)
                    columns.append((net, x, low, high))
                    vertical(top, "met3", x, low - 0.2, high + 0.2)
                    via_stack(top, x, p_wall if net == "VDD" else n_wall, "met1", "met3")
                    continue
                y = track_y[net]
                if side == "n":
                    low, high = bottom, y
                elif side == "p":
                    low, high = y, ceiling
                else:
                    low, high = y, snap(ceiling + SIDE_STEP + SIDE_PAD / 2)
                    via_stack(top, x, snap(ceiling + SIDE_STEP), "met2", "met3", ends=True)
                columns.append((net, x, low, high))
                vertical(top, "met3", x, low - 0.2, min(high, ceiling) + 0.2)
                via_stack(top, x, y, "met2", "met3")
                reach[net].append(x)

    # Place the capacitor stacks over the p half and the side, each bottom plate led down to its supply's ring
    # and each top plate to its net's track
    cap_cell, cap = mim(CAP_SIDE, CAP_SIDE)
    cap_y = snap(ceiling + CAP_LIFT)
    for x, (net, supply, rows), (supply_x, top_x) in zip(cap_x, CAPACITORS, leads):
        ys = [snap(cap_y + row * CAP_PITCH) for row in rows]
        for y in ys:
            top.add(gdstk.Reference(cap_cell, (x, y)))
        plate = cap.plate.moved(x, ys[0])
        top_plate = cap.top.moved(x, ys[0])

        # Join the plates of a stack's units, bottom to bottom on met3 and top to top on met4
        if len(rows) > 1:
            rect(top, "met3", Box(plate.x0, plate.y0, plate.x1, cap.plate.y1 + ys[-1]))
            rect(top, "met4", Box(top_plate.x0, top_plate.y0, top_plate.x1, cap.top.y1 + ys[-1]))

        wall_y = p_wall if supply == "VDD" else n_wall
        columns.append((supply, supply_x, wall_y, plate.y0))
        vertical(top, "met3", supply_x, wall_y - 0.2, plate.y0 + 0.2)
        via_stack(top, supply_x, wall_y, "met1", "met3")
        y = track_y[net]
        columns.append((net, top_x, y, y))
        vertical(top, "met4", top_x, y - TOP_LEAD / 2, top_plate.y0 + TOP_LEAD, TOP_LEAD)
        via_stack(top, top_x, y, "met2", "met4")
        reach[net].append(top_x)
    check_channel(columns)

    # Run the channel tracks, the ports' out to the left edge, and label every net on its track
    for net, points in reach.items():
        start = left if net in PORTS else min(points) - 0.3
        track = horizontal(top, "met2", start, max(points) + 0.3, track_y[net])
        label(top, "met2", net, Box(track.x0, track.y0, track.x0 + 1.0, track.y1))

    # Bring VDD from the p half's ring to the side's n rings on a met2 bridge over the side's p ring,
    # past the ends of its pins, and cover the n rings with one nwell
    p_ring = side_rings[0][1]
    n_rings = [ring for kind, ring in side_rings if kind == "pfet"]
    ends = [box.y1 for boxes in side_pins.values() for box in boxes if p_ring.x0 < box.center[0] < p_ring.x1]
    bridge_y = snap(max(ends) + BRIDGE_CLEARANCE)
    if bridge_y > min(p_boxes[1].y1, n_rings[0].y1) - BRIDGE_CLEARANCE:
        raise ValueError(f"no room for the VDD bridge at y = {bridge_y} um beside the side's p ring")
    left_x = snap(p_boxes[1].x1 + RING_WIDTH / 2)
    right_x = snap(n_rings[0].x0 - RING_WIDTH / 2)
    horizontal(top, "met2", left_x - 0.3, right_x + 0.3, bridge_y)
    via_stack(top, left_x, bridge_y, "met1", "met2")
    via_stack(top, right_x, bridge_y, "met1", "met2")
    cover(top, n_rings, [("nwell", RULES["hvdifftap.19"]), ("hvi", RULES["hvdifftap.19"])])

    # Label the supplies on their rings
    label(top, "met1", "VSS", walls(sink.boxes[0], RING_WIDTH)["bottom"])
    label(top, "met1", "VDD", walls(p_boxes[0], RING_WIDTH)["top"])
    return top
