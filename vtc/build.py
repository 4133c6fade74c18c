"""Layout build"""

import sys
from pathlib import Path

import gdstk

from vtc import array_sizes, bias, comparator, hold, mim_sizes, mirror_sizes, mos_sizes, pair_sizes, ramp, switch

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"

# One generator a cell, each returning its top cell
CELLS = [
    ramp.build,
    hold.build,
    comparator.build,
    switch.build,
    bias.build,
    mim_sizes.build,
    mos_sizes.build,
    pair_sizes.build,
    mirror_sizes.build,
    array_sizes.build,
]


def write(top):
    """Write a top cell and everything under it as build/gds/NAME.gds."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{top.name}.gds"
    library.write_gds(path)
    return path


def main():
    for generate in CELLS:
        path = write(generate())
        print(path.relative_to(ROOT), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
