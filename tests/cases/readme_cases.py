"""Made-up READMEs for the README example tests"""

PAIR_EXAMPLE = """\
import gdstk
from fogmatch.pair import pair
from fogmatch.ring import guard_ring
from fogmatch.route import label

cell, record = pair("nfet", 2.0, 0.5, 2, "abba")
top = gdstk.Cell("demo")
ring = guard_ring("p", record.box)[0]
top.add(gdstk.Reference(cell){ring})
for role, net in {{"a_gate": "A", "b_gate": "B"}}.items():
    label(top, "met3", net, record.pins[role][0])
library = gdstk.Library()
library.add(top, *top.dependencies(True))
library.write_gds("demo.gds")
"""

WITH_RING = PAIR_EXAMPLE.format(ring=", gdstk.Reference(ring)")
WITHOUT_RING = PAIR_EXAMPLE.format(ring="")

GUARD_RING = "guard-ring demo.gds demo"
CENTROID = "centroid demo.gds demo gate=A:4 gate=B:4"


def readme(*blocks, checks=(), fence="```"):
    parts = ["# demo\n"]
    parts += [f"```python\n{block}{fence}\n" for block in blocks]
    parts += [f"    .venv/bin/python -m fogmatch.check {check}".rstrip() for check in checks]
    return "\n".join(parts) + "\n"


FAILING = {
    "no python block": (
        "# demo\n\nNothing to run.\n\n```sh\nls\n```\n",
        "no python block",
    ),
    "block raises": (
        readme(WITH_RING.replace('pair("nfet"', 'pair("nokit"')),
        "example 1 exited with 1",
    ),
    "block never closed": (
        readme('print("open")\n', fence=""),
        "1 python blocks opened, 0 closed",
    ),
    "block names no GDS": (
        readme('print("nothing drawn")\n'),
        "example 1 writes no GDS",
    ),
    "GDS named but not written": (
        readme('import gdstk\nif False:\n    gdstk.Library().write_gds("lost.gds")\n'),
        "example 1 did not write lost.gds",
    ),
    "ring without checks": (
        readme(WITH_RING),
        "runs no centroid or guard-ring",
    ),
    "ring without centroid": (
        readme(WITH_RING, checks=[GUARD_RING]),
        "runs no centroid on it",
    ),
    "ring left out of the cell": (
        readme(WITHOUT_RING, checks=[GUARD_RING, CENTROID]),
        "guard-ring on demo.gds (line",
    ),
    "check command garbled": (
        readme(WITH_RING, checks=[""]),
        "cannot parse the check command",
    ),
    "check unknown": (
        readme(WITH_RING, checks=["nokit-ring demo.gds demo", CENTROID]),
        "nokit-ring on demo.gds (line",
    ),
}
