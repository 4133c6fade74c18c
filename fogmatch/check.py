"""Layout checks"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from fogmatch.tech import LABELS, LAYERS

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

    # Split via3 into top-plate contacts and met3 to met4 vias, because capm and met3 are not connected
    top_plate_via = layers["via3"] & layers["capm"]
    met3_via = layers["via3"] - layers["capm"]
    extractor.register(top_plate_via, "via3_capm")
    extractor.register(met3_via, "via3_met3")
    for via, below in ((top_plate_via, "capm"), (met3_via, "met3")):
        extractor.connect(via)
        extractor.connect(layers[below], via)
        extractor.connect(via, layers["met4"])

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

@dataclass
class NetSpec:
    name: str
    count: int = None


def parse_net(text):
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


@dataclass
class CentroidReport:
    nets: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    distance: float = None
    pair: tuple = None

    @property
    def failed(self):
        return [net for net in self.nets if net.problem] + self.problems

    @property
    def passed(self):
        return self.distance is not None and not self.failed

    def lines(self):
        lines = []
        for net in self.nets:
            if net.problem:
                lines.append(f"centroid: FAIL net {net.name}: {net.problem}")
            else:
                lines.append(f"centroid: ok net {net.name}: {net.count} units, centroid ({net.x:.4f}, {net.y:.4f})")
        lines += [f"centroid: FAIL {problem}" for problem in self.problems]

        if self.distance is None:
            spread = "no distance"
        else:
            spread = f"greatest distance {self.distance:.3f} nm between {self.pair[0]} and {self.pair[1]}"
        problems = len(self.failed)
        lines.append(f"centroid: {len(self.nets)} nets, {spread}, {problems} problem{'' if problems == 1 else 's'}")
        return lines


def centroid(path, top_name, group, report=progress):
    """Judge one matched group of nets for equal unit counts and a common centroid."""
    group = [parse_net(spec) if isinstance(spec, str) else spec for spec in group]
    names = [spec.name for spec in group]
    if len(group) < 2:
        raise InputError("a matched group needs at least two nets")
    if len(set(names)) < len(names):
        raise InputError(f"a net is named twice in {' '.join(names)}")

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

    # Find the two centroids farthest apart
    found = list(centroids)
    for index, first in enumerate(found):
        for second in found[index + 1:]:
            (x0, y0), (x1, y1) = centroids[first], centroids[second]
            distance = math.hypot(x1 - x0, y1 - y0) * dbu * 1000
            if results.distance is None or distance > results.distance:
                results.distance = distance
                results.pair = first, second

    if results.distance is None:
        results.problems.append("fewer than two nets have units, so no distance can be judged")
    else:
        first, second = results.pair
        report(f"centroid: greatest distance {results.distance:.3f} nm, between {first} and {second}")

        # Round off float noise so that exactly 5 nm passes
        if round(results.distance, 6) > CENTROID_LIMIT:
            apart = f"{results.distance:.3f} nm apart, more than {CENTROID_LIMIT:g} nm"
            results.problems.append(f"centroids of {first} and {second} are {apart}")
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
    return centroid(arguments.gds, arguments.top, arguments.nets)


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
        metavar="NET[:COUNT]",
        help="nets of one matched group, at least two; with COUNT, the net must have exactly that many units",
    )


CHECKS = {
    "guard-ring": (
        run_guard_ring,
        "every thick-oxide device sits in a closed, contacted ring of its own kind",
        None,
    ),
    "centroid": (
        run_centroid,
        f"the nets of a matched group have equal unit counts and centroids within {CENTROID_LIMIT:g} nm",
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
