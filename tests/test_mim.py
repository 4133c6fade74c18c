"""MIM unit tests"""

import math
import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import gdstk
import klayout.db as db
import pytest

from cell_layers import region
from fogmatch.mim import SIDE_MAX, SIDE_MIN, mim
from fogmatch.tech import LAYERS, RULES

KIT_DECK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")


@pytest.mark.parametrize("w, l", [(SIDE_MIN, SIDE_MIN), (9.6, 9.6), (SIDE_MAX, 4.5), (SIDE_MAX, SIDE_MAX)])
def test_plates_and_contacts(w, l):
    cell, unit = mim(w, l)
    capm = region(cell, "capm")
    print(f"{w} x {l}: capm {capm.bbox()}, {region(cell, 'via3').count()} via3")
    assert capm.count() == 1 and capm.bbox() == db.Box(0, 0, round(w * 1000), round(l * 1000))
    assert (unit.capm.width, unit.capm.height) == (w, l)

    # Bottom plate encloses capm by capm.3 and no more
    plate = region(cell, "met3")
    assert plate.bbox() == capm.bbox().enlarged(round(RULES["capm.3"] * 1000))

    # Every via3 lies on capm with capm.4 to spare, and met4 covers it by m4.3
    via3 = region(cell, "via3")
    assert via3.count() >= 4
    assert (via3 - capm.sized(-round(RULES["capm.4"] * 1000))).is_empty()
    assert (via3.sized(round(RULES["m4.3"] * 1000)) - region(cell, "met4")).is_empty()
    assert (region(cell, "met4") - capm).is_empty()


@pytest.mark.parametrize("w, l, message", [
    (1.995, 9.6, r"w = 1.995 um is outside 2 um to 30 um"),
    (9.6, 30.005, r"l = 30.005 um is outside 2 um to 30 um"),
    (0, 9.6, r"w = 0 um is outside"),
    (9.6, -5, r"l = -5 um is outside"),
    (9.602, 9.6, r"w = 9.602 um is off the 5 nm grid"),
    (math.nan, 9.6, r"w = nan is not a length"),
    ("9.6", 9.6, r"w = '9.6' is not a length"),
])
def test_sizes_the_kit_forbids(w, l, message):
    with pytest.raises(ValueError, match=message):
        mim(w, l)


def kit_deck(tmp_path, top):
    """Run the kit's KLayout deck, back end and front end, on one cell and return the rules it broke."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    assert os.path.isfile(KIT_DECK), f"no kit deck at {KIT_DECK}"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    gds = tmp_path / f"{top.name}.gds"
    library.write_gds(gds)

    report = tmp_path / f"{top.name}.xml"
    print(f"running the kit deck on {gds}")
    switches = [f"input={gds}", f"top_cell={top.name}", f"report={report}", "beol=true", "feol=true", "offgrid=true"]
    command = [klayout, "-b", "-r", KIT_DECK]
    for switch in switches:
        command += ["-rd", switch]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    assert report.is_file(), "the kit deck wrote no report"
    items = ElementTree.parse(report).getroot().find("items")
    assert items is not None, "the report has no items section"
    rules = sorted({item.findtext("category").strip("'") for item in items})
    print(f"kit deck on {top.name}: {len(items)} violations {rules}")
    return rules


def test_kit_deck_passes_the_extreme_sizes(tmp_path):
    # Place the least, a middle and the greatest unit well apart
    top = gdstk.Cell("mim_sizes")
    x = 0.0
    for w, l in ((SIDE_MIN, SIDE_MIN), (9.6, 9.6), (SIDE_MAX, SIDE_MAX)):
        cell, _ = mim(w, l)
        top.add(gdstk.Reference(cell, (x, 0)))
        x += w + 5
    assert kit_deck(tmp_path, top) == []


def test_kit_deck_sees_a_short_enclosure(tmp_path):
    # A unit whose bottom plate overhangs capm by 0.05 um only, to show the deck's capm rules ran
    top = gdstk.Cell("mim_short_enclosure")
    top.add(gdstk.rectangle((0, 0), (5, 5), layer=LAYERS["capm"][0], datatype=LAYERS["capm"][1]))
    top.add(gdstk.rectangle((-0.05, -0.05), (5.05, 5.05), layer=LAYERS["met3"][0], datatype=LAYERS["met3"][1]))
    assert "capm.3" in kit_deck(tmp_path, top)
