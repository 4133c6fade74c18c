Sizing budget
=============

The converter's sizes follow from a handful of equations of the
Voltage-to-Time Converter thesis (sections 4.1 and 5.1 to 5.4). vtc/budget.py
recomputes them from the locked specification, the kit's model files and the
drawn schematics, so that every change of a size shows its margin. Run it from
the top of the repository:

.. code-block:: console

   $ make budget
   $ .venv/bin/python -m vtc.budget --figures build/signoff/vtc/spec/values.csv

The first form prints the design lines. The second, which ``make test`` runs
after ``signoff run`` and ``signoff extract signoff/vtc.toml vtc_hold``, adds
the lines that need figures of a sign-off run. The command exits with 1 when a
line misses its bound and with 2 when an input is missing or cannot be read.

Inputs
------

Nothing that the specification or the kit already states is typed into the
budget. The remaining inputs are design targets, each with its reason.

=============================  ==================================================================
Input                          Read from
=============================  ==================================================================
Corners and limits             signoff/vtc.limits.toml, and the corner ss_cold and the rows
                               ramp_source_rout, ramp_sink_rout and ramp_current_mismatch of
                               signoff/vtc.toml, in the units that each row gives
Mismatch coefficients          sw_mm_vth0 of nfet_g5v0d10v5 (8.2 mV um) and pfet_g5v0d10v5
                               (12 mV um), and sw_mm_cmim (0.47 % um), from
                               models_global.spice of the kit's continuous models
MIM capacitance                sw_cap_mim_ca and sw_cap_mim_dw of parameters_cap_nom, _high
                               and _low.spice, with corner_factor = 1 as signoff runs them
Mirror ratios and gate areas   the devices of cells/vtc_ramp.spice, grouped by gate and drain
Hold capacitor units           the side and count of the units on BP and BN in
                               cells/vtc_hold.spice (9.6 um, 11 a half), which must agree
Wiring across C_H              the capacitors between BP and TP and between BN and TN in
                               build/extracted/vtc_hold.spice (149.3 fF and 149.4 fF), when
                               it exists, or the file that ``--extracted`` names
Comparator sizes and current   the pair (gates on INP and INN), the load (gates on a) and the
                               bias mirror (gates on ICMP) of cells/vtc_comparator.spice; the
                               static current is 10 uA times the bias groups' W / L over the
                               diode's (140 uA)
=============================  ==================================================================

=============================  ===============  ===========================================================
Target                         Value            Reason
=============================  ===============  ===========================================================
Resolution                     10 bits          the inl row's step; settling is held to 12 bits (thesis,
                                                section 5.1.2)
Track-mode path                650 ohm          50 ohm source and the bounds of rows switch_input_ron
                                                (250 ohm) and switch_reference_ron (350 ohm)
Sampling instant, START        50 ns, 57 ns     from CLK rising
D at tt                        30 ns            scaled with the MIM unit's capacitance at each corner,
                                                because the delay stage charges a MIM unit from IBIAS
Loading delay                  2.5 ns
Comparator delay               10.5 ns          the window at ss with high capacitance
CLK jitter                     10 ps rms        the requirement that the datasheet will put on CLK
Effective overdrive 2 I / gm   0.492 V (n),     operating point of cells/vtc_ramp.spice at tt, 10 uA a unit
                               0.474 V (p)
Load gm over pair gm           0.131            operating point of cells/vtc_comparator.spice at tt, both
                                                inputs at 1.5 V (0.125 at ff, 0.136 at ss)
Comparator noise               200 uV rms       differential, until the noise bench exists
Phases and drivers             50 uA            mean, with the bootstrap and the output drivers
Drain capacitance              245 fF (p),      outp and outn with START high, an AC run of
                               66 fF (n)        cells/vtc_ramp.spice at tt plus the extracted wiring
Early voltage I / g_ds         27.4 V (p),      one ps and one ns unit in the operating point at tt
                               8.5 V (n)
Bias coupling                  -70 dBc          its line of the error budget
=============================  ===============  ===========================================================

Lines
-----

Each line is computed at every corner, and the table shows the corner with the
least margin. Each half's C_H is its MIM units at the corner's capacitance plus
the wiring across it. The time range takes the steeper half, I_R / C_H, and the
longest conversion the shallower one, and the settling line the larger C_H.
Without an extracted vtc_hold these three lines use the MIM units alone, and
their last column says so. The other lines use the MIM units alone in any case,
which errs on the safe side for kT/C and noise. The figures below were printed by
``.venv/bin/python -m vtc.budget --figures build/signoff/vtc/spec/values.csv``
after ``make test``.

==========================================  ========  ==========  =============  ==============================
Line                                        Corner    Value       Bound          Equation or row
==========================================  ========  ==========  =============  ==============================
C_H against kT/C                            ss        2378 fF     62.2 fF min    thesis 4.3, 10 bits on 1 V pp
Track-mode resistance                       ss        650 ohm     698 ohm max    thesis 4.8, 12 bits in 15.9 ns
CLK jitter at 4.84 MHz                      ss        10 ps       48.4 ps max    thesis 4.5, row sndr
Ramp noise, p half                          ss        118.5 uV    281.9 uV max   thesis 4.16 and 4.17
Ramp noise, n half                          ss        116.3 uV    281.9 uV max   thesis 4.16 and 4.17
Time range C_H x 1 V / I_R                  ff        39.5 ns     30 ns min      row time_range
Longest conversion                          ss        73.6 ns     77.1 ns max    window 100 ns + D - START
Track phase                                 ss        15.9 ns     15 ns min
HD2 at the 8 Mohm row floor                           -70.1 dBc   -70 dBc max    A / (4 I_R R), A = 0.5 V
HD2 at the least extracted chord            ss        -87.9 dBc   -70 dBc max    ramp_sink_rout, 62.2 Mohm
Track-mode R, measured switches             ss        604.1 ohm   698 ohm max    rows switch_input_ron + switch_reference_ron
SFDR of the distortion lines                          67.0 dB     60 dB min      row sfdr
Slope mismatch sigma                                  0.324 %     1 % max        row slope_mismatch_sigma
1 % systematic plus three sigma                       1.97 %      3 % max        row slope_mismatch
Comparator offset sigma                               1.242 mV    2 mV max       row comparator_offset
Comparator current, static                            140 uA      150 uA max     row comparator_current
Supply current                                        350 uA      400 uA max     row supply_current
==========================================  ========  ==========  =============  ==============================

The jitter line takes the noise target from row sndr (56 dB) and subtracts the
kT/C noise of both halves, the ramp noise, the comparator's noise and the two
distortion lines, then solves equation 4.5 for the jitter that fits in what is
left. The sine's second harmonic is A / (4 I_R R), half the peak ratio of
equation 5.16, because the quadratic term of equation 4.13 puts half of its
amplitude at twice the input frequency.

The slope mismatch is summed stage by stage. Each mirror stage's current ratio
has a sigma of (gm / I) times the kit's coefficient times the root of the sum of
1 / (W L) of its two groups. The reference nr is shared by both halves, so it
cancels between them.

=====================  ==========================  =========
Stage                  Groups                      Sigma
=====================  ==========================  =========
n reference to p copy  nr 400 um2, np 400 um2      0.236 %
p reference to source  pr 432 um2, ps 2160 um2     0.267 %
n reference to sink    nr 400 um2, ns 2000 um2     0.183 %
C_H against C_H        11 units a half             0.021 %
=====================  ==========================  =========

The current budget counts the branches of vtc_ramp from its schematic (50 uA
for each ramp output, 10 uA for each of IBIAS, the p-mirror reference, the
two cascode bias lines and IBOUT, 5 uA for gp and 2.5 uA for gn), then adds
the comparator's static 140 uA from its schematic, with ICMP the IBOUT
current times the ratio of vtc_bias's comparator source to its diode, the
delay stage's 10 uA, IDLY over the same diode from cells/vtc_bias.spice, and
50 uA for the phases, the bootstrap and the output drivers (357.5 uA in all). The comparator's offset sigma is the pair's, 8.2 mV um times
the root of 2 / 100 um2 (1.16 mV), and the load's, 12 mV um times the root of
2 / 25 um2 times the load's share of gm (0.45 mV), added in quadrature.

Steered ramp rows
-----------------

Row sfdr (60 dB) leaves 1e-6 of the signal's power to distortion. The rout
line (-70.1 dBc) and the bias coupling line (-70 dBc) take 1.98e-7 of it, so
8.02e-7 is left, an amplitude of 8.96e-4. That room is split in amplitude
between the steered ramps and the comparator's bias, 4.48e-4 each
(-67.0 dBc). The crossing takes the mean of the two halves' time errors, so
each half may use the ramps' whole share. The steer bench fits each figure
over its five starts with a + b x + c x^2 (x the start about its middle),
and a quadratic part c A^2 (A = 0.5 V) gives c A / (2 b) at twice the input
frequency, so each row's bound is the quadratic part that uses the share.

==================  ===========  ===============================================
Row                 Bound        Derivation
==================  ===========  ===============================================
steer_hd2_p, _n     -67.0 dBc    the share
steer_step_curve_p  3.33 mV      1 V x share x C_H / C_d, C_d 245 fF, C_H the least
steer_step_curve_n  12.3 mV      the same with C_d 66 fF
steer_pcas_curve    17.5 mV      2 x (1 V / 1.4 V) x 27.4 V x share
steer_ncas_curve    5.43 mV      2 x (1 V / 1.4 V) x 8.5 V x share
steer_icmp_curve    15.5 nA      2 x T1 x share x 10 uA / 10.5 ns
==================  ===========  ===============================================

A drain step moves B by C_d / C_H of it. A cascode line moves its output's
current by 1 / V_A a volt over the whole ramp, whose middle lasts 1.4 times
the fundamental's peak (pedestal over half swing). ICMP moves the
comparator's delay in proportion, taken as 10.5 ns, on the fundamental's
peak T1 = 1 V / (2 S) of the steepest slope S (ff). The rows in
signoff/vtc.toml are these bounds rounded to three digits toward the tighter
side, and tests/test_budget.py holds them equal. The greatest steps and
excursions are printed as well and have no row, because a part common to
every start moves every conversion alike.

Mismatch run
------------

The budget's current-ratio sigma of each mirror chain is held against the
bench benches/currents.sp, which measures both ramp currents of the extracted
vtc_ramp with START high, BP at 1.1 V, BN at 1.9 V and IBIAS from an ideal
10 uA source. ``signoff run`` runs it on 30 seeds at tt for rows ramp_source_gain_mc
and ramp_sink_gain_mc, and ``make test`` then fails if either sigma lies more
than 30 % from the budget's.

=========================  ========  ===========================  ============================
Chain                      Budget    ``signoff run``, 30 seeds    ``signoff sim``, 300 seeds
=========================  ========  ===========================  ============================
BP / IBIAS (p chain)       0.356 %   0.448 %                      0.386 %
BN / IBIAS (n chain)       0.183 %   0.221 %                      0.184 %
BP against BN              0.323 %   0.354 %                      0.347 %
=========================  ========  ===========================  ============================

The comparator's offset sigma is held against row comparator_offset the same
way. On 30 seeds of the extracted vtc_comparator, ``signoff run`` read
1.456 mV, and the budget's 1.242 mV lies 15 % below it.

The 30-seed column is from ``signoff run signoff/vtc.toml`` on the tree of
the commit that brought the steering switches. The 300-seed column comes from
``signoff sim signoff/vtc.toml currents --samples 300``, on the cell before
the steering switches, and is not part of CI. The 30 fixed seeds of CI read the p chain 26 % above the budget, and the
300 seeds 8 % above it, so most of that spread is the sampling error of a
30-seed sigma (about 13 %).

Limits of the budget
--------------------

- The effective overdrive is taken at tt for every corner.
- Equation 4.16 counts the output device of each half. The mirror stages behind
  it add noise until the gate lines are filtered. The ramp's design review
  (case D1) measured 225 uV on the p half and 203 uV on the n half over a
  42 ns ramp without filter capacitors, still below the 282 uV bound.
- The kit's cap_mim_m3_1 model is a linear capacitor, so no line covers the
  voltage coefficient of C_H.
- The wiring across C_H is Magic's single extraction, added unchanged at every
  corner. Without the wiring the range reads 36.5 ns at ff and the longest
  conversion 70.1 ns at ss.
- The delay stage and the phases are targets until their cells are drawn, and
  the comparator's noise until the noise bench exists. The comparator's offset
  counts the pair and the load, and leaves out the gain stage and the bias
  mirror, whose mismatch the first stage's gain divides.
- D is assumed to follow C / I exactly.
