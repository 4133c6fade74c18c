"""Common-centroid MIM capacitor array"""

from dataclasses import dataclass, field

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.mim import check_size, mim
from fogmatch.route import horizontal, label, pad_side, vertical, via_stack
from fogmatch.shapes import Box
from fogmatch.tech import RULES, is_length, on_grid, snap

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


# Candidate triangles tried at one grid before it is widened
SEARCH_LIMIT = 20000


def nearest(cell):
    return (cell[0] ** 2 + cell[1] ** 2, cell)


def farthest(cell):
    return (-cell[0] ** 2 - cell[1] ** 2, cell)


def zero_triples(free, number, budget, rank_key=nearest):
    """Disjoint triangles of free cells, each summing to zero, whose mirror images are free too.

    Cells are tried in the order that rank_key gives. None means that there
    is no such set of triangles, or that the budget of candidates ran out first.
    """
    if number == 0:
        return []
    ranked = sorted(free, key=rank_key)
    rank = {cell: index for index, cell in enumerate(ranked)}
    for first_index, first in enumerate(ranked):
        for second in ranked[first_index + 1 :]:
            budget[0] -= 1
            if budget[0] < 0:
                return None
            third = (-first[0] - second[0], -first[1] - second[1])
            if rank.get(third, -1) <= rank[second]:
                continue
            triple = {first, second, third}
            images = {mirrored(cell) for cell in triple}
            if not images <= free:
                continue
            found = zero_triples(free - triple - images, number - 1, budget, rank_key)
            if found is not None:
                return [[first, second, third]] + found
    return None


def common_centroid(counts, rows):
    """Order units of several nets on a grid of rows so that every net has its centroid at the centre.

    counts maps each key to its number of units. The grid is as narrow as
    the units allow, and is widened two columns at a time when the odd
    counts need more room. The slots left over become dummies (DUMMY). Every
    net is built from cells paired with their mirror images through the
    centre. A net with an odd count also takes the centre cell or a triangle
    of three cells whose sum is zero, so odd counts need an odd number of rows
    and columns. Two odd nets take a triangle and its mirror image. When one
    odd net is left without a partner, because a single unit holds the centre,
    the mirror image of its triangle becomes three dummies. The pattern lists
    rows from the top, as cap_array takes it.
    """
    if not isinstance(counts, dict) or not counts:
        raise ParameterError(f"counts = {counts!r} names no net to place")
    for key, count in counts.items():
        if key == DUMMY or not isinstance(key, str) or len(key) != 1:
            raise ParameterError(f"net key {key!r} must be one character other than {DUMMY!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ParameterError(f"net {key} needs a positive whole number of units, not {count!r}")
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise ParameterError(f"rows = {rows!r} is not a positive whole number")

    # Refuse what no grid of these rows can hold
    odd = [key for key, count in counts.items() if count % 2]
    if odd and rows % 2 == 0:
        raise ParameterError(
            f"counts {counts} on rows = {rows}: nets {odd} have odd counts, and on an even number of rows "
            f"the centre falls between two rows, where no odd number of units can have its centroid"
        )
    singles = [key for key in odd if counts[key] == 1]
    if len(singles) > 1:
        raise ParameterError(
            f"counts {counts} on rows = {rows}: nets {singles} have one unit each, "
            f"and a lone unit has its centroid at the centre only in the centre cell, which holds one unit"
        )

    # Give the centre to a single unit, or else to an odd net left over from the couples
    waiting = [key for key in odd if key not in singles]
    centre = singles[0] if singles else (waiting.pop() if len(waiting) % 2 else None)
    lone = waiting.pop() if len(waiting) % 2 else None
    triangles = len(waiting) // 2 + (lone is not None)
    core = {key: 0 for key in counts}
    for key in waiting + [lone]:
        if key is not None:
            core[key] = 3
    if centre is not None:
        core[centre] = 1
    wanted = {key: (count - core[key]) // 2 for key, count in counts.items()}

    # Take the narrowest grid with room, odd in both directions where a count is odd
    columns = -(-sum(counts.values()) // rows)
    if odd and columns % 2 == 0:
        columns += 1
    while True:
        cells = {(2 * column - (columns - 1), 2 * row - (rows - 1)) for row in range(rows) for column in range(columns)}
        spare = len(cells) // 2 - 3 * triangles - sum(wanted.values())
        free = cells - {(0, 0)}
        found = None
        if spare >= 0:
            # Try triangles near the centre first, then pack them from the edge inward
            found = zero_triples(free, triangles, [SEARCH_LIMIT], nearest)
            if found is None:
                found = zero_triples(free, triangles, [SEARCH_LIMIT], farthest)
        if found is not None:
            break
        columns += 2 if odd else 1

    # Hand out the centre and the triangles, in mirrored couples
    placed = {key: [] for key in counts}
    placed[DUMMY] = []
    if centre is not None:
        placed[centre].append((0, 0))
    elif (0, 0) in cells:
        placed[DUMMY].append((0, 0))
    for index, triple in enumerate(found):
        image = [mirrored(cell) for cell in triple]
        if 2 * index + 1 < len(waiting):
            placed[waiting[2 * index]] += triple
            placed[waiting[2 * index + 1]] += image
        else:
            placed[lone] += triple
            placed[DUMMY] += image
        free -= set(triple) | set(image)

    # Hand out mirrored pairs from the centre outward to the net furthest behind its share
    pairs = sorted({tuple(sorted((cell, mirrored(cell)))) for cell in free}, key=lambda pair: (
        pair[1][0] ** 2 + pair[1][1] ** 2, pair))
    wanted[DUMMY] = len(pairs) - sum(wanted.values())
    given = {key: 0 for key in wanted}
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


# Leads across a unit from its left edge, as (downward, plate) with their
# share of w: the top plates on met4, the bottom plates on met3
LEADS = [((False, "top"), 1 / 8), ((True, "top"), 3 / 8), ((False, "bottom"), 5 / 8), ((True, "bottom"), 7 / 8)]


def lead_offsets(w, unit, downward):
    """x of each plate lead from the capm's left edge.

    A lead sits at its share of w where that leaves room. On a narrow unit
    it is pushed right, onto the met4 pad of the top plate and m3.2 clear of
    the lead before it, and the unit is refused when a lead runs off its
    plate. The leads next to one another meet in one channel: the met3 pads
    of the two top-plate via stacks, which may share a track, then such a pad
    and a bottom-plate stub, then two stubs. Keeping the pads apart also keeps
    the met4 leads beyond m4.2.
    """
    pad = pad_side(["met2", "met3", "met4"], 1)
    spacing = RULES["m3.2"]
    needs = {
        (True, "top"): pad + spacing,
        (False, "bottom"): (pad + STUB_WIDTH) / 2 + spacing,
        (True, "bottom"): STUB_WIDTH + spacing,
    }
    half = STUB_WIDTH / 2
    spans = {
        "top": (unit.top.x0 - unit.capm.x0 + half, unit.top.x1 - unit.capm.x0 - half),
        "bottom": (unit.plate.x0 - unit.capm.x0 + half, unit.plate.x1 - unit.capm.x0 - half),
    }
    offsets = {}
    previous = None
    for lead, share in LEADS:
        if lead[0] and not downward:
            continue
        low, high = spans[lead[1]]
        x = max(snap(share * w), snap(low))
        if previous is not None:
            x = max(x, snap(previous + needs[lead]))
        if x > high + 1e-9:
            kind = "downward key" if lead[0] else "upward key"
            layer = "met4 pad" if lead[1] == "top" else "met3 plate"
            raise ParameterError(
                f"w = {w} um is too narrow for the {lead[1]}-plate lead of a {kind}: kept m3.2 ({spacing} um) "
                f"clear of the lead before it, it would sit at {x:.3f} um, past {high:.3f} um on its {layer}"
            )
        offsets[lead] = x
        previous = x
    return offsets


def grid(pattern, nets):
    """Check the pattern and surround it with a ring of dummies, bottom row first."""
    for key in nets:
        if key == DUMMY:
            raise ParameterError(f"{DUMMY!r} is kept for dummies")
        if not isinstance(key, str) or len(key) != 1:
            raise ParameterError(f"net key {key!r} must be one character, as the pattern names units")
    if isinstance(pattern, str) or not all(isinstance(row, str) for row in pattern):
        raise ParameterError(f"pattern = {pattern!r} must be a list of rows, each a string of keys")
    if not pattern or any(len(row) != len(pattern[0]) for row in pattern) or not pattern[0]:
        raise ParameterError("the pattern must be a non-empty list of rows of equal length")
    for row in pattern:
        for key in row:
            if key != DUMMY and key not in nets:
                raise ParameterError(f"unit key {key!r} is neither a net key {sorted(nets)} nor the dummy {DUMMY!r}")
    for key in nets:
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
    check_size(w, l)
    least_gap = RULES["capm.11"] + RULES["capm.3"]
    if not is_length(column_gap):
        raise ParameterError(f"column_gap = {column_gap!r} is not a length in um")
    if column_gap < least_gap - 1e-9:
        raise ParameterError(
            f"column_gap = {column_gap} um is below {least_gap:.2f} um, which keeps capm.11 "
            f"({RULES['capm.11']} um) from a capm to its neighbour's met3"
        )
    if not on_grid(column_gap):
        raise ParameterError(f"column_gap = {column_gap} um is off the 5 nm grid")
    if not isinstance(nets, dict):
        raise ParameterError(f"nets = {nets!r} must map each key to its (top plate, bottom plate) nets")
    names = [dummy_net]
    for key, pair in nets.items():
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise ParameterError(f"net key {key!r} takes a (top plate, bottom plate) pair of nets, not {pair!r}")
        names += pair
        if pair[0] == pair[1]:
            raise ParameterError(
                f"net key {key!r} has both plates on {pair[0]}, which shorts its units; only dummies do that"
            )
    for net in names:
        if not isinstance(net, str) or not net or any(character.isspace() for character in net):
            raise ParameterError(f"net name {net!r} must be a non-empty string without spaces")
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
    offsets = lead_offsets(w, unit, bool(downward))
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
    # lead at its own x (lead_offsets) so that no two leads in a channel overlap
    for item in units:
        capm = item.capm
        above = snap((item.row + 1) * y_pitch)
        below = snap(item.row * y_pitch)
        top_plate = unit.top.moved(capm.x0, capm.y0)
        bottom_plate = unit.plate.moved(capm.x0, capm.y0)
        half = STUB_WIDTH / 2
        if item.key in downward:
            top_y, bottom_y = below + slot[item.top_net], above + slot[item.bottom_net]
            top_x, bottom_x = capm.x0 + offsets[(True, "top")], capm.x0 + offsets[(True, "bottom")]
            vertical(cell, "met4", top_x, top_y - half, top_plate.y0 + STUB_WIDTH, STUB_WIDTH)
            vertical(cell, "met3", bottom_x, bottom_plate.y1 - STUB_WIDTH, bottom_y + half, STUB_WIDTH)
        else:
            top_y, bottom_y = above + slot[item.top_net], below + slot[item.bottom_net]
            top_x, bottom_x = capm.x0 + offsets[(False, "top")], capm.x0 + offsets[(False, "bottom")]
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
