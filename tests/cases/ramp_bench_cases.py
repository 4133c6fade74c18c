"""Stand-ins for vtc_ramp with known output resistance"""

STUB = """\
.subckt vtc_ramp VDD VSS IBIAS OUTP OUTN IBOUT
Rbias IBIAS VSS 100k
Bsource VDD OUTP I = {source}*(1 + {tail}*exp(-time/{tail_time})) - (v(OUTP) < {source_knee} ? (v(OUTP) - {source_knee})/{source_low} : (v(OUTP) - {source_knee})/{source_high})
Bsink OUTN VSS I = {sink} + (v(OUTN) < {sink_knee} ? (v(OUTN) - {sink_knee})/{sink_low} : (v(OUTN) - {sink_knee})/{sink_high})
Bbias IBOUT VSS I = {bias}
.ends
"""

# Ohms below and above each knee, currents at the knee, and a start-up tail
# on the source current that decays with tail_time
DEFAULTS = {
    "source": 50e-6,
    "source_knee": 1.1,
    "source_low": 10e6,
    "source_high": 10e6,
    "sink": 50e-6,
    "sink_knee": 1.9,
    "sink_low": 10e6,
    "sink_high": 10e6,
    "bias": 10e-6,
    "tail": 0,
    "tail_time": 1e-6,
}


def stub(**values):
    """Return a vtc_ramp subcircuit of ideal sources with the given values."""
    unknown = set(values) - set(DEFAULTS)
    if unknown:
        raise KeyError(f"unknown stub values {sorted(unknown)}")
    return STUB.format(**{**DEFAULTS, **values})
