"""SKY130 layers and rules"""

import math

GRID = 0.005

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

# Text layers for port labels, drawn over the metal they name
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}


def snap(value):
    """Round a length in um to the drawing grid."""
    return round(round(value / GRID) * GRID, 6)


# Layout rules in um, under the names the PDK's periphery rules and DRC deck give them
RULES = {
    # diffusion and tap
    "difftap.3": 0.27,
    "hvdifftap.14": 0.29,
    "hvdifftap.15a": 0.30,
    "hvdifftap.15b": 0.37,
    "hvdifftap.17": 0.33,
    "hvdifftap.19": 0.33,
    "hvdifftap.20": 0.43,
    "hvdifftap.22": 0.18,
    "hvdifftap.24": 0.43,
    # poly
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "hvpoly.13": 0.50,
    # licon
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.4": 0.09,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.14": 0.19,
    "licon.15": 0.10,
    "npc.1": 0.27,
    "npc.2": 0.27,
    # implants and thick-oxide markers
    "nsd.5a": 0.125,
    "psd.5a": 0.125,
    "nsdm.1": 0.38,
    "nsdm.2": 0.38,
    "psdm.1": 0.38,
    "psdm.2": 0.38,
    "hvi.1": 0.60,
    "hvi.2a": 0.70,
    "hvi.5": 0.70,
    "hvntm.1": 0.70,
    "hvntm.2": 0.70,
    "hvntm.3": 0.185,
    "hvntm.6a": 0.185,
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    # local interconnect and mcon
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1": 0.17,
    "ct.2": 0.19,
    # metal and vias
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,
    "via2.5": 0.085,
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.4": 0.065,
    "m3.6": 0.24,
    "via3.1": 0.20,
    "via3.2": 0.20,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "m4.1": 0.30,
    "m4.2": 0.30,
    "m4.3": 0.065,
    "m4.4a": 0.24,
    # MIM capacitor; capm.11 is Magic's 1.34 um from capm to unrelated met3, stricter than the kit deck's 0.5 um
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.11": 1.34,
    # latch-up: farthest n diffusion from a p tap, and p diffusion from an n tap
    "LU.2": 15.0,
    "LU.3": 15.0,
}


# Gap from a device's diffusion to the inner edge of its guard ring,
# hvdifftap.15b (n+ diffusion to p+ tap) rounded up, and the ring's usual width
DEVICE_GAP = 0.4
RING_WIDTH = 0.6

# Rule that holds every diffusion of a device kind near a tap of its ring
LATCH_UP = {"nfet": "LU.2", "pfet": "LU.3"}

# Thick-oxide devices; the narrowest model bin starts at 0.42 um
# The kit's model bins for both devices end at a length of 20.2 um and a width of 100 um
DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w_min": 0.42, "w_max": 100.0, "l_min": RULES["hvpoly.13"], "l_max": 20.2},
    "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "w_min": 0.42, "w_max": 100.0, "l_min": RULES["hvpoly.13"], "l_max": 20.2},
}


def snap_down(value):
    """Round a length in um down to the drawing grid."""
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def snap_up(value):
    """Round a length in um up to the drawing grid."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def is_length(value):
    """Tell whether a value is a finite number, as a length in um must be."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def on_grid(value):
    """Tell whether a length in um lies on the drawing grid."""
    return abs(value / GRID - round(value / GRID)) < 1e-6
