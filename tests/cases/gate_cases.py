"""Matched transistor group cases"""

import math
import os
from dataclasses import dataclass

import gdstk

from fogmatch.mos import mos
from fogmatch.route import horizontal, label, vertical, via_stack
from fogmatch.tech import LAYERS, snap

# Every row is two fingers with a dummy at each end
WIDTH = 2.0
LENGTH = 1.0
FINGERS = 2

# Space between rows side by side, and from one tier of rows to the next
GAP = 1.0
TIER = 6.0

# Gate stubs leave the strap this far either side of its centre, tier 0 to the left
STUB_OFFSET = 0.4

# Gate tracks on met4 above the top tier
TRACK_ROOM = 1.0
TRACK_PITCH = 1.0

# Changes to the cell of one row
NO_LEFT_DUMMY = "no left dummy"
NO_RIGHT_DUMMY = "no right dummy"
UNTIED_RIGHT_DUMMY = "untied right dummy"
THIN_OXIDE = "thin oxide"

MARKERS = {LAYERS[name] for name in ("nsdm", "psdm", "hvntm", "hvi", "nwell", "npc")}


@dataclass
class Row:
    gate: str
    drain: str = None
    column: int = 0
    tier: int = 0
    shift: int = 0
    rise: int = 0
    width: float = WIDTH
    end: str = None
    kind: str = "nfet"
    strapped: bool = True


def row_cell(row):
    """The mos row of a case row, with the change that the row asks for."""
    cell, device = mos(row.kind, row.width, LENGTH, FINGERS, dummies=True)
    if row.end is None:
        return cell, device

    name = f"{cell.name}_{row.end.replace(' ', '_')}"
    altered = cell.copy(name, deep_copy=True)
    active = device.active_gates
    gone = []
    for polygon in altered.polygons:
        layer = polygon.layer, polygon.datatype

        # Take off the thick-oxide marker
        if row.end == THIN_OXIDE and layer == LAYERS["hvi"]:
            gone.append(polygon)
        if layer in MARKERS:
            continue
        (x0, _), (x1, y1) = polygon.bounding_box()

        # Take off the left dummy finger with its outer region
        if row.end == NO_LEFT_DUMMY and x1 <= device.regions[1].box.x0 + 1e-6:
            gone.append(polygon)

        # Take off the right dummy finger with its outer region
        if row.end == NO_RIGHT_DUMMY and x0 >= device.regions[-2].box.x1 - 1e-6:
            gone.append(polygon)

        # Cut the li that ties the right dummy gate to its outer region
        is_li = layer == LAYERS["li"]
        if row.end == UNTIED_RIGHT_DUMMY and is_li and x0 >= active[-1].box.x1 and abs(y1 - device.strap.y1) < 1e-6:
            gone.append(polygon)
    if not gone:
        raise ValueError(f"nothing taken off for {row.end}")
    altered.remove(*gone)
    return altered, device


def column_pitch():
    _, device = mos("nfet", WIDTH, LENGTH, FINGERS, dummies=True)
    return snap(device.diff.width + GAP)


def draw(top, rows):
    """Place the rows, strap their gates up to met4 tracks and their drains to met2 tracks over each tier."""
    pitch = column_pitch()
    tiers = max(row.tier for row in rows) + 1
    gate_nets = sorted({row.gate for row in rows})
    track_y = {net: tiers * TIER + TRACK_ROOM + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    stubs = {net: [] for net in gate_nets}
    drains = {}

    for row in rows:
        cell, device = row_cell(row)
        x = row.column * pitch
        y = row.tier * TIER + row.rise / 1000
        top.add(gdstk.Reference(cell, (x + row.shift / 1000, y)))

        # Take the gate strap up to its net's track
        if row.strapped:
            strap = device.strap.moved(x, y)
            stub_x = snap(strap.center[0] + (2 * row.tier - 1) * STUB_OFFSET)
            strap_y = strap.center[1]
            via_stack(top, stub_x, strap_y, "met1", "met3")
            vertical(top, "met3", stub_x, strap_y - 0.2, track_y[row.gate] + 0.2)
            via_stack(top, stub_x, track_y[row.gate], "met3", "met4")
            stubs[row.gate].append(stub_x)

        if row.drain is not None:
            drains.setdefault(row.tier, {}).setdefault(row.drain, []).extend(
                region.x + x for region in device.drains
            )

    # Run one labelled met4 track a gate net
    for net, xs in stubs.items():
        track = horizontal(top, "met4", min(xs) - 0.3, max(xs) + 0.3, track_y[net])
        label(top, "met4", net, track)

    # Run one drain track a net over each tier
    for tier, nets in drains.items():
        for index, (net, xs) in enumerate(sorted(nets.items())):
            y = snap(tier * TIER + WIDTH * (index + 1) / (len(nets) + 1))
            track = horizontal(top, "met2", min(xs) - 0.3, max(xs) + 0.3, y)
            for x in xs:
                via_stack(top, x, y, "met1", "met2")
            label(top, "met2", net, track)


@dataclass
class Case:
    rows: list
    specs: list
    passes: bool
    text: str
    turned: bool = False


def changed(rows, index, **changes):
    """Copy rows with one of them changed."""
    copied = list(rows)
    fields = {**copied[index].__dict__, **changes}
    copied[index] = Row(**fields)
    return copied


# Four rows side by side, A outside and B inside
ABBA = [Row("A", "DA", 0), Row("B", "DB", 1), Row("B", "DB", 2), Row("A", "DA", 3)]
ABBA_P = [Row(row.gate, row.drain, row.column, kind="pfet") for row in ABBA]

# Two tiers of two rows, A on one diagonal and B on the other
CROSS_QUAD = [Row("A", None, 0, 0), Row("B", None, 1, 0), Row("B", None, 0, 1), Row("A", None, 1, 1)]

# Three groups mirrored about the middle
ABCCBA = [Row(net, None, column) for column, net in enumerate("ABCCBA")]

# Lower each wider row by half its extra width, so that every finger is centred on the same line
WIDE = 2.5
SINK = -round((WIDE - WIDTH) / 2 * 1000)

GATES = ["gate=A", "gate=B"]

CASES = {
    # Passing groups
    "abba_gates": Case(ABBA, GATES, True, "greatest distance 0.000 nm between gate=A and gate=B"),
    "abba_gate_counts": Case(ABBA, ["gate=A:4", "gate=B:4"], True, "ok gate=B: 4 fingers, gate area 8.000 um2"),
    "abba_drains": Case(ABBA, ["drain=DA", "drain=DB"], True, "greatest distance 0.000 nm between drain=DA and drain=DB"),
    "abba_pfet": Case(ABBA_P, GATES, True, "ok gate=A: 4 fingers"),
    "cross_quad": Case(CROSS_QUAD, GATES, True, "2 groups in 4 rows, greatest distance 0.000 nm"),
    # Centroid limit, shifting one A row and then one B row by 9, 10 and 11 nm
    "a_off_4_5_nm": Case(changed(ABBA, 0, shift=9), GATES, True, "greatest distance 4.500 nm"),
    "a_off_5_nm": Case(changed(ABBA, 0, shift=10), GATES, True, "greatest distance 5.000 nm"),
    "a_off_5_5_nm": Case(changed(ABBA, 0, shift=11), GATES, False, "5.500 nm apart, more than 5 nm"),
    "b_off_4_5_nm": Case(changed(ABBA, 1, shift=9), GATES, True, "greatest distance 4.500 nm"),
    "b_off_5_nm": Case(changed(ABBA, 1, shift=10), GATES, True, "greatest distance 5.000 nm"),
    "b_off_5_5_nm": Case(changed(ABBA, 1, shift=11), GATES, False, "5.500 nm apart, more than 5 nm"),
    "cross_quad_off_5_5_nm": Case(
        changed(CROSS_QUAD, 2, shift=-11), GATES, False, "centroids of gate=A and gate=B are 5.500 nm apart"
    ),
    # A moved 4 nm one way and B 2 nm the other, so A and B are 6 nm apart and C lies between
    "three_groups": Case(
        changed(changed(ABCCBA, 0, shift=8), 1, shift=-4),
        ["gate=A", "gate=B", "gate=C"],
        False,
        "greatest distance 6.000 nm between gate=A and gate=B",
    ),
    "three_groups_reversed": Case(
        changed(changed(ABCCBA, 0, shift=8), 1, shift=-4),
        ["gate=C", "gate=A", "gate=B"],
        False,
        "greatest distance 6.000 nm between gate=A and gate=B",
    ),
    # Dummies
    "no_left_dummy": Case(changed(ABBA, 0, end=NO_LEFT_DUMMY), GATES, False, "no dummy at the left end"),
    "no_right_dummy": Case(changed(ABBA, 3, end=NO_RIGHT_DUMMY), GATES, False, "no dummy at the right end"),
    "untied_dummy": Case(
        changed(ABBA, 3, end=UNTIED_RIGHT_DUMMY), GATES, False, "is on neither of its diffusion terminals"
    ),
    # Rows turned a quarter turn anticlockwise, so that the left end comes to the bottom
    "abba_turned": Case(ABBA, GATES, True, "2 groups in 4 rows, greatest distance 0.000 nm", turned=True),
    "no_left_dummy_turned": Case(
        changed(ABBA, 0, end=NO_LEFT_DUMMY), GATES, False, "no dummy at the bottom end", turned=True
    ),
    # Sizes
    "count_wrong": Case(ABBA, ["gate=A:4", "gate=B:3"], False, "FAIL gate=B: 4 fingers, expected 3"),
    "a_wider": Case(
        changed(changed(ABBA, 0, width=WIDE, rise=SINK), 3, width=WIDE, rise=SINK),
        GATES,
        False,
        "gate areas differ (gate=A 10.000 um2, gate=B 8.000 um2)",
    ),
    "b_wider": Case(
        changed(changed(ABBA, 1, width=WIDE, rise=SINK), 2, width=WIDE, rise=SINK),
        GATES,
        False,
        "gate areas differ (gate=A 8.000 um2, gate=B 10.000 um2)",
    ),
    "a_wider_with_counts": Case(
        changed(changed(ABBA, 0, width=WIDE, rise=SINK), 3, width=WIDE, rise=SINK),
        ["gate=A:4", "gate=B:4"],
        True,
        "ok gate=A: 4 fingers, gate area 10.000 um2",
    ),
    "one_wide_row": Case(
        changed(ABBA, 0, width=WIDE, rise=SINK),
        ["gate=A:4", "gate=B:4"],
        False,
        "centroids of gate=A and gate=B are",
    ),
    # Membership
    "thin_oxide_row": Case(
        changed(ABBA, 3, end=THIN_OXIDE), GATES, False, "gate areas differ (gate=A 4.000 um2, gate=B 8.000 um2)"
    ),
    "unstrapped_row": Case(
        changed(ABBA, 3, strapped=False), GATES, False, "gate areas differ (gate=A 4.000 um2, gate=B 8.000 um2)"
    ),
    "finger_in_two_groups": Case(
        ABBA, ["gate=A", "gate=B", "drain=DA"], False, "belongs to both gate=A and drain=DA"
    ),
    "unknown_net": Case(ABBA, ["gate=A", "gate=Z"], False, "FAIL gate=Z: not found in unknown_net"),
    "net_without_fingers": Case(
        ABBA, ["gate=A", "drain=A"], False, "FAIL drain=A: no thick-oxide finger has a diffusion terminal on it"
    ),
    "no_fingers": Case([], GATES, False, "FAIL gate=A: no thick-oxide finger has its gate on it"),
}


def write(name, folder):
    """Draw one case into folder and return the file path. The top cell is named after the case."""
    case = CASES[name]
    library = gdstk.Library()
    top = gdstk.Cell(name)
    if case.turned:
        inner = gdstk.Cell(f"{name}_unturned")
        draw(inner, case.rows)
        top.add(gdstk.Reference(inner, rotation=math.pi / 2))
    elif case.rows:
        draw(top, case.rows)
    else:
        # Leave labelled met4 with no transistor under it
        for index, net in enumerate(["A", "B"]):
            label(top, "met4", net, horizontal(top, "met4", 0, 5, index * TRACK_PITCH))
    library.add(top, *top.dependencies(True))
    path = os.path.join(folder, f"{name}.gds")
    library.write_gds(path)
    return path
