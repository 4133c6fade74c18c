"""Layout checks"""

import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from fogmatch.tech import LAYERS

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


# Command line

def run_guard_ring(arguments):
    return guard_ring(arguments.gds, arguments.top)


CHECKS = {
    "guard-ring": (
        run_guard_ring,
        "every thick-oxide device sits in a closed, contacted ring of its own kind",
    ),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogmatch.check", description="fogmatch layout checks")
    subparsers = parser.add_subparsers(dest="check", required=True)
    for name, (runner, summary) in CHECKS.items():
        subparser = subparsers.add_parser(name, help=summary, description=summary)
        subparser.add_argument("gds", help="GDS file")
        subparser.add_argument("top", help="top cell name")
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
