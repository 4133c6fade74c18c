vtc_ramp
========

vtc_ramp turns the 10 uA reference on IBIAS into the two ramp currents of the
converter. A p-channel cascode source charges B_P, and an n-channel cascode
sink discharges B_N, each with 5 x IBIAS (50 uA). A pair of steering switches
on each output sends its current onto B from START rising on, and into DUMP
otherwise. A third output, IBOUT, sinks 1 x IBIAS (10 uA) from the diode of
vtc_bias, so the comparator and the delay stage get their current from a gate
line of their own and never from the ramp's.

Ports
-----

============  =========  ===========================================================
Port          Direction  Function
============  =========  ===========================================================
VDD, VSS      supply     3.3 V and ground
IBIAS         input      10 uA into the cell, from the chip's bias generator
BP            output     50 uA out of the cell into B_P (0.3 V to 1.8 V) while START is high
BN            output     50 uA into the cell from B_N (1.2 V to 2.7 V) while START is high
START         input      3.3 V logic, high to steer the currents onto BP and BN
DUMP          analog     takes both currents while START is low, held at VCM (1.65 V)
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

Steering
--------

The source's output cascodes end on the internal node outp, which two
p-channel switches share: XSPB to BP and XSPD to DUMP. The sink's cascodes
end on outn, with the n-channel switches XSNB to BN and XSND to DUMP. Each
switch is on with its gate at an on level of its own, at which it stays
saturated over the whole swing of its B node up to the crossing, and off
with its gate at the other supply. The on switch is then a cascode on top
of the cascode. outp and outn sit at the on level plus the switch's
gate-source voltage whichever way the current goes, so they move by a few
millivolts at START, and that step barely follows the input.

gp, the p switches' on level, carries 5 uA from a p-channel diode through an
n-channel device whose gate is on ncas into two n-channel mirror units. It
sits where the sink's mirror drain sits, 0.4 V to 0.6 V, which puts outp
near 2.0 V. gn, the n switches' on level, carries 2.5 uA from a p-channel
mirror unit and cascode into a replica of the n switch at its current
density on a diode at the n mirror's density, which puts outn near IBIAS
(1.2 V). The drivers are four inverters with L = 0.5 um. The p pair's
inverters run between gp and VDD and the n pair's between VSS and gn. At
START rising, each dump switch opens one inverter stage before its B switch
closes, so no current flows from DUMP into B.

Both dump switches share the DUMP port, which the converter holds at VCM.
The p switch sources 50 uA into it and the n switch sinks 50 uA from it, so
VCM carries only their difference. The plan puts the n side's dump near
1.2 V. At 1.65 V both dump switches stay saturated at every corner, so the
common port is used.

The switches' gate charge is pumped into gp and out of gn at every edge of
START. The p switches are 5 um x 0.5 um fingers, and the drivers of both
pairs are half as wide as in the first version, to keep that charge small.
At 10 MS/s gp settles within about ten periods, 21 mV above its DC level at
ss, and gn within about 20 periods, 190 mV below, in a 50-period run of the
steer bench's deck on the schematic at ss. The steer bench therefore
converts 15 periods before it measures, which settles gp and leaves gn
moving by about 3 mV a period.

Filter capacitors
-----------------

Every gate line and on level carries 30 um x 30 um MIM units, top plate on
the line and bottom plate on its supply. Each unit is about 1.8 pF.

=========  ======  =====  =========  ==============================================
Line       Supply  Units  Area       Reason
=========  ======  =====  =========  ==============================================
IBIAS      VSS     1      900 um2    mirror gate line of every output
ncas       VSS     1      900 um2    n cascode line
pgate      VDD     1      900 um2    p mirror gate line
pcas       VDD     1      900 um2    p cascode line, kicked through outp's wiring
gp         VSS     6      5400 um2   takes the p switches' gate charge
gn         VSS     1      900 um2    kept small so that gn settles in 20 periods
=========  ======  =====  =========  ==============================================

The counts were chosen with ``signoff sim ... steer --schematic`` on
scratch copies of the schematic, at an earlier version of the bench (12
warm-up periods, times read to 1 ps). With one unit on every line, two on
gp and 10 um x 1 um p switches, gp rose by 30 mV at START and decayed over
the conversion, and the p half's HD2 was -65.9 dBc at ss. Six units on gp
and three on gn gave -69.2 dBc at a 0.025 ns step, and ten on gp -68.3 dBc,
because the rest came from the pumped gp pushing outp against the p
cascode's saturation at ss (0.24 V across it against a saturation voltage
of 0.24 V on the extracted cell). The 5 um x 0.5 um p switches and drivers
of half the width took that away (-82.0 dBc at ss, 0.05 ns step), and gn
went back to one unit (-79.3 dBc).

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
p steering switch      5 um x 0.5 um    4 each     small gate charge into gp
n steering switch      10 um x 1 um     1 each     outn's step small and nearly linear in B_N
gp diode, follower     4/1, 5/3         1, 1       gp 0.5 V to 0.6 V below ncas by a V_GS
gp sink                5 um x 20 um     2          half an n mirror unit, 5 uA
gn source, cascode     9/12, 24/6       1, 1       a p mirror finger, 2.5 uA
gn replica, diode      0.5/1, 5/20      1, 1       the n switch's and the n mirror's densities
drivers                2 to 4 um x 0.5  12         half the first widths, less charge pumped
=====================  ===============  =========  =================================================

The 5 x outputs repeat the unit five times. The p cascode was first sized at
two fingers of 9 um x 1.5 um a unit. At the start of a ramp, with its drain at 0.3 V,
it then carried 2.4 V and its impact ionisation current raised the output
current by 1 %, which read as 0.59 Mohm of output resistance at tt. At the same
W/L with 6 um fingers the smallest chord resistance over the swing is 139 Mohm
or more. The fingers are 24 um wide, three a unit, because the middle of a
wider diffusion lies more than 15 um from the ring's tap (Magic's LU.3), and
24 um stays in the model bin above 20 um.

Layout
------

``python -m vtc.build`` draws the cell into build/gds/vtc_ramp.gds. It is
408.6 um x 96.4 um (39,381 um2, the figure vtc_ramp.area_um2 of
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

The steering switches, the level devices and the drivers stand right of the
p half. The n-channel ones no wider than the cascodes share the n cascode
row's ring, each driver under its p-channel partner. The rest stand in rings
of their own: the n switches in a p+ ring, and the p switches, the gn
source, and the drivers with the gp diode in n rings fed with VDD over a
met2 bridge. Nets whose channel tracks do not overlap share a track level.

The thirteen MIM units stand in two rows above the channel, over the p half
where its met3 leaves room and over the side. A unit is taller than the n
half, and one there would cover the channel's met3 columns. pgate and pcas
stand in the upper row over the p half, which keeps outp's wiring at
102 fF, 40 fF of it to pcas. outn has 40 fF.

The n-channel devices sit in p+ rings tied to VSS, and the p-channel devices in
n+ rings tied to VDD. IBIAS, BP, BN, START, DUMP and IBOUT are labelled on met2
at the left edge, VSS on the bottom ring and VDD on the top ring.

Current
-------

The cell draws 97.5 uA from VDD, IBIAS included: 50 uA for the p-channel
source, 10 uA in each of the reference, p-channel reference, p-cascode and
n-cascode branches, 5 uA for gp and 2.5 uA for gn. The 50 uA of the n-channel
sink flows from B_N, and the 10 uA of IBOUT from the supply of vtc_bias. The
drivers draw only while START switches.

While START is low, the p switch sources 50 uA into DUMP and the n switch
sinks 50 uA from it, so VCM carries their difference alone. At power-up
with START low, the p pair runs before gn has brought up the n pair, and
VCM must sink up to about 210 uA for a few microseconds (steering review,
case T3, in doc/design_review.rst).

Results
-------

The ramp bench (benches/ramp.sp) holds START high, DUMP at 1.65 V, BP at
1.1 V and BN at 1.9 V, and puts IBOUT into the extracted vtc_bias through a
series source. It sweeps each output over the swing of its hold node, reads
how outp and outn follow it, moves IBOUT over 0.9 V to VDD - 1 V with the
series source, and ramps the supply up from zero twice: once with IBIAS,
and once with IBIAS 20 us late. Its IBIAS source fades out within 50 mV of
VDD - 0.3 V, as a p-channel mirror output of the bias generator would, so the
start-up device must work without an unlimited compliance. The project's rows
on the bench are in signoff/vtc.toml. They are judged at the three corners of
the specification and at ss, 3.0 V, -40 C (corner ss_cold), which the
operating range allows.

The figures below come from ``signoff run signoff/vtc.toml`` on this
commit's tree, on the netlists extracted from the layout, at the bench's 5 ns step.
drain_bow and drain_spread read how the DC level of outp follows B_P from
0.3 V to 1.3 V, and of outn B_N from 1.7 V to 2.7 V. The bow from the line
through the ends is the quadratic part that could bend the transfer curve,
and its rows share the bound of steer_step_curve (doc/budget.rst). The
compliance sweep moves IBOUT in 50 mV steps from 1.5 V above the diode of
vtc_bias to 2.5 V below it, and bias_low_ua and bias_high_ua are printed
only when its points inside 0.9 V to VDD - 1 V come within 50 mV of both
ends. The IBOUT figures are from ``signoff sim signoff/vtc.toml ramp`` on the
extracted cells after that sweep was widened, and ibout_high_v is its
highest point.

=====================  ========  ========  ========  ========  ==============
Figure                 tt        ss        ff        ss_cold   Row
=====================  ========  ========  ========  ========  ==============
source_ua              50.003    50.001    50.006    49.999    49 to 51
sink_ua                50.000    49.999    50.000    50.000    49 to 51
mismatch_pct           0.007     0.003     0.013     -0.002    -1 to 1
rout_source_mohm       1126      400       1162      1044      8 or more
rout_sink_mohm         80        42        122       105       8 or more
drain_bow_p_mv         1.61      1.69      1.47      1.41      3.33 or less
drain_spread_p_mv      29.9      28.5      31.0      25.9
drain_bow_n_mv         1.65      2.06      1.01      1.20      12.3 or less
drain_spread_n_mv      8.4       10.0      6.0       6.4
bias_ua                10.001    10.000    10.001    10.000    9.8 to 10.2
bias_low_ua            9.998     9.997     9.999     9.999     9.8 or more
bias_high_ua           10.001    10.001    10.001    10.001    10.2 or less
ibout_high_v           2.28      1.99      2.56      1.97
start_source_ua        50.01     50.00     50.01     50.00     49 or more
start_sink_ua          50.00     50.00     50.00     50.00     49 or more
late_source_ua         50.00     49.98     50.01     50.00     49 or more
late_sink_ua           50.00     50.00     50.00     50.00     49 or more
supply_ua              97.50     97.19     97.51     97.20     100 or less
settle_us              6.20      6.70      6.23      6.82
peak_sink_ua           109       90        141       117
peak_ibias_v           2.27      2.25      2.29      2.43
=====================  ========  ========  ========  ========  ==============

The outputs now see the steering switch on top of the cascode, so the chord
resistances are higher than the cascode's alone, and the least is the
sink's 42 Mohm at ss. The drain follows B_P by about 30 mV over the starts, nearly in
a straight line: the p switches' 0.5 um length gives them more drain-induced
barrier lowering than the n switch's 1 um.

At power-up the loop overshoots before it settles. With the supply and IBIAS
rising over 2 us, the sink peaks at 90 uA to 141 uA for a fraction of a
microsecond and both outputs stay within 1 % of their final value from about
7 us on (settle_us). The peak is read after the first 100 ns of the run,
because the charge that the ``uic`` start moves in its first step would
otherwise set it (doc/time_steps.rst). The converter must therefore wait about 7 us after IBIAS is
present before its first conversion, and the cells that IBOUT feeds must stand
a short overshoot. IBIAS rises to at most 2.43 V while the loop starts, which
the bias generator's ceiling of VDD - 0.3 V allows at every corner.

Steered ramp
------------

The steer bench (benches/steer.sp, with the post script benches/steer.py)
steers the extracted vtc_ramp onto the extracted vtc_hold, with IBOUT into
the extracted vtc_bias, DUMP at 1.65 V, the T plates at VCM and ICMP into a
source at 1.2 V. Ideal switches set B_P and B_N to each start from 34 ns to
50 ns of a 100 ns period, START rises at 57 ns, and an ideal STOP 50 mV past
the crossing ends it. After 15 warm-up periods at a start of 1.4 V, five
conversions start at 0.4, 2.4, 0.9, 1.9 and 1.4 V differential, and each half
is timed from START to 1.45 V (B_P) or 1.55 V (B_N), well before the
crossing, so that the comparator's load, which rises near a crossing, plays
no part. The script fits each half's times over its starts with a quadratic
and gives its HD2 for a sine of 0.5 V a half. It reads the drain step of
outp and outn 5 ns after START against 1 ns before, and the greatest
excursions of pcas, ncas, the IBOUT current and the ICMP current from START
to the crossing, with the quadratic part over the starts of each.

From ``signoff run signoff/vtc.toml`` on this commit's tree (0.1 ns step):

=====================  ========  ========  ========  ========  ==============
Figure                 tt        ss        ff        ss_cold   Row
=====================  ========  ========  ========  ========  ==============
hd2_p_dbc              -83.9     -68.3     -69.8     -84.2     -67.0 or less
hd2_n_dbc              -81.3     -79.1     -78.3     -73.0     -67.0 or less
step_p_mv              -36.6     -36.1     -35.6     -32.7
step_spread_p_mv       30.4      28.8      31.7      26.4
step_curve_p_mv        1.76      1.77      1.68      1.55      3.33 or less
step_n_mv              -32.6     -30.2     -35.5     -27.9
step_spread_n_mv       5.4       6.0       4.6       4.7
step_curve_n_mv        0.77      0.42      0.71      0.56      12.3 or less
pcas_mv                2.48      2.92      2.56      1.85
pcas_curve_mv          0.046     0.056     0.031     0.028     17.5 or less
ncas_mv                9.97      9.89      8.86      6.12
ncas_curve_mv          0.14      0.13      0.065     0.18      5.43 or less
ibout_ua               4.29      3.21      5.87      5.60
icmp_na                10.0      7.8       13.6      13.1
icmp_curve_na          0.20      0.31      0.21      0.49      15.5 or less
=====================  ========  ========  ========  ========  ==============

Every row holds at every corner, and the p half is closest at ss and ff.
The drain steps at START by
about -36 mV on the p side and -32 mV on the n side, almost all of it the
same for every start: the input-following part is the spread, 26 mV to
32 mV on the p side, nearly linear in the start, and 5 mV to 6 mV on the n
side. In the review's failing case the sink's drain stepped by up to 0.69 V
with the input. IBOUT moves by 3 uA to 6 uA for a few nanoseconds at each
edge of START, and vtc_bias's filter leaves 8 nA to 14 nA of it on ICMP.

At the 0.1 ns step each time carries the same offset of about -11 ps, which
the fit takes out (tests/test_steer_bench.py). Each run of the bench takes
about 20 s.

Mismatch
--------

benches/currents.sp holds BP at 1.1 V and BN at 1.9 V with START high and
IBIAS from an ideal 10 uA source, and prints each output current over IBIAS. ``signoff run``
runs it on the extracted netlist over 30 seeds at tt, and rows
ramp_source_gain_mc and ramp_sink_gain_mc require every sample to lie between
4.9 and 5.1. The same deck will be the current half of the slope bench.

=====================  ==================  ==================  ================
Figure                 30 seeds            300 seeds           Budget sigma
=====================  ==================  ==================  ================
source_gain            4.952 to 5.035      4.944 to 5.047      0.356 %
                       (sigma 0.448 %)     (sigma 0.386 %)
sink_gain              4.977 to 5.022      4.980 to 5.023      0.183 %
                       (sigma 0.221 %)     (sigma 0.184 %)
current_mismatch_pct   -0.81 to 0.58       -1.04 to 1.04       0.323 %
                       (sigma 0.354 %)     (sigma 0.347 %)
=====================  ==================  ==================  ================

The 30-seed column comes from ``signoff run signoff/vtc.toml`` on this
commit's tree, and the 300-seed column from ``signoff sim signoff/vtc.toml currents
--samples 300`` on the cell before the steering switches, which the currents
bench holds in its on state and which add no mismatch of their own to a
current. The budget column is the hand sum of doc/budget.rst. The p chain
spreads twice as far as the n chain because it has two mirror stages, and
its p-channel stage has the larger coefficient.

Verification
------------

``signoff run signoff/vtc.toml`` runs the kit's DRC, LVS against
cells/vtc_ramp.spice and the extraction, and then the ramp bench on the
extracted netlist. ``make checks`` runs the guard ring check of fogmatch on the
built layout. Four planted faults must be caught on every run.

==================  ===============================================  ==========================
Fault               Patch                                            Caught by
==================  ===============================================  ==========================
dropped_guard_ring  tests/faults/drop_ramp_guard_ring.patch          the guard ring check
dropped_start_up    tests/faults/drop_ramp_start_up.patch            row ramp_start_source
widened_source_unit tests/faults/widen_ramp_source_unit.patch        row slope_mismatch
rail_n_steering     tests/faults/rail_n_steering.patch               row ramp_drain_bow_n
==================  ===============================================  ==========================

Without XMNST the DC figures are unchanged, because the operating point finds
the running state. Only the power-up transient shows the fault, with a few nA
at every corner. rail_n_steering drives the n switches from VDD in place of
gn, the failing case of the review's S2, so the n switch is in triode and
outn follows B_N: on the schematic its bow over B_N is 69 mV at tt, 14 mV at
ss and 158 mV at ff against the row's 12.3 mV, and 4.1 mV at ss_cold.

The chord resistance of the ramp bench is compared with the small-signal output
impedance of ``signoff sim signoff/vtc.toml ramp_zout`` (benches/ramp_zout.sp)
at three points of each swing. At every corner the smallest AC figure lies
within 0.4 % of the smallest chord (263.3 Mohm for the source at tt by both).
tests/test_ramp_bench.py runs the ramp bench on stand-in cells of ideal sources
with known output resistance.
