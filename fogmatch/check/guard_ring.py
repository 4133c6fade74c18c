"""Guard ring check"""

from dataclasses import dataclass

import klayout.db as db

from fogmatch.check.common import Finding, Report, flat_region, load_top, position, progress
from fogmatch.tech import LAYERS

# Hull edges shorter than this need no contact of their own
MIN_CONTACTED_SIDE = 2.0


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
