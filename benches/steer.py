#!/usr/bin/env python3
"""Steered-ramp figures of the steer bench"""

import math
import re
import sys

from run_log import log_path

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Starts in V, times in ps, steps and line excursions in mV, currents in nA
FIELDS = ("start_p", "start_n", "time_p", "time_n", "step_p", "step_n", "pcas", "ncas", "ibout", "icmp")
HALVES = ("p", "n")
CONVERSIONS = 5

# Peak input of each half, over which each half's HD2 is read
AMPLITUDE = 0.5


class SteerError(Exception):
    pass


def read_conversions(path):
    """Return one dictionary of FIELDS for every conversion, in order."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SteerError(f"cannot read {path}: {error.strerror}") from None

    conversions = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "steer":
            continue
        where = f"{path}:{number}"
        if len(words) != len(FIELDS) + 2 or not words[1].isdigit():
            raise SteerError(f"{where}: expected a conversion number and {len(FIELDS)} numbers: {line.strip()!r}")
        if int(words[1]) != len(conversions) + 1:
            raise SteerError(f"{where}: conversion {words[1]} where conversion {len(conversions) + 1} was due")
        values = {}
        for name, word in zip(FIELDS, words[2:]):
            if not NUMBER.match(word) or not math.isfinite(float(word)):
                raise SteerError(f"{where}: {name} is not a finite number: {word!r}")
            values[name] = float(word)
        for half in HALVES:
            if values[f"time_{half}"] <= 0:
                raise SteerError(f"{where}: half {half} reaches its level {values[f'time_{half}']} ps after START, "
                                 "which is not after it")
        conversions.append(values)

    if len(conversions) != CONVERSIONS:
        raise SteerError(f"{path}: {len(conversions)} conversions, expected {CONVERSIONS}")
    return conversions


def quadratic(xs, ys):
    """Least-squares a + b x + c x^2 through the points, x taken about the mean of xs."""
    middle = sum(xs) / len(xs)
    us = [x - middle for x in xs]
    sums = [sum(u**power for u in us) for power in range(5)]
    right = [sum(y * u**power for u, y in zip(us, ys)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]

    # Solve the normal equations by Cramer's rule
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = determinant(matrix)
    if abs(whole) < 1e-12 * max(1.0, abs(sums[4]) * sums[0] ** 2):
        raise SteerError("the starts do not span three distinct voltages, so no quadratic fits")
    coefficients = []
    for column in range(3):
        swapped = [[right[row] if index == column else matrix[row][index] for index in range(3)] for row in range(3)]
        coefficients.append(determinant(swapped) / whole)
    return coefficients


def hd2(starts, times):
    """Second harmonic in dBc of the time against a sine of AMPLITUDE on the start."""
    _, slope, curve = quadratic(starts, times)
    if slope == 0:
        raise SteerError("the times do not change with the start")
    if curve == 0:
        raise SteerError("the times lie exactly on a line, which no simulated ramp gives")
    # t = a + b x + c x^2 with x = A sin(w t) gives c A^2 / 2 at 2 w against b A
    return 20 * math.log10(abs(curve) * AMPLITUDE / (2 * abs(slope)))


def largest(values):
    """The value of greatest magnitude, the first of equals."""
    return max(values, key=abs)


def figures(conversions):
    result = {}
    for half in HALVES:
        starts = [conversion[f"start_{half}"] for conversion in conversions]
        steps = [conversion[f"step_{half}"] for conversion in conversions]
        result[f"hd2_{half}_dbc"] = hd2(starts, [conversion[f"time_{half}"] for conversion in conversions])
        result[f"step_{half}_mv"] = largest(steps)
        result[f"step_spread_{half}_mv"] = max(steps) - min(steps)
        result[f"step_curve_{half}_mv"] = abs(quadratic(starts, steps)[2]) * AMPLITUDE**2
    # Read the excursions' greatest values, and their quadratic parts over the starts of B_P
    starts = [conversion["start_p"] for conversion in conversions]
    for name, scale, unit in (("pcas", 1, "mv"), ("ncas", 1, "mv"), ("ibout", 1e-3, "ua"), ("icmp", 1, "na")):
        values = [conversion[name] for conversion in conversions]
        result[f"{name}_{unit}"] = scale * max(values)
        result[f"{name}_curve_{unit}"] = scale * abs(quadratic(starts, values)[2]) * AMPLITUDE**2
    return result


def main(arguments):
    try:
        path = log_path(arguments, SteerError)
        conversions = read_conversions(path)
        print(f"steer: read {len(conversions)} conversions from {path}", file=sys.stderr)
        result = figures(conversions)
    except SteerError as error:
        print(f"steer: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
