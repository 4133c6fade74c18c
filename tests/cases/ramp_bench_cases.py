"""Stand-ins for vtc_ramp with known output resistance"""

# The currents reach BP and BN while START is above half the supply, and
# DUMP otherwise
STUB = """\
.subckt vtc_ramp VDD VSS IBIAS BP BN IBOUT START DUMP
Rbias IBIAS VSS 100k
Bsteer steer VSS V = v(START,VSS) > v(VDD,VSS)/2 ? 1 : 0
Bsource VDD BP I = v(steer)*({source}*(1 + {tail}*exp(-time/{tail_time})) - (v(BP) < {source_knee} ? (v(BP) - {source_knee})/{source_low} : (v(BP) - {source_knee})/{source_high}))
Bsink BN VSS I = v(steer)*({sink} + (v(BN) < {sink_knee} ? (v(BN) - {sink_knee})/{sink_low} : (v(BN) - {sink_knee})/{sink_high}))
Bdumpp VDD DUMP I = (1 - v(steer))*{source}
Bdumpn DUMP VSS I = (1 - v(steer))*{sink}
Bbias IBOUT VSS I = {bias} + (v(IBOUT) < {bias_knee} ? (v(IBOUT) - {bias_knee})/{bias_low} : 0)
.ends
"""

# Ohms below and above each knee, currents at the knee, and a start-up tail
# on the source current that decays with tail_time. The IBOUT current falls
# through bias_low ohms below bias_knee.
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
    "bias_knee": -10,
    "bias_low": 1e6,
    "tail": 0,
    "tail_time": 1e-6,
}


def stub(**values):
    """Return a vtc_ramp subcircuit of ideal sources with the given values."""
    unknown = set(values) - set(DEFAULTS)
    if unknown:
        raise KeyError(f"unknown stub values {sorted(unknown)}")
    return STUB.format(**{**DEFAULTS, **values})

