"""Common-centroid cascode current mirror"""

from dataclasses import dataclass, field

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.mos import STRAP_GAP, STRAP_HEIGHT, mos
from fogmatch.ring import DEVICE_GAP
from fogmatch.route import horizontal, label, vertical, via_stack
from fogmatch.shapes import Box, Placement, placed, rect
from fogmatch.tech import snap

# Gap between the diffusions of two cascode groups
GROUP_GAP = 1.0

# Met2 tracks over a matched row stay this far inside its narrowest finger
TRACK_MARGIN = 0.6
TRACK_PITCH = 0.5

# Met2 tracks run this far past their end vias
TRACK_END = 0.2

# Verticals run this far past the ring to the block edge
EDGE_MARGIN = 1.0

# Pitch of the drain verticals of a mirror without cascodes
PIN_PITCH = 0.8


@dataclass
class Row:
    device: object
    cells: list

    @property
    def dummy_ends(self):
        gates = self.device.gates
        return gates[0].dummy and gates[-1].dummy


@dataclass
class Group:
    name: str
    gates: list = field(default_factory=list)

    @property
    def centroid(self):
        xs = [gate.center[0] for gate in self.gates]
        ys = [gate.center[1] for gate in self.gates]
        return (sum(xs) / len(xs), sum(ys) / len(ys))


@dataclass
class Mirror:
    kind: str
    rows: list
    groups: dict
    cascodes: dict
    boxes: list
    spare: Box
    cascode_strap: Box
    levels: tuple
    pins: dict
    extent: Box
    cell: gdstk.Cell = None


def default_pattern(units):
    """Order the cells of row 1: the largest group on every other cell, the rest between them."""
    counts = {name: len(widths) for name, widths in units.items()}
    largest = max(counts, key=counts.get)
    size = sum(counts.values())
    slots = [None] * size
    even = list(range(0, size, 2))
    for slot in even[: counts[largest]]:
        slots[slot] = largest
    left = counts[largest] - len(even[: counts[largest]])
    odd = [slot for slot in range(size) if slots[slot] is None]
    middle = sorted(odd, key=lambda slot: abs(slot - (size - 1) / 2))
    for slot in middle[:left]:
        slots[slot] = largest
    others = [name for name in units if name != largest for _ in range(counts[name])]
    for slot, name in zip([slot for slot in odd if slots[slot] is None], others):
        slots[slot] = name
    return slots


def mirror(
    kind,
    units,
    l,
    cascode_w,
    cascode_l,
    cascode_fingers,
    reference,
    outputs,
    cascode_gate,
    pattern=None,
    spare=0.0,
    ring_width=0.6,
    name="mirror",
):
    """A current mirror of ratioed unit devices about a common centroid.

    Units maps each group, named after its mirror drain net, to the widths of
    its units. A unit is two cells of two fingers, one cell in each matched
    row at point-symmetric places, so every group's gate centroid is the array
    centre. The reference group's cascode drain is tied to the mirror gates.
    The record holds the ring boxes, the space left for other devices beside
    the cascodes, and met3 pins at the top edge. With cascode_fingers None
    there is no cascode row, the reference drain is tied to the gates and
    every group's drain is its pin. Each group's drain tracks are labelled
    with its name, which names the net in a layout check.
    """
    if kind not in ("nfet", "pfet"):
        raise ParameterError(f"kind must be 'nfet' or 'pfet', not {kind!r}")
    cascoded = cascode_fingers is not None
    if reference not in units or set(outputs) != set(units) or (cascoded and set(cascode_fingers) != set(units)):
        raise ParameterError("units, outputs and cascode_fingers must name the same groups, reference among them")
    pattern = list(pattern) if pattern else default_pattern(units)
    for group, widths in units.items():
        if pattern.count(group) != len(widths):
            raise ParameterError(f"pattern holds {pattern.count(group)} cells of {group}, not {len(widths)}")

    cell = gdstk.Cell(name)
    tie = DEVICE_GAP + ring_width / 2

    # Give each cell its unit's width, the n-th unit of a group taking the group's n-th cell in row 1
    seen = {group: 0 for group in units}
    first = []
    for group in pattern:
        first.append(units[group][seen[group]])
        seen[group] += 1
    rows_cells = [pattern, pattern[::-1]]
    rows_widths = [first, first[::-1]]

    # Place the matched rows, the second reflected onto the gate strap of the first
    tallest = max(first)
    rows = []
    for index, (cells, widths) in enumerate(zip(rows_cells, rows_widths)):
        fingers = [width for width in widths for _ in range(2)]
        row_cell, device = mos(kind, fingers, l, len(fingers), dummies=True, tie=tie)
        placement = Placement(0, 2 * tallest + 2 * STRAP_GAP + STRAP_HEIGHT, True) if index else Placement()
        cell.add(placement.reference(row_cell))
        rows.append(Row(placed(device, placement), cells))
    length = rows[0].device.diff.x1

    # Collect the gates of each matched group
    groups = {group: Group(group) for group in units}
    for row in rows:
        active = row.device.active_gates
        for position, group in enumerate(row.cells):
            groups[group].gates += [active[2 * position].box, active[2 * position + 1].box]

    # Place the cascode row from the first active gate on, so that the reference drain can drop onto the strap
    base = rows[1].device.diff.y1 + 2 * DEVICE_GAP + ring_width
    cascodes = {}
    x = rows[0].device.strap.x0
    for group, fingers in (cascode_fingers or {}).items():
        group_cell, device = mos(kind, cascode_w, cascode_l, fingers)
        placement = Placement(x, base)
        cell.add(placement.reference(group_cell))
        cascodes[group] = placed(device, placement)
        x = cascodes[group].diff.x1 + GROUP_GAP
    spare_box = Box(x, base, x + spare, base + cascode_w) if cascoded else None
    span = max(length, x)

    # Run one drain track per group over each matched row
    track_y = {}
    narrowest = min(first)
    count = len(units)
    step = (narrowest - 2 * TRACK_MARGIN) / max(1, count - 1)
    if count > 1 and step < TRACK_PITCH:
        raise ParameterError(f"{count} drain tracks do not fit over fingers {narrowest} um wide")
    levels = [TRACK_MARGIN + index * step for index in range(count)]
    for index, row in enumerate(rows):
        reflect = index == 1
        start = row.device.diff.y1 if reflect else row.device.diff.y0
        for order, group in enumerate(units):
            y = snap(start - levels[order] if reflect else start + levels[order])
            track_y.setdefault(group, []).append(y)
            track = horizontal(cell, "met2", 0, span, y)
            label(cell, "met2", group, Box(track.x0, track.y0, track.x0 + 0.6, track.y1))
        drains = row.device.drains
        for position, group in enumerate(row.cells):
            via_stack(cell, drains[position].x, track_y[group][index], "met1", "met2")

    # Set the ring boxes, one around the matched rows and one around the cascodes
    right = max(span, spare_box.x1 if cascoded else span) + DEVICE_GAP
    matched = Box(-DEVICE_GAP, -DEVICE_GAP, right, rows[1].device.diff.y1 + DEVICE_GAP)
    if not cascoded:
        return plain_pins(cell, kind, rows, groups, reference, outputs, track_y, matched, ring_width)
    top = base + cascode_w + STRAP_GAP + STRAP_HEIGHT + DEVICE_GAP
    cascode_box = Box(matched.x0, base - DEVICE_GAP, right, top)

    # Join the cascode gate straps on met1
    straps = [device.strap for device in cascodes.values()]
    joined = Box(straps[0].x0, straps[0].y0, straps[-1].x1, straps[0].y1)
    rect(cell, "met1", joined)

    # Run source and drain tracks over each cascode group
    source_y = snap(base + 0.3 * cascode_w)
    drain_y = snap(base + 0.7 * cascode_w)
    for device in cascodes.values():
        horizontal(cell, "met2", device.diff.x0 - TRACK_END, device.diff.x1 + TRACK_END, source_y)
        horizontal(cell, "met2", device.diff.x0 - TRACK_END, device.diff.x1 + TRACK_END, drain_y)
        for region in device.sources:
            via_stack(cell, region.x, source_y, "met1", "met2")
        for region in device.drains:
            via_stack(cell, region.x, drain_y, "met1", "met2")

    # Drop each cascode source onto its matched tracks and carry each cascode drain up to the edge
    edge = top + ring_width + EDGE_MARGIN
    pins = {}
    strap_y = rows[0].device.strap.center[1]
    for group, device in cascodes.items():
        center = device.diff.center[0]
        offset = snap(min(device.diff.width / 4, 2.0))
        source_x = snap(center - offset)
        drain_x = snap(center + offset)

        low = min(track_y[group])
        vertical(cell, "met3", source_x, low - 0.2, source_y + 0.2)
        for y in track_y[group] + [source_y]:
            via_stack(cell, source_x, y, "met2", "met3")

        bottom = drain_y - 0.2
        if group == reference:
            via_stack(cell, drain_x, strap_y, "met1", "met3")
            bottom = strap_y - 0.2
        pins.setdefault(outputs[group], []).append(vertical(cell, "met3", drain_x, bottom, edge))
        via_stack(cell, drain_x, drain_y, "met2", "met3")

    # Carry the cascode gate up to the edge from the middle of the widest group
    widest = max(cascodes.values(), key=lambda device: device.diff.width)
    gate_x = snap(widest.diff.center[0])
    via_stack(cell, gate_x, joined.center[1], "met1", "met3")
    pins.setdefault(cascode_gate, []).append(vertical(cell, "met3", gate_x, joined.center[1] - 0.2, edge))

    extent = Box(matched.x0 - ring_width, matched.y0 - ring_width, right + ring_width, edge)
    record = Mirror(
        kind,
        rows,
        groups,
        cascodes,
        [matched, cascode_box],
        spare_box,
        joined,
        (source_y, drain_y),
        pins,
        extent,
        cell,
    )
    return cell, record


def plain_pins(cell, kind, rows, groups, reference, outputs, track_y, matched, ring_width):
    """Carry each group's drain tracks up to the top edge of a mirror without cascodes."""
    edge = matched.y1 + ring_width + EDGE_MARGIN
    strap_y = rows[0].device.strap.center[1]
    middle = snap(rows[0].device.strap.center[0])
    count = len(track_y)
    pins = {}
    for index, group in enumerate(track_y):
        x = snap(middle + (index - (count - 1) / 2) * PIN_PITCH)
        bottom = min(track_y[group]) - 0.2
        for y in track_y[group]:
            via_stack(cell, x, y, "met2", "met3")

        # Tie the reference drain to the gate strap between the rows
        if group == reference:
            via_stack(cell, x, strap_y, "met1", "met3")
        pins.setdefault(outputs[group], []).append(vertical(cell, "met3", x, bottom, edge))

    extent = Box(matched.x0 - ring_width, matched.y0 - ring_width, matched.x1 + ring_width, edge)
    record = Mirror(kind, rows, groups, {}, [matched], None, None, (), pins, extent, cell)
    return cell, record
