"""Layout reading, net tracing and reports"""

import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from fogmatch.tech import LABELS, LAYERS

GDS_HEADER = b"\x00\x06\x00\x02"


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


def position(polygon):
    center = polygon.bbox().center()
    return center.y, center.x


# MIM unit arrays

# Wires and the vias between them, met1 up to met4
WIRES = ["met1", "met2", "met3", "met4"]
VIAS = {"via": ("met1", "met2"), "via2": ("met2", "met3")}
LABELLED = ["met2", "met3", "met4"]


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


def net_names(extractor):
    """Every label name on a net of an extracted layout; a net with several labels joins them with commas."""
    names = set()
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            if net.name:
                names |= set(net.name.split(","))
    return names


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

    names = net_names(extractor)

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


# Centroid results

# Greatest distance allowed between the centroids of two nets of one group, in nm
CENTROID_LIMIT = 5.0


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
