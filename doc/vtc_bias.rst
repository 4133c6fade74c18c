vtc_bias
========

vtc_bias takes the 10 uA that IBOUT of vtc_ramp sinks into a p-channel diode
of its own and hands it on as two currents: ICMP, which feeds the diode of
vtc_comparator, and IDLY, the always-on current that the delay stage of
vtc_phases will steer between its MIM unit and a held node. The diode and
the IDLY source form a matched mirror on the diode's gate line. ICMP comes
from a line of its own, pgc, which a long p-channel device held on joins to
the diode's line and a MIM capacitor holds to VDD, so a disturbance on the
diode's line reaches the comparator only through a low-pass filter
(design review S1). No node of vtc_bias is shared with the ramp's gate
lines.

Ports
-----

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
IBOUT     input      the reference, 10 uA drawn out of the diode by vtc_ramp
ICMP      output     10 uA into the comparator's diode
IDLY      output     10 uA for the delay stage, whose drain must be held
VDD       supply     supply, the diode's source and the n+ rings
VSS       supply     ground, the gate of the filter device and the p+ tap
========  =========  ==========================================================

Devices
-------

cells/vtc_bias.spice is the schematic. Every finger is an instance of its
own.

============  =====  ==============  ============================================
Group         Kind   Fingers, W / L  Role
============  =====  ==============  ============================================
XMD1-4        pfet   4 x 4 / 4 um    diode, drain and gate on IBOUT
XMO1-4        pfet   4 x 4 / 4 um    IDLY source, gate on IBOUT
XMR           pfet   1 x 0.42 / 4    filter device, IBOUT to pgc, gate on VSS
XCF           MIM    20 x 20 um      filter capacitor, pgc to VDD
XMC1-4        pfet   4 x 4 / 4 um    ICMP source, gate on pgc
============  =====  ==============  ============================================

The diode sits at 1.93 V at tt, 1.64 V at ss, 2.21 V at ff and 1.52 V at
ss_cold, inside the range from 0.9 V to VDD - 1 V over which vtc_ramp's
IBOUT branch holds its current (rows ramp_bias_current_low and
ramp_bias_current_high). The filter device is a p-channel device with its
gate at VSS, because an n-channel one with its gate at VDD sits almost off
under body effect with its source near 2 V, and pgc then never reached the
diode's voltage in a schematic run. At ss_cold the p-channel device has
little overdrive too, so the filter is slowest there.

Layout
------

``python -m vtc.build`` draws the cell into build/gds/vtc_bias.gds
(vtc/bias.py). ``fogmatch.mirror`` draws the diode and the IDLY source as two
point-symmetric rows with dummies in one n+ ring, and XMC stands beside it in
a ring of its own, with a dummy at each end so that its row matches the
mirror's. XMR sits below in its own n+ ring, with a p+ tap ring on VSS
beside it, and the capacitor, drawn with ``fogmatch.mim``, stands at the
left next to the pgc track. ``make checks`` runs the guard ring check and the
centroid check on the mirror, whose groups read a centroid distance of
0.000 nm.

Bench
-----

The bias bench (benches/bias.sp) connects the extracted vtc_ramp, vtc_bias
and vtc_comparator. IBIAS is the ramp bench's stand-in for the chip's bias
generator, the comparator's inputs are held at 1.4 V and 1.6 V, and IDLY
runs into a source at 1.5 V in place of the delay stage's held node. The
bench ramps the supply and IBIAS up from zero together over 2 us, and again
with IBIAS 20 us after the supply, and reads the currents at the end of each
run. Its largest time step is 20 ns (doc/time_steps.rst).

From ``signoff sim signoff/vtc.toml bias`` on the extracted cells:

=================  ========  ========  ========  ========  ===============
Figure             tt        ss        ff        ss_cold   Row
=================  ========  ========  ========  ========  ===============
icmp_ua            10.15     10.12     10.20     10.08     9.5 to 10.5 uA
idly_ua            10.07     10.03     10.12     10.01     9.5 to 10.5 uA
late_icmp_ua       10.14     10.11     10.19     10.04     9.5 to 10.5 uA
late_idly_ua       10.07     10.03     10.12     10.00     9.5 to 10.5 uA
ibout_v            1.93      1.64      2.21      1.52      V
settle_us          5.93      7.23      5.01      20.61     us
peak_ibout_ua      62.4      47.5      89.4      79.4      uA
peak_icmp_ua       14.8      10.1      25.3      10.1      uA
peak_idly_ua       61.7      46.7      88.8      78.0      uA
=================  ========  ========  ========  ========  ===============

At power-up IBOUT overshoots to between 4.7 and 8.9 times its final current
for a fraction of a microsecond, and IDLY follows it, while the filter holds
ICMP to at most 2.5 times its current. Every current is within 1 % of its
final value from settle_us on. At ss_cold this takes 20.6 us, set by the
filter device's small overdrive, and the late-start figure is read 23 us
after IBIAS arrives, so the converter must wait about 21 us after power-up
at that corner before its comparator is biased.

In the other benches
--------------------

The ramp, currents, slope, delay, chain and steer benches put IBOUT of the
extracted vtc_ramp into the extracted vtc_bias, and the delay, chain and
steer benches feed the comparator's ICMP from it. Only the offset bench, the
comparator alone, keeps an ideal 10 uA on ICMP. On the steer bench, IBOUT
moves by a few microamperes for a few nanoseconds at each edge of START,
and the filter holds ICMP to 7.8 nA to 13.6 nA of excursion between START and the
crossing (steer.icmp_na), of which the part that follows the input
(steer.icmp_curve_na, row steer_icmp_curve) is 0.49 nA or less, against
the row's 15.5 nA (doc/vtc_ramp.rst).

Faults
------

The fault doubled_bias_delay_unit (tests/faults/double_bias_delay_unit.patch)
gives the IDLY group a second unit, so the delay stage would draw twice the
reference current, and the centroid check must fail on the rebuilt layout.
No fault plants a wrong current for the bias rows yet.
