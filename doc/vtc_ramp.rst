vtc_ramp
========

vtc_ramp turns the 10 uA reference on IBIAS into the two ramp currents of the
converter. A p-channel cascode source drives OUTP, which charges B_P, and an
n-channel cascode sink drives OUTN, which discharges B_N. Each output carries
5 x IBIAS (50 uA). A third output, IBOUT, sinks 1 x IBIAS (10 uA) from the
diode of vtc_bias, so the comparator and the delay stage get their current from
a gate line of their own and never from the ramp's.

Ports
-----

============  =========  ===========================================================
Port          Direction  Function
============  =========  ===========================================================
VDD, VSS      supply     3.3 V and ground
IBIAS         input      10 uA into the cell, from the chip's bias generator
OUTP          output     50 uA out of the cell into B_P (0.3 V to 1.8 V)
OUTN          output     50 uA into the cell from B_N (1.2 V to 2.7 V)
IBOUT         output     10 uA into the cell from the diode of vtc_bias
============  =========  ===========================================================

Circuit
-------

IBIAS feeds the n-channel reference of a low-voltage cascode mirror. Its gate
line (IBIAS itself) drives five matched n-channel outputs of 1 x and 5 x, all in
one common-centroid array: the 5 x sink, a 1 x copy that sets the p-channel
reference, a 1 x copy that biases the p-channel cascode line, and the 1 x IBOUT
copy. The p-channel mirror copies its reference into the 5 x source and into a
1 x branch that biases the n-channel cascode line. Every output is cascoded, so
every mirror device sits at the same drain voltage as its reference.

The cascode lines come from diode-connected devices of a quarter of the unit's
W/L. They leave 0.52 V across each n-channel mirror device at tt, against a
saturation voltage of 0.38 V, and at least 0.11 V above saturation at every
corner (the least is at -40 C). The p-channel mirror keeps at least 0.15 V.

The two diode branches and the mirrors form a loop with a stable state in which
no current flows. The start-up device XMNST (drain VDD, gate IBIAS, source on the
n-channel cascode line) breaks it: while the loop is off, the bias generator
pulls IBIAS high and XMNST lifts the cascode line. Once the loop runs, IBIAS sits
0.38 V (ff) to 0.56 V (ss) below the cascode line, so XMNST is held off. Without XMNST the cell
stays off at every corner when the supply and IBIAS ramp up from zero.

Sizing
------

=====================  ===============  =========  =================================================
Devices                Finger W x L     Fingers    Reason
=====================  ===============  =========  =================================================
n mirror unit (1 x)    5 um x 20 um     4          400 um2 a unit, 0.46 V overdrive at 10 uA (tt)
p mirror unit (1 x)    9 um x 12 um     4          432 um2 a unit, 0.44 V overdrive at 10 uA (tt)
n cascode (1 x)        5 um x 3 um      2          0.28 V saturation voltage
p cascode (1 x)        24 um x 6 um     3          impact ionisation at 2.4 V across it (see below)
n cascode diode        5 um x 20 um     1          quarter of the unit's W/L
p cascode diode        9 um x 12 um     1          quarter of the unit's W/L
start-up               5 um x 1 um      1
=====================  ===============  =========  =================================================

The 5 x outputs repeat the unit five times. The p cascode was first sized at
two fingers of 9 um x 1.5 um a unit. At the start of a ramp, with OUTP at 0.3 V,
it then carried 2.4 V and its impact ionisation current raised the output
current by 1 %, which read as 0.59 Mohm of output resistance at tt. At the same
W/L with 6 um fingers the smallest chord resistance over the swing is 139 Mohm
or more. The fingers are 24 um wide, three a unit, because the middle of a
wider diffusion lies more than 15 um from the ring's tap (Magic's LU.3), and
24 um stays in the model bin above 20 um.

Layout
------

``python -m vtc.build`` draws the cell into build/gds/vtc_ramp.gds. It is
408.6 um x 75.2 um (30,739 um2, the figure vtc_ramp.area_um2 of
``signoff run``). The n-channel half lies at the bottom and the p-channel half,
reflected, at the top, with a channel of met2 tracks between them.

Each mirror is two matched rows. A unit cell is two fingers around a shared
drain, and the second row is the first turned by 180 degrees, so every group's
gate centroid falls on the array centre. The n-channel rows read
S R S P S C S B S and S B S C S P S R S (S the 5 x sink, R the reference, P, C
and B the 1 x copies for pgate, pcas and IBOUT). The p-channel rows read
S R S S S N S and S N S S S R S (S the 5 x source, R the reference, N the copy
for ncas). Every row has a dummy finger at each end, tied off on its supply.
The cascodes sit in a row of their own beside each mirror, with the cascode
diodes and the start-up device.

The n-channel devices sit in p+ rings tied to VSS, and the p-channel devices in
n+ rings tied to VDD inside one nwell. IBIAS, OUTP, OUTN and IBOUT are labelled
on met2 at the left edge, VSS on the bottom ring and VDD on the top ring.

Current
-------

The cell draws 90 uA from VDD, IBIAS included: 50 uA for the p-channel source
and 10 uA in each of the reference, p-channel reference, p-cascode and
n-cascode branches. The 50 uA of the n-channel sink flows from B_N, and the
10 uA of IBOUT from the supply of vtc_bias.

Results
-------

The ramp bench (benches/ramp.sp) holds OUTP at 1.1 V, OUTN at 1.9 V and IBOUT at
VDD - 1.5 V, sweeps each output over the swing of its hold node and IBOUT from
0.9 V to VDD - 1 V, and ramps the supply up from zero twice: once with IBIAS,
and once with IBIAS 20 us late. Its IBIAS source fades out within 50 mV of
VDD - 0.3 V, as a p-channel mirror output of the bias generator would, so the
start-up device must work without an unlimited compliance. The project's rows
on the bench are in signoff/vtc.toml. They are judged at the three corners of
the specification and at ss, 3.0 V, -40 C (corner ss_cold), which the
operating range allows.

The figures below come from ``signoff sim signoff/vtc.toml ramp``, on the
netlist extracted from the layout. The start-up figures, settle_us and
peak_sink_ua are from ``signoff run signoff/vtc.toml`` at the bench's 5 ns
step.

=====================  ========  ========  ========  ========  ==============
Figure                 tt        ss        ff        ss_cold   Row
=====================  ========  ========  ========  ========  ==============
source_ua              50.006    50.004    50.010    50.003    49 to 51
sink_ua                50.004    50.004    50.004    50.004    49 to 51
mismatch_pct           0.005     -0.000    0.011     -0.002    -1 to 1
rout_source_mohm       263       239       139       190       8 or more
rout_sink_mohm         83        62        95        90        8 or more
bias_ua                10.001    10.000    10.001    10.000    9.8 to 10.2
bias_low_ua            9.998     9.995     9.999     9.999     9.8 or more
bias_high_ua           10.001    10.001    10.002    10.001    10.2 or less
start_source_ua        50.02     49.99     50.01     50.03     49 or more
start_sink_ua          50.01     50.00     50.00     50.01     49 or more
late_source_ua         50.04     50.02     49.98     50.04     49 or more
late_sink_ua           50.00     50.01     49.99     50.01     49 or more
supply_ua              90.01     90.00     90.01     90.00     100 or less
settle_us              4.75      4.97      4.86      5.09
peak_sink_ua           313       244       450       419
peak_ibias_v           2.26      2.24      2.29      2.43
=====================  ========  ========  ========  ========  ==============

At power-up the loop overshoots before it settles. With the supply and IBIAS
rising over 2 us, the sink peaks at 244 uA to 450 uA for a fraction of a
microsecond and both outputs stay within 1 % of their final value from about
5 us on (settle_us). The peak is read after the first 100 ns of the run,
because the charge that the ``uic`` start moves in its first step would
otherwise set it (doc/time_steps.rst). The converter must therefore wait about 5 us after IBIAS is
present before its first conversion, and the cells that IBOUT feeds must stand
a short overshoot. IBIAS rises to at most 2.43 V while the loop starts, which
the bias generator's ceiling of VDD - 0.3 V allows at every corner.

Mismatch
--------

benches/currents.sp holds OUTP at 1.1 V and OUTN at 1.9 V with IBIAS from an
ideal 10 uA source, and prints each output current over IBIAS. ``signoff run``
runs it on the extracted netlist over 30 seeds at tt, and rows
ramp_source_gain_mc and ramp_sink_gain_mc require every sample to lie between
4.9 and 5.1. The same deck will be the current half of the slope bench.

=====================  ==================  ==================  ================
Figure                 30 seeds            300 seeds           Budget sigma
=====================  ==================  ==================  ================
source_gain            4.948 to 5.039      4.944 to 5.047      0.356 %
                       (sigma 0.447 %)     (sigma 0.386 %)
sink_gain              4.983 to 5.019      4.980 to 5.023      0.183 %
                       (sigma 0.201 %)     (sigma 0.184 %)
current_mismatch_pct   -1.04 to 0.87       -1.04 to 1.04       0.323 %
                       (sigma 0.394 %)     (sigma 0.347 %)
=====================  ==================  ==================  ================

The 30-seed column comes from ``signoff run signoff/vtc.toml`` and the
300-seed column from ``signoff sim signoff/vtc.toml currents --samples 300``.
The budget column is the hand sum of doc/budget.rst. The p chain spreads twice
as far as the n chain because it has two mirror stages, and its p-channel
stage has the larger coefficient.

Verification
------------

``signoff run signoff/vtc.toml`` runs the kit's DRC, LVS against
cells/vtc_ramp.spice and the extraction, and then the ramp bench on the
extracted netlist. ``make checks`` runs the guard ring check of fogmatch on the
built layout. Two planted faults must be caught on every run.

==================  ===============================================  ==========================
Fault               Patch                                            Caught by
==================  ===============================================  ==========================
dropped_guard_ring  tests/faults/drop_ramp_guard_ring.patch          the guard ring check
dropped_start_up    tests/faults/drop_ramp_start_up.patch            row ramp_start_source
==================  ===============================================  ==========================

Without XMNST the DC figures are unchanged, because the operating point finds
the running state. Only the power-up transient shows the fault, with a few nA
at every corner.

The chord resistance of the ramp bench is compared with the small-signal output
impedance of ``signoff sim signoff/vtc.toml ramp_zout`` (benches/ramp_zout.sp)
at three points of each swing. At every corner the smallest AC figure lies
within 0.4 % of the smallest chord (263.3 Mohm for the source at tt by both).
tests/test_ramp_bench.py runs the ramp bench on stand-in cells of ideal sources
with known output resistance.
