vtc_hold
========

vtc_hold holds the hold capacitors C_H of both halves of the converter in one
common-centroid array of cap_mim_m3_1 units. Each half has 11 units of
9.6 um x 9.6 um (190.1 fF each at tt, 2.09 pF a half), the size that the
sizing budget takes from the time range at ff with low capacitance. The top
plate of every unit is on B, the node that the ramp current charges and the
comparator reads, so the bottom plate and its capacitance to the substrate sit
on T, which a low-impedance switch drives.

Ports
-----

========  =========  ============================================================
Port      Direction  Function
========  =========  ============================================================
BP        analog     B_P, top plates of the positive half
TP        analog     T_P, bottom plates of the positive half
BN        analog     B_N, top plates of the negative half
TN        analog     T_N, bottom plates of the negative half
VSS       supply     both plates of every dummy, and the substrate ring
========  =========  ============================================================

Layout
------

``python -m vtc.build`` draws the cell into build/gds/vtc_hold.gds with
``fogmatch.cap_array``. It is 90.8 um x 122.6 um (11,137 um2, the figure
vtc_hold.area_um2 of ``signoff run``). The 5 x 5 core below (top row first)
sits inside a ring of dummy units, 7 x 7 units in all:

.. code-block:: text

   P N P N N
   N P D P P
   P N D N P
   N N D N P
   P P N P N

The three dummies in the middle column leave 11 units to each half, and an odd
count cannot share a centroid by point symmetry, so the order was found by
search. Both halves have the same first moments, so their centroids coincide
(the centroid check reads 0.000 nm), and each half has as many dummy
neighbours as the other, 8 along rows and 6 across them. The second moments
differ by 6 unit pitches squared in sum, which leaves a small error under a
curved gradient. The order is written out in vtc/hold.py rather than taken
from ``common_centroid({"P": 11, "N": 11}, 5)``, whose order also shares the
centroid but gives the halves 7 and 9 dummy neighbours along rows.

Units are 2 um apart along a row (capm.11 in Magic's rules asks for 1.34 um
from a capm to the next unit's met3) and 6.48 um apart across rows. The gap
between rows is a routing channel with one met2 track for each net, in the
order BP, TP, VSS, TN, BN from the bottom. A positive unit brings its top
plate up on met4 into the channel above it and its bottom plate down on met3
into the channel below, and a negative unit does the reverse. Each B track then
lies next to its own T track only, and each T lead crosses the other half's B
track exactly once. Every track runs through every channel over the full width
to vertical met3 buses, VSS, TP and BP on the left and VSS, TN and BN on the
right, so both halves see the same wiring wherever their units are. A p+ ring
around the array ties the substrate to VSS.

Parasitics
----------

``signoff extract signoff/vtc.toml vtc_hold`` gives these wiring capacitances
besides the 49 MIM units (build/extracted/vtc_hold.spice):

=================  ========  =================================================
Between            fF        Effect
=================  ========  =================================================
BP and TP          149.3     adds to C_H of the positive half
BN and TN          149.4     adds to C_H of the negative half
BP and VSS         56.7      on B only, cancels from the output time
BN and VSS         57.8      on B only, cancels from the output time
BP and BN          5.7       counts twice in a conversion, as B_P and B_N move apart
BP and TN          3.9       cross term between the halves
BN and TP          3.8       cross term between the halves
=================  ========  =================================================

The 149 fF across each C_H is 7 % of it, so the time range and the longest
conversion grow by as much. The budget reads it from
build/extracted/vtc_hold.spice and adds it to each half in its range, window and
settling lines (doc/budget.rst), and signoff/pending quotes the budget's figures.
The slope bench's 2312.7 fF for the positive half at tt (below) is
11 x 190.1 fF plus BP to TP, BP to VSS, BP to TN and twice BP to BN, within
0.3 fF. Capacitance from B to a node at a fixed voltage moves the charge on B by the
same amount at the sampling instant and at the crossing, so it only delays the
crossing by a constant.

A first version placed the tracks of each channel in one order for both
halves and ran each track only as far as its last unit. It read 20.8 fF from
BN to TP against 1.3 fF from BP to TN and 44.2 fF from BP to VSS against
21.6 fF from BN to VSS, so the two halves differed by 0.2 %. The mirrored
leads and full-width tracks above bring that to 1.1 fF (0.05 %).

Slope mismatch
--------------

The slope bench (benches/slope.sp) runs the extracted vtc_ramp and the
extracted vtc_hold in the same mismatch sample. The ramp cell has START high,
BP held at 1.1 V and BN at 1.9 V. IBIAS is an ideal 10 uA, as the chip's
bias generator supplies it, and IBOUT runs into the extracted vtc_bias. An AC analysis at 1 MHz drives BP and BN in antiphase with both T
plates held, and reads each half's capacitance from its current. The post
script benches/slope.py divides each current by its capacitance and prints
mismatch_pct, 100 x (S_P - S_N) / ((S_P + S_N) / 2).

These figures were taken from ``signoff sim signoff/vtc.toml slope
--samples 0``. The unnumbered columns are runs outside CI, at the crossings
that the operating range allows, from ``make crossings``, whose
configuration signoff/crossings.toml includes signoff/vtc.toml and adds three
corners: ff_hot_low (ff, 3.0 V, 85 C, low R and C), ss_low_rc (ss, 3.0 V,
85 C, low R and C) and ff_high_rc (ff, 3.6 V, -40 C, high R and C). They are
ff_hot, ss_low and ff_high in the table.

=============  ======  ======  ======  =======  ======  ======  =======
Figure         tt      ss      ff      ss_cold  ff_hot  ss_low  ff_high
=============  ======  ======  ======  =======  ======  ======  =======
source_ua      50.006  50.004  50.010  50.003   50.005  50.004  50.010
sink_ua        50.004  50.004  50.004  50.004   50.004  50.004  50.004
cap_p_ff       2312.7  2598.9  2046.6  2598.9   2046.6  2046.6  2598.9
cap_n_ff       2313.9  2600.1  2047.7  2600.1   2047.7  2047.7  2600.1
mismatch_pct   0.054   0.044   0.067   0.042    0.057   0.056   0.055
=============  ======  ======  ======  =======  ======  ======  =======

The ramp bench also meets all 13 of its rows at the three crossings.

The two slope rows are judged over 30 mismatch samples at tt. From
``signoff run signoff/vtc.toml``:

=====================  =====================  =====================
Row                    Figure                 Limit
=====================  =====================  =====================
slope_mismatch_sigma   0.392 %                1 % or less
slope_mismatch         -1.275 % to +1.077 %   -3 % to +3 %
=====================  =====================  =====================

The mean is -0.099 % and three sigma is 1.176 %. Outside CI,
``signoff sim signoff/vtc.toml slope --samples 300`` read a sigma of
0.349 % and a mean of +0.021 % (-1.026 % to +1.068 % at three sigma). Nearly
all of the spread comes from the currents (0.394 % on the currents bench over
30 samples). The MIM mismatch coefficient gives 0.02 % between two halves of
11 units. The sizing budget predicts 0.324 %, 7 % below the 300-sample figure.
Note that the kit's cap_mim_m3_1 is a linear capacitor, so no bench sees a
voltage coefficient of C_H.

Checks and faults
-----------------

``make checks`` runs the centroid check on BP and BN (11 units each) and the
dummy ring check on the built cell, both from fogmatch.check. Three planted
faults guard the cell and the slope rows:

=====================  ===========================================  ==========================
Fault                  Patch                                         Must fail
=====================  ===========================================  ==========================
widened_source_unit    one of the five 9 um output units of the      spec:slope_mismatch
                       p-channel source mirror widened to 11.25 um,
                       in the generator and the schematic
swapped_hold_units     a positive and a negative unit of the top     centroid check
                       row of the pattern swapped
dropped_hold_dummy     one dummy of the ring left out                dummy ring check
=====================  ===========================================  ==========================
