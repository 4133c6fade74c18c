"""Layout check command line"""

import argparse
import sys

from fogmatch.check.centroid import centroid, parse_net
from fogmatch.check.common import CENTROID_LIMIT, InputError
from fogmatch.check.dummy_ring import DUMMY_GAP, dummy_ring
from fogmatch.check.guard_ring import guard_ring


def run_guard_ring(arguments):
    return guard_ring(arguments.gds, arguments.top)


def run_centroid(arguments):
    return centroid(arguments.gds, arguments.top, arguments.nets, gate=arguments.gate)


def run_dummy_ring(arguments):
    return dummy_ring(arguments.gds, arguments.top)


def net_argument(text):
    try:
        return parse_net(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def add_nets(subparser):
    subparser.add_argument(
        "nets",
        nargs="+",
        type=net_argument,
        metavar="SPEC",
        help=(
            "at least two nets of one matched group, either MIM nets as NET[:COUNT] or transistor groups as "
            "gate=NET[:COUNT] and drain=NET[:COUNT]; with COUNT, the net must have exactly that many units or fingers"
        ),
    )
    subparser.add_argument(
        "--gate",
        metavar="NET",
        help="count only the fingers whose gate is on NET in drain= groups, to leave out cascodes above a mirror",
    )


CHECKS = {
    "guard-ring": (
        run_guard_ring,
        "every thick-oxide device sits in a closed, contacted ring of its own kind",
        None,
    ),
    "centroid": (
        run_centroid,
        f"the MIM nets or transistor groups of a matched group have equal sizes and centroids within "
        f"{CENTROID_LIMIT:g} nm, and every row of fingers has a dummy at both ends",
        add_nets,
    ),
    "dummy-ring": (
        run_dummy_ring,
        f"every signal MIM unit has units within {DUMMY_GAP:g} um along all four sides",
        None,
    ),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogmatch.check", description="fogmatch layout checks")
    subparsers = parser.add_subparsers(dest="check", required=True)
    for name, (runner, summary, add_arguments) in CHECKS.items():
        subparser = subparsers.add_parser(name, help=summary, description=summary)
        subparser.add_argument("gds", help="GDS file")
        subparser.add_argument("top", help="top cell name")
        if add_arguments:
            add_arguments(subparser)
        subparser.set_defaults(runner=runner)
    arguments = parser.parse_args(argv)

    try:
        results = arguments.runner(arguments)
    except InputError as error:
        print(f"{arguments.check.replace('-', ' ')}: ERROR {error}", file=sys.stderr, flush=True)
        return 2

    for line in results.lines():
        print(line, flush=True)
    return 0 if results.passed else 1


if __name__ == "__main__":
    sys.exit(main())
