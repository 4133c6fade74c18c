"""Common-centroid MIM capacitor array"""

from dataclasses import dataclass, field

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.mim import mim
from fogmatch.route import horizontal, label, vertical, via_stack
from fogmatch.shapes import Box
from fogmatch.tech import RULES, snap

DUMMY = "D"

# Gap between the capm edges of two units in a row
COLUMN_GAP = 2.0

# Tracks in the channel under each row, one met2 track a net
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.4

# A met3 via pad in a channel must clear every capm by capm.11, plus half the pad
CHANNEL_EDGE = snap(RULES["capm.11"] + 0.3)

# Vertical met3 buses left of the array, one a net
BUS_PITCH = 1.0
BUS_WIDTH = 0.4
BUS_CLEARANCE = snap(RULES["capm.11"] + 0.5)


@dataclass
class Unit:
    key: str
    top_net: str
    bottom_net: str
    row: int
    column: int
    capm: Box

    @property
    def center(self):
        return self.capm.center

    @property
    def dummy(self):
        return self.top_net == self.bottom_net


@dataclass
class CapArray:
    w: float
    l: float
    units: list
    buses: dict
    tracks: dict
    extent: Box
    cell: gdstk.Cell = None
    groups: dict = field(default_factory=dict)

    def centroid(self, key):
        centers = [unit.center for unit in self.units if unit.key == key]
        return (sum(x for x, _ in centers) / len(centers), sum(y for _, y in centers) / len(centers))


def mirrored(cell):
    return (-cell[0], -cell[1])


def zero_triple(free):
    """Three free cells that sum to zero, whose mirror images are free too, nearest the centre first."""
    ranked = sorted(free, key=lambda cell: (cell[0] ** 2 + cell[1] ** 2, cell))
    for first_index, first in enumerate(ranked):
        for second in ranked[first_index + 1 :]:
            third = (-first[0] - second[0], -first[1] - second[1])
            triple = {first, second, third}
            images = {mirrored(cell) for cell in triple}
            if len(triple) == 3 and third in free and len(images) == 3 and not triple & images and images <= free:
                return [first, second, third]
    return None


def common_centroid(counts, rows):
    """Order units of several nets on a grid of rows so that every net has its centroid at the centre.

    counts maps each key to its number of units. The grid is as narrow as
    the units allow, and the slots left over become dummies (DUMMY). Every
    net is built from cells paired with their mirror images through the
    centre. A net with an odd count also takes the centre cell or a triangle
    of three cells whose sum is zero, so odd counts need an odd number of rows
    and columns. The pattern lists rows from the top, as cap_array takes it.
    """
    if not counts:
        raise ParameterError("no net to place")
    for key, count in counts.items():
        if key == DUMMY or not isinstance(key, str) or len(key) != 1:
            raise ParameterError(f"net key {key!r} must be one character other than {DUMMY!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ParameterError(f"net {key} needs a positive whole number of units, not {count!r}")
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise ParameterError(f"rows = {rows!r} is not a positive whole number")
    odd = [key for key, count in counts.items() if count % 2]
    if odd and rows % 2 == 0:
        raise ParameterError(f"nets {odd} have odd counts, which share a centroid only on an odd number of rows")

    # Take the narrowest grid with room, odd in both directions where a count is odd
    columns = -(-sum(counts.values()) // rows)
    if odd and columns % 2 == 0:
        columns += 1

    # Cells in doubled coordinates about the centre, so that every one is a whole number
    cells = {(2 * column - (columns - 1), 2 * row - (rows - 1)) for row in range(rows) for column in range(columns)}
    free = set(cells)
    placed = {key: [] for key in counts}

    # A single unit can only sit at the centre, and so can only one of them
    singles = [key for key in odd if counts[key] == 1]
    if len(singles) > 1:
        raise ParameterError(f"nets {singles} have one unit each, and only one of them can sit at the centre")

    # The centre goes to a single unit, or else to an odd net left over from the couples below
    waiting = [key for key in odd if key not in singles]
    centre = singles[0] if singles else (waiting.pop() if len(waiting) % 2 else None)
    if centre is not None:
        placed[centre].append((0, 0))
    free.discard((0, 0))

    # Give the other odd nets a triangle each, in mirrored couples
    while waiting:
        triple = zero_triple(free)
        if triple is None:
            raise ParameterError(f"no room for the odd counts of {waiting} on {rows} x {columns} units")
        for key, group in ((waiting.pop(0), triple), (waiting.pop(0), [mirrored(cell) for cell in triple])):
            placed[key] += group
            free -= set(group)

    # Hand out mirrored pairs from the centre outward to the net furthest behind its share
    pairs = sorted({tuple(sorted((cell, mirrored(cell)))) for cell in free}, key=lambda pair: (
        pair[1][0] ** 2 + pair[1][1] ** 2, pair))
    wanted = {key: (count - len(placed[key])) // 2 for key, count in counts.items()}
    wanted[DUMMY] = len(pairs) - sum(wanted.values())
    if wanted[DUMMY] < 0:
        raise ParameterError(f"{sum(counts.values())} units do not fit on {rows} x {columns} units")
    given = {key: 0 for key in wanted}
    placed[DUMMY] = [(0, 0)] if (0, 0) in cells and centre is None else []
    for pair in pairs:
        open_keys = [key for key in wanted if given[key] < wanted[key]]
        key = min(open_keys, key=lambda name: (given[name] / wanted[name], list(wanted).index(name)))
        given[key] += 1
        placed[key] += list(pair)

    # Write the rows out, top first
    where = {cell: key for key, group in placed.items() for cell in group}
    pattern = []
    for row in reversed(range(rows)):
        y = 2 * row - (rows - 1)
        pattern.append("".join(where[(2 * column - (columns - 1), y)] for column in range(columns)))
    return pattern


def grid(pattern, nets):
    """Check the pattern and surround it with a ring of dummies, bottom row first."""
    if not pattern or any(len(row) != len(pattern[0]) for row in pattern) or not pattern[0]:
        raise ParameterError("the pattern must be a non-empty list of rows of equal length")
    for row in pattern:
        for key in row:
            if key != DUMMY and key not in nets:
                raise ParameterError(f"unit key {key!r} is neither a net key {sorted(nets)} nor the dummy {DUMMY!r}")
    for key in nets:
        if key == DUMMY:
            raise ParameterError(f"{DUMMY!r} is kept for dummies")
        if not any(key in row for row in pattern):
            raise ParameterError(f"net key {key!r} has no unit in the pattern")
    width = len(pattern[0]) + 2
    rows = [DUMMY * width]
    rows += [DUMMY + row + DUMMY for row in reversed(pattern)]
    rows.append(DUMMY * width)
    return rows


def cap_array(
    w,
    l,
    pattern,
    nets,
    dummy_net="VSS",
    name="cap_array",
    column_gap=COLUMN_GAP,
    order=None,
    downward=(),
    left=None,
    right=(),
    labels=True,
):
    """Draw MIM units shared among nets in the order a pattern gives, inside a ring of dummies.

    The pattern lists rows from the top, one key a unit; nets maps each key to
    its (top plate, bottom plate) nets, and DUMMY marks a dummy unit inside the
    pattern. Every dummy has both plates on dummy_net. Each unit brings its top
    plate up on met4 and its bottom plate down on met3 into the channels
    between rows, or the other way round for the keys in downward. Each
    channel holds one met2 track a net, in order from the bottom, and the
    tracks run to vertical met3 buses left and right of the array (the lists
    name the nets on each side from the array outward). With labels, the
    buses carry their nets' names.
    """
    if column_gap < RULES["capm.11"] + RULES["capm.3"] - 1e-9:
        raise ParameterError(f"column_gap = {column_gap} um leaves less than capm.11 from a capm to its neighbour's met3")
    rows = grid(pattern, nets)
    plates = dict(nets)
    plates[DUMMY] = (dummy_net, dummy_net)
    every = list(dict.fromkeys([dummy_net] + [net for pair in nets.values() for net in pair]))
    order = list(order) if order is not None else every
    left = list(left) if left is not None else every
    right = list(right)
    if sorted(order) != sorted(every):
        raise ParameterError(f"order {order} must name each of {every} once")
    for side in (left, right):
        if len(set(side)) != len(side) or not set(side) <= set(every):
            raise ParameterError(f"bus lists name nets of {every} at most once a side")
    unplaced = set(every) - set(left) - set(right)
    if unplaced:
        raise ParameterError(f"no bus for {sorted(unplaced)}")
    for key in downward:
        if key not in nets:
            raise ParameterError(f"downward names {key!r}, which is no net key")

    unit_cell, unit = mim(w, l)
    cell = gdstk.Cell(name)
    channel = snap(2 * CHANNEL_EDGE + (len(order) - 1) * TRACK_PITCH)
    x_pitch = snap(w + column_gap)
    y_pitch = snap(l + channel)
    slot = {net: snap(CHANNEL_EDGE + index * TRACK_PITCH) for index, net in enumerate(order)}

    # Place the units
    units = []
    for row_index, row in enumerate(rows):
        y = snap(channel + row_index * y_pitch)
        for column_index, key in enumerate(row):
            x = snap(column_index * x_pitch)
            cell.add(gdstk.Reference(unit_cell, (x, y)))
            top_net, bottom_net = plates[key]
            units.append(Unit(key, top_net, bottom_net, row_index, column_index, unit.capm.moved(x, y)))

    # Bring each plate into the channel above or below its row, each kind of
    # lead at its own x so that no two leads in a channel overlap
    for item in units:
        capm = item.capm
        above = snap((item.row + 1) * y_pitch)
        below = snap(item.row * y_pitch)
        top_plate = unit.top.moved(capm.x0, capm.y0)
        bottom_plate = unit.plate.moved(capm.x0, capm.y0)
        half = STUB_WIDTH / 2
        if item.key in downward:
            top_y, bottom_y = below + slot[item.top_net], above + slot[item.bottom_net]
            top_x, bottom_x = capm.x0 + 3 * w / 8, capm.x0 + 7 * w / 8
            vertical(cell, "met4", top_x, top_y - half, top_plate.y0 + STUB_WIDTH, STUB_WIDTH)
            vertical(cell, "met3", bottom_x, bottom_plate.y1 - STUB_WIDTH, bottom_y + half, STUB_WIDTH)
        else:
            top_y, bottom_y = above + slot[item.top_net], below + slot[item.bottom_net]
            top_x, bottom_x = capm.x0 + w / 8, capm.x0 + 5 * w / 8
            vertical(cell, "met4", top_x, top_plate.y1 - STUB_WIDTH, top_y + half, STUB_WIDTH)
            vertical(cell, "met3", bottom_x, bottom_y - half, bottom_plate.y0 + STUB_WIDTH, STUB_WIDTH)
        top_x, bottom_x = snap(top_x), snap(bottom_x)
        via_stack(cell, top_x, top_y, "met2", "met4")
        via_stack(cell, bottom_x, bottom_y, "met2", "met3")

    # Buses stand clear of the outer capm edges
    array_right = snap((len(rows[0]) - 1) * x_pitch + w)
    bus_x = {}
    for index, net in enumerate(left):
        bus_x[(net, "left")] = snap(-BUS_CLEARANCE - index * BUS_PITCH)
    for index, net in enumerate(right):
        bus_x[(net, "right")] = snap(array_right + BUS_CLEARANCE + index * BUS_PITCH)

    # Run every net's track through every channel from the outermost buses,
    # so that each net sees the same neighbours and crossings wherever its units are
    xs = list(bus_x.values())
    start = min(xs + [0.0])
    end = max(xs + [array_right])
    tracks = {net: [] for net in every}
    for index in range(len(rows) + 1):
        for net in order:
            y = snap(index * y_pitch + slot[net])
            horizontal(cell, "met2", start - TRACK_WIDTH / 2, end + TRACK_WIDTH / 2, y, TRACK_WIDTH)
            for (bus_net, _), x in bus_x.items():
                if bus_net == net:
                    via_stack(cell, x, y, "met2", "met3")
            tracks[net].append(y)

    # Draw the buses
    buses = {}
    for (net, side), x in bus_x.items():
        heights = sorted(tracks[net])
        bus = vertical(cell, "met3", x, heights[0] - BUS_WIDTH / 2, heights[-1] + BUS_WIDTH / 2, BUS_WIDTH)
        buses.setdefault(net, []).append(bus)
        if labels:
            label(cell, "met3", net, bus)

    extent = Box(start - BUS_WIDTH / 2, 0, end + BUS_WIDTH / 2, snap(len(rows) * y_pitch + channel))
    record = CapArray(w, l, units, buses, tracks, extent, cell)
    for key in nets:
        record.groups[key] = [item for item in units if item.key == key]
    return cell, record
