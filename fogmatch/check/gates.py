"""Centroid check of thick-oxide fingers"""

from dataclasses import dataclass

import klayout.db as db

from fogmatch.check.common import (
    WIRES,
    CentroidReport,
    NetResult,
    Plate,
    RowResult,
    connect_via3,
    flat_region,
    inner_point,
    judge_spread,
    load_top,
    net_names,
    plate,
    position,
)
from fogmatch.tech import LABELS, LAYERS, PINS

# Conductors from diffusion and poly up to met4, and the cuts between each pair
CONDUCTORS = ["sd", "poly", "tap", "li"] + WIRES
CUTS = {
    "licon": (["sd", "poly", "tap"], "li"),
    "mcon": (["li"], "met1"),
    "via": (["met1"], "met2"),
    "via2": (["met2"], "met3"),
}
LABELLED_METALS = ["li"] + WIRES


@dataclass
class Finger:
    x: float
    y: float
    area: int
    gate: Plate
    terminals: list
    island: int

    @property
    def tied(self):
        """Tell whether the gate is on the net of one of its own diffusion terminals."""
        for terminal in self.terminals:
            if terminal.net == self.gate.net or terminal.names & self.gate.names:
                return True
        return False

    def on(self, spec):
        if spec.kind == "gate":
            return spec.name in self.gate.names
        return any(spec.name in terminal.names for terminal in self.terminals)


@dataclass
class FingerSet:
    fingers: list
    islands: list
    names: set
    dbu: float

    def where(self, finger):
        return f"finger at ({finger.x * self.dbu:.3f}, {finger.y * self.dbu:.3f})"


def area_center(polygon):
    """Centre of area of a polygon, holes taken out, in database units."""
    origin = polygon.bbox().p1
    total = moment_x = moment_y = 0.0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for index, points in enumerate(contours):
        twice = along_x = along_y = 0.0
        points = [(point.x - origin.x, point.y - origin.y) for point in points]
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            twice += cross
            along_x += (x0 + x1) * cross
            along_y += (y0 + y1) * cross

        # Take the hull in and the holes out, whatever their orientation
        sign = (1 if index == 0 else -1) * (1 if twice > 0 else -1)
        total += sign * twice
        moment_x += sign * along_x
        moment_y += sign * along_y
    return origin.x + moment_x / (3 * total), origin.y + moment_y / (3 * total)


def device_nets(layout, top):
    """Extract the nets of a flat cell from diffusion and poly up to met4, with their labels."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = ["diff", "poly", "tap", "li"] + WIRES + list(CUTS) + ["via3", "capm"]
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in drawn}

    # Split diffusion into source and drain pieces at the gates
    layers["sd"] = layers["diff"] - layers["poly"]
    extractor.register(layers["sd"], "sd")

    for name in CONDUCTORS + list(CUTS) + ["capm"]:
        extractor.connect(layers[name])
    for cut, (belows, above) in CUTS.items():
        for below in belows:
            extractor.connect(layers[below], layers[cut])
        extractor.connect(layers[cut], layers[above])

    connect_via3(extractor, layers)

    # Attach labels from the label and pin datatypes
    for name in LABELLED_METALS:
        for kind, table in (("label", LABELS), ("pin", PINS)):
            texts = extractor.make_text_layer(layout.layer(*table[name]), f"{name}_{kind}")
            extractor.connect(layers[name], texts)
    extractor.extract_netlist()
    return extractor, layers


def thick_oxide_fingers(path, top_name, report):
    report(f"centroid: reading {path}")
    layout, top = load_top(path, top_name)

    report(f"centroid: flattening {top_name}")
    top.flatten(True)
    flat = {name: flat_region(layout, top, name) for name in ("diff", "poly", "hvi")}
    gates = (flat["poly"] & flat["diff"]).overlapping(flat["hvi"])
    pieces = list((flat["diff"] - flat["poly"]).each())
    islands = list(flat["diff"].each())

    report("centroid: extracting nets")
    extractor, layers = device_nets(layout, top)
    names = net_names(extractor)

    # Probe the gate and both diffusion terminals of every finger
    fingers = []
    for gate in gates.each():
        area = gate.area()
        x, y = area_center(gate)
        point = inner_point(gate)
        gate_net = plate(extractor.probe_net(layers["poly"], point))
        box = gate.bbox()
        touching = db.Region([piece for piece in pieces if piece.bbox().touches(box)])
        terminals = []
        for piece in touching.interacting(db.Region(gate)).each():
            net = plate(extractor.probe_net(layers["sd"], inner_point(piece)))
            if net is not None:
                terminals.append(net)
        island = next(index for index, island in enumerate(islands) if island.inside(point))
        fingers.append(Finger(x, y, area, gate_net, terminals, island))

    fingers.sort(key=lambda finger: (finger.y, finger.x))
    report(f"centroid: {len(fingers)} thick-oxide fingers on {len({finger.island for finger in fingers})} diffusions")
    return FingerSet(fingers, islands, names, layout.dbu)


def row_problems(ends, joined_by, found):
    """Say which ends of a row lack a dummy."""
    problems = []
    for side, finger in ends:
        joined = joined_by.get(id(finger))
        if joined:
            reason = f"its end {found.where(finger)} is in {' and '.join(joined)}"
        elif not finger.tied:
            reason = f"the gate of its end {found.where(finger)} is on neither of its diffusion terminals"
        else:
            continue
        problems.append(f"no dummy at the {side} end ({reason})")
    return problems


def gate_centroid(path, top_name, group, report, gate=None):
    found = thick_oxide_fingers(path, top_name, report)
    dbu = found.dbu
    results = CentroidReport(rows=[])

    # Keep only the fingers on the gate net, when one is given
    candidates = found.fingers
    if gate is not None:
        candidates = [finger for finger in found.fingers if gate in finger.gate.names]
        report(f"centroid: {len(candidates)} fingers have their gate on {gate}")
        if gate not in found.names:
            results.problems.append(f"gate net {gate} not found in {top_name}")
        elif not candidates:
            results.problems.append(f"no thick-oxide finger has its gate on {gate}")

    # Sort fingers into the groups
    members = {spec.title: [] for spec in group}
    joined_by = {}
    for finger in candidates:
        joined = [spec.title for spec in group if finger.on(spec)]
        joined_by[id(finger)] = joined
        for title in joined:
            members[title].append(finger)
        if len(joined) > 1:
            results.problems.append(f"{found.where(finger)} belongs to both {' and '.join(joined)}")

    # Count each group's fingers and place its centroid, each finger weighted by its gate area
    centroids = {}
    for spec in group:
        fingers = members[spec.title]
        net = NetResult(spec.name, len(fingers), kind=spec.kind)
        results.nets.append(net)
        if spec.name not in found.names:
            net.problem = f"not found in {top_name}"
            continue
        if not fingers:
            terminal = "its gate" if spec.kind == "gate" else "a diffusion terminal"
            net.problem = f"no thick-oxide finger has {terminal} on it"
            continue

        area = sum(finger.area for finger in fingers)
        x = sum(finger.x * finger.area for finger in fingers) / area
        y = sum(finger.y * finger.area for finger in fingers) / area
        centroids[spec.title] = x, y
        net.x, net.y, net.area = x * dbu, y * dbu, area * dbu * dbu
        report(f"centroid: {spec.title} has {len(fingers)} fingers, centroid ({net.x:.4f}, {net.y:.4f})")
        if spec.count is not None and len(fingers) != spec.count:
            net.problem = f"{len(fingers)} fingers, expected {spec.count}"

    # Compare the gate areas of groups given without a count
    free = [(net, members[spec.title]) for spec, net in zip(group, results.nets) if spec.count is None and net.count]
    if len({sum(finger.area for finger in fingers) for _, fingers in free}) > 1:
        areas = ", ".join(f"{net.title} {net.area:.3f} um2" for net, _ in free)
        results.problems.append(f"gate areas differ ({areas})")

    # Look for a dummy at both ends of every row that holds a finger of a group
    grouped = {finger.island for fingers in members.values() for finger in fingers}
    for index in sorted(grouped, key=lambda index: position(found.islands[index])):
        row = [finger for finger in found.fingers if finger.island == index]
        box = found.islands[index].bbox()
        if len(row) > 1:
            wide = max(finger.x for finger in row) - min(finger.x for finger in row)
            tall = max(finger.y for finger in row) - min(finger.y for finger in row)
        else:
            wide, tall = box.width(), box.height()
        if wide >= tall:
            row.sort(key=lambda finger: finger.x)
            ends = [("left", row[0]), ("right", row[-1])]
        else:
            row.sort(key=lambda finger: finger.y)
            ends = [("bottom", row[0]), ("top", row[-1])]
        center = box.center()
        results.rows.append(
            RowResult(center.x * dbu, center.y * dbu, len(row), row_problems(ends, joined_by, found))
        )
    report(f"centroid: {len(results.rows)} rows hold fingers of the groups")

    judge_spread(results, centroids, dbu, report, "groups have fingers")
    return results
