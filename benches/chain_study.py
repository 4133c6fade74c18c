#!/usr/bin/env python3
"""Chain bench with one part made ideal"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHAIN = ROOT / "benches" / "chain.sp"
OUTPUT = ROOT / "build" / "chain_study"

# Each part's instances in the chain, and the ideal cell put in their place
IDEAL = {
    "switch": (("Xp", "Xn"), "vtc_switch", """\
* ideal sampling switches, 1 ohm when closed
.subckt ideal_switch VDD VSS IN T B VREF VCM SB ST SC
Sin IN T ST VSS ideal_closed
Sref B VREF SB VSS ideal_closed
Scm T VCM SC VSS ideal_closed
.model ideal_closed sw vt=1.65 vh=0.1 ron=1 roff=1e12
.ends
"""),
    "ramp": (("Xr",), "vtc_ramp", """\
* ideal ramp currents, 50 uA out onto BP and into BN while START is high and
* into DUMP otherwise; IBIAS and IBOUT are given somewhere to go
.subckt ideal_ramp VDD VSS IBIAS BP BN IBOUT START DUMP
Bon on VSS V = 0.5 + 0.5*tanh((v(START, VSS) - v(VDD, VSS)/2)/0.05)
Bsource VDD BP I = 50u*v(on, VSS)
Bsink BN VSS I = 50u*v(on, VSS)
Bdump VDD DUMP I = 50u*(1 - v(on, VSS))
Bdrain DUMP VSS I = 50u*(1 - v(on, VSS))
Vreference IBIAS VSS 1
Iout IBOUT VSS 10u
.ends
"""),
    "comparator": (("Xc",), "vtc_comparator", """\
* ideal crossing detector, STOP high once INP is above INN, with no input
* load; a matched line delays it by the real comparator's 6.6 ns at tt,
* because without a delay the steering stops the ramps at the crossing and
* STOP chatters there
.subckt ideal_comparator VDD VSS ICMP INP INN STOP
Bcross cross VSS V = v(VDD, VSS)*(0.5 + 0.5*tanh((v(INP) - v(INN))/1m))
Tdelay cross VSS late VSS z0=50 td=6.6n
Rend late VSS 50
Estop STOP VSS late VSS 1
Rbias ICMP VSS 100k
.ends
"""),
}


class StudyError(Exception):
    pass


def variant(deck, part):
    """Return the chain deck with the instances of one part on its ideal cell."""
    names, cell, subcircuit = IDEAL[part]
    lines = deck.splitlines()
    for name in names:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1 or lines[found[0]].split()[-1] != cell:
            raise StudyError(f"the chain has no single {name} instance of {cell}")
        words = lines[found[0]].split()
        lines[found[0]] = " ".join(words[:-1] + [f"ideal_{part}"])

    # Put the ideal cell ahead of the control block
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise StudyError("the chain has no single .control line")
    lines[control[0]:control[0]] = subcircuit.splitlines() + [""]
    title = re.sub(r"^\*?\s*", "", lines[0])
    lines[0] = f"* {title}, {part} ideal (made by benches/chain_study.py)"
    return "\n".join(lines) + "\n"


def main():
    try:
        deck = CHAIN.read_text()
        OUTPUT.mkdir(parents=True, exist_ok=True)
        for part in IDEAL:
            path = OUTPUT / f"chain_ideal_{part}.sp"
            path.write_text(variant(deck, part))
            print(f"wrote {path.relative_to(ROOT)}", flush=True)
    except (OSError, StudyError) as error:
        print(f"chain_study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
