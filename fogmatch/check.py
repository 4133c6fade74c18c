"""Layout checks"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from fogmatch.tech import LABELS, LAYERS, PINS

GDS_HEADER = b"\x00\x06\x00\x02"

# Hull edges shorter than this need no contact of their own
MIN_CONTACTED_SIDE = 2.0


class InputError(Exception):
    """The layout or its top cell cannot be read."""


@dataclass
class Finding:
    kind: str
    x: float
    y: float
    problem: str = None

    @property
    def ok(self):
        return self.problem is None


@dataclass
class Report:
    title: str
    top: str
    empty: str
    noun: str = "devices"
    findings: list = field(default_factory=list)

    @property
    def failed(self):
        return [finding for finding in self.findings if not finding.ok]

    @property
    def passed(self):
        return bool(self.findings) and not self.failed

    def lines(self):
        if not self.findings:
            return [
                f"{self.title}: FAIL {self.empty} in {self.top}, nothing to judge",
                f"{self.title}: 0 {self.noun}, nothing to judge",
            ]
        lines = []
        for finding in self.findings:
            where = f"{finding.kind} at ({finding.x:.3f}, {finding.y:.3f})"
            if finding.ok:
                lines.append(f"{self.title}: ok {where}")
            else:
                lines.append(f"{self.title}: FAIL {where}: {finding.problem}")
        lines.append(f"{self.title}: {len(self.findings)} {self.noun}, {len(self.failed)} failed")
        return lines


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Layout access

def load_top(path, top_name):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise InputError(f"no cell {top_name} in {path} (top cells: {names})")
    return layout, top


def flat_region(layout, top, name):
    layer_index = layout.find_layer(*LAYERS[name])
    if layer_index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(layer_index))
    region.merge()
    return region


# Guard ring

@dataclass
class RingKind:
    device: str
    name: str
    article: str


RING_KINDS = {
    "nfet": RingKind("nfet", "p+ ring", "a"),
    "pfet": RingKind("pfet", "n+ ring in nwell", "an"),
}


def interior(ring):
    hull = db.Polygon(list(ring.each_point_hull()))
    return db.Region(hull) - db.Region(ring)


def encloses(ring, diffusion):
    if ring.holes() == 0 or not diffusion.bbox().inside(ring.bbox()):
        return False
    return not db.Region(diffusion).inside(interior(ring)).is_empty()


def describe_ring(ring, layers):
    ring_region = db.Region(ring)
    if (ring_region - layers["psdm"]).is_empty():
        implant, article = "p+", "a"
    elif (ring_region - layers["nsdm"]).is_empty():
        implant, article = "n+", "an"
    elif (ring_region & (layers["psdm"] + layers["nsdm"])).is_empty():
        implant, article = "unimplanted", "an"
    else:
        implant, article = "partly implanted", "a"

    if (ring_region & layers["nwell"]).is_empty():
        well = ""
    elif (ring_region - layers["nwell"]).is_empty():
        well = " in nwell"
    else:
        well = " across the nwell edge"
    return f"{article} {implant} ring{well}"


def contact_problem(ring, layers, dbu, kind):
    ring_region = db.Region(ring)
    contacts = layers["licon"].inside(ring_region)
    if contacts.is_empty():
        return f"the {kind.name} around it has no licon"
    covered = contacts.inside(layers["li"])
    if covered.is_empty():
        return f"the licon on the {kind.name} around it has no li over it"

    # Take the ring width from its area, exact for a rectangular ring
    width = max(1, round(2 * ring.area() / ring.perimeter()))

    # Trim each side band by one ring width at both ends so that corner contacts count for no side
    sides = [edge for edge in ring.each_edge(0) if edge.length() * dbu > MIN_CONTACTED_SIDE]
    without_licon = 0
    without_li = 0
    for edge in sides:
        band = db.Edges(edge).extended(-width, -width, 0, 2 * width, False)
        if contacts.overlapping(band).is_empty():
            without_licon += 1
        elif covered.overlapping(band).is_empty():
            without_li += 1

    problems = []
    if without_licon:
        problems.append(f"no licon on {without_licon} of {len(sides)} sides")
    if without_li:
        problems.append(f"no li over the licon on {without_li} of {len(sides)} sides")
    if problems:
        return f"the {kind.name} around it has " + " and ".join(problems)
    return None


def judge_device(diffusion, kind, rings, layers, dbu):
    # Accept any contacted ring of the right kind
    right = rings[kind.device]
    closed = [ring for ring in right if encloses(ring, diffusion)]
    if closed:
        problems = [contact_problem(ring, layers, dbu, kind) for ring in closed]
        if None in problems:
            return None
        return problems[0]

    # Say why it is not enclosed
    if not db.Region(diffusion).overlapping(db.Region(right)).is_empty():
        return f"not inside a closed {kind.name} (its diffusion runs across the ring)"

    other = [ring for ring in rings["any"] if encloses(ring, diffusion)]
    if other:
        return f"inside {describe_ring(other[0], layers)}, not {kind.article} {kind.name}"

    if any(diffusion.bbox().inside(ring.bbox()) for ring in right):
        return f"not inside a closed {kind.name} (the ring around it is open)"
    return f"not inside a closed {kind.name}"


def position(polygon):
    center = polygon.bbox().center()
    return center.y, center.x


def guard_ring(path, top_name, report=progress):
    """Judge every thick-oxide device in a layout for its guard ring."""
    report(f"guard ring: reading {path}")
    layout, top = load_top(path, top_name)
    dbu = layout.dbu

    report(f"guard ring: flattening {top_name}")
    layers = {name: flat_region(layout, top, name) for name in LAYERS}

    # Find thick-oxide gates and their diffusion
    gates = (layers["poly"] & layers["diff"]) & layers["hvi"]
    devices = list(layers["diff"].interacting(gates))

    # Sort tap into p+ rings outside nwell and n+ rings in nwell
    rings = {
        "nfet": list((layers["tap"] & layers["psdm"]) - layers["nwell"]),
        "pfet": list((layers["tap"] & layers["nsdm"]) & layers["nwell"]),
        "any": list(layers["tap"]),
    }
    report(
        f"guard ring: {len(devices)} thick-oxide devices, "
        f"{len(rings['nfet'])} p+ and {len(rings['pfet'])} n+ tap shapes"
    )

    # Classify each device by its gates
    results = Report("guard ring", top_name, "no thick-oxide device (poly over diff under hvi)")
    for diffusion in sorted(devices, key=position):
        center = diffusion.bbox().center()
        device_gates = gates & db.Region(diffusion)
        if (device_gates & layers["nwell"]).is_empty():
            kind = RING_KINDS["nfet"]
        elif (device_gates - layers["nwell"]).is_empty():
            kind = RING_KINDS["pfet"]
        else:
            results.findings.append(
                Finding("device", center.x * dbu, center.y * dbu, "its gates cross the nwell edge")
            )
            continue

        # Judge the device against the rings
        problem = judge_device(diffusion, kind, rings, layers, dbu)
        results.findings.append(Finding(kind.device, center.x * dbu, center.y * dbu, problem))
    return results


# MIM unit arrays

# Greatest distance allowed between the centroids of two nets of one group, in nm
CENTROID_LIMIT = 5.0

# Widest gap, in um, across which a neighbouring unit still shields a side of a signal unit
DUMMY_GAP = 10.0

# Wires and the vias between them, met1 up to met4
WIRES = ["met1", "met2", "met3", "met4"]
VIAS = {"via": ("met1", "met2"), "via2": ("met2", "met3")}
LABELLED = ["met2", "met3", "met4"]

SIDES = ["left", "bottom", "right", "top"]


@dataclass(frozen=True)
class Plate:
    net: int
    label: str
    names: frozenset


@dataclass
class Unit:
    box: db.Box
    top: Plate
    bottom: Plate

    @property
    def signal(self):
        if self.bottom is None:
            return True

        # Plates on two islands that carry one label are on one net, joined above this cell
        return self.top.net != self.bottom.net and not self.top.names & self.bottom.names

    @property
    def names(self):
        names = set(self.top.names)
        if self.bottom is not None:
            names |= self.bottom.names
        return names

    @property
    def center(self):
        return (self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2

    def describe(self):
        bottom = self.bottom.label if self.bottom else "no met3"
        return f"unit {self.top.label} over {bottom}"


@dataclass
class MimArray:
    units: list
    names: set
    dbu: float

    def where(self, unit):
        x, y = self.center_um(unit)
        return f"{unit.describe()} at ({x:.3f}, {y:.3f})"

    def center_um(self, unit):
        x, y = unit.center
        return x * self.dbu, y * self.dbu


def plate(net):
    if net is None:
        return None

    # klayout joins the labels of one net with commas
    names = frozenset(net.name.split(",")) if net.name else frozenset()
    return Plate(net.cluster_id, net.expanded_name(), names)


def inner_point(polygon):
    """A point inside the polygon, also when it is not a rectangle."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def connect_via3(extractor, layers):
    """Split via3 into top-plate contacts and met3 to met4 vias, because capm and met3 are not connected."""
    top_plate_via = layers["via3"] & layers["capm"]
    met3_via = layers["via3"] - layers["capm"]
    extractor.register(top_plate_via, "via3_capm")
    extractor.register(met3_via, "via3_met3")
    for via, below in ((top_plate_via, "capm"), (met3_via, "met3")):
        extractor.connect(via)
        extractor.connect(layers[below], via)
        extractor.connect(via, layers["met4"])


def mim_array(path, top_name, title, report):
    report(f"{title}: reading {path}")
    layout, top = load_top(path, top_name)

    report(f"{title}: flattening {top_name}")
    top.flatten(True)
    capm = flat_region(layout, top, "capm")

    # Join wires, vias and labels
    report(f"{title}: extracting nets")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {
        name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
        for name in WIRES + list(VIAS) + ["via3", "capm"]
    }
    for name in WIRES + list(VIAS) + ["capm"]:
        extractor.connect(layers[name])
    for via, (below, above) in VIAS.items():
        extractor.connect(layers[below], layers[via])
        extractor.connect(layers[via], layers[above])

    connect_via3(extractor, layers)

    for name in LABELLED:
        texts = extractor.make_text_layer(layout.layer(*LABELS[name]), f"{name}_label")
        extractor.connect(layers[name], texts)
    extractor.extract_netlist()

    # Collect the labels of every net
    names = set()
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            if net.name:
                names |= set(net.name.split(","))

    # Probe both plates of each unit
    units = []
    for polygon in sorted(capm.each(), key=position):
        point = inner_point(polygon)
        top_plate = plate(extractor.probe_net(layers["capm"], point))
        bottom_plate = plate(extractor.probe_net(layers["met3"], point))
        units.append(Unit(polygon.bbox(), top_plate, bottom_plate))

    signal = sum(unit.signal for unit in units)
    report(f"{title}: {len(units)} MIM units, {signal} signal and {len(units) - signal} dummies")
    return MimArray(units, names, layout.dbu)


# Centroid

# Transistor group kinds, by the terminal that puts a finger in the group
GROUP_KINDS = ("gate", "drain")


@dataclass
class NetSpec:
    name: str
    count: int = None
    kind: str = None

    @property
    def title(self):
        return self.name if self.kind is None else f"{self.kind}={self.name}"


def parse_net(text):
    kind, equals, net = text.partition("=")
    if equals:
        if kind not in GROUP_KINDS or not net or net.startswith(":"):
            raise ValueError(f"{text} is not gate=NET[:COUNT] or drain=NET[:COUNT]")
        spec = parse_net(net)
        spec.kind = kind
        return spec

    name, colon, count = text.rpartition(":")
    if not colon:
        return NetSpec(text)
    if not name or not count.isdigit() or int(count) < 1:
        raise ValueError(f"{text} is not NET or NET:COUNT with a positive COUNT")
    return NetSpec(name, int(count))


@dataclass
class NetResult:
    name: str
    count: int = 0
    x: float = None
    y: float = None
    problem: str = None
    kind: str = None
    area: float = None

    @property
    def title(self):
        return f"net {self.name}" if self.kind is None else f"{self.kind}={self.name}"


@dataclass
class RowResult:
    x: float
    y: float
    fingers: int
    problems: list = field(default_factory=list)


@dataclass
class CentroidReport:
    nets: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    distance: float = None
    pair: tuple = None
    rows: list = None

    @property
    def failed(self):
        rows = [problem for row in self.rows or [] for problem in row.problems]
        return [net for net in self.nets if net.problem] + rows + self.problems

    @property
    def passed(self):
        return self.distance is not None and not self.failed

    def lines(self):
        lines = []
        for net in self.nets:
            if net.problem:
                lines.append(f"centroid: FAIL {net.title}: {net.problem}")
            elif net.kind is None:
                lines.append(f"centroid: ok net {net.name}: {net.count} units, centroid ({net.x:.4f}, {net.y:.4f})")
            else:
                lines.append(
                    f"centroid: ok {net.title}: {net.count} fingers, gate area {net.area:.3f} um2, "
                    f"centroid ({net.x:.4f}, {net.y:.4f})"
                )
        for row in self.rows or []:
            where = f"row at ({row.x:.3f}, {row.y:.3f})"
            if row.problems:
                lines += [f"centroid: FAIL {where}: {problem}" for problem in row.problems]
            else:
                lines.append(f"centroid: ok {where}: {row.fingers} fingers, a dummy at both ends")
        lines += [f"centroid: FAIL {problem}" for problem in self.problems]

        if self.distance is None:
            spread = "no distance"
        else:
            spread = f"greatest distance {self.distance:.3f} nm between {self.pair[0]} and {self.pair[1]}"
        problems = len(self.failed)
        if self.rows is None:
            counted = f"{len(self.nets)} nets"
        else:
            counted = f"{len(self.nets)} groups in {len(self.rows)} row{'' if len(self.rows) == 1 else 's'}"
        lines.append(f"centroid: {counted}, {spread}, {problems} problem{'' if problems == 1 else 's'}")
        return lines


def judge_spread(results, centroids, dbu, report, nothing):
    """Find the two centroids farthest apart and hold them to the limit."""
    found = list(centroids)
    for index, first in enumerate(found):
        for second in found[index + 1:]:
            (x0, y0), (x1, y1) = centroids[first], centroids[second]
            distance = math.hypot(x1 - x0, y1 - y0) * dbu * 1000
            if results.distance is None or distance > results.distance:
                results.distance = distance
                results.pair = first, second

    if results.distance is None:
        results.problems.append(f"fewer than two {nothing}, so no distance can be judged")
        return
    first, second = results.pair
    report(f"centroid: greatest distance {results.distance:.3f} nm, between {first} and {second}")

    # Round off float noise so that exactly 5 nm passes
    if round(results.distance, 6) > CENTROID_LIMIT:
        apart = f"{results.distance:.3f} nm apart, more than {CENTROID_LIMIT:g} nm"
        results.problems.append(f"centroids of {first} and {second} are {apart}")


def centroid(path, top_name, group, report=progress, gate=None):
    """Judge one matched group of MIM nets or transistor groups for equal sizes and a common centroid.

    With gate, drain= groups take only the fingers whose gate is on that net,
    so that the cascodes above a mirror, whose sources share the mirror
    drains, stay out of the groups.
    """
    group = [parse_net(spec) if isinstance(spec, str) else spec for spec in group]
    titles = [spec.title for spec in group]
    if len(group) < 2:
        raise InputError("a matched group needs at least two nets")
    if len(set(titles)) < len(titles):
        raise InputError(f"a net is named twice in {' '.join(titles)}")
    if len({spec.kind is None for spec in group}) > 1:
        raise InputError(f"MIM nets and gate= or drain= groups cannot be mixed ({' '.join(titles)})")
    if gate is not None and any(spec.kind != "drain" for spec in group):
        raise InputError(f"a gate net ({gate}) narrows drain= groups only, not {' '.join(titles)}")
    if group[0].kind is not None:
        return gate_centroid(path, top_name, group, report, gate)
    names = [spec.name for spec in group]

    array = mim_array(path, top_name, "centroid", report)
    dbu = array.dbu
    results = CentroidReport()

    # Sort signal units into the group's nets
    members = {name: [] for name in names}
    for unit in array.units:
        if not unit.signal:
            continue
        joined = [name for name in names if name in unit.names]
        for name in joined:
            members[name].append(unit)
        if len(joined) > 1:
            results.problems.append(f"{array.where(unit)} belongs to both {' and '.join(joined)}")
        if joined and unit.bottom is None:
            results.problems.append(f"{array.where(unit)} has no met3 under its capm")

    # Count each net's units and place its centroid
    centroids = {}
    for spec in group:
        units = members[spec.name]
        net = NetResult(spec.name, len(units))
        results.nets.append(net)
        if spec.name not in array.names:
            net.problem = f"not found in {top_name}"
            continue
        if not units:
            net.problem = "no signal unit has a plate on it"
            continue

        x = sum(unit.center[0] for unit in units) / len(units)
        y = sum(unit.center[1] for unit in units) / len(units)
        centroids[spec.name] = x, y
        net.x, net.y = x * dbu, y * dbu
        report(f"centroid: net {spec.name} has {len(units)} units, centroid ({net.x:.4f}, {net.y:.4f})")
        if spec.count is not None and len(units) != spec.count:
            net.problem = f"{len(units)} units, expected {spec.count}"

    # Compare the counts of nets given without a count
    free = [net for spec, net in zip(group, results.nets) if spec.count is None and net.count]
    if len({net.count for net in free}) > 1:
        counts = ", ".join(f"{net.name} {net.count}" for net in free)
        results.problems.append(f"unit counts differ ({counts})")

    judge_spread(results, centroids, dbu, report, "nets have units")
    return results


# Transistor fingers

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
    names = set()
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            if net.name:
                names |= set(net.name.split(","))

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


# Dummy ring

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


# Command line

def run_guard_ring(arguments):
    return guard_ring(arguments.gds, arguments.top)


def run_centroid(arguments):
    return centroid(arguments.gds, arguments.top, arguments.nets, gate=arguments.gate)


def run_dummy_ring(arguments):
    return dummy_ring(arguments.gds, arguments.top)


def net_argument(text):
    try:
        return parse_net(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def add_nets(subparser):
    subparser.add_argument(
        "nets",
        nargs="+",
        type=net_argument,
        metavar="SPEC",
        help=(
            "at least two nets of one matched group, either MIM nets as NET[:COUNT] or transistor groups as "
            "gate=NET[:COUNT] and drain=NET[:COUNT]; with COUNT, the net must have exactly that many units or fingers"
        ),
    )
    subparser.add_argument(
        "--gate",
        metavar="NET",
        help="count only the fingers whose gate is on NET in drain= groups, to leave out cascodes above a mirror",
    )


CHECKS = {
    "guard-ring": (
        run_guard_ring,
        "every thick-oxide device sits in a closed, contacted ring of its own kind",
        None,
    ),
    "centroid": (
        run_centroid,
        f"the MIM nets or transistor groups of a matched group have equal sizes and centroids within "
        f"{CENTROID_LIMIT:g} nm, and every row of fingers has a dummy at both ends",
        add_nets,
    ),
    "dummy-ring": (
        run_dummy_ring,
        f"every signal MIM unit has units within {DUMMY_GAP:g} um along all four sides",
        None,
    ),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogmatch.check", description="fogmatch layout checks")
    subparsers = parser.add_subparsers(dest="check", required=True)
    for name, (runner, summary, add_arguments) in CHECKS.items():
        subparser = subparsers.add_parser(name, help=summary, description=summary)
        subparser.add_argument("gds", help="GDS file")
        subparser.add_argument("top", help="top cell name")
        if add_arguments:
            add_arguments(subparser)
        subparser.set_defaults(runner=runner)
    arguments = parser.parse_args(argv)

    try:
        results = arguments.runner(arguments)
    except InputError as error:
        print(f"{arguments.check.replace('-', ' ')}: ERROR {error}", file=sys.stderr, flush=True)
        return 2

    for line in results.lines():
        print(line, flush=True)
    return 0 if results.passed else 1


if __name__ == "__main__":
    sys.exit(main())
