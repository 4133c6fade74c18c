"""Common-centroid differential pair"""

import functools
import math
from dataclasses import dataclass

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.mirror import EDGE_MARGIN, TRACK_PITCH, Group
from fogmatch.mos import (
    LICON_PITCH,
    MCON_PITCH,
    REGION,
    STRAP_GAP,
    STRAP_HEIGHT,
    Device,
    Gate,
    Region,
    column,
    row_length,
    implants,
    spread,
    tag,
)
from fogmatch.ring import DEVICE_GAP
from fogmatch.route import horizontal, vertical, via_band, via_stack
from fogmatch.shapes import Box, Placement, largest, placed, rect, tap_reach
from fogmatch.tech import DEVICES, GRID, LATCH_UP, RULES, is_length, on_grid, snap, snap_down

PATTERNS = ("abba", "cross")

# Gap between the B strap and the A strap above it. Where two rows face each
# other, a B gate of one row ends this far from an A gate of the other at the
# same x, so it holds poly.2 as well as li.3
BAND_GAP = math.ceil(10 * max(RULES["poly.2"], RULES["li.3"]) - 1e-9) / 10

# Pin verticals, A on the left and B on the right of the middle
PIN_ORDER = ["a_gate", "a_drain", "source", "b_drain", "b_gate"]
PIN_PITCH = 1.0

# Met1 of a strap runs this far past a gate pin
PIN_REACH = 0.2

# Drain and source tracks over each row, from the diffusion edge away from the straps
TRACK_ORDER = ["a_drain", "source", "b_drain"]

CACHE = {}


@dataclass
class PairRow:
    device: Device
    order: list
    straps: dict

    @property
    def sides(self):
        """The side of every gate along the row, dummies included."""
        fingers = len(self.device.active_gates) // (len(self.order) - 2)
        inner = [side for side in self.order[1:-1] for _ in range(fingers)]
        return ["dummy"] + inner + ["dummy"]

    @property
    def dummy_ends(self):
        gates = self.device.gates
        return gates[0].dummy and gates[-1].dummy


@dataclass
class Pair:
    kind: str
    w: float
    l: float
    units: int
    pattern: str
    fingers: int
    rows: list
    groups: dict
    straps: dict
    tracks: dict
    box: Box
    pins: dict
    extent: Box
    cell: gdstk.Cell = None


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def track_levels(w):
    """Heights of the three tracks over a row of a finger width, spread over the met1 of its regions."""
    strip, _ = column(gdstk.Cell("probe"), 0.0, w, 0.0)
    low, high = via_band(strip)
    return [low, snap((low + high) / 2), high]


def tracks_fit(w):
    levels = track_levels(w)
    return min(upper - lower for lower, upper in zip(levels, levels[1:])) >= TRACK_PITCH - 1e-9


@functools.cache
def least_width(kind):
    """Narrowest finger on the grid that takes the three tracks at their pitch."""
    w = DEVICES[kind]["w_min"]
    while not tracks_fit(w):
        w = snap(w + GRID)
    return w


def reach(w, l, units, pattern, fingers, ring_width):
    """Greatest distance from the pair's diffusion to the taps of its ring, from the row geometry that pair draws."""
    count = len(row_orders(units, pattern)[0]) * fingers + 2
    length = row_length((w,) * count, l)
    far = w + STRAP_GAP + STRAP_HEIGHT + BAND_GAP
    diffs = [Box(0, 0, length, w)]
    top = far + STRAP_HEIGHT
    if pattern == "cross":
        top = 2 * far + STRAP_HEIGHT
        diffs.append(Box(0, top - w, length, top))
    box = Box(-DEVICE_GAP, -DEVICE_GAP, length + DEVICE_GAP, top + DEVICE_GAP)
    return tap_reach(diffs, box, ring_width)


def widest(kind, l, units, pattern, fingers, ring_width, upto):
    """Widest finger on the grid, up to a width, whose diffusion stays within reach of the ring's taps."""
    limit = RULES[LATCH_UP[kind]] + 1e-9
    return largest(
        lambda w: reach(w, l, units, pattern, fingers, ring_width) <= limit, DEVICES[kind]["w_min"], upto, GRID
    )


def check_parameters(kind, w, l, units, pattern, fingers, ring_width):
    if kind not in DEVICES:
        raise ParameterError(f"kind must be one of {', '.join(sorted(DEVICES))}, not {kind!r}")
    if pattern not in PATTERNS:
        raise ParameterError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    if not is_whole(units) or units < 1:
        raise ParameterError(f"units must be a positive whole number, not {units!r}")
    if units % 2:
        raise ParameterError(f"units must be even for the {pattern} pattern, so that A and B share a centroid, not {units}")
    if not is_whole(fingers) or fingers < 2 or fingers % 2:
        raise ParameterError(f"fingers must be an even whole number of at least 2, not {fingers!r}")

    # Hold each length to the kit, the models and the grid
    limits = DEVICES[kind]
    ring_least = RULES["licon.1"] + 2 * RULES["licon.5c"]
    for parameter, value, least, limit in [
        ("w", w, limits["w_min"], f"the thick-oxide minimum of {limits['w_min']} um for {kind}"),
        ("l", l, limits["l_min"], f"the thick-oxide minimum of {limits['l_min']} um for {kind}"),
        ("ring_width", ring_width, ring_least, f"{ring_least:.2f} um, one licon with its tap enclosure"),
    ]:
        if not is_length(value):
            raise ParameterError(f"{parameter} must be a length in um, not {value!r}")
        if value < least - 1e-9:
            raise ParameterError(f"{parameter} = {value} um is below {limit}")
        if not on_grid(value):
            raise ParameterError(f"{parameter} = {value} um is off the 5 nm drawing grid")
    if l > limits["l_max"] + 1e-9:
        raise ParameterError(f"l = {l} um is above {limits['l_max']} um, the longest that the kit's models of {kind} cover")
    if w > limits["w_max"] + 1e-9:
        raise ParameterError(f"w = {w} um is above {limits['w_max']:g} um, the widest that the kit's models of {kind} cover")
    rule = LATCH_UP[kind]
    if reach(w, l, units, pattern, fingers, ring_width) > RULES[rule] + 1e-9:
        raise ParameterError(
            f"w = {w} um is above {widest(kind, l, units, pattern, fingers, ring_width, w)} um for the {pattern} "
            f"pattern, beyond which part of the diffusion lies more than {RULES[rule]:g} um from the taps of "
            f"the guard ring ({rule})"
        )
    if not tracks_fit(w):
        raise ParameterError(
            f"w = {w} um is too narrow for three met2 tracks {TRACK_PITCH} um apart over the fingers, "
            f"at least {least_width(kind)} um (m2.1, m2.2, via.5a)"
        )


def draw_row(name, kind, w, l, order, fingers, tie, reach):
    """One row of units with a dummy at each end, B gates strapped above the diffusion and A gates above them."""
    cell = gdstk.Cell(name)
    sides = ["dummy"] + [side for side in order for _ in range(fingers)] + ["dummy"]
    count = len(sides)

    # Draw regions and gates from left to right
    regions = []
    gates = []
    li_bottoms = {}
    x = 0.0
    for index in range(count + 1):
        box = Box(x, 0, x + REGION, w)
        if index in (0, count):
            role = "dummy"
        else:
            role = "source" if (index - 1) % 2 == 0 else "drain"
        strip, li_low = column(cell, box.center[0], w, tie if role == "dummy" else 0.0)
        regions.append(Region(index, role, box, strip))
        li_bottoms[index] = li_low
        x = box.x1
        if index == count:
            break
        gates.append(Gate(index, Box(x, 0, x + l, w), sides[index] == "dummy"))
        x += l
    length = x
    diff = Box(0, 0, length, w)
    rect(cell, "diff", diff)

    # Set the two straps over the active gates
    active = [gate for gate in gates if not gate.dummy]
    low = active[0].box.x0
    high = active[-1].box.x1
    near = Box(low, w + STRAP_GAP, high, w + STRAP_GAP + STRAP_HEIGHT)
    far = Box(low, near.y1 + BAND_GAP, high, near.y1 + BAND_GAP + STRAP_HEIGHT)
    bands = {"b": near, "a": far, "dummy": near}

    # Run each gate's poly up to its own strap and contact it there
    poly_contacts = []
    for gate, side in zip(gates, sides):
        band = bands[side]
        rect(cell, "poly", Box(gate.box.x0, -RULES["poly.8"], gate.box.x1, band.y1))
        y = band.y0 + RULES["licon.8a"]
        if gate.dummy:
            center = snap_down(gate.box.center[0])
            starts = [center - RULES["licon.1"] / 2]
        else:
            inset = RULES["licon.8a"]
            starts = spread(gate.box.x0 + inset, gate.box.x1 - inset, RULES["licon.1"], LICON_PITCH)
        for start in starts:
            rect(cell, "licon", Box(start, y, start + RULES["licon.1"], y + RULES["licon.1"]))
        poly_contacts += starts + [starts[-1] + RULES["licon.1"]]

    # Strap each side on li and met1, the met1 reaching the pins as well
    straps = {}
    for side in ("a", "b"):
        band = bands[side]
        rect(cell, "li", band)
        mcon_y = band.y0 + (STRAP_HEIGHT - RULES["ct.1"]) / 2
        for start in spread(band.x0 + RULES["m1.5"], band.x1 - RULES["m1.5"], RULES["ct.1"], MCON_PITCH):
            rect(cell, "mcon", Box(start, mcon_y, start + RULES["ct.1"], mcon_y + RULES["ct.1"]))
        metal = Box(min(band.x0, reach[0]), band.y0, max(band.x1, reach[1]), band.y1)
        rect(cell, "met1", metal)
        straps[side] = metal

    # Tie each dummy gate to its outer region on li
    half = RULES["licon.1"] / 2
    for gate in (gates[0], gates[-1]):
        center = snap_down(gate.box.center[0])
        outer = regions[0] if gate.index == 0 else regions[-1]
        rect(cell, "li", Box(outer.x - half, li_bottoms[outer.index], outer.x + half, near.y1))
        if gate.index == 0:
            rect(cell, "li", Box(outer.x - half, near.y0, center + half + RULES["li.5"], near.y1))
        else:
            rect(cell, "li", Box(center - half - RULES["li.5"], near.y0, outer.x + half, near.y1))

    # Open the nitride over every poly contact
    rect(
        cell,
        "npc",
        Box(
            min(poly_contacts) - RULES["licon.15"],
            near.y0 + RULES["licon.8a"] - RULES["licon.15"],
            max(poly_contacts) + RULES["licon.15"],
            far.y0 + RULES["licon.8a"] + RULES["licon.1"] + RULES["licon.15"],
        ),
    )

    drawn = Box(0, -max(RULES["poly.8"], tie), length, far.y1)
    implants(cell, kind, diff, drawn)

    strap = Box(low, near.y0, high, far.y1)
    device = Device(kind, w, l, len(active), diff, strap, drawn, regions, gates, cell)
    return cell, device, straps


def row_orders(units, pattern):
    if pattern == "abba":
        return [["a", "b", "b", "a"] * (units // 2)]
    return [["a", "b"] * (units // 2), ["b", "a"] * (units // 2)]


def pair(kind, w, l, units, pattern="abba", fingers=2, ring_width=0.6, name="pair"):
    """A differential pair of thick-oxide units about one gate centroid.

    Sides A and B each have the given number of units, and a unit is a run of
    fingers with a source at both ends. Every source is on the tail. Pattern
    abba is one row of A B B A repeated, and cross is two rows facing each
    other across their gate straps, A B A B over B A B A. Every row ends in a
    dummy whose gate is tied to its outer region, and that region runs on
    met1 to the middle of a guard ring wall at the ring gap. The caller draws
    the ring around the record's box. The record holds met3 pins at the top
    edge for both gates, both drains and the tail.
    """
    check_parameters(kind, w, l, units, pattern, fingers, ring_width)
    key = (kind, w, l, units, pattern, fingers, ring_width, name)
    if key in CACHE:
        return CACHE[key]

    cell_name = f"{name}_{kind}_{pattern}{units}_w{tag(w)}_l{tag(l)}_f{fingers}_r{tag(ring_width)}"
    cell = gdstk.Cell(cell_name)
    tie = DEVICE_GAP + ring_width / 2
    orders = row_orders(units, pattern)

    # Place the pins about the middle of the row
    count = len(orders[0]) * fingers + 2
    length = row_length((w,) * count, l)
    middle = snap(length / 2)
    pin_x = {net: snap(middle + (index - 2) * PIN_PITCH) for index, net in enumerate(PIN_ORDER)}
    reach = (min(pin_x.values()) - PIN_REACH, max(pin_x.values()) + PIN_REACH)

    # Place the rows, the second reflected onto the A strap of the first
    rows = []
    placements = []
    for index, order in enumerate(orders):
        row_cell, device, straps = draw_row(f"{cell_name}_row{index + 1}", kind, w, l, order, fingers, tie, reach)
        if index:
            far = rows[0].straps["a"]
            placement = Placement(0, far.y0 + far.y1, True)
        else:
            placement = Placement()
        cell.add(placement.reference(row_cell))
        rows.append(PairRow(placed(device, placement), ["dummy"] + order + ["dummy"], placed(straps, placement)))
        placements.append(placement)

    # Collect the gates of each side
    groups = {"a": Group("a"), "b": Group("b")}
    for row in rows:
        for gate, side in zip(row.device.gates, row.sides):
            if not gate.dummy:
                groups[side].gates.append(gate.box)

    # Set the ring box at the ring gap from the diffusion and the straps
    top = max(rows[-1].device.diff.y1, rows[-1].straps["a"].y1)
    box = Box(-DEVICE_GAP, -DEVICE_GAP, snap(length + DEVICE_GAP), snap(top + DEVICE_GAP))
    edge = snap(box.y1 + ring_width + EDGE_MARGIN)

    # Run the drain and tail tracks over each row and drop every region onto its own
    tracks = {net: [] for net in TRACK_ORDER}
    levels = track_levels(w)
    for row, placement in zip(rows, placements):
        device = row.device
        track_y = {}
        for net, level in zip(TRACK_ORDER, levels):
            track_y[net] = snap(placement.y(level))
            tracks[net].append(horizontal(cell, "met2", device.diff.x0, device.diff.x1, track_y[net]))
        sides = row.sides
        for region in device.regions:
            if region.role == "source":
                net = "source"
            elif region.role == "drain":
                net = f"{sides[region.index]}_drain"
            else:
                continue
            via_stack(cell, region.x, track_y[net], "met1", "met2")

    # Carry every net up to the top edge on met3
    pins = {}
    for net in PIN_ORDER:
        x = pin_x[net]
        if net.endswith("_gate"):
            side = net[0]
            ys = sorted({snap(row.straps[side].center[1]) for row in rows})
            bottom = "met1"
        else:
            ys = sorted(track.center[1] for track in tracks[net])
            bottom = "met2"
        for y in ys:
            via_stack(cell, x, y, bottom, "met3")
        pins[net] = [vertical(cell, "met3", x, ys[0] - 0.2, edge)]

    straps = {side: [row.straps[side] for row in rows] for side in ("a", "b")}
    extent = Box(snap(box.x0 - ring_width), snap(box.y0 - ring_width), snap(box.x1 + ring_width), edge)
    record = Pair(kind, w, l, units, pattern, fingers, rows, groups, straps, tracks, box, pins, extent, cell)
    CACHE[key] = (cell, record)
    return cell, record
