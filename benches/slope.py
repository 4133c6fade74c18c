#!/usr/bin/env python3
"""Ramp slope mismatch of the two halves"""

import math
import re
import sys

from run_log import log_path

NAMES = ("source_ua", "sink_ua", "cap_p_ff", "cap_n_ff")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SlopeError(Exception):
    pass


def read_figures(path):
    """Return the four bench figures printed in a log, each exactly once in value."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SlopeError(f"cannot read {path}: {error.strerror}") from None

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match[1] not in NAMES:
            continue
        name, value = match[1], match[2]
        if not NUMBER.match(value):
            raise SlopeError(f"{path}:{number}: {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value) or value <= 0:
            raise SlopeError(f"{path}:{number}: {name} must be positive, got {value}")
        if name in figures and figures[name] != value:
            raise SlopeError(f"{path}:{number}: {name} = {value} differs from {figures[name]} printed before")
        figures[name] = value

    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise SlopeError(f"{path}: no {', '.join(missing)}")
    return figures


def slopes(figures):
    """Return each half's slope in mV/ns and their mismatch in percent of the mean."""
    # uA over fF is 1e9 V/s, which is 1000 mV/ns
    positive = 1000 * figures["source_ua"] / figures["cap_p_ff"]
    negative = 1000 * figures["sink_ua"] / figures["cap_n_ff"]
    mismatch = 100 * (positive - negative) / ((positive + negative) / 2)
    return positive, negative, mismatch


def main(arguments):
    try:
        path = log_path(arguments, SlopeError)
        figures = read_figures(path)
    except SlopeError as error:
        print(f"slope: {error}", file=sys.stderr)
        return 1

    print(f"slope: read {len(figures)} figures from {path}", file=sys.stderr)
    positive, negative, mismatch = slopes(figures)
    print(f"slope_p_mv_ns = {positive:.10g}")
    print(f"slope_n_mv_ns = {negative:.10g}")
    print(f"mismatch_pct = {mismatch:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
