"""Records and a sine fit for the FFT post script"""

import math

import numpy

# Bench logs for the fit comparison, relative to tests/
RECORDS = ["fixtures/track_tt.txt"]

OFFSET = 30000
AMPLITUDE = 23000
PHASE = 0.7

# A run.log as ngspice writes it under signoff, the record left out
LOG_HEAD = """
Note: Compatibility modes selected: hs a


Circuit: * run at tt, 3.3 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
start                                        0
recorded 6423 points
No. of Data Rows : 6423
supply_current_ua = 3.1200000000e+02
"""

LOG_TAIL = "conversions done\nNote: Simulation executed from .control section \n"


def harmonic_bin(order, cycles, size):
    """Return the bin from 0 to N/2 that a harmonic of the carrier folds into."""
    place = order * cycles % size
    return min(place, size - place)


def times(size=64, cycles=31, harmonics=None, tones=None, span=None, amplitude=AMPLITUDE):
    """Return the output times in ps of a sine over span cycles, with harmonics and tones at given dBc."""
    span = cycles if span is None else span
    values = []
    for step in range(size):
        angle = 2 * math.pi * span * step / size + PHASE
        value = OFFSET + amplitude * math.sin(angle)
        for order, level in (harmonics or {}).items():
            value += amplitude * 10 ** (level / 20) * math.sin(order * angle + 0.4 * order)

        # Use cosines so that a tone in the Nyquist bin keeps its full amplitude
        for bin, level in (tones or {}).items():
            value += amplitude * 10 ** (level / 20) * math.cos(2 * math.pi * bin * step / size)
        values.append(value)
    return values


def log(values, cycles=31, record=None, drop=(), replace=None, extra=(), digits=6):
    """Return a run.log with a record line and a conversion line for each time, as the deck echoes them.

    A record of "" leaves the record line out, and replace gives whole lines in place of some conversions.
    """
    lines = []
    if record is None:
        record = f"record {len(values)} {cycles}"
    if record:
        lines.append(record)
    for index, value in enumerate(values, 1):
        if index in drop:
            continue
        lines.append((replace or {}).get(index, f"conversion {index} {value:.{digits}g}"))
    return LOG_HEAD + "\n".join([*lines, *extra]) + "\n" + LOG_TAIL


def parse(text):
    """Return the size, the cycles and the times of the record in a log."""
    size = cycles = None
    values = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["record"]:
            size, cycles = int(words[1]), int(words[2])
        elif words[:1] == ["conversion"]:
            values.append(float(words[2]))
    assert size == len(values), f"record of {size} with {len(values)} conversions"
    return size, cycles, values


def fit_sfdr(size, cycles, values, highest=5):
    """Return the SFDR in dB over harmonics 2 to highest of a least-squares fit, and every harmonic's amplitude."""
    steps = numpy.arange(size)
    columns = [numpy.ones(size)]
    for order in range(1, highest + 1):
        angle = 2 * numpy.pi * order * cycles * steps / size
        columns += [numpy.cos(angle), numpy.sin(angle)]
    design = numpy.column_stack(columns)

    # Solve the normal equations for the constant and a cosine and sine of each harmonic
    coefficients = numpy.linalg.solve(design.T @ design, design.T @ numpy.array(values))
    amplitudes = numpy.hypot(coefficients[1::2], coefficients[2::2])
    return 20 * math.log10(amplitudes[0] / amplitudes[1:].max()), amplitudes
