Design review
=============

This table holds the cases found against the converter's plan and against the
project's changes to it. Each row gives the failing case, its severity, what
was changed, and the bench, test or fault that covers it. Where that part is
not built yet, the row names the part that will bring it, and signoff/pending
keeps an unbuilt row for it.

Plan cases
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - P1
     - Slow silicon at 3.0 V and -40 C is in the operating range, but the
       specification's corners pair ss only with 85 C, and the plan simulates
       the other crossings only in ``make characterise``, whose results go into
       doc/ and gate nothing. An n-channel switch at 1.65 V and the
       comparator's tail lose about 0.1 V of headroom there, and a late or
       missing STOP would pass every row.
     - high
     - signoff/vtc.toml adds the corner ss_cold (ss, 3.0 V, -40 C, high R and
       C), so every row of the specification and of the project is judged
       there from the first cell on. The other crossings stay in
       ``make characterise``, and a missing STOP or a missed limit at any of
       them must become an open row in signoff/pending.
     - Every row of the ramp bench at ss_cold. ``make characterise`` is not
       built yet (unbuilt:characterise).
   * - P2
     - The bias cell of the comparator and delay stage has no defined source
       of current. A second reference diode on IBIAS would halve the ramp's
       reference to 5 uA and double the ramp time past the window, and a
       copying device on the ramp's gate line would break the isolation rule.
     - high
     - vtc_ramp gets a third cascoded output, IBOUT, that sinks 10 uA (1 x
       IBIAS) from the diode of vtc_bias. It is a unit of the n-channel matched
       array and is counted in the current budget.
     - Row ramp_bias_current (ramp bench, 9.8 uA to 10.2 uA at every corner).
       The isolation of the gate lines in the whole converter comes with vtc
       (unbuilt:vtc).

vtc_ramp change
---------------

The cell's design (doc/vtc_ramp.rst) adds IBOUT, the start-up device XMNST,
p-channel cascodes of 6 um length and the corner ss_cold to the plan. It was
reviewed once against the specification and the plan alone. The reviewer
rebuilt the cell as a schematic from the design document, on the kit's models,
reproduced its figures, and worked each case below in small ngspice decks,
without layout parasitics or mismatch. Where a number was reasoned by hand, the
row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - D1
     - The ramp's gate lines carry no filter capacitors yet, and the p-channel
       cascode line now holds about 4.3 pF against a diode of 19.7 uS, a time
       constant of about 220 ns, so a kick at the start of a ramp outlasts a
       period. 64 steered conversions of the p half alone gave HD2 of
       -72.3 dBc at tt and -71.7 dBc at ss_cold, against -88 dBc with the line
       held ideally and -86 dBc with 20 pF on it. By hand this is about -78 dB
       for the converter, inside the 60 dB row but most of the -70 dB line for
       bias coupling. Ramp noise unfiltered was 225 uV (p half) and 203 uV
       (n half) over a 42 ns ramp, and 148 uV and 163 uV with 20 pF on all
       four lines.
     - medium
     - The MIM filter capacitors on IBIAS, pgate, ncas and pcas come with the
       MIM unit, with a steered-ramp HD2 figure for each half.
     - Not built yet (unbuilt:filter_caps). The fft and noise benches of the
       whole converter (unbuilt:fft, unbuilt:noise).
   * - D2
     - The start-up bench drove IBIAS from an ideal current source, which
       took the node to 17 V without the start-up device and could hide a
       failure of a real bias generator, whose output stops short of VDD.
     - low
     - The ramp bench's IBIAS source now fades out within 50 mV of
       VDD - 0.3 V, and a second power-up brings IBIAS 20 us after the supply.
       The reviewer's decks also started with IBIAS ramped over 200 us and at
       ff 3.6 V 85 C and ss 3.6 V -40 C, and failed only with the ceiling
       below 1.8 V.
     - Rows ramp_start_source, ramp_start_sink, ramp_late_start_source and
       ramp_late_start_sink. Fault dropped_start_up.
   * - D3
     - The loop overshoots at power-up. The sink peaks near 700 uA on the
       extracted netlist, and IBOUT at about 8 x, for a fraction of a
       microsecond.
     - low
     - The ramp bench prints settle_us and peak_sink_ua, and doc/vtc_ramp.rst
       states a power-up wait of about 5 us. vtc_bias must stand the
       overshoot of IBOUT.
     - Figures settle_us and peak_sink_ua of the ramp bench. vtc_bias is not
       built yet (unbuilt:vtc_bias).
   * - D4
     - The bench held IBOUT at one voltage, but the bias cell's diode can sit
       anywhere from about 0.85 V upwards, where the IBOUT branch keeps its
       cascode in saturation.
     - low
     - The ramp bench sweeps IBOUT from 0.9 V to VDD - 1 V.
     - Rows ramp_bias_current_low and ramp_bias_current_high.
   * - D5
     - The plan's current budget of 350 uA has no line for the 10 uA IBOUT
       branch, which brings it to about 360 uA against the 400 uA row.
     - low
     - The budget gives the IBOUT branch a line of its own.
     - Not built yet (unbuilt:budget).

The review found these sound, with the numbers from its decks: 90.0 uA from
VDD at every corner; at least 0.108 V above saturation in the n-channel mirror
and 0.149 V in the p-channel mirror; XMNST held off by 0.38 V to 0.56 V of
negative gate-source voltage, with at most 1.4e-22 A of leakage in the model at
ff, 3.6 V, 85 C; 3.4 pA of substrate current in the 6 um cascode against
48.6 nA a finger in the 1.5 um one; IBOUT a net of its own, with a 1 V signal
on it moving the sink by 0.21 uA at 10 MHz; and a sigma of about 0.35 % for the
source against the sink from the kit's mismatch coefficients, by hand.
