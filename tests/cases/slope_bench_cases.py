"""Stand-ins for vtc_hold and logs for the slope post script"""


def hold(cap_p=2100e-15, cap_n=2100e-15, coupling=0, ground_p=0, ground_n=0):
    """Return a vtc_hold subcircuit of ideal capacitors, leaving out those of zero value."""
    lines = [".subckt vtc_hold BP TP BN TN VSS", f"Cp BP TP {cap_p}", f"Cn BN TN {cap_n}"]
    if coupling:
        lines.append(f"Cc BP BN {coupling}")
    if ground_p:
        lines.append(f"Cgp BP VSS {ground_p}")
    if ground_n:
        lines.append(f"Cgn BN VSS {ground_n}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# A run.log as ngspice writes it under signoff, figures left out
LOG_HEAD = """
Note: Compatibility modes selected: hs a


Circuit: * run at tt, 3.3 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 1
"""

LOG_TAIL = "Note: Simulation executed from .control section \n"


def log(source_ua=50.0, sink_ua=50.0, cap_p_ff=2091.4, cap_n_ff=2091.4, drop=(), extra=()):
    """Return a run.log with the four figures, less those in drop, and extra lines after them."""
    figures = {"source_ua": source_ua, "sink_ua": sink_ua, "cap_p_ff": cap_p_ff, "cap_n_ff": cap_n_ff}
    lines = []
    for name, value in figures.items():
        if name in drop:
            continue
        text = value if isinstance(value, str) else f"{value:.10e}"
        lines.append(f"{name} = {text}")
    return LOG_HEAD + "\n".join([*lines, *extra]) + "\n" + LOG_TAIL
