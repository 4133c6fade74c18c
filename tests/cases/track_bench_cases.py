"""Stand-ins for the track and switch on-resistance benches"""

PORTS = "VDD VSS IN T B VREF VCM SB ST SC"
INNER = ("g", "ct", "bot", "pg", "dis", "sbn", "stn", "scn")

# Both benches tie VREF to 0.8 V in the P half and 2.2 V in the N half, so
# the stand-in tells its two instances apart by the level of VREF.
HALF_SPLIT = 1.5

# Input levels at which the input switch changes from its low to its middle
# and from its middle to its high resistance
INPUT_STEPS = (1.4, 1.9)

# Seconds of the track record during which a planted stress is applied
STRESS_WINDOW = (300e-9, 450e-9)

# Ohms and volts. A planted stress is (half, high net, low net, volts). In
# that half and window the two nets sit volts apart, centred on VDD / 2, and
# the other inner nets sit at VDD / 2. Every other pair then stays within
# VDD / 2 + volts / 2, which is below volts for a stress above VDD, so the
# bench reads volts only if it probes that very pair. One stress at most is
# planted in each half.
DEFAULTS = {
    "input_ohm": 200,
    "reference_p_ohm": 300,
    "reference_n_ohm": 300,
    "common_ohm": 200,
    "offset_p": 0,
    "offset_n": 0,
    "stress": (),
    "leave_out": (),
}

# Inner nets stay between VSS and VDD, so without a planted stress the
# greatest voltage across any probed pair is VDD itself (SB low against VDD).
NOMINAL = {
    "sbn": "v(VDD,VSS) - v(SB,VSS)",
    "stn": "v(VDD,VSS) - v(ST,VSS)",
    "scn": "v(VDD,VSS) - v(SC,VSS)",
    "g": "v(ST,VSS)",
    "ct": "v(VDD,VSS)",
    "bot": "0",
    "pg": "v(VDD,VSS) - v(ST,VSS)",
    "dis": "0",
}


def closed(phase):
    return f"v({phase},VSS) > v(VDD,VSS)/2"


def in_half(half):
    if half == "p":
        return f"v(VREF,VSS) < {HALF_SPLIT}"
    if half == "n":
        return f"v(VREF,VSS) >= {HALF_SPLIT}"
    raise ValueError(f"half {half!r} is neither 'p' nor 'n'")


def levels(input_ohm):
    """Return the input switch resistances below, between and above the input steps."""
    if isinstance(input_ohm, (int, float)):
        return (input_ohm,) * 3
    if len(input_ohm) != 3:
        raise ValueError(f"expected one or three input resistances, got {input_ohm!r}")
    return tuple(input_ohm)


def inner_nets(stress, leave_out):
    """Return the voltage source lines of the inner nets with the planted stresses."""
    for name in leave_out:
        if name not in INNER:
            raise KeyError(f"{name!r} is not an inner net")

    # set the levels of every inner net in each planted half
    plants = {name: [] for name in INNER}
    start, stop = STRESS_WINDOW
    halves = [half for half, *_ in stress]
    if len(halves) != len(set(halves)):
        raise ValueError(f"more than one stress in a half: {stress!r}")
    for half, high, low, volts in stress:
        for name in (high, low):
            if name not in INNER or name in leave_out:
                raise KeyError(f"{name!r} is not an inner net of the stand-in")
        if high == low or volts < 0:
            raise ValueError(f"stress {(half, high, low, volts)!r} needs two nets and a voltage of at least 0")
        when = f"time > {start} && time < {stop} && {in_half(half)}"
        for name in INNER:
            level = {high: f"v(VDD,VSS)/2 + {volts / 2}", low: f"v(VDD,VSS)/2 - {volts / 2}"}
            plants[name].append((when, level.get(name, "v(VDD,VSS)/2")))

    # nest the plants around each nominal level
    lines = []
    for name in INNER:
        if name in leave_out:
            continue
        expression = NOMINAL[name]
        for when, level in plants[name]:
            expression = f"(({when}) ? {level} : {expression})"
        lines.append(f"B{name} {name} VSS V = {expression}")
        lines.append(f"R{name} {name} VSS 1e9")
    return lines


def switch(**values):
    """Return a vtc_switch subcircuit of ideal switches with the given values."""
    unknown = set(values) - set(DEFAULTS)
    if unknown:
        raise KeyError(f"unknown stand-in values {sorted(unknown)}")
    value = {**DEFAULTS, **values}
    low, middle, high = levels(value["input_ohm"])
    first, second = INPUT_STEPS
    is_p = in_half("p")

    input_ohm = f"(v(IN,VSS) < {first} ? {low} : (v(IN,VSS) < {second} ? {middle} : {high}))"
    reference_ohm = f"({is_p} ? {value['reference_p_ohm']} : {value['reference_n_ohm']})"
    offset = f"({is_p} ? {value['offset_p']} : {value['offset_n']})"
    lines = [
        f".subckt vtc_switch {PORTS}",
        *inner_nets(value["stress"], value["leave_out"]),
        "",
        "* switches that leak 1 pS when open",
        f"Bin IN T I = v(IN,T)*({closed('ST')} ? 1/{input_ohm} : 1e-12)",
        f"Bref VREF B I = (v(VREF,B) + {offset})*({closed('SB')} ? 1/{reference_ohm} : 1e-12)",
        f"Bcm VCM T I = v(VCM,T)*({closed('SC')} ? 1/{value['common_ohm']} : 1e-12)",
        ".ends",
    ]
    return "\n".join(lines) + "\n"
