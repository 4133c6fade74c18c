"""Stand-ins and logs for the steer bench"""

from cases.comparator_bench_cases import STEER, STEER_LAG
from cases.fft_cases import LOG_HEAD

# Starts of B_P over the five conversions, as the deck sets them, and B_N
# about 1.5 V
STARTS_P = (1.3, 0.3, 1.05, 0.55, 0.8)
STARTS_N = tuple(3.0 - start for start in STARTS_P)

# Amperes, ohms and volts. Each current falls through ohm as its B side
# moves from its knee towards the crossing. When START rises, outp and outn
# step from their dump levels by step plus curve times the square of B's
# distance from centre, and pcas, ncas and the IBOUT current move by their
# excursions for as long as START stays high.
RAMP_DEFAULTS = {
    "source": 50e-6,
    "sink": 50e-6,
    "ohm": 1e30,
    "knee_p": 0.8,
    "knee_n": 2.2,
    "dump_p": 1.65,
    "dump_n": 1.65,
    "step_p": -0.35,
    "step_n": 0.25,
    "curve_p": 0,
    "curve_n": 0,
    "centre_p": 0.8,
    "centre_n": 2.2,
    "pcas": 0.012,
    "ncas": -0.004,
    "ibout": 0.3e-6,
}


def ramp(**values):
    """Return a vtc_ramp subcircuit of ideal steered currents and ideal inner lines."""
    unknown = set(values) - set(RAMP_DEFAULTS)
    if unknown:
        raise KeyError(f"unknown stand-in values {sorted(unknown)}")
    value = {**RAMP_DEFAULTS, **values}
    return "\n".join([
        ".subckt vtc_ramp VDD VSS IBIAS BP BN IBOUT START DUMP",
        "Rbias IBIAS VSS 100k",
        f"Bgate gate VSS V = {STEER}",
        "Rsteer gate steer 1k",
        f"Csteer steer VSS {STEER_LAG / 1e3}",
        "",
        "* currents",
        f"Bsource VDD BP I = v(steer)*({value['source']} - (v(BP,VSS) - {value['knee_p']})/{value['ohm']})",
        f"Bsink BN VSS I = v(steer)*({value['sink']} - ({value['knee_n']} - v(BN,VSS))/{value['ohm']})",
        f"Bdumpp VDD DUMP I = (1 - v(steer))*{value['source']}",
        f"Bdumpn DUMP VSS I = (1 - v(steer))*{value['sink']}",
        f"Bibout IBOUT VSS I = 10u + {value['ibout']}*v(steer)",
        "",
        "* inner nets",
        f"Boutp outp VSS V = {value['dump_p']} + v(steer)*({value['step_p']}"
        f" + {value['curve_p']}*pow(v(BP,VSS) - {value['centre_p']}, 2))",
        f"Boutn outn VSS V = {value['dump_n']} + v(steer)*({value['step_n']}"
        f" + {value['curve_n']}*pow(v(BN,VSS) - {value['centre_n']}, 2))",
        f"Bpcas pcas VSS V = 2.2 + {value['pcas']}*v(steer)",
        f"Bncas ncas VSS V = 1.1 + {value['ncas']}*v(steer)",
        ".ends",
    ]) + "\n"


# The end of a run.log as ngspice writes it under signoff, after the conversion lines
LOG_TAIL = "Note: Simulation executed from .control section \n"

FIELDS = ("start_p", "start_n", "time_p", "time_n", "step_p", "step_n", "pcas", "ncas", "ibout", "icmp")


# The log gives starts in V, times in ps, steps and line excursions in mV
# and currents in nA. Times of each half are quadratics in its start.
TIME_P = (50e3, -40e3, 2e3)
TIME_N = (60e3, 38e3, -3e3)


def time_p(start):
    return TIME_P[0] + TIME_P[1] * start + TIME_P[2] * start**2


def time_n(start):
    return TIME_N[0] + TIME_N[1] * (start - 2.2) + TIME_N[2] * (start - 2.2) ** 2


def conversions():
    """Return five conversions of plain values, a dictionary of FIELDS each."""
    rows = []
    for start_p, start_n in zip(STARTS_P, STARTS_N):
        rows.append({
            "start_p": start_p,
            "start_n": start_n,
            "time_p": time_p(start_p),
            "time_n": time_n(start_n),
            "step_p": -350.0,
            "step_n": 250.0,
            "pcas": 12.0,
            "ncas": 4.0,
            "ibout": 300.0,
            "icmp": 300.0,
        })
    return rows


def line(number, row):
    """Return a conversion line as the deck echoes it."""
    words = [row[name] if isinstance(row[name], str) else repr(row[name]) for name in FIELDS]
    return " ".join(["steer", str(number), *words])


def log(rows=None, lines=None):
    """Return a run.log with a line for each conversion, or with the given lines."""
    if lines is None:
        rows = conversions() if rows is None else rows
        lines = [line(number, row) for number, row in enumerate(rows, 1)]
    return LOG_HEAD + "\n".join(lines) + "\n" + LOG_TAIL
