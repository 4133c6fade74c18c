"""Dummy ring check"""

from fogmatch.check.common import Finding, Report, mim_array, progress

# Widest gap, in um, across which a neighbouring unit still shields a side of a signal unit
DUMMY_GAP = 10.0

SIDES = ["left", "bottom", "right", "top"]


def facing(box, other, side):
    """Gap from a side of box to other, and the stretch of other along that side."""
    if side == "left":
        return box.left - other.right, (other.bottom, other.top)
    if side == "right":
        return other.left - box.right, (other.bottom, other.top)
    if side == "bottom":
        return box.bottom - other.top, (other.left, other.right)
    return other.bottom - box.top, (other.left, other.right)


def side_extent(box, side):
    return (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)


def bare_spans(box, side, spans):
    start, stop = side_extent(box, side)
    bare = []
    reached = start
    for low, high in sorted(spans):
        if low > reached:
            bare.append((reached, min(low, stop)))
        reached = max(reached, high)
        if reached >= stop:
            break
    if reached < stop:
        bare.append((reached, stop))
    return [(low, high) for low, high in bare if high > low]


def side_problem(unit, units, side, reach, dbu):
    start, stop = side_extent(unit.box, side)
    spans = []
    for other in units:
        if other is unit:
            continue
        gap, (low, high) = facing(unit.box, other.box, side)
        if 0 <= gap <= reach and low < stop and high > start:
            spans.append((low, high))

    if not spans:
        return f"{side} side bare (no unit within {DUMMY_GAP:g} um)"
    bare = bare_spans(unit.box, side, spans)
    if not bare:
        return None
    axis = "y" if side in ("left", "right") else "x"
    stretches = ", ".join(f"{low * dbu:.3f} to {high * dbu:.3f}" for low, high in bare)
    return f"{side} side bare at {axis} {stretches}"


def dummy_ring(path, top_name, report=progress):
    """Judge every signal unit of a MIM array for neighbours on all four sides."""
    array = mim_array(path, top_name, "dummy ring", report)
    units = array.units
    if units:
        empty = f"no signal unit among {len(units)} MIM units"
    else:
        empty = "no MIM unit (capm 89/44)"
    results = Report("dummy ring", top_name, empty, noun="signal units")

    reach = round(DUMMY_GAP / array.dbu)
    for unit in units:
        if not unit.signal:
            continue
        problems = [side_problem(unit, units, side, reach, array.dbu) for side in SIDES]
        problems = [problem for problem in problems if problem]
        if unit.bottom is None:
            problems.insert(0, "no met3 under its capm")
        x, y = array.center_um(unit)
        results.findings.append(Finding(unit.describe(), x, y, ", ".join(problems) or None))
    return results
