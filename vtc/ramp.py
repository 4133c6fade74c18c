"""vtc_ramp layout"""

import gdstk

from fogmatch.mirror import GROUP_GAP, Cascode, mirror
from fogmatch.mos import mos
from fogmatch.ring import DEVICE_GAP, guard_ring, walls
from fogmatch.route import horizontal, label, vertical, via_stack
from fogmatch.shapes import Box, Placement, placed, rect
from fogmatch.tech import snap

NAME = "vtc_ramp"
RING_WIDTH = 0.6
TIE = DEVICE_GAP + RING_WIDTH / 2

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
N_OUTPUTS = {"nr": "IBIAS", "ns": "OUTN", "np": "pgate", "nc": "pcas", "nb": "IBOUT"}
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
P_OUTPUTS = {"pr": "pgate", "ps": "OUTP", "pn": "ncas"}

# Channel between the two halves, one met2 track a net
CHANNEL = ["IBIAS", "OUTN", "IBOUT", "pgate", "pcas", "ncas", "OUTP"]
CHANNEL_PITCH = 0.8
PORTS = ["IBIAS", "OUTP", "OUTN", "IBOUT"]

# Room beside the start-up device for its VDD and IBIAS verticals
START_ROOM = 3.0


def place(cell, device_cell, device, x, y):
    """Add a device at a point and return its record moved there."""
    cell.add(gdstk.Reference(device_cell, (snap(x), snap(y))))
    return placed(device, Placement(snap(x), snap(y)))


def n_half():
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


def check_channel(columns):
    """Refuse two met3 columns of different nets that would touch in the channel."""
    for index, (net, x, low, high) in enumerate(columns):
        for other, x_other, low_other, high_other in columns[index + 1 :]:
            if net != other and abs(x - x_other) < 0.7 and low < high_other + 0.3 and low_other < high + 0.3:
                raise ValueError(f"channel columns of {net} and {other} collide at x = {x} um")


def build():
    """Draw vtc_ramp and return its top cell."""
    top = gdstk.Cell(NAME)
    n_cell, sink, n_pins = n_half()
    p_cell, source, p_pins = p_half()

    # Stack the n half, the channel and the p half reflected, so that both cascode rows face the channel
    bottom = sink.extent.y1
    track_y = {net: snap(bottom + CHANNEL_PITCH * (index + 1)) for index, net in enumerate(CHANNEL)}
    ceiling = snap(bottom + CHANNEL_PITCH * (len(CHANNEL) + 1))
    flip = Placement(0, ceiling + source.extent.y1, True)
    top.add(gdstk.Reference(n_cell), flip.reference(p_cell))
    p_pins = placed(p_pins, flip)
    p_boxes = placed(source.boxes, flip)

    # Carry every pin to its channel track, and VDD on to the n ring above
    columns = []
    reach = {net: [] for net in CHANNEL}
    for side, pins in (("n", n_pins), ("p", p_pins)):
        for net, boxes in pins.items():
            for box in boxes:
                x = snap(box.center[0])
                if net == "VDD":
                    wall = walls(p_boxes[1], RING_WIDTH)["bottom"].center[1]
                    columns.append((net, x, bottom, wall))
                    vertical(top, "met3", x, bottom - 0.2, wall + 0.2)
                    via_stack(top, x, wall, "met1", "met3")
                    continue
                y = track_y[net]
                low, high = (bottom, y) if side == "n" else (y, ceiling)
                columns.append((net, x, low, high))
                vertical(top, "met3", x, low - 0.2, high + 0.2)
                via_stack(top, x, y, "met2", "met3")
                reach[net].append(x)
    check_channel(columns)

    # Run the channel tracks, the ports' out to the left edge, and label every net on its track
    left = min(sink.extent.x0, source.extent.x0)
    for net, xs in reach.items():
        start = left if net in PORTS else min(xs) - 0.3
        track = horizontal(top, "met2", start, max(xs) + 0.3, track_y[net])
        label(top, "met2", net, Box(track.x0, track.y0, track.x0 + 1.0, track.y1))

    # Label the supplies on their rings
    label(top, "met1", "VSS", walls(sink.boxes[0], RING_WIDTH)["bottom"])
    label(top, "met1", "VDD", walls(p_boxes[0], RING_WIDTH)["top"])
    return top
