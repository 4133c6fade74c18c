"""Sign-off run times"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "vtc" / "spec"
HEADER = ("bench", "runs", "total s", "longest s", "longest run")


class RunTimeError(Exception):
    """A sign-off folder cannot be timed."""


def run_time(folder):
    # Read the file times in nanoseconds to keep sub-second runs exact
    stamps = {}
    for name in ("run.sp", "run.log", "post.log"):
        try:
            stamps[name] = (folder / name).stat().st_mtime_ns
        except FileNotFoundError:
            if name != "post.log":
                raise RunTimeError(f"{folder}: no {name}") from None

    # A run.log older than its deck is left from an earlier run, so it is refused even when post.log is newer
    start, end = stamps["run.sp"], stamps["run.log"]
    if end < start:
        raise RunTimeError(f"{folder}: run.log is {(start - end) / 1e9:.3f} s older than run.sp")
    return (max(end, stamps.get("post.log", end)) - start) / 1e9


def bench_times(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise RunTimeError(f"{spec}: no such folder")

    # Time every run of every bench
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunTimeError(f"{bench}: no run folders")
        benches[bench.name] = {run.name: run_time(run) for run in runs}
    if not benches:
        raise RunTimeError(f"{spec}: no bench folders")
    return benches


def table(benches):
    # Sum each bench, largest first and ties by name
    rows = []
    for bench, runs in benches.items():
        longest = max(runs, key=runs.get)
        rows.append((bench, len(runs), sum(runs.values()), runs[longest], longest))
    rows.sort(key=lambda row: (-row[2], row[0]))

    # Add the total with the longest run of all
    slowest = max(rows, key=lambda row: row[3])
    rows.append(("total", sum(row[1] for row in rows), sum(row[2] for row in rows),
                 slowest[3], f"{slowest[0]}/{slowest[4]}"))

    # Align names left and numbers right
    cells = [HEADER] + [(row[0], str(row[1]), f"{row[2]:.3f}", f"{row[3]:.3f}", row[4]) for row in rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(HEADER))]
    lines = []
    for line in cells:
        middle = [cell.rjust(width) for cell, width in zip(line[1:-1], widths[1:-1])]
        lines.append("  ".join([line[0].ljust(widths[0]), *middle, line[-1]]))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m vtc.run_times",
                                     description="Print how long each bench of a sign-off run took.")
    parser.add_argument("spec", nargs="?", default=SPEC, type=Path, help="spec folder of a sign-off run")
    options = parser.parse_args(arguments)
    try:
        benches = bench_times(options.spec)
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 2
    print(f"timing runs under {options.spec}", flush=True)
    print(table(benches))
    return 0


if __name__ == "__main__":
    sys.exit(main())
