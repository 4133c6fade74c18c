"""Common-centroid mirror tests"""

import math

import klayout.db as db
import pytest

from cell_layers import region
from fogmatch.errors import ParameterError
from fogmatch.mirror import RING_SPLIT, Cascode, default_pattern, mirror
from fogmatch.route import VIA1_INSET
from fogmatch.tech import RULES
from vtc import mirror_sizes, ramp

TOLERANCE = 0.005


def build(kind, units=None):
    if kind == "nfet":
        cascode = Cascode(*ramp.N_CASCODE, ramp.N_CASCODE_FINGERS, "ncas")
        arguments = dict(l=ramp.N_L, reference="nr", outputs=ramp.N_OUTPUTS, cascode=cascode, pattern=ramp.N_PATTERN)
        units = units or ramp.N_UNITS
    else:
        cascode = Cascode(*ramp.P_CASCODE, ramp.P_CASCODE_FINGERS, "pcas")
        arguments = dict(l=ramp.P_L, reference="pr", outputs=ramp.P_OUTPUTS, cascode=cascode, pattern=ramp.P_PATTERN)
        units = units or ramp.P_UNITS
    return mirror(kind, units, **arguments, name=f"test_{kind}")[1]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_centroids_coincide(kind):
    record = build(kind)
    centroids = {name: group.centroid for name, group in record.groups.items()}
    reference = next(iter(centroids.values()))
    for name, (x, y) in centroids.items():
        fingers = len(record.groups[name].gates)
        print(f"{kind} {name}: {fingers} fingers, centroid ({x:.4f}, {y:.4f})")
        assert math.dist((x, y), reference) <= TOLERANCE


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_dummy_at_each_row_end(kind):
    for index, row in enumerate(build(kind).rows):
        print(f"{kind} row {index + 1}: {' '.join(row.cells)}, dummies at both ends {row.dummy_ends}")
        assert row.dummy_ends


def test_default_pattern():
    assert default_pattern(ramp.N_UNITS) == ramp.N_PATTERN
    assert default_pattern(ramp.P_UNITS) == ramp.P_PATTERN


def test_widened_unit_builds():
    units = {name: list(widths) for name, widths in ramp.P_UNITS.items()}
    units["ps"][2] = 11.25
    record = build("pfet", units)
    heights = sorted({round(gate.height, 3) for gate in record.groups["ps"].gates})
    print(f"ps finger widths {heights}")
    assert heights == [9.0, 11.25]


# A p mirror whose reference cascodes of two 0.6 um x 13.8 um fingers reach far past the matched rows
WIDE_REFERENCE = dict(kind="pfet", units={"a": [2.905], "b": [2.905]}, l=1.575, cascode=(0.6, 13.8), fingers={"a": 2, "b": 1})


def draw(kind, units, l, cascode=None, fingers=None, reference=None, ring_width=0.6, name="test_mirror"):
    reference = reference or next(iter(units))
    outputs = {group: group.upper() for group in units}
    cascode = Cascode(*cascode, fingers, "cas") if cascode else None
    return mirror(
        kind, units, l=l, reference=reference, outputs=outputs, cascode=cascode, ring_width=ring_width, name=name
    )


def point(x, y):
    nm = db.Point(round(x * 1000), round(y * 1000))
    return db.Region(db.Box(nm.x - 1, nm.y - 1, nm.x + 1, nm.y + 1))


def test_wide_reference_tracks_apart():
    cell, record = draw(**WIDE_REFERENCE, name="test_wide_reference_tracks")
    source_y, drain_y = record.levels
    print(f"cascode tracks at {source_y} and {drain_y} um")
    met2 = region(cell, "met2")
    for group, device in record.cascodes.items():
        x = device.sources[0].x
        source = met2.interacting(point(x, source_y))
        print(f"{group}: source track {source.count()} polygon, drain track apart {not source.interacting(point(x, drain_y)).count()}")
        assert source.count() == 1 and source.interacting(point(x, drain_y)).is_empty()
    close2 = met2.space_check(round(1000 * RULES["m2.2"]))
    met3 = region(cell, "met3")
    close3 = met3.space_check(round(1000 * RULES["m3.2"]))
    print(f"met2 pairs under m2.2: {close2.count()}, met3 polygons {met3.count()}, pairs under m3.2: {close3.count()}")
    assert close2.is_empty() and close3.is_empty()
    assert met3.count() == 2 * len(record.cascodes) + 1


def test_wide_reference_vias_enclosed():
    cell, _ = draw(**WIDE_REFERENCE, name="test_wide_reference_vias")
    for cut, below, above in (("via", "met1", "met2"), ("via2", "met2", "met3")):
        cuts = region(cell, cut)
        outside = (cuts - region(cell, below)) + (cuts - region(cell, above))
        print(f"{cut}: {cuts.count()} cuts, {outside.count()} pieces outside {below} or {above}")
        assert outside.is_empty()


def test_wide_reference_reference_drop_on_strap():
    cell, record = draw(**WIDE_REFERENCE, name="test_wide_reference_drop")
    strap = record.rows[0].device.strap
    pin = record.pins["A"][0]
    x, y = pin.center[0], strap.center[1]
    print(f"reference drop at x {x} um, strap from {strap.x0} to {strap.x1} um, pin down to {pin.y0} um")
    assert strap.x0 + VIA1_INSET - 1e-9 <= x <= strap.x1 - VIA1_INSET + 1e-9
    assert pin.y0 <= y
    assert not region(cell, "via").interacting(point(x, y)).is_empty()


def test_wide_reference_cascode_gate_on_joined_strap():
    cell, record = draw(**WIDE_REFERENCE, name="test_wide_reference_gate")
    joined = record.cascode_strap
    x = record.pins["cas"][0].center[0]
    print(f"cascode gate at x {x} um, joined strap from {joined.x0} to {joined.x1} um")
    assert joined.x0 + VIA1_INSET - 1e-9 <= x <= joined.x1 - VIA1_INSET + 1e-9
    assert not (region(cell, "via") & region(cell, "met1")).interacting(point(x, joined.center[1])).is_empty()


def test_reference_cascodes_placed_first():
    units = {"out": [2.905, 2.905], "ref": [2.905]}
    _, record = draw("pfet", units, 0.5, (2.905, 5.0), {"out": 2, "ref": 2}, reference="ref", ring_width=0.29)
    order = list(record.cascodes)
    print(f"cascode order {order}, reference from x {record.cascodes['ref'].diff.x0} um")
    assert order[0] == "ref"
    assert record.cascodes["ref"].diff.x0 == pytest.approx(record.rows[0].device.strap.x0)


@pytest.mark.parametrize("kind, cascode", [("nfet", None), ("pfet", (0.42, 0.5))])
def test_narrowest_fingers_draw(kind, cascode):
    fingers = {"r": 1, "o": 1} if cascode else None
    cell, record = draw(kind, {"r": [0.42], "o": [0.42]}, 0.5, cascode, fingers, ring_width=0.29, name=f"test_narrow_{kind}")
    cuts = region(cell, "via")
    outside = cuts - region(cell, "met1")
    close = region(cell, "met2").space_check(round(1000 * RULES["m2.2"]))
    print(f"{kind} 0.42 um fingers: {cuts.count()} via1 cuts, {outside.count()} outside met1, {close.count()} met2 pairs too close")
    assert outside.is_empty() and close.is_empty()


@pytest.mark.parametrize("width, passes", [(0.86, True), (0.855, False)])
def test_drain_track_limit(width, passes):
    units = {"r": [width], "o": [width], "p": [width]}
    print(f"three groups on {width} um fingers")
    if passes:
        draw("nfet", units, 0.5, name="test_tracks")
        return
    with pytest.raises(ParameterError, match=r"w = 0\.855 um is below 0\.86 um.*\(m2\.2\)") as error:
        draw("nfet", units, 0.5, name="test_tracks")
    print(error.value)


# Rows of the longest gates run far past the reach of the side walls, so the strap side sets the limit
@pytest.mark.parametrize(
    "kind, rule, ring_width, limit, past",
    [("nfet", "LU.2", 0.6, 14.3, 14.305), ("pfet", "LU.3", 0.6, 14.3, 14.305), ("nfet", "LU.2", 0.29, 14.455, 14.46)],
)
def test_matched_width_limit(kind, rule, ring_width, limit, past):
    print(f"{kind} rows of {limit} um fingers in a ring {ring_width} um wide")
    draw(kind, {"r": [limit], "o": [limit]}, 20.2, ring_width=ring_width, name="test_lu")
    with pytest.raises(ParameterError, match=rf"w = {past} um is above {limit} um.*\({rule}\)") as error:
        draw(kind, {"r": [past], "o": [past]}, 20.2, ring_width=ring_width, name="test_lu")
    print(error.value)


# The limit holds for every unit whatever the row length, so unequal units are refused above it in either order
@pytest.mark.parametrize(
    "units, asked",
    [
        ({"r": [14.305], "o": [12.0]}, 14.305),
        ({"r": [12.0], "o": [14.305]}, 14.305),
        ({"r": [16.0, 14.31], "o": [2.0]}, 16.0),
        ({"r": [2.0], "o": [14.31, 16.0]}, 16.0),
    ],
)
def test_unequal_units_refused_above_the_limit(units, asked):
    with pytest.raises(ParameterError) as error:
        draw("nfet", units, 20.2, name="test_lu_unequal")
    print(error.value)
    assert str(error.value).startswith(f"w = {asked} um is above 14.3 um, beyond which the strap side")

    # Draw the same groups with every unit past the limit brought down to it
    bounded = {group: [min(width, 14.3) for width in widths] for group, widths in units.items()}
    draw("nfet", bounded, 20.2, name="test_lu_unequal")


def test_short_rows_reached_from_the_sides():
    _, record = draw("nfet", {"r": [20.0], "o": [20.0]}, 0.5, name="test_lu_short")
    print(f"20 um fingers in rows {record.rows[0].device.diff.width:.3f} um long drawn")
    assert record.rows[0].device.diff.height == pytest.approx(20.0)


@pytest.mark.parametrize("kind, rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_cascode_width_limit(kind, rule):
    units = {"r": [2.0], "o": [2.0]}
    fingers = {"r": 1, "o": 1}
    print(f"{kind} cascodes of 28.07 um x 20.2 um")
    draw(kind, units, 1.0, (28.07, 20.2), fingers, name="test_lu_cascode")
    with pytest.raises(ParameterError, match=rf"cascode\.w = 28\.075 um is above 28\.07 um.*\({rule}\)") as error:
        draw(kind, units, 1.0, (28.075, 20.2), fingers, name="test_lu_cascode")
    print(error.value)


@pytest.mark.parametrize("kind, ring_width, shared", [("nfet", 0.33, True), ("nfet", 0.325, False), ("pfet", 0.29, True)])
def test_cascode_ring_wall(kind, ring_width, shared):
    _, record = draw(kind, {"r": [2.0], "o": [2.0]}, 1.0, (2.0, 1.0), {"r": 1, "o": 1}, ring_width=ring_width)
    matched, cascode = record.boxes
    gap = cascode.y0 - matched.y1
    print(f"{kind} rings {ring_width} um wide: {gap:.3f} um between the inner edges")
    assert gap == pytest.approx(ring_width if shared else 2 * ring_width + RING_SPLIT)


def test_sizes_cell_builds():
    top = mirror_sizes.build()
    mirrors = [reference.cell.name for reference in top.references if reference.cell.name.startswith("mirror_sizes_")]
    print(f"{top.name}: {len(mirrors)} mirrors, {len(top.labels)} labels")
    assert top.name == "mirror_sizes"
    assert len(mirrors) == len(mirror_sizes.SIZES)


# The call

def test_parameters_after_the_units_are_keyword_only():
    units = {"r": [2.0], "o": [2.0]}
    print("l and reference given by position")
    with pytest.raises(TypeError):
        mirror("nfet", units, 1.0, "r")


def test_no_cascode_without_a_cascode_record():
    _, record = mirror("nfet", {"r": [2.0], "o": [2.0, 2.0]}, l=1.0, reference="r")
    print(f"rings {len(record.boxes)}, cascodes {list(record.cascodes)}, pins {sorted(record.pins)}")
    assert len(record.boxes) == 1 and record.cascodes == {} and record.spare is None
    assert sorted(record.pins) == ["o", "r"]


def test_cascode_record_draws_the_row_and_its_spare_space():
    cascode = Cascode(w=2.0, l=1.0, fingers={"r": 1, "o": 2}, gate="cas", spare=3.5)
    _, record = mirror("nfet", {"r": [2.0], "o": [2.0, 2.0]}, l=1.0, reference="r", cascode=cascode)
    print(f"cascodes {list(record.cascodes)}, spare {record.spare.width:.3f} um, pins {sorted(record.pins)}")
    assert list(record.cascodes) == ["r", "o"]
    assert record.spare.width == pytest.approx(3.5)
    assert sorted(record.pins) == ["cas", "o", "r"]


@pytest.mark.parametrize("fingers", [{"r": 1}, {"r": 1, "o": 1, "x": 1}])
def test_cascode_fingers_of_other_groups_refused(fingers):
    cascode = Cascode(w=2.0, l=1.0, fingers=fingers, gate="cas")
    print(f"cascode fingers {fingers} for groups r and o")
    with pytest.raises(ParameterError, match="cascode fingers must name the same groups as units"):
        mirror("nfet", {"r": [2.0], "o": [2.0]}, l=1.0, reference="r", cascode=cascode)


@pytest.mark.parametrize("reference, outputs", [("x", None), ("r", {"r": "R"})])
def test_groups_that_disagree_refused(reference, outputs):
    print(f"reference {reference}, outputs {outputs}")
    with pytest.raises(ParameterError, match="units and outputs must name the same groups, reference among them"):
        mirror("nfet", {"r": [2.0], "o": [2.0]}, l=1.0, reference=reference, outputs=outputs)


@pytest.mark.parametrize("spare, refused", [(0.0, False), (-0.005, True), (1.0025, True), (float("nan"), True)])
def test_cascode_spare_must_be_a_length_on_the_grid(spare, refused):
    cascode = Cascode(w=2.0, l=1.0, fingers={"r": 1, "o": 1}, gate="cas", spare=spare)
    print(f"cascode spare {spare}")
    if not refused:
        mirror("nfet", {"r": [2.0], "o": [2.0]}, l=1.0, reference="r", cascode=cascode)
        return
    with pytest.raises(ParameterError, match=r"cascode spare = .* must be a length of 0 um or more on the 5 nm grid"):
        mirror("nfet", {"r": [2.0], "o": [2.0]}, l=1.0, reference="r", cascode=cascode)
