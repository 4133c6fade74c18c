"""Stand-ins for the chain bench"""

from cases.comparator_bench_cases import comparator

THRESHOLD = "Bthreshold threshold VSS V = "
DRIVE = "Bstop STOP VSS V = "


def _insert(text, anchor, addition):
    if text.count(anchor) != 1:
        raise ValueError(f"the comparator stand-in has {text.count(anchor)} lines starting {anchor!r}")
    return text.replace(anchor, anchor + addition)


def drifting_comparator(delay, drift):
    """Return the comparator stand-in with its threshold moving by drift volts a second from time zero."""
    return _insert(comparator(delay=delay), THRESHOLD, f"{drift}*time + ")


def comparator_stuck_between(start, stop, delay=0):
    """Return the comparator stand-in with STOP held low from start to stop seconds."""
    if not 0 <= start < stop:
        raise ValueError(f"stuck window {start} s to {stop} s is empty or negative")
    return _insert(comparator(delay=delay), DRIVE, f"time > {start} && time < {stop} ? 0 : ")
