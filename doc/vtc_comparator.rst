vtc_comparator
==============

vtc_comparator asserts STOP when the rising ramp on B_P crosses the falling
ramp on B_N. It is a continuous-time comparator in three stages. An
n-channel input pair drives a p-channel mirror load, whose single output o1
drives a p-channel common-source gain stage against an n-channel current
sink, and two inverters turn the gain stage's output o2 into 3.3 V logic.
The pair is large for offset and the load small for speed, so that the offset
stays under the 2 mV row while the delay stays well under the window at ss.

The comparator takes its bias as 10 uA into a diode of its own at ICMP. A
mirror without cascodes copies it into the 100 uA tail of the pair and the
30 uA sink of the gain stage. No gate line is shared with vtc_ramp, because a
tail whose drain follows B would move the ramp currents (design review R7).
vtc_bias will feed ICMP from IBOUT of vtc_ramp, and until it is built the
benches feed it from an ideal 10 uA source.

Ports
-----

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
INP       input      B_P, the gate of the pair's B side
INN       input      B_N, the gate of the pair's A side
ICMP      input      10 uA into the comparator's diode
STOP      output     3.3 V logic, high when INP is above INN
VDD       supply     supply, the n+ guard rings and the wells
VSS       supply     ground, the p+ guard rings and the substrate
========  =========  ==========================================================

Devices
-------

cells/vtc_comparator.spice is the schematic. Every finger is an instance of
its own.

==================  =====  =================  ===================================
Group               Kind   Fingers, W / L um  Role
==================  =====  =================  ===================================
XMA, XMP            nfet   20 x 5 / 1 a side  input pair, 100 um2 a side, on tail
XMD                 nfet   4 x 5 / 1          dummies at the pair's row ends
XML, XMO            pfet   4 x 2.5 / 2.5      load mirror, XML the diode on a
XMG                 pfet   1 x 2.5 / 1        gain stage, o1 to o2
XMB, XMT, XMS       nfet   4, 40, 12 x 2.5/1  ICMP diode, tail, gain-stage sink
XMI1N, XMI1P        both   1 / 0.5, 2 / 0.5   first inverter, o2 to o3
XMI2N, XMI2P        both   2 / 0.5, 4 / 0.5   second inverter, o3 to STOP
==================  =====  =================  ===================================

At tt with both inputs at 1.5 V the tail sits at 0.48 V and a and o1 at
1.46 V. The pair runs in moderate inversion (g_m of 0.77 mS a side) and the
load in strong inversion (0.10 mS a side), so the load's mismatch reaches the
input at 0.131 of its own size. XMG has the load's W / L scaled to the sink's
current, which leaves a systematic offset of -0.17 mV at tt on the extracted
netlist. Before the crossing the pair is fully steered to INN, o1 sits at VDD
and STOP is low. The delay is mostly o1 falling from VDD to the gain stage's
threshold, so the capacitance on o1 and the tail current set it.

Layout
------

``python -m vtc.build`` draws the cell into build/gds/vtc_comparator.gds. It is
81.2 um x 32.2 um (2,616 um2, the figure vtc_comparator.area_um2 of
``signoff run``). The n-channel groups sit in a row of p+ rings along the
bottom, the bias mirror, the pair and the two inverter devices, and the
p-channel groups in a row of n+ rings in one nwell along the top, the load
mirror and the gain stage with the inverter devices. Each group has a ring of
its own, and the rings of each row are joined on met1. Between the rows runs a
channel of nine met2 tracks, one for each net from INP at the bottom to STOP
at the top, and every group brings its nets to the channel on met3. The top
row is placed where the channel leaves o1 and a shortest, which brought their
wiring to 32 fF and 37 fF.

``fogmatch.pair`` draws the input pair as a cross-quad of two rows, A B A B
over B A B A, with units of two 5 um fingers and a dummy at each end of both
rows. ``fogmatch.mirror`` without cascodes draws the load mirror (one unit a
side) and the bias mirror (1, 10 and 3 units of four 2.5 um fingers) as two
point-symmetric rows with dummies. The nets inside the cell carry labels, so
that the centroid check can name the groups. ``make checks`` runs on the built
cell:

.. code-block:: text

   fogmatch.check guard-ring vtc_comparator.gds vtc_comparator
   fogmatch.check centroid vtc_comparator.gds vtc_comparator gate=INP:20 gate=INN:20
   fogmatch.check centroid vtc_comparator.gds vtc_comparator --gate a drain=a:4 drain=o1:4
   fogmatch.check centroid vtc_comparator.gds vtc_comparator --gate ICMP drain=ICMP:4 drain=tail:40 drain=o2:12

All three groups read a centroid distance of 0.000 nm, and every row has a
dummy at both ends. The cell is extracted with wire resistance
(``parasitics = "rc"``), because the delay depends on it.

Offset
------

The offset bench (benches/offset.sp) holds the inputs at a common mode of
1.5 V and ramps the differential input from -10 mV to +10 mV and back at
10 mV/us. offset_mv is the mean of the input at the rising and the falling
edge of STOP, with the sign of VINP - VINN, and hysteresis_mv their
difference. A bisection in DC for the trip point, within 1 mV of the
transient's figure, is the second method, and method_gap_mv is the difference
of the two.

From ``signoff run signoff/vtc.toml``, 30 seeds at tt on the extracted cell:

=========================  ==============================  ================
Row                        Figure                          Limit
=========================  ==============================  ================
comparator_offset          sigma 1.456 mV                  2 mV or less
comparator_offset_methods  0.011 mV in the worst seed      0.3 mV or less
=========================  ==============================  ================

The 30 offsets run from -2.28 mV to +3.94 mV with a mean of +0.40 mV. The
sizing budget (``make budget``) gives a sigma of 1.242 mV from the schematic's
areas, 1.16 mV from the pair and 0.45 mV from the load, which is 15 % below
the run. Without mismatch (``signoff sim signoff/vtc.toml offset --samples
0``) the offset is -0.17 mV at tt, -0.24 mV at ss, -0.12 mV at ff and
-0.06 mV at ss_cold, and the two methods agree within 0.026 mV. The
hysteresis of about 1 mV is the lag of the trip points behind the 10 mV/us
ramp, which cancels from the mean. The comparator has no positive feedback.

Delay
-----

The delay bench (benches/delay.sp) connects the extracted vtc_ramp to the
extracted vtc_hold and the extracted comparator, with the T plates at 1.65 V
and ICMP from the extracted vtc_bias on IBOUT. Ideal switches hold B_P and
B_N at 1.5 V minus and plus half the start for 5 ns and then release them,
and START rises at 10 ns, so the ramp's own steering switches start the
conversion. It runs starts of 0.4, 0.9, 1.4, 1.9 and 2.4 V, the range of a
2 V peak-to-peak input with its 0.4 V pedestal, and times each delay from the
crossing of v(B_P) and v(B_N) to STOP at half the supply. The comparator has
a supply of its own, and current_ua is its mean current over a run plus the
ICMP current, the greatest of the five.

From ``signoff run signoff/vtc.toml`` on this commit's tree:

=========================  ========  ========  ========  ========  ==========
Row                        tt        ss        ff        ss_cold   Limit
=========================  ========  ========  ========  ========  ==========
comparator_delay           6.47 ns   8.04 ns   5.39 ns   6.49 ns   10.5 ns
comparator_delay_spread    3.7 ps    52.0 ps   2.7 ps    16.6 ps   20 ps
comparator_current         115.4 uA  116.5 uA  108.2 uA  113.0 uA  150 uA
=========================  ========  ========  ========  ========  ==========

With the MIM filter units on the ramp's gate lines, the spread at ff is
2.7 ps. Before them it was 22.5 ps, because the p cascode line pcas rose by
51 mV over a 2.4 V start, both ramp currents fell by about 1 % over the
conversion, and the comparator's delay moved by about 9 ps for each 1 % of
slope at the crossing. Now the row misses at ss, where the delays grow
steadily with the start, from 7.986 ns to 8.038 ns, and at the hot
crossings (doc/crossings.rst). These probes ran on the version of the
ramp with three MIM units on gn, whose spread at ss was the same 52 ps. On
its extracted cells at ss, the slope of B_N at the crossing is 1.3 % lower
after the 2.4 V start than after the 0.4 V start, and that of B_P 0.15 %
higher. On its schematics at ss the spread is 30.1 ps, 29.4 ps with an
ideal 10 uA on ICMP in place of vtc_bias, 30.4 ps with outn 0.1 V lower,
and 29.7 ps with ideal steering switches on the ramp's older core, so
neither vtc_bias nor the steering switches set it. The cause is open, and the row is listed in signoff/pending.

The static current is 140 uA, the ICMP diode, the tail and the gain-stage
sink, which the budget counts against row supply_current. Before the
crossing o1 is at VDD and the gain stage is off, so the mean over a
conversion is lower.

These steps led to the cell, each a ``signoff sim signoff/vtc.toml delay`` at
ff on a version of the cell that was not committed:

=====================================================  ======  ===========
Version                                                Delay   Spread
=====================================================  ======  ===========
60 uA tail, bias fingers 2 um long, schematic cells    4.25    19.0 ps
80 uA tail, bias fingers 1 um long, schematic cells    3.82    15.7 ps
the same, extracted cells                              6.24    33.1 ps
the same, top row placed for the shortest o1 and a     5.91    32.3 ps
100 uA tail, 30 uA gain stage, extracted (this cell)   5.49    22.5 ps
=====================================================  ======  ===========

The extracted cell is slower than its schematic mainly through o1, whose
drain junctions and wiring the schematic leaves out. In a deck of the pair
with ideal ramps, each 50 fF on o1 added 1.4 ns. With the extracted vtc_ramp
and vtc_hold and the schematic comparator (80 uA tail), the ff spread was
23.1 ps at a delay of 3.93 ns. By proportion, the ramp's drift alone takes
the spread past the row for any delay above about 3.5 ns.

Crossings
---------

At the three crossings that the operating range allows beyond the signed-off
corners, the comparator meets its rows except the delay spread at ff_high_rc
(20.6 ps), which has the same cause as at ff. doc/crossings.rst gives the
figures.

Faults
------

==============================  =============================================  ==================
Fault                           Patch                                          Must fail
==============================  =============================================  ==================
dropped_comparator_guard_ring   the p+ ring around the input pair left out     guard ring check
straightened_pair_cross         the cross-quad's second row in the first       centroid check
                                row's order, A B A B over A B A B
==============================  =============================================  ==================
