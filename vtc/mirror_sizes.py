"""mirror_sizes layout"""

from dataclasses import dataclass

import gdstk

from fogmatch.mirror import Cascode, mirror
from fogmatch.ring import guard_ring, walls
from fogmatch.route import label
from fogmatch.tech import snap

NAME = "mirror_sizes"


@dataclass
class Size:
    kind: str
    units: dict
    l: float
    ring_width: float
    reference: str = "R"
    cascode: tuple = None
    fingers: dict = None


# Unit widths by group with R as the reference, and cascodes as (w, l)
SIZES = [
    # A pfet whose reference cascode is wider than the matched row
    Size("pfet", {"R": [2.905], "O": [2.905]}, 1.575, 0.6, cascode=(0.6, 13.8), fingers={"R": 2, "O": 1}),
    # Narrowest fingers and shortest gates
    Size("nfet", {"R": [0.42], "O": [0.42]}, 0.5, 0.29),
    # Widest fingers that the ring reaches along rows of the longest gates, with the least cascodes
    Size("pfet", {"R": [14.3], "O": [14.3]}, 20.2, 0.6, cascode=(0.42, 0.5), fingers={"R": 1, "O": 1}),
    # Widest cascodes that the ring reaches, at the longest gates
    Size("nfet", {"R": [2.905], "O": [2.905, 2.905]}, 1.575, 0.605, cascode=(28.06, 20.2), fingers={"R": 1, "O": 2}),
    # A ratioed unit and a narrow group, the reference not first
    Size("nfet", {"O": [2.905, 5.0], "R": [2.905], "P": [0.42]}, 1.575, 0.605),
    # Narrowest p fingers
    Size("pfet", {"R": [0.42], "O": [0.42, 0.42]}, 0.5, 0.29),
    # Reference last, its cascodes wider than the matched row
    Size("pfet", {"O": [2.905, 2.905], "R": [2.905]}, 0.5, 0.29, cascode=(2.905, 5.0), fingers={"O": 2, "R": 2}),
    # Least of everything, with cascodes
    Size("nfet", {"R": [0.42], "O": [0.42]}, 0.5, 0.29, cascode=(0.42, 0.5), fingers={"R": 1, "O": 1}),
]

# Gap between the extents of two mirrors
SPACING = 5.0


def nets(index, size):
    """Net names of one mirror: drain tracks, pins, the cascode gate and the ring."""
    number = index + 1
    pins = {group: f"D{number}{group}" for group in size.units}
    tracks = {group: f"m{number}{group.lower()}" for group in size.units} if size.cascode else pins
    supply = "VSS" if size.kind == "nfet" else f"VDD{number}"
    return tracks, pins, f"C{number}", supply


def build():
    """Draw every mirror of SIZES in its rings, side by side, and return the top cell."""
    top = gdstk.Cell(NAME)
    x = 0.0
    for index, size in enumerate(SIZES):
        tracks, pins, cascode_gate, supply = nets(index, size)
        cascode = None
        if size.cascode:
            fingers = {tracks[group]: count for group, count in size.fingers.items()}
            cascode = Cascode(*size.cascode, fingers, cascode_gate)
        cell, record = mirror(
            size.kind,
            {tracks[group]: widths for group, widths in size.units.items()},
            l=size.l,
            reference=tracks[size.reference],
            outputs={tracks[group]: pins[group] for group in size.units},
            cascode=cascode,
            ring_width=size.ring_width,
            name=f"{NAME}_{index + 1}",
        )

        # Place the mirror and its rings
        dx = snap(x - record.extent.x0)
        ring = "p" if size.kind == "nfet" else "n"
        top.add(gdstk.Reference(cell, (dx, 0)))
        for box in record.boxes:
            top.add(gdstk.Reference(guard_ring(ring, box, size.ring_width)[0], (dx, 0)))

        # Label every pin and the ring
        for net, boxes in record.pins.items():
            for box in boxes:
                label(top, "met3", net, box.moved(dx, 0))
        label(top, "met1", supply, walls(record.boxes[0], size.ring_width)["bottom"].moved(dx, 0))
        x = snap(x + record.extent.width + SPACING)
    return top
