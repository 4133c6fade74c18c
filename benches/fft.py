#!/usr/bin/env python3
"""Spectral purity of the conversion times"""

import math
import os
import re
import sys
from pathlib import Path

NAME = re.compile(r"[A-Za-z0-9_]+")
WHOLE = re.compile(r"\d+")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

SHORTEST = 32
NEIGHBOUR_DB = 40
HIGHEST_ORDER = 10


class FftError(Exception):
    pass


def command_line(arguments):
    """Return the figure prefix and the log to read."""
    if not 1 <= len(arguments) <= 2:
        raise FftError(f"expected a name and at most one file, got {len(arguments)} arguments")
    name = arguments[0]
    if not NAME.fullmatch(name):
        raise FftError(f"name {name!r} is not a word of letters, digits and underscores")
    if len(arguments) == 2:
        return name, Path(arguments[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FftError("no file given and SIGNOFF_DIR is not set")
    return name, Path(folder) / "run.log"


def read_record(path):
    """Return the number of cycles and the output times of every conversion in a log."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise FftError(f"cannot read {path}: {error.strerror}") from None

    # Collect the record and conversion lines, ignoring the rest
    record = None
    conversions = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("record", "conversion"):
            continue
        where = f"{path}:{number}"
        if words[0] == "record":
            if record is not None:
                raise FftError(f"{where}: a second record line")
            if len(words) != 3 or not all(WHOLE.fullmatch(word) for word in words[1:]):
                raise FftError(f"{where}: record is not two whole numbers: {line.strip()!r}")
            record = int(words[1]), int(words[2])
            continue
        if len(words) != 3 or not WHOLE.fullmatch(words[1]) or not NUMBER.fullmatch(words[2]) \
                or not math.isfinite(float(words[2])):
            raise FftError(f"{where}: conversion is not a whole number and a finite number: {line.strip()!r}")
        index, time = int(words[1]), float(words[2])
        if time <= 0:
            raise FftError(f"{where}: conversion {index} has a time of {time} ps, which is not positive")
        conversions.append((index, time, where))

    # Check that the record is long and coherent
    if record is None:
        raise FftError(f"{path}: no record line")
    size, cycles = record
    if size < SHORTEST:
        raise FftError(f"{path}: a record of {size} conversions is shorter than {SHORTEST}")
    if not 1 <= cycles <= (size - 2) // 2:
        raise FftError(f"{path}: {cycles} cycles is outside 1 to {(size - 2) // 2} for {size} conversions")
    if math.gcd(size, cycles) != 1:
        raise FftError(f"{path}: {cycles} cycles and {size} conversions share the factor "
                       f"{math.gcd(size, cycles)}, so the record is not coherent")

    # Check that every conversion is present once and in order
    for expected, (index, _, where) in enumerate(conversions, 1):
        if index != expected:
            raise FftError(f"{where}: conversion {index} where conversion {expected} was due "
                           "(a missing crossing or STOP leaves a gap)")
    if len(conversions) != size:
        raise FftError(f"{path}: {len(conversions)} conversions, but the record line gives {size}")
    return cycles, [time for _, time, _ in conversions]


def spectrum(times):
    """Return the power of every bin from 0 to N/2, a real tone of amplitude A reading A squared."""
    size = len(times)
    cosines = [math.cos(2 * math.pi * step / size) for step in range(size)]
    sines = [math.sin(2 * math.pi * step / size) for step in range(size)]
    powers = []
    for bin in range(size // 2 + 1):
        real = sum(time * cosines[bin * step % size] for step, time in enumerate(times))
        imaginary = sum(time * sines[bin * step % size] for step, time in enumerate(times))
        # Count DC and the Nyquist bin once, every other bin twice for its negative frequency
        scale = 1 if bin == 0 or 2 * bin == size else 2
        powers.append((scale * math.hypot(real, imaginary) / size) ** 2)
    return powers


def harmonic_bin(order, cycles, size):
    place = order * cycles % size
    return min(place, size - place)


def spur_order(bin, cycles, size):
    """Return the lowest harmonic from 2 to HIGHEST_ORDER that lands in a bin, or 0 for none."""
    for order in range(2, HIGHEST_ORDER + 1):
        if harmonic_bin(order, cycles, size) == bin:
            return order
    return 0


# The record is sampled coherently, so no window is applied. The carrier is bin M, and every
# other bin from 1 to N/2 is a spur, DC being left out. Harmonic h lands in bin h M mod N,
# folded into 0 to N/2. A bin next to the carrier within 40 dB of it is leakage from an input
# that did not complete whole cycles, and fails the record.
def figures(cycles, times):
    """Return SFDR, HD2 and HD3 in dB and the bin of the largest spur."""
    size = len(times)
    powers = spectrum(times)
    carrier = powers[cycles]
    largest = max((bin for bin in range(1, len(powers)) if bin != cycles), key=powers.__getitem__)
    if powers[largest] >= carrier:
        raise FftError(f"bin {largest} is as large as the carrier in bin {cycles}, so the record is not coherent")

    bound = carrier * 10 ** (-NEIGHBOUR_DB / 10)
    leaking = [bin for bin in (cycles - 1, cycles + 1) if bin > 0 and powers[bin] > bound]
    if leaking:
        levels = " and ".join(f"bin {bin} is at {10 * math.log10(powers[bin] / carrier):.2f} dBc" for bin in leaking)
        raise FftError(f"the bins next to the carrier in bin {cycles} must be {NEIGHBOUR_DB} dB below it, "
                       f"but {levels}, so the input did not complete whole cycles and the record is not coherent")

    # Refuse an empty bin rather than print an infinite figure
    second, third = harmonic_bin(2, cycles, size), harmonic_bin(3, cycles, size)
    for bin in (largest, second, third):
        if powers[bin] == 0:
            raise FftError(f"bin {bin} is exactly zero, which no simulated record gives, so a figure would be infinite")

    sfdr = 10 * math.log10(carrier / powers[largest])
    hd2 = 10 * math.log10(powers[second] / carrier)
    hd3 = 10 * math.log10(powers[third] / carrier)
    return sfdr, hd2, hd3, largest


def main(arguments):
    try:
        name, path = command_line(arguments)
        cycles, times = read_record(path)
        print(f"fft: read {len(times)} conversions over {cycles} cycles from {path}", file=sys.stderr)
        sfdr, hd2, hd3, largest = figures(cycles, times)
    except FftError as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1

    order = spur_order(largest, cycles, len(times))
    harmonic = f"harmonic {order}" if order else f"no harmonic up to {HIGHEST_ORDER}"
    print(f"fft: carrier in bin {cycles}", file=sys.stderr)
    print(f"fft: largest spur in bin {largest} at {-sfdr:.2f} dBc, {harmonic}", file=sys.stderr)
    print(f"{name}_sfdr_db = {sfdr:.10g}")
    print(f"{name}_hd2_db = {hd2:.10g}")
    print(f"{name}_hd3_db = {hd3:.10g}")
    print(f"{name}_spur_order = {order}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
