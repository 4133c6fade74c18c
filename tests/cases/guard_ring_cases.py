"""Guard ring check cases"""

import os
from dataclasses import dataclass

import gdstk

from fogmatch.tech import LAYERS

# Lengths below are in nm, on the 5 nm grid
RING_WIDTH = 500
IMPLANT_ENCLOSURE = 125
NWELL_ENCLOSURE = 330
CONTACT = 170
CONTACT_PITCH = 340
GAP = 5

# Ring opening around a device placed at the origin
OPENING = (-1500, -1500, 3500, 2500)


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def snap(value):
    return int(round(value / 5)) * 5


def device_cell(library, kind, thick=True):
    name = f"{kind}_g5v0d10v5" if thick else f"{kind}_01v8"
    cell = library.new_cell(name)

    # Draw one finger, W 1 um and L 0.5 um
    box(cell, "diff", 0, 0, 2000, 1000)
    box(cell, "poly", 750, -250, 1250, 1250)
    box(cell, "nsdm" if kind == "nfet" else "psdm", -125, -125, 2125, 1125)

    # Mark thick oxide
    if thick:
        box(cell, "hvi", -330, -330, 2330, 1330)
        if kind == "nfet":
            box(cell, "hvntm", -185, -185, 2185, 1185)
    if kind == "pfet":
        box(cell, "nwell", -330, -330, 2330, 1330)
    return cell


def contact_row(start, stop):
    count = (stop - start - CONTACT) // CONTACT_PITCH + 1
    first = snap((start + stop - (count - 1) * CONTACT_PITCH - CONTACT) / 2)
    return [first + index * CONTACT_PITCH for index in range(count)]


def ring(cell, implant, well=False, contact_sides=("bottom", "left", "top", "right"), gap=False):
    x0, y0, x1, y1 = OPENING
    x0, y0, x1, y1 = x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH
    w = RING_WIDTH
    inset = (w - CONTACT) // 2

    # Place contacts, bottom and top rows running into the corners
    contacts = []
    rows = contact_row(x0 + inset, x1 - inset)
    columns = contact_row(y0 + w + inset, y1 - w - inset)
    if "bottom" in contact_sides:
        contacts += [(x, y0 + inset) for x in rows]
    if "top" in contact_sides:
        contacts += [(x, y1 - inset - CONTACT) for x in rows]
    if "left" in contact_sides:
        contacts += [(x0 + inset, y) for y in columns]
    if "right" in contact_sides:
        contacts += [(x1 - inset - CONTACT, y) for y in columns]
    for x, y in contacts:
        box(cell, "licon", x, y, x + CONTACT, y + CONTACT)

    # Cut the right side between two contacts
    right = [(y0 + w, y1 - w)]
    if gap:
        middle = snap((columns[1] + CONTACT + columns[2]) / 2)
        right = [(y0 + w, middle), (middle + GAP, y1 - w)]

    # Draw tap and li as four sides, and the implant around them
    for layer, grow in (("tap", 0), ("li", 0), (implant, IMPLANT_ENCLOSURE)):
        box(cell, layer, x0 - grow, y0 - grow, x1 + grow, y0 + w + grow)
        box(cell, layer, x0 - grow, y1 - w - grow, x1 + grow, y1 + grow)
        box(cell, layer, x0 - grow, y0 + w - grow, x0 + w + grow, y1 - w + grow)
        for bottom, top in right if layer == "tap" else [(y0 + w, y1 - w)]:
            box(cell, layer, x1 - w - grow, bottom - grow, x1 + grow, top + grow)

    if well:
        box(cell, "nwell", x0 - NWELL_ENCLOSURE, y0 - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE, y1 + NWELL_ENCLOSURE)


def place(cell, device, x=0, y=0):
    cell.add(gdstk.Reference(device, (x / 1000, y / 1000)))


@dataclass
class Case:
    draw: object
    passes: bool
    text: str


def nfet_in_pplus_ring(library, top):
    place(top, device_cell(library, "nfet"))
    ring(top, "psdm")


def pfet_in_nplus_ring(library, top):
    place(top, device_cell(library, "pfet"))
    ring(top, "nsdm", well=True)


def pplus_ring_with_gap(library, top):
    place(top, device_cell(library, "nfet"))
    ring(top, "psdm", gap=True)


def nfet_in_nplus_ring(library, top):
    place(top, device_cell(library, "nfet"))
    ring(top, "nsdm")


def pfet_in_pplus_ring(library, top):
    place(top, device_cell(library, "pfet"))
    ring(top, "psdm", well=True)


def nfet_beside_ring(library, top):
    place(top, device_cell(library, "nfet"), 6000, 0)
    ring(top, "psdm")


def nfet_across_ring(library, top):
    place(top, device_cell(library, "nfet"), -2800, 0)
    ring(top, "psdm")


def ring_without_licon(library, top):
    place(top, device_cell(library, "nfet"))
    ring(top, "psdm", contact_sides=())


def ring_licon_three_sides(library, top):
    place(top, device_cell(library, "nfet"))
    ring(top, "psdm", contact_sides=("bottom", "left", "top"))


def ringed_then_bare(library, top):
    nfet = device_cell(library, "nfet")
    place(top, nfet)
    place(top, nfet, 8000, 0)
    ring(top, "psdm")


def bare_then_ringed(library, top):
    nfet = device_cell(library, "nfet")
    place(top, nfet, 8000, 0)
    place(top, nfet)
    ring(top, "psdm")


def thin_oxide_only(library, top):
    place(top, device_cell(library, "nfet", thick=False))
    ring(top, "psdm")


CASES = {
    "nfet_in_pplus_ring": Case(nfet_in_pplus_ring, True, "guard ring: ok nfet at (1.000, 0.500)"),
    "pfet_in_nplus_ring": Case(pfet_in_nplus_ring, True, "guard ring: ok pfet at (1.000, 0.500)"),
    "pplus_ring_with_gap": Case(pplus_ring_with_gap, False, "not inside a closed p+ ring (the ring around it is open)"),
    "nfet_in_nplus_ring": Case(nfet_in_nplus_ring, False, "inside an n+ ring, not a p+ ring"),
    "pfet_in_pplus_ring": Case(pfet_in_pplus_ring, False, "inside a p+ ring in nwell, not an n+ ring in nwell"),
    "nfet_beside_ring": Case(nfet_beside_ring, False, "not inside a closed p+ ring"),
    "nfet_across_ring": Case(nfet_across_ring, False, "runs across the ring"),
    "ring_without_licon": Case(ring_without_licon, False, "the p+ ring around it has no licon"),
    "ring_licon_three_sides": Case(ring_licon_three_sides, False, "has no licon on 1 of 4 sides"),
    "ringed_then_bare": Case(ringed_then_bare, False, "FAIL nfet at (9.000, 0.500)"),
    "bare_then_ringed": Case(bare_then_ringed, False, "FAIL nfet at (9.000, 0.500)"),
    "thin_oxide_only": Case(thin_oxide_only, False, "nothing to judge"),
}


def write(name, folder):
    """Draw one case into folder and return the file path. The top cell is named after the case."""
    library = gdstk.Library()
    top = library.new_cell(name)
    CASES[name].draw(library, top)
    path = os.path.join(folder, f"{name}.gds")
    library.write_gds(path)
    return path
