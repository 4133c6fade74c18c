"""Thick-oxide MOS row"""

import math
import zlib
from dataclasses import dataclass, field

import gdstk

from fogmatch.errors import ParameterError
from fogmatch.shapes import Box, around, largest, rect, tap_reach
from fogmatch.tech import DEVICE_GAP, DEVICES, GRID, LATCH_UP, RING_WIDTH, RULES, on_grid, snap, snap_down, snap_up

# Source and drain region, just wide enough for one licon column between gates
REGION = RULES["licon.1"] + 2 * RULES["licon.5c"]

# Contact columns stay this far inside the diffusion ends
CONTACT_MARGIN = 0.1

# Gate strap above the diffusion, poly, li and met1 of one licon with its enclosures
STRAP_HEIGHT = RULES["licon.1"] + 2 * RULES["licon.8a"]

# Gap from the diffusion to the strap, the largest that its poly contact (licon.9
# with psd.5a), its li (li.3) and its met1 (m1.2) need from the region contacts,
# rounded up to 0.1 um
STRAP_GAP = (
    math.ceil(
        10
        * max(
            RULES["licon.9"] + RULES["psd.5a"] - RULES["licon.8a"],
            RULES["li.5"] - CONTACT_MARGIN + RULES["li.3"],
            RULES["li.5"] + RULES["m1.5"] - CONTACT_MARGIN + RULES["m1.2"],
        )
        - 1e-9
    )
    / 10
)

# Met1 over a region, wide enough for via1 with its enclosure
STRIP = RULES["via.1a"] + 2 * RULES["via.4a"]

# Least length of a region's strip, for the met1 area of a single contact
STRIP_LENGTH = snap_up(RULES["m1.6"] / STRIP)

LICON_PITCH = RULES["licon.1"] + RULES["licon.2"]
MCON_PITCH = RULES["ct.1"] + RULES["ct.2"]


@dataclass
class Region:
    index: int
    role: str
    box: Box
    strip: Box

    @property
    def x(self):
        return self.strip.center[0]


@dataclass
class Gate:
    index: int
    box: Box
    dummy: bool

    @property
    def center(self):
        return self.box.center


@dataclass
class Device:
    kind: str
    w: float
    l: float
    fingers: int
    diff: Box
    strap: Box
    extent: Box
    regions: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    cell: gdstk.Cell = None

    def role(self, role):
        return [region for region in self.regions if region.role == role]

    @property
    def sources(self):
        return self.role("source")

    @property
    def drains(self):
        return self.role("drain")

    @property
    def active_gates(self):
        return [gate for gate in self.gates if not gate.dummy]


def row_length(gate_widths, l):
    """Length of a row of gates, a step region between fingers of unequal widths and a plain one elsewhere."""
    steps = sum(1 for left, right in zip(gate_widths, gate_widths[1:]) if left != right)
    return len(gate_widths) * l + (len(gate_widths) + 1 - steps) * REGION + steps * STEP_REGION


def tap_distance(gate_widths, l, tie):
    """Greatest distance from the row's diffusion to the taps of a ring around it, at the tie length or the usual ring."""
    return length_reach(row_length(gate_widths, l), max(gate_widths), tie)


def length_reach(length, tallest, tie):
    """Greatest distance from a row's diffusion of a length and height to the taps of its ring."""
    ring_width = 2 * (tie - DEVICE_GAP) if tie else RING_WIDTH
    box = Box(-DEVICE_GAP, -DEVICE_GAP, length + DEVICE_GAP, tallest + STRAP_GAP + STRAP_HEIGHT + DEVICE_GAP)
    return tap_reach([Box(0, 0, length, tallest)], box, ring_width)


def with_dummies(widths, dummies):
    """Widths of the gates of a row, each dummy as wide as the finger beside it."""
    return ((widths[0],) + widths + (widths[-1],)) if dummies else widths


def widest_below(holds, low, high, breaks):
    """Greatest grid value from low to below high at which a condition holds, or None.

    The row length steps where the varied fingers meet another finger's width,
    so the condition is monotone only between those widths. Each open span is
    searched on its own from the top down, and each width between them is
    tried alone.
    """
    edges = sorted({low, high} | {value for value in breaks if low < value < high}, reverse=True)
    for top, bottom in zip(edges, edges[1:]):
        if round((top - bottom) / GRID) > 1:
            found = largest(holds, bottom + GRID, top - GRID, GRID)
            if found is not None:
                return found
        if holds(bottom):
            return bottom
    return None


def check_reach(kind, widths, l, tie, dummies):
    """Refuse fingers so wide that part of the row lies beyond the reach of its ring's taps."""
    rule = LATCH_UP[kind]
    limit = RULES[rule] + 1e-9
    gate_widths = with_dummies(widths, dummies)
    if tap_distance(gate_widths, l, tie) <= limit:
        return
    count = len(gate_widths)
    asked = max(widths)
    others = {width for width in widths if width != asked}

    # Vary every finger at the greatest width and keep the others
    def holds(width):
        varied = tuple(width if each == asked else each for each in widths)
        return tap_distance(with_dummies(varied, dummies), l, tie) <= limit

    widest = widest_below(holds, DEVICES[kind]["w_min"], asked, others)
    within = f"within {RULES[rule]:g} um of the taps of its guard ring"
    shared = widths.count(asked)
    subject = "its widest finger" if shared == 1 else f"its {shared} widest fingers"
    if widest is not None and not others:
        raise ParameterError(
            f"w = {asked} um is above {widest} um, the widest finger of a row of {count} gates {l} um long "
            f"whose diffusion lies {within} ({rule})"
        )
    if widest is not None:
        raise ParameterError(
            f"w = {asked} um is above {widest} um, the widest that {subject} can be, with the other fingers as given, "
            f"in a row of {count} gates {l} um long whose diffusion lies {within} ({rule})"
        )

    # Name the longest row that the side walls reach, as no width of the widest fingers helps
    length = round(row_length(gate_widths, l), 6)
    tallest = max(gate_widths)
    longest = largest(lambda each: length_reach(each, tallest, tie) <= limit, 0.0, length, GRID)
    if longest is None:
        raise ParameterError(
            f"tie = {tie} um sets a guard ring so wide that its taps lie more than {RULES[rule]:g} um "
            f"from the diffusion of any row ({rule})"
        )
    raise ParameterError(
        f"row length = {length} um is above {longest} um, the longest row whose diffusion lies {within} "
        f"at any finger width ({rule}), and no narrower width of {subject} brings this row of {count} gates "
        f"{l} um long within reach"
    )


def check_parameters(kind, widths, l, fingers, dummies):
    if kind not in DEVICES:
        raise ParameterError(f"kind must be one of {', '.join(sorted(DEVICES))}, not {kind!r}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ParameterError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if len(widths) != fingers:
        raise ParameterError(f"w must be one width or one per finger, not {len(widths)} for {fingers} fingers")
    limits = DEVICES[kind]
    checks = [("w", width, limits["w_min"]) for width in widths] + [("l", l, limits["l_min"])]
    for name, value, least in checks:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < least - 1e-9:
            raise ParameterError(f"{name} = {value} um is below the thick-oxide minimum of {least} um for {kind}")
        if not on_grid(value):
            raise ParameterError(f"{name} = {value} um is off the 5 nm drawing grid")
    if l > limits["l_max"] + 1e-9:
        raise ParameterError(f"l = {l} um is above {limits['l_max']} um, the longest that the kit's models of {kind} cover")
    if max(widths) > limits["w_max"] + 1e-9:
        raise ParameterError(f"w = {max(widths)} um is above {limits['w_max']:g} um, the widest that the kit's models of {kind} cover")
    if dummies and fingers % 2:
        raise ParameterError(f"fingers must be even with dummies, so that both row ends are sources, not {fingers}")


def spread(low, high, size, pitch):
    """Lower edges of as many cuts of a size as fit between low and high, centred on the grid.

    Both edges are snapped inward first and the spare length is split on the
    grid, so every cut keeps its exact size where a centred row would put its
    edges on half the grid.
    """
    low, high = snap_up(low), snap_down(high)
    count = max(1, math.floor((high - low - size) / pitch + 1e-9) + 1)
    spare = high - low - ((count - 1) * pitch + size)
    start = snap(low + snap_down(spare / 2))
    return [snap(start + index * pitch) for index in range(count)]


def tag(value):
    """Spell a length for a cell name, 0.4 as 0p4 and -1.25 as m1p25."""
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p").replace("-", "m")


def column(cell, x, height, tie):
    """Contact one region from diffusion up to met1 and return its met1 strip."""
    licon_rows = spread(CONTACT_MARGIN, height - CONTACT_MARGIN, RULES["licon.1"], LICON_PITCH)
    li_low = licon_rows[0] - RULES["li.5"]
    li_high = licon_rows[-1] + RULES["licon.1"] + RULES["li.5"]
    mcon_rows = spread(li_low, li_high, RULES["ct.1"], MCON_PITCH)
    half = RULES["licon.1"] / 2
    for y in licon_rows:
        rect(cell, "licon", Box(x - half, y, x + half, y + RULES["licon.1"]))
    for y in mcon_rows:
        rect(cell, "mcon", Box(x - half, y, x + half, y + RULES["ct.1"]))
    rect(cell, "li", Box(x - half, li_low, x + half, li_high))
    high = mcon_rows[-1] + RULES["ct.1"] + RULES["m1.5"]
    low = -tie if tie else min(mcon_rows[0] - RULES["m1.5"], high - STRIP_LENGTH)
    strip = Box(x - STRIP / 2, low, x + STRIP / 2, high)
    rect(cell, "met1", strip)
    return strip, li_low


def implants(cell, kind, diff, drawn):
    """Add the implants, the well of a p-channel row and the thick-oxide marker around a row."""
    if kind == "nfet":
        rect(cell, "nsdm", diff.grown(RULES["nsd.5a"]))
        rect(cell, "hvntm", diff.grown(RULES["hvntm.3"]))
        marker = drawn.grown(RULES["hvdifftap.22"])
    else:
        rect(cell, "psdm", diff.grown(RULES["psd.5a"]))
        nwell = diff.grown(RULES["hvdifftap.17"])
        rect(cell, "nwell", nwell)
        marker = around([drawn.grown(RULES["hvdifftap.22"]), nwell])
    rect(cell, "hvi", marker)


# Widen a region between fingers of different widths, so that the step in its
# diffusion keeps clear of the shorter gate (poly.4) and the taller part still
# holds a contact column (hvdifftap.14, licon.5c)
STEP_REGION = 0.4
STEP_PART = 0.3

# Equal parameters give the same cell, because a library takes each cell name once
CACHE = {}


def mos(kind, w, l, fingers, dummies=False, tie=0.0):
    """One row of thick-oxide fingers with contacted regions and a gate strap.

    Regions alternate source, drain, source from the left. The width w is one
    number, or one per finger. With dummies, one extra finger at each end has
    its gate and outer region tied together on li, and shares its inner region
    with the end source. A tie length above zero runs the met1 of every source
    and dummy region that far below the diffusion, to reach a supply rail.
    """
    if isinstance(w, (list, tuple)):
        widths = tuple(w)
    else:
        widths = (w,) * (fingers if isinstance(fingers, int) and fingers > 0 else 1)
    check_parameters(kind, widths, l, fingers, dummies)
    check_reach(kind, widths, l, tie, dummies)
    gate_widths = with_dummies(widths, dummies)
    key = (kind, widths, l, fingers, dummies, tie)
    if key in CACHE:
        return CACHE[key]

    if len(set(widths)) == 1:
        size = tag(widths[0])
    else:
        digest = zlib.crc32(repr(widths).encode()) % 10000
        size = f"{tag(min(widths))}to{tag(max(widths))}_{digest:04d}"
    name = f"{kind}_w{size}_l{tag(l)}_f{fingers}"
    name += ("_d" if dummies else "") + (f"_t{tag(tie)}" if tie else "")
    cell = gdstk.Cell(name)
    gate_count = len(gate_widths)
    tallest = max(gate_widths)

    # Draw regions and gates from left to right
    regions = []
    gates = []
    li_bottoms = {}
    x = 0.0
    for index in range(gate_count + 1):
        left = gate_widths[index - 1] if index > 0 else None
        right = gate_widths[index] if index < gate_count else None
        height = max(width for width in (left, right) if width is not None)
        if left is not None and right is not None and left != right:
            box = Box(x, 0, x + STEP_REGION, height)
            low = min(left, right)
            rect(cell, "diff", Box(box.x0, 0, box.x1, low))
            if right > left:
                part = Box(box.x1 - STEP_PART, 0, box.x1, height)
            else:
                part = Box(box.x0, 0, box.x0 + STEP_PART, height)
            rect(cell, "diff", part)
            center = part.center[0]
        else:
            box = Box(x, 0, x + REGION, height)
            rect(cell, "diff", box)
            center = box.center[0]
        if dummies and index in (0, gate_count):
            role = "dummy"
        else:
            role = "source" if (index - (1 if dummies else 0)) % 2 == 0 else "drain"
        strip, li_low = column(cell, center, height, tie if role in ("source", "dummy") else 0.0)
        regions.append(Region(index, role, box, strip))
        li_bottoms[index] = li_low
        x = box.x1
        if right is None:
            break
        gate = Box(x, 0, x + l, right)
        rect(cell, "diff", gate)
        gates.append(Gate(index, gate, dummies and index in (0, gate_count - 1)))
        x = gate.x1
    length = x
    diff = Box(0, 0, length, tallest)

    # Run the gate poly up to the strap band
    band = Box(0, tallest + STRAP_GAP, length, tallest + STRAP_GAP + STRAP_HEIGHT)
    for gate in gates:
        rect(cell, "poly", Box(gate.box.x0, -RULES["poly.8"], gate.box.x1, band.y1))
    active = [gate for gate in gates if not gate.dummy]

    # Strap the active gates on poly, li and met1
    strap = Box(active[0].box.x0, band.y0, active[-1].box.x1, band.y1)
    rect(cell, "poly", strap)
    rect(cell, "li", strap)
    rect(cell, "met1", strap)
    licon_y = band.y0 + RULES["licon.8a"]
    inset = RULES["licon.8a"]
    licon_x = spread(strap.x0 + inset, strap.x1 - inset, RULES["licon.1"], LICON_PITCH)
    for x in licon_x:
        rect(cell, "licon", Box(x, licon_y, x + RULES["licon.1"], licon_y + RULES["licon.1"]))
    mcon_y = band.y0 + (STRAP_HEIGHT - RULES["ct.1"]) / 2
    for x in spread(strap.x0 + RULES["m1.5"], strap.x1 - RULES["m1.5"], RULES["ct.1"], MCON_PITCH):
        rect(cell, "mcon", Box(x, mcon_y, x + RULES["ct.1"], mcon_y + RULES["ct.1"]))
    poly_contacts = [licon_x[0], licon_x[-1] + RULES["licon.1"]]

    # Tie each dummy gate to its outer region on li
    half = RULES["licon.1"] / 2
    for gate in gates:
        if not gate.dummy:
            continue
        center = snap_down(gate.box.center[0])
        rect(cell, "licon", Box(center - half, licon_y, center + half, licon_y + RULES["licon.1"]))
        poly_contacts += [center - half, center + half]
        outer = regions[0] if gate.index == 0 else regions[-1]
        rect(cell, "li", Box(outer.x - half, li_bottoms[outer.index], outer.x + half, band.y1))
        if gate.index == 0:
            rect(cell, "li", Box(outer.x - half, band.y0, center + half + RULES["li.5"], band.y1))
        else:
            rect(cell, "li", Box(center - half - RULES["li.5"], band.y0, outer.x + half, band.y1))

    # Open the nitride over every poly contact
    npc = Box(
        min(poly_contacts) - RULES["licon.15"],
        licon_y - RULES["licon.15"],
        max(poly_contacts) + RULES["licon.15"],
        licon_y + RULES["licon.1"] + RULES["licon.15"],
    )
    rect(cell, "npc", npc)

    drawn = Box(0, -max(RULES["poly.8"], tie), length, band.y1)
    implants(cell, kind, diff, drawn)

    width = widths[0] if len(set(widths)) == 1 else widths
    record = Device(kind, width, l, fingers, diff, strap, drawn, regions, gates, cell)
    CACHE[key] = (cell, record)
    return cell, record
