"""Stand-ins for the comparator benches"""

# Volts, seconds and amperes. The threshold of the input differential is
# offset + start_skew x start, plus rise_shift while the differential rises
# and fall_shift while it falls, and moves by hysteresis / 2 against the
# output. STOP is held low always (stuck = True) or while the start lies in
# a (low, high) range.
DEFAULTS = {
    "offset": 0,
    "hysteresis": 0,
    "rise_shift": 0,
    "fall_shift": 0,
    "delay": 0,
    "start_skew": 0,
    "supply": 90e-6,
    "supply_skew": 0,
    "width": 2e-3,
    "stuck": None,
}

# Differential slope of B_P and B_N on the delay bench once the hold is released
SLOPE = 2 * 50e-6 / 2.3e-12

PORTS = "VDD VSS ICMP INP INN STOP"


def comparator(**values):
    """Return a vtc_comparator subcircuit of ideal elements with the given values."""
    unknown = set(values) - set(DEFAULTS)
    if unknown:
        raise KeyError(f"unknown stand-in values {sorted(unknown)}")
    value = {**DEFAULTS, **values}

    lines = [
        f".subckt vtc_comparator {PORTS}",
        "Rcmp ICMP VSS 100k",
        "",
        "* sample the start at the operating point and hold it from 5 ns",
        "Bsample VSS sample I = (time < 5n ? 1m : 0)*(v(INN) - v(INP) - v(sample))",
        "Csample sample VSS 1p",
        "Rsample sample VSS 1e15",
        f"Bsupply VDD VSS I = {value['supply']} + {value['supply_skew']}*v(sample)",
        "",
        "* sense the direction of the input, +1 rising and -1 falling",
        "Bslope slope VSS V = v(INP) - v(INN)",
        "Cslope slope sense 1p",
        "Rsense sense VSS 1k",
        "Bdirection direction VSS V = tanh(v(sense)/1u)",
        "",
        "* The latch flips the threshold only once the output is a quarter of the",
        "* supply past half, so the trip point is measured before it moves.",
        "Blatch VSS latch I = 1m*((v(core) > 0.5 ? 1 : (v(core) < -0.5 ? -1 : v(latch))) - v(latch))",
        "Clatch latch VSS 1f",
        "Rlatch latch VSS 1e15",
        "Bthreshold threshold VSS V = {offset} + {start_skew}*v(sample)"
        " + {rise_shift}*(abs(v(direction)) + v(direction))/2"
        " + {fall_shift}*(abs(v(direction)) - v(direction))/2"
        " + {hysteresis}/2*(v(latch) > 0 ? -1 : 1)".format(**value),
        f"Bcore core VSS V = tanh((v(INP) - v(INN) - v(threshold))/{value['width']})",
        "",
    ]

    # delay the output on a matched line, which halves it
    output = "v(core)/2"
    if value["delay"]:
        lines += [
            "Rsend core send 50",
            f"Tdelay send VSS late VSS z0=50 td={value['delay']}",
            "Rload late VSS 50",
        ]
        output = "v(late)"

    # hold STOP low where asked
    drive = f"v(VDD, VSS)*(0.5 + {output})"
    if value["stuck"] is True:
        drive = "0"
    elif value["stuck"]:
        low, high = value["stuck"]
        drive = f"v(sample) > {low} && v(sample) < {high} ? 0 : {drive}"
    lines += [f"Bstop STOP VSS V = {drive}", ".ends"]
    return "\n".join(lines) + "\n"


# The ramp's currents change over from DUMP to BP and BN linearly within
# 50 mV of half the supply, so on a linear START edge they carry the charge
# of an ideal change-over at the edge's middle. The change-over then passes
# an RC of STEER_LAG, which delays that charge by STEER_LAG.
STEER = "min(1, max(0, 0.5 + (v(START,VSS) - v(VDD,VSS)/2)/0.1))"
STEER_LAG = 50e-12


def ramp(source=50e-6, sink=50e-6, bias=10e-6):
    """Return a vtc_ramp subcircuit of ideal output currents, steered by START."""
    return "\n".join([
        ".subckt vtc_ramp VDD VSS IBIAS BP BN IBOUT START DUMP",
        "Rbias IBIAS VSS 100k",
        "",
        "* Filter the change-over, because where STOP gates START the loop of",
        "* ideal sources through STOP otherwise stalls the trapezoidal steps",
        "* at a START edge",
        f"Bgate gate VSS V = {STEER}",
        "Rsteer gate steer 1k",
        f"Csteer steer VSS {STEER_LAG / 1e3}",
        "",
        f"Bsource VDD BP I = {source}*v(steer)",
        f"Bsink BN VSS I = {sink}*v(steer)",
        f"Bdumpp VDD DUMP I = {source}*(1 - v(steer))",
        f"Bdumpn DUMP VSS I = {sink}*(1 - v(steer))",
        f"Ibias IBOUT VSS {bias}",
        ".ends",
    ]) + "\n"


def hold(cap_p=2.3e-12, cap_n=2.3e-12):
    """Return a vtc_hold subcircuit of ideal capacitors."""
    return "\n".join([
        ".subckt vtc_hold BP TP BN TN VSS",
        f"Cp BP TP {cap_p}",
        f"Cn BN TN {cap_n}",
        ".ends",
    ]) + "\n"
