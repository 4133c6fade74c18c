"""Differential pair tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from cell_layers import odd_cuts, off_grid
from fogmatch.errors import ParameterError
from fogmatch.pair import PIN_ORDER, least_width, pair, reach, widest
from fogmatch.ring import guard_ring, walls
from fogmatch.shapes import tap_reach
from fogmatch.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent

TOLERANCE = 0.001

# Pairs whose DRC was run once with the kit's KLayout deck and with Magic, outside these tests
DRAWN = {
    "nfet_abba": ("nfet", 5.0, 2.5, 2, "abba", 2),
    "nfet_cross": ("nfet", 5.0, 2.5, 4, "cross", 2),
    "pfet_abba": ("pfet", 4.0, 1.0, 4, "abba", 2),
    "pfet_cross_narrow": ("pfet", 1.39, 0.5, 2, "cross", 4),
}

# Conductors from diffusion and poly up to met3, and the cuts between them
CONDUCTORS = ["sd", "poly", "tap", "li", "met1", "met2", "met3"]
CUTS = {
    "licon": (["sd", "poly", "tap"], "li"),
    "mcon": (["li"], "met1"),
    "via": (["met1"], "met2"),
    "via2": (["met2"], "met3"),
}


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("pattern, units, fingers", [("abba", 2, 2), ("abba", 4, 2), ("cross", 2, 2), ("cross", 4, 2), ("cross", 4, 4)])
def test_centroids_coincide(kind, pattern, units, fingers):
    _, record = pair(kind, 2.0, 0.5, units, pattern, fingers)
    counts = {side: len(group.gates) for side, group in record.groups.items()}
    (ax, ay), (bx, by) = record.groups["a"].centroid, record.groups["b"].centroid
    print(f"{kind} {pattern} units {units}: fingers {counts}, A ({ax:.4f}, {ay:.4f}), B ({bx:.4f}, {by:.4f})")
    assert counts == {"a": units * fingers, "b": units * fingers}
    assert math.dist((ax, ay), (bx, by)) <= TOLERANCE


@pytest.mark.parametrize("pattern, units, orders", [
    ("abba", 2, ["a b b a"]),
    ("abba", 4, ["a b b a a b b a"]),
    ("cross", 2, ["a b", "b a"]),
    ("cross", 4, ["a b a b", "b a b a"]),
])
def test_row_orders(pattern, units, orders):
    _, record = pair("nfet", 2.0, 0.5, units, pattern)
    found = [" ".join(row.order[1:-1]) for row in record.rows]
    print(f"{pattern} units {units}: rows {found}")
    assert found == orders


@pytest.mark.parametrize("pattern", ["abba", "cross"])
def test_dummy_at_each_row_end(pattern):
    _, record = pair("pfet", 2.0, 0.5, 4, pattern)
    grouped = {gate for group in record.groups.values() for gate in group.gates}
    for index, row in enumerate(record.rows):
        gates = row.device.gates
        print(f"{pattern} row {index + 1}: {' '.join(row.sides)}")
        assert row.dummy_ends and row.order[0] == row.order[-1] == "dummy"
        assert [gate.dummy for gate in gates] == [side == "dummy" for side in row.sides]
        assert sum(gate.dummy for gate in gates) == 2
        assert not grouped & {gate.box for gate in gates if gate.dummy}


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("nmos", 2.0, 0.5, 2), "kind must be one of nfet, pfet"),
        (("nfet", 2.0, 0.5, 2, "abab"), "pattern must be one of abba, cross"),
        (("nfet", 2.0, 0.5, 0), "units must be a positive whole number"),
        (("nfet", 2.0, 0.5, -2), "units must be a positive whole number"),
        (("nfet", 2.0, 0.5, 2.0), "units must be a positive whole number"),
        (("nfet", 2.0, 0.5, True), "units must be a positive whole number"),
        (("nfet", 2.0, 0.5, 3, "abba"), "units must be even for the abba pattern"),
        (("nfet", 2.0, 0.5, 3, "cross"), "units must be even for the cross pattern"),
        (("nfet", 2.0, 0.5, 2, "abba", 3), "fingers must be an even whole number of at least 2"),
        (("nfet", 2.0, 0.5, 2, "abba", 0), "fingers must be an even whole number of at least 2"),
        (("nfet", 2.0, 0.5, 2, "abba", 2.0), "fingers must be an even whole number of at least 2"),
        (("nfet", 0.415, 0.5, 2), "w = 0.415 um is below the thick-oxide minimum of 0.42 um"),
        (("pfet", 2.0, 0.495, 2), "l = 0.495 um is below the thick-oxide minimum of 0.5 um"),
        (("nfet", 2.0, 20.205, 2), "l = 20.205 um is above 20.2 um, the longest that the kit's models"),
        (("nfet", 2.0025, 0.5, 2), "w = 2.0025 um is off the 5 nm drawing grid"),
        (("pfet", 2.0, 0.5025, 2), "l = 0.5025 um is off the 5 nm drawing grid"),
        (("nfet", "2", 0.5, 2), "w must be a length in um"),
        (("nfet", 2.0, None, 2), "l must be a length in um"),
        (("nfet", 1.385, 0.5, 2), "w = 1.385 um is too narrow for three met2 tracks"),
        (("nfet", 2.0, 0.5, 2, "abba", 2, 0.285), "ring_width = 0.285 um is below 0.29 um"),
    ],
)
def test_forbidden_parameters(arguments, message):
    print(f"pair{arguments}: expecting '{message}'")
    with pytest.raises(ValueError, match=re.escape(message)):
        pair(*arguments)


@pytest.mark.parametrize("kind, w, l", [("nfet", 1.39, 0.5), ("pfet", 1.39, 20.2)])
def test_limits_themselves_are_allowed(kind, w, l):
    print(f"pair({kind}, {w}, {l}): expecting a pair, least w {least_width(kind)} um")
    assert least_width(kind) == w
    pair(kind, w, l, 2)
    pair(kind, w, l, 2, "abba", 2, 0.29)


def test_cached_and_named_per_parameters():
    first = pair("nfet", 2.0, 0.5, 2)
    again = pair("nfet", 2.0, 0.5, 2)
    assert first[0] is again[0]
    names = {
        pair(*arguments)[0].name
        for arguments in [
            ("nfet", 2.0, 0.5, 2),
            ("pfet", 2.0, 0.5, 2),
            ("nfet", 2.5, 0.5, 2),
            ("nfet", 2.0, 1.0, 2),
            ("nfet", 2.0, 0.5, 4),
            ("nfet", 2.0, 0.5, 2, "cross"),
            ("nfet", 2.0, 0.5, 2, "abba", 4),
            ("nfet", 2.0, 0.5, 2, "abba", 2, 1.0),
            ("nfet", 2.0, 0.5, 2, "abba", 2, 0.6, "other"),
        ]
    }
    print(f"cell names {sorted(names)}")
    assert len(names) == 9


def write(name, tmp_path):
    """Write a pair inside a guard ring of its kind and return the path and its record."""
    kind, w, l, units, pattern, fingers = DRAWN[name]
    cell, record = pair(kind, w, l, units, pattern, fingers)
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(cell))
    top.add(gdstk.Reference(guard_ring("p" if kind == "nfet" else "n", record.box)[0]))
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path, record


def extract(path, top_name):
    """Extract a flat netlist from diffusion and poly up to met3."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(top_name)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = ["diff", "poly", "tap", "li", "met1", "met2", "met3"] + list(CUTS)
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in drawn}
    layers["sd"] = layers["diff"] - layers["poly"]
    extractor.register(layers["sd"], "sd")
    for name in CONDUCTORS + list(CUTS):
        extractor.connect(layers[name])
    for cut, (belows, above) in CUTS.items():
        for below in belows:
            extractor.connect(layers[below], layers[cut])
        extractor.connect(layers[cut], layers[above])
    extractor.extract_netlist()

    def net(layer, x, y):
        found = extractor.probe_net(layers[layer], db.DPoint(x, y))
        assert found is not None, f"nothing on {layer} at ({x:.3f}, {y:.3f})"
        return found.cluster_id

    return net


@pytest.mark.parametrize("name", list(DRAWN))
def test_nets(name, tmp_path):
    path, record = write(name, tmp_path)
    net = extract(path, name)

    # Every pin is one net of its own, apart from the ring
    pins = {}
    for pin in PIN_ORDER:
        found = {net("met3", *box.center) for box in record.pins[pin]}
        print(f"{name} {pin}: {len(record.pins[pin])} met3 verticals on {len(found)} net")
        assert len(found) == 1
        pins[pin] = found.pop()
    ring = net("met1", *walls(record.box, 0.6)["bottom"].center)
    assert len(set(pins.values()) | {ring}) == len(PIN_ORDER) + 1

    # Every gate and region is on its own pin, and every dummy on the ring
    for index, row in enumerate(record.rows):
        terminals = {pin: 0 for pin in PIN_ORDER}
        terminals["ring"] = 0
        for gate, side in zip(row.device.gates, row.sides):
            expected = ring if side == "dummy" else pins[f"{side}_gate"]
            assert net("poly", *gate.box.center) == expected
            terminals["ring" if side == "dummy" else f"{side}_gate"] += 1
        for region in row.device.regions:
            if region.role == "dummy":
                expected = "ring"
            elif region.role == "source":
                expected = "source"
            else:
                expected = f"{row.sides[region.index]}_drain"
            assert net("sd", *region.box.center) == (ring if expected == "ring" else pins[expected])
            terminals[expected] += 1
        print(f"{name} row {index + 1}: terminals on each net {terminals}")


@pytest.mark.parametrize("name", list(DRAWN))
def test_guard_ring_check(name, tmp_path):
    path, _ = write(name, tmp_path)
    command = [sys.executable, "-m", "fogmatch.check", "guard-ring", str(path), name]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr + result.stdout)
    rows = 2 if DRAWN[name][4] == "cross" else 1
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == f"guard ring: {rows} devices, 0 failed"


@pytest.mark.parametrize("kind, rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_widest_finger_of_a_long_cross_quad(kind, rule):
    print(f"{kind} cross-quad of 5 um gates: widest {widest(kind, 5.0, 2, 'cross', 2, 0.6, 100.0)} um")
    pair(kind, 14.3, 5.0, 2, "cross")
    message = "w = 14.305 um is above 14.3 um for the cross pattern"
    with pytest.raises(ParameterError, match=re.escape(message) + f".*{re.escape(rule)}"):
        pair(kind, 14.305, 5.0, 2, "cross")
    with pytest.raises(ParameterError, match=re.escape("w = 100.005 um is above 100 um, the widest that the kit's models")):
        pair(kind, 100.005, 0.5, 2)


@pytest.mark.parametrize("pattern, units, w, l", [("abba", 2, 5.005, 1.005), ("cross", 2, 14.295, 5.0), ("cross", 4, 2.905, 0.505)])
def test_reach_agrees_with_the_drawn_pair(pattern, units, w, l):
    _, record = pair("nfet", w, l, units, pattern, 2, 0.605)
    drawn = tap_reach([row.device.diff for row in record.rows], record.box, 0.605)
    print(f"{pattern} {units} units, w {w}: reach {reach(w, l, units, pattern, 2, 0.605):.4f} um, drawn {drawn:.4f} um")
    assert reach(w, l, units, pattern, 2, 0.605) == pytest.approx(drawn, abs=1e-6)


@pytest.mark.parametrize("kind, w, l, units, pattern, fingers, ring_width", [
    ("nfet", 2.905, 1.005, 2, "abba", 2, 0.605),
    ("pfet", 1.395, 0.505, 4, "cross", 4, 0.295),
])
def test_cuts_keep_their_size_at_odd_multiples_of_5_nm(kind, w, l, units, pattern, fingers, ring_width):
    cell, _ = pair(kind, w, l, units, pattern, fingers, ring_width)
    wrong = odd_cuts(cell)
    print(f"pair({kind}, {w}, {l}, {units}, {pattern}, {fingers}): {len(wrong)} cuts off their rule size")
    assert not wrong and not off_grid(cell)
