"""Stand-ins for the bias bench"""

# Amperes and seconds. The overshoot scales a current by 1 + overshoot from
# 10 us to 11 us, and the spike adds its current up to spike_end.
WINDOW = "(time > 10u ? (time < 11u ? 1 : 0) : 0)"

RAMP_DEFAULTS = {
    "ibout": 10e-6,
    "overshoot": 0,
    "spike": 0,
    "spike_end": 50e-9,
}

# ICMP and IDLY follow the current that the diode takes from VDD, scaled to
# icmp and idly at 10 uA. The late values hold after 41 us, which only the
# second run reaches. Each output starts with a tail that decays with
# tail_time. A stuck ICMP drives only itself, so it stays at zero from a uic
# start. With needs_early_ibout, both outputs stay off unless IBOUT draws
# current within the first 10 us.
BIAS_DEFAULTS = {
    "icmp": 10e-6,
    "idly": 10e-6,
    "late_icmp": None,
    "late_idly": None,
    "icmp_tail": 0,
    "idly_tail": 0,
    "tail_time": 1e-6,
    "icmp_overshoot": 0,
    "idly_overshoot": 0,
    "spike": 0,
    "spike_end": 50e-9,
    "icmp_stuck": False,
    "needs_early_ibout": False,
}

COMPARATOR = """\
.subckt vtc_comparator VDD VSS ICMP INP INN STOP
Bdiode ICMP VSS I = 10u*pow(max(0, v(ICMP) - 0.6)/0.4, 2)
Rleak ICMP VSS 100Meg
Rstop STOP VSS 1Meg
.ends
"""


def checked(values, defaults):
    unknown = set(values) - set(defaults)
    if unknown:
        raise KeyError(f"unknown stand-in values {sorted(unknown)}")
    return {**defaults, **values}


def ramp(**values):
    """Return a vtc_ramp subcircuit that sinks ibout at IBOUT once IBIAS is present."""
    value = checked(values, RAMP_DEFAULTS)
    return "\n".join([
        ".subckt vtc_ramp VDD VSS IBIAS BP BN IBOUT START DUMP",
        "Rbias IBIAS VSS 100k",
        f"Bbias IBOUT VSS I = {value['ibout']}*min(1, v(IBIAS)/0.5)*(1 + {value['overshoot']}*{WINDOW})"
        f" + {value['spike']}*(time < {value['spike_end']} ? 1 : 0)",
        ".ends",
        "",
    ])


def bias(**values):
    """Return a vtc_bias subcircuit whose ICMP and IDLY follow the IBOUT diode current."""
    value = checked(values, BIAS_DEFAULTS)
    late_icmp = value["icmp"] if value["late_icmp"] is None else value["late_icmp"]
    late_idly = value["idly"] if value["late_idly"] is None else value["late_idly"]
    spike = f"{value['spike']}*(time < {value['spike_end']} ? 1 : 0)"

    # choose the start-up gates
    icmp_gate = "min(1, max(0, v(ICMP) - 0.05)/0.1)" if value["icmp_stuck"] else "1"
    started = "v(started)" if value["needs_early_ibout"] else "1"

    return "\n".join([
        ".subckt vtc_bias VDD VSS IBOUT ICMP IDLY",
        "",
        "* reference diode",
        "Vsense VDD diode 0",
        "Bdiode diode IBOUT I = 10u*pow(max(0, v(diode, IBOUT) - 0.8)/0.7, 2)",
        "Rleak diode IBOUT 100Meg",
        "",
        "* latch IBOUT current seen in the first 10 us",
        "Bstart VSS started I = 1m*((time < 10u ? 1 : 0)*(i(Vsense) > 5u ? 1 : 0) + v(started) > 0.5 ? 1 - v(started) : 0)",
        "Cstart started VSS 1p",
        "Rstart started VSS 1e15",
        "",
        "* outputs",
        f"Bcmp VDD ICMP I = (time > 41u ? {late_icmp} : {value['icmp']})/10u*i(Vsense)"
        f"*(1 + {value['icmp_tail']}*exp(-time/{value['tail_time']}))*(1 + {value['icmp_overshoot']}*{WINDOW})"
        f"*{icmp_gate}*{started} + {spike}",
        f"Bdly VDD IDLY I = (time > 41u ? {late_idly} : {value['idly']})/10u*i(Vsense)"
        f"*(1 + {value['idly_tail']}*exp(-time/{value['tail_time']}))*(1 + {value['idly_overshoot']}*{WINDOW})"
        f"*{started} + {spike}",
        ".ends",
        "",
    ])
