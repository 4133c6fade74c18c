"""Common-centroid cascode current mirror"""

from dataclasses import dataclass, field

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.mos import STRAP_GAP, STRAP_HEIGHT, mos
from fogmatch.ring import DEVICE_GAP
from fogmatch.route import VIA1_INSET, VIA2_INSET, WIDTHS, horizontal, label, pad_side, vertical, via_band, via_stack
from fogmatch.shapes import Box, Placement, placed, rect, tap_reach
from fogmatch.tech import GRID, LATCH_UP, RING_WIDTH, RULES, is_length, on_grid, snap, snap_down, snap_up

# Gap between the diffusions of two cascode groups
GROUP_GAP = 1.0

# Met2 tracks over a matched row stay this far inside its narrowest finger, where they fit at this pitch
TRACK_MARGIN = 0.6
TRACK_PITCH = 0.5

# Met2 tracks run this far past their end vias
TRACK_END = 0.2

# Met3 verticals run this far past their end vias
VIA_REACH = 0.2

# Verticals run this far past the ring to the block edge
EDGE_MARGIN = 1.0

# Pitch of the drain verticals of a mirror without cascodes
PIN_PITCH = 0.8

# Least centre distances of two met2 tracks and of two met3 verticals
MET2_PITCH = WIDTHS["met2"] + RULES["m2.2"]
MET3_PITCH = WIDTHS["met3"] + RULES["m3.2"]

# A via1 beyond the end of its strip gets a pad as wide as via.5a needs across
# the strip, so that via.4a is enough along it
PAD_WIDTH = RULES["via.1a"] + 2 * RULES["via.5a"]
PAD_HEIGHT = RULES["via.1a"] + 2 * RULES["via.4a"]

# Met2 pad of a via stack from a gate strap up to met3
STACK_PAD = pad_side(["met1", "met2", "met3"], 1)

# Track centres may run this far past the outer edge of a row, keeping its pads clear of the ring's met1
OUTER_REACH = DEVICE_GAP - RULES["m1.2"] - PAD_HEIGHT / 2

# Track centres stay this far below the gate strap band, clear of its met1 and of a via stack's met2 pad
STRAP_CLEARANCE = max(
    RULES["m1.2"] + PAD_HEIGHT / 2 - STRAP_GAP,
    STACK_PAD / 2 + RULES["m2.2"] + WIDTHS["met2"] / 2 - STRAP_GAP - STRAP_HEIGHT / 2,
)

# Two p rings that share a wall narrower than hvntm.2 less both hvntm.6a insets
# leave their hvntm fills too close, so the cascode ring then gets a wall of its
# own, this far from the matched ring's, which keeps their hvi apart (hvi.2a)
RING_SPLIT = RULES["hvi.2a"] + 2 * RULES["hvdifftap.22"]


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


@dataclass
class Vertical:
    low: float
    high: float
    bottom: float
    top: float
    x: float = 0.0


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


def inside(value, band):
    return band[0] - 1e-9 <= value <= band[1] + 1e-9


def land(cell, strip, y):
    """Drop a via1 from a met2 track onto a met1 strip, running the strip out to a pad where y is past its band."""
    x = strip.center[0]
    if not inside(y, via_band(strip)):
        rect(cell, "met1", Box(strip.x0, min(strip.y0, y), strip.x1, max(strip.y1, y)))
        rect(cell, "met1", Box(x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2))
    via_stack(cell, x, y, "met1", "met2")


def fit_levels(bands, low, high, parameter, value, tracks):
    """Levels of tracks in the order of their bands, at the met2 pitch, each as little past its band as it can.

    A band is where its strips hold a via as drawn; low and high bound how far
    a strip can be run out to a pad. A track past its band costs a pad, so the
    bands are widened step by step until the tracks fit.
    """
    short = (len(bands) - 1) * MET2_PITCH - (high - low)
    if short > 1e-9:
        least = snap_up(value + short)
        raise ParameterError(
            f"{parameter} = {value} um is below {least} um, the least that holds {tracks} at the met2 spacing "
            f"of {RULES['m2.2']} um (m2.2)"
        )
    grow = 0.0
    while True:
        levels = []
        for band_low, band_high in bands:
            level = max(low, band_low - grow)
            if levels:
                level = max(level, levels[-1] + MET2_PITCH)
            if level > min(high, band_high + grow) + 1e-9:
                break
            levels.append(snap(level))
        else:
            return levels
        grow = snap(grow + GRID)


def check_latch_up(kind, devices, box, ring_width, parameter, value, limit, where):
    """Refuse diffusion of devices that lies beyond the reach of the taps of its ring."""
    rule = LATCH_UP[kind]
    diffs = [item.box for device in devices for item in device.gates + device.regions]
    if tap_reach(diffs, box, ring_width) > RULES[rule] + 1e-9:
        raise ParameterError(
            f"{parameter} = {value} um is above {limit} um, beyond which {where} lies more than "
            f"{RULES[rule]:g} um from the taps of its ring ({rule})"
        )


def clear(verticals):
    """Tell whether every vertical lies in its range and keeps the met3 spacing from every other."""
    for index, one in enumerate(verticals):
        if not inside(one.x, (one.low, one.high)):
            return False
        for other in verticals[index + 1 :]:
            apart = abs(one.x - other.x) >= MET3_PITCH - 1e-9
            above = one.bottom >= other.top + RULES["m3.2"] - 1e-9 or other.bottom >= one.top + RULES["m3.2"] - 1e-9
            if not (apart or above):
                return False
    return True


@dataclass(frozen=True)
class Cascode:
    """A cascode row over the matched rows: each group's cascode fingers of w by l, their gates joined on gate.

    Spare is the room left on the row's right for other devices in the same ring.
    """

    w: float
    l: float
    fingers: dict
    gate: str
    spare: float = 0.0


@dataclass
class Layout:
    kind: str
    rows: list
    groups: dict
    cascodes: dict
    first: list
    base: float
    span: float
    matched: Box
    cascode_box: Box
    spare: Box
    ring_width: float


def mirror(
    kind, units, *, l, reference, outputs=None, cascode=None, pattern=None, ring_width=RING_WIDTH, name="mirror"
):
    """A current mirror of ratioed unit devices about a common centroid.

    Units maps each group, named after its mirror drain net, to the widths of
    its units. A unit is two cells of two fingers, one cell in each matched
    row at point-symmetric places, so every group's gate centroid is the array
    centre. Outputs names each group's pin net, the group's own name unless
    given. The reference group's drain is tied to the mirror gates, through
    its cascode when there is one. With a Cascode the reference cascodes are
    placed first, over the gate strap, and the record holds the space left for
    other devices beside them. Without one every group's drain is its pin. The
    record holds the ring boxes and met3 pins at the top edge. Each group's
    drain tracks are labelled with its name, which names the net in a layout
    check.

    Fingers wider than the taps of their ring reach (LU.2, LU.3) are refused,
    and so are matched rows too narrow for one met2 drain track a group.
    """
    outputs = dict(outputs) if outputs is not None else {group: group for group in units}
    pattern = check_parameters(kind, units, reference, outputs, cascode, pattern)
    cell = gdstk.Cell(name)
    layout = place(cell, kind, units, l, cascode, pattern, reference, ring_width)
    track_y = route_matched(cell, layout, units)
    if cascode is None:
        return plain_pins(cell, layout, reference, outputs, track_y)
    return route_cascodes(cell, layout, cascode, reference, outputs, track_y)


def check_parameters(kind, units, reference, outputs, cascode, pattern):
    """Refuse groups that do not agree and return the order of the cells of row 1."""
    if kind not in ("nfet", "pfet"):
        raise ParameterError(f"kind must be 'nfet' or 'pfet', not {kind!r}")
    if reference not in units or set(outputs) != set(units):
        raise ParameterError("units and outputs must name the same groups, reference among them")
    if cascode is not None and set(cascode.fingers) != set(units):
        raise ParameterError("cascode fingers must name the same groups as units")
    if cascode is not None and not (is_length(cascode.spare) and cascode.spare >= 0 and on_grid(cascode.spare)):
        raise ParameterError(f"cascode spare = {cascode.spare!r} must be a length of 0 um or more on the 5 nm grid")
    pattern = list(pattern) if pattern else default_pattern(units)
    for group, widths in units.items():
        if pattern.count(group) != len(widths):
            raise ParameterError(f"pattern holds {pattern.count(group)} cells of {group}, not {len(widths)}")
    return pattern


def place(cell, kind, units, l, cascode, pattern, reference, ring_width):
    """Place the matched rows and the cascodes, set the ring boxes and refuse what the ring taps cannot reach."""
    tie = DEVICE_GAP + snap_up(ring_width / 2)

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

    # Place the cascode row from the first active gate on, the reference group first, so that its drain can drop onto the strap
    base = rows[1].device.diff.y1 + 2 * DEVICE_GAP + ring_width
    if kind == "nfet" and ring_width + 2 * RULES["hvntm.6a"] < RULES["hvntm.2"]:
        base += ring_width + RING_SPLIT
    cascodes = {}
    x = rows[0].device.strap.x0
    order = [reference] + [group for group in cascode.fingers if group != reference] if cascode else []
    for group in order:
        group_cell, device = mos(kind, cascode.w, cascode.l, cascode.fingers[group])
        placement = Placement(x, base)
        cell.add(placement.reference(group_cell))
        cascodes[group] = placed(device, placement)
        x = cascodes[group].diff.x1 + GROUP_GAP
    spare = Box(x, base, x + cascode.spare, base + cascode.w) if cascode else None
    span = max(length, x)

    # Set the ring boxes, one around the matched rows and one around the cascodes
    right = max(span, spare.x1 if cascode else span) + DEVICE_GAP
    matched = Box(-DEVICE_GAP, -DEVICE_GAP, right, rows[1].device.diff.y1 + DEVICE_GAP)
    cascode_box = None
    if cascode:
        top = base + cascode.w + STRAP_GAP + STRAP_HEIGHT + DEVICE_GAP
        cascode_box = Box(matched.x0, base - DEVICE_GAP, right, top)

    # Refuse fingers that the taps of their ring cannot reach
    reach = DEVICE_GAP + snap_up(ring_width / 2)
    check_latch_up(
        kind, [row.device for row in rows], matched, ring_width,
        "w", tallest, snap_down(RULES[LATCH_UP[kind]] - reach), "the strap side of a matched row",
    )
    if cascode:
        limit = snap_down(2 * (RULES[LATCH_UP[kind]] - reach) - STRAP_GAP - STRAP_HEIGHT)
        check_latch_up(
            kind, list(cascodes.values()), cascode_box, ring_width,
            "cascode.w", cascode.w, limit, "the middle of a cascode finger",
        )
    return Layout(kind, rows, groups, cascodes, first, base, span, matched, cascode_box, spare, ring_width)


def route_matched(cell, layout, units):
    """Run one labelled drain track a group over each matched row and drop its drains onto it."""
    track_y = matched_tracks(layout.rows, units, layout.first, max(layout.first))
    for index, row in enumerate(layout.rows):
        for group in units:
            track = horizontal(cell, "met2", 0, layout.span, track_y[group][index])
            label(cell, "met2", group, Box(track.x0, track.y0, track.x0 + 0.6, track.y1))
        drains = row.device.drains
        for position, group in enumerate(row.cells):
            land(cell, drains[position].strip, track_y[group][index])
    return track_y


def route_cascodes(cell, layout, cascode, reference, outputs, track_y):
    """Join the cascodes to their matched tracks and carry their drains and joined gates up to the top edge."""
    cascodes = layout.cascodes
    base = layout.base

    # Run source and drain tracks over each cascode group
    source_y, drain_y = cascode_tracks(cascodes, base, cascode.w)
    for device in cascodes.values():
        horizontal(cell, "met2", device.diff.x0 - TRACK_END, device.diff.x1 + TRACK_END, source_y)
        horizontal(cell, "met2", device.diff.x0 - TRACK_END, device.diff.x1 + TRACK_END, drain_y)
        for region in device.sources:
            land(cell, region.strip, source_y)
        for region in device.drains:
            land(cell, region.strip, drain_y)

    # Join the cascode gate straps on met1
    straps = [device.strap for device in cascodes.values()]
    joined = Box(straps[0].x0, straps[0].y0, straps[-1].x1, straps[0].y1)

    # Set the verticals: each source down to its matched tracks, each drain up to the edge, the reference's from the strap
    edge = layout.cascode_box.y1 + layout.ring_width + EDGE_MARGIN
    strap = layout.rows[0].device.strap
    strap_y = strap.center[1]
    gate_y = joined.center[1]
    sources = {}
    drains = {}
    for group, device in cascodes.items():
        low = snap_up(device.diff.x0 - TRACK_END + VIA2_INSET)
        high = snap_down(device.diff.x1 + TRACK_END - VIA2_INSET)
        sources[group] = Vertical(low, high, min(track_y[group]) - VIA_REACH, source_y + VIA_REACH)
        if group == reference:
            low = max(low, snap_up(strap.x0 + VIA1_INSET))
            high = min(high, snap_down(strap.x1 - VIA1_INSET))
            drains[group] = Vertical(low, high, strap_y - VIA_REACH, edge)
        else:
            drains[group] = Vertical(low, high, drain_y - VIA_REACH, edge)
    gate = Vertical(snap_up(joined.x0 + VIA1_INSET), snap_down(joined.x1 - VIA1_INSET), gate_y - VIA_REACH, edge)
    joined = spread_verticals(cascodes, sources, drains, gate, joined, reference)
    rect(cell, "met1", joined)

    # Draw the verticals with their vias
    pins = {}
    for group in cascodes:
        source = sources[group]
        vertical(cell, "met3", source.x, source.bottom, source.top)
        for y in track_y[group] + [source_y]:
            via_stack(cell, source.x, y, "met2", "met3")

        drain = drains[group]
        if group == reference:
            via_stack(cell, drain.x, strap_y, "met1", "met3")
        pins.setdefault(outputs[group], []).append(vertical(cell, "met3", drain.x, drain.bottom, drain.top))
        via_stack(cell, drain.x, drain_y, "met2", "met3")
    via_stack(cell, gate.x, gate_y, "met1", "met3")
    pins.setdefault(cascode.gate, []).append(vertical(cell, "met3", gate.x, gate.bottom, gate.top))

    matched = layout.matched
    ring_width = layout.ring_width
    extent = Box(matched.x0 - ring_width, matched.y0 - ring_width, matched.x1 + ring_width, edge)
    record = Mirror(
        layout.kind,
        layout.rows,
        layout.groups,
        cascodes,
        [matched, layout.cascode_box],
        layout.spare,
        joined,
        (source_y, drain_y),
        pins,
        extent,
        cell,
    )
    return cell, record


def spread_verticals(cascodes, sources, drains, gate, joined, reference):
    """Place the cascode verticals where they clear each other and return the joined gate strap."""

    # Keep the verticals at a quarter of each group from its middle, and the gate in the middle of the widest
    for group, device in cascodes.items():
        center = device.diff.center[0]
        offset = snap(min(device.diff.width / 4, 2.0))
        sources[group].x = snap(center - offset)
        drains[group].x = snap(center + offset)
    widest = max(cascodes.values(), key=lambda device: device.diff.width)
    gate.x = snap(widest.diff.center[0])
    verticals = list(sources.values()) + list(drains.values()) + [gate]
    if clear(verticals):
        return joined

    # Move them where they clash: the reference drain to the start of the strap and every source a met3 pitch from its drain
    for group in cascodes:
        if group == reference:
            drains[group].x = drains[group].low
            sources[group].x = snap(drains[group].x + MET3_PITCH)
        else:
            sources[group].x = sources[group].low
            drains[group].x = snap(sources[group].x + MET3_PITCH)
    if clear(verticals):
        return joined

    # Move the gate left of the cascodes on a longer strap if the middle of the widest group is still taken
    gate.x = snap(drains[reference].x - MET3_PITCH)
    return Box(snap(gate.x - VIA1_INSET), joined.y0, joined.x1, joined.y1)


def matched_tracks(rows, units, first, tallest):
    """Heights of each group's drain track over the two matched rows."""
    bands = {group: [-float("inf"), float("inf")] for group in units}
    edges = [rows[0].device.diff.y0, rows[1].device.diff.y1]
    for index, row in enumerate(rows):
        for position, group in enumerate(row.cells):
            low, high = via_band(row.device.drains[position].strip)
            near, far = (edges[index] - high, edges[index] - low) if index else (low - edges[index], high - edges[index])
            bands[group] = [max(bands[group][0], near), min(bands[group][1], far)]

    def heights(levels):
        return {group: [snap(edges[0] + levels[group]), snap(edges[1] - levels[group])] for group in units}

    # Spread the tracks evenly inside the narrowest finger, where every drain strip takes its via as drawn
    narrowest = min(first)
    count = len(units)
    step = (narrowest - 2 * TRACK_MARGIN) / max(1, count - 1)
    levels = {group: TRACK_MARGIN + index * step for index, group in enumerate(units)}
    track_y = heights(levels)
    if count == 1 or step >= TRACK_PITCH:
        fits = all(
            inside(track_y[group][index], via_band(row.device.drains[position].strip))
            for index, row in enumerate(rows)
            for position, group in enumerate(row.cells)
        )
        if fits:
            return track_y

    # Pack them where they do not, the groups whose strips end lowest nearest the outer edge
    ordered = sorted(units, key=lambda group: bands[group][1])
    fitted = fit_levels(
        [bands[group] for group in ordered],
        -OUTER_REACH,
        tallest - STRAP_CLEARANCE,
        "the widest finger w",
        tallest,
        f"{count} drain tracks over a matched row",
    )
    return heights(dict(zip(ordered, fitted)))


def cascode_tracks(cascodes, base, cascode_w):
    """Heights of the source and the drain track over the cascode row."""
    source_band = [-float("inf"), float("inf")]
    drain_band = [-float("inf"), float("inf")]
    for device in cascodes.values():
        for band, regions in ((source_band, device.sources), (drain_band, device.drains)):
            for region in regions:
                low, high = via_band(region.strip)
                band[0], band[1] = max(band[0], low - base), min(band[1], high - base)

    # Keep the tracks at 0.3 and 0.7 of the fingers where both strips take their vias and the tracks clear
    low, high = -OUTER_REACH, cascode_w - STRAP_CLEARANCE
    source_y = snap(base + 0.3 * cascode_w)
    drain_y = snap(base + 0.7 * cascode_w)
    apart = drain_y - source_y >= MET2_PITCH - 1e-9
    if apart and inside(source_y - base, source_band) and inside(drain_y - base, drain_band):
        return source_y, drain_y

    # Run the strips out to pads as far as the tracks need where they do not
    levels = fit_levels([source_band, drain_band], low, high, "cascode_w", cascode_w, "a source and a drain track")
    return snap(base + levels[0]), snap(base + levels[1])


def plain_pins(cell, layout, reference, outputs, track_y):
    """Carry each group's drain tracks up to the top edge of a mirror without cascodes."""
    matched, ring_width, rows = layout.matched, layout.ring_width, layout.rows
    edge = matched.y1 + ring_width + EDGE_MARGIN
    strap_y = rows[0].device.strap.center[1]
    middle = snap(rows[0].device.strap.center[0])
    count = len(track_y)
    pins = {}
    for index, group in enumerate(track_y):
        x = snap(middle + (index - (count - 1) / 2) * PIN_PITCH)
        bottom = min(track_y[group]) - VIA_REACH
        for y in track_y[group]:
            via_stack(cell, x, y, "met2", "met3")

        # Tie the reference drain to the gate strap between the rows
        if group == reference:
            via_stack(cell, x, strap_y, "met1", "met3")
        pins.setdefault(outputs[group], []).append(vertical(cell, "met3", x, bottom, edge))

    extent = Box(matched.x0 - ring_width, matched.y0 - ring_width, matched.x1 + ring_width, edge)
    record = Mirror(layout.kind, rows, layout.groups, {}, [matched], None, None, (), pins, extent, cell)
    return cell, record
