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
     - Every row of the specification and of the project at ss_cold.
       ``make crossings`` runs each cell's shortest benches once at the
       other three crossings (signoff/crossings.toml, doc/crossings.rst), and
       its one missed row, the delay spread at ff_high_rc, is open in
       signoff/pending (vtc:spec:comparator_delay_spread). ``make characterise``,
       with 60 seeds and the long FFT, is not built yet
       (unbuilt:characterise).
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

Plan review
-----------

These cases were found in the converter's plan before any cell was designed,
and were worked in hand calculations and small ngspice decks on the kit's
models. Each accepted case (R1 to R7) changed the plan, and the two rejected
cases (X1, X2) are kept with the reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - R1
     - At tt, one conversion with equal ideal ramp currents gives voltage
       slopes on B_P and B_N that differ by +1.6 % from the steering switches
       alone, by -2.8 % from the comparator's n-channel pair, and by up to
       -9.7 % at VD = -1 V, because the two nodes carry different parasitic
       loads. Row slope_mismatch would then fail on a correct design, and the
       mis-sized mirror fault could catch nothing.
     - high
     - Each half's slope is its ramp current over its own C_H. The slope bench
       holds B_P and B_N at 1.1 V and 1.9 V on the extracted bias and ramp
       cells, measures both currents, and takes each half's C_H from the
       extracted hold array in the same mismatch sample.
     - Rows slope_mismatch_sigma and slope_mismatch of the slope bench
       (benches/slope.sp and benches/slope.py), which runs the extracted
       vtc_ramp and vtc_hold in the same mismatch sample, 30 seeds at tt
       (doc/vtc_hold.rst). The currents bench, its current half, with rows
       ramp_source_gain_mc and ramp_sink_gain_mc (OUTP/IBIAS and OUTN/IBIAS
       within 4.9 to 5.1 in all 30 seeds at tt). tests/test_slope_bench.py,
       which holds the post script to unequal currents and capacitances in
       both orders and to a hand calculation. The bench's 2312.7 fF on B_P at
       tt agrees within 0.3 fF with the extracted MIM units and wiring
       (doc/vtc_hold.rst).
   * - R2
     - At tt and VD = +1 V, the clean design reads a mean of -2.5 % and a
       three sigma of 1.2 %, so row slope_mismatch fails at -3.7 %. A planted
       widening of 2 % moves the mean to +0.7 % and the row passes, so the
       fault turns a failing row into a passing one.
     - high
     - The systematic slope mismatch is budgeted at 1 % or less at tt. The
       mirror fault widens one of the five output units of the p-channel
       source mirror by 25 %, which moves the mean by about 5 %, outside the
       row for any clean mean inside the budget.
     - Row ramp_current_mismatch (ramp bench, source against sink within 1 %
       at every corner). The budget's slope mismatch line, which adds three
       sigma to a systematic allocation of 1 % (vtc/budget.py,
       tests/test_budget.py). The fault widened_source_unit
       (tests/faults/widen_ramp_source_unit.patch), which widens one of the
       five 9 um output units of the source mirror to 11.25 um in the
       generator and the schematic and must fail row slope_mismatch in every
       ``signoff run``.
   * - R3
     - At ff, -40 C and low capacitance the MIM unit loses 12.7 % (area and
       edge together). Ten units of 190 fF at 50 uA then give a range of
       33.2 ns, only 10 % to 13 % above the 30 ns row.
     - medium
     - Each half has 11 units (about 2.1 pF). The range is 42 ns nominal and
       36 ns at ff with low capacitance, which leaves 20 % of margin. The
       longest conversion at ss with high capacitance grows to about 70 ns
       with the comparator of R6, and the longer D of R6 still holds it. A
       reference current derived from a MIM unit, the references and CLK
       would hold C / I to the clock period at every corner. It is left for
       a later release.
     - The budget's lines for the range C_H / I_R and for the longest
       conversion against the window 100 ns + D - START at every corner, with
       each half's C_H taken as its MIM units at the corner's capacitance
       plus the wiring across it in the extracted vtc_hold. They give 39.5 ns
       at ff with low capacitance and 73.6 ns in a 77.1 ns window at ss
       (vtc/budget.py, tests/test_budget.py, doc/budget.rst). Row time_range
       of the linearity bench at every corner comes with the whole converter
       (unbuilt:linearity), and stays open until then
       (vtc:spec:time_range). The crossing of ss with low capacitance,
       ss_low_rc (ss, 3.0 V, 85 C, low R and C), is run by
       ``make crossings`` on the ramp, slope, offset and delay benches
       without mismatch. The ramp bench meets its 13 rows there, and the
       delay bench's delay, spread and current are inside their rows
       (doc/crossings.rst).
   * - R4
     - At tt and VD = +1 V, the steering switch adds 41 fF across the swing
       of B_N and the comparator pair 236 fF across B_P. The plan's budget
       line for capacitance on B turned this into an HD2 of -46 dB, but a
       full simulation of sampling and conversion showed a bow of 0.1 ps and
       an unchanged range of 38.000 ns.
     - medium
     - The line is dropped. B sits at fixed voltages at the sampling instant
       and at the crossing, so its capacitance cancels from the charge that
       the ramp must move. C_H is sized from the time range, with kT/C as its
       lower bound. The budget keeps the output resistance of the ramp
       sources, the track-mode switch and the voltage coefficient of C_H.
     - The budget's kT/C bound on C_H, its settling bound on the track-mode
       resistance, and HD2 = A / (4 I_R R) at the 8 Mohm floor (vtc/budget.py,
       tests/test_budget.py). Rows ramp_source_rout and ramp_sink_rout (ramp
       bench). The linearity bench run with and without an extra nonlinear
       load on B, whose INL must agree, comes with the linearity bench
       (unbuilt:charge_balance). The kit's model of cap_mim_m3_1 is a linear
       capacitor, so the voltage coefficient of C_H has no figure in
       simulation and no line in the budget.
   * - R5
     - The pending list keeps the wildcard vtc:spec:* from the locked list. A
       row that was met then regresses, and CI stays green.
     - medium
     - signoff/pending names each open row on its own line, with its reason
       and best figure. The locked wildcards only say what may be listed.
     - tests/test_pending.py, which fails on a wildcard key or a row without
       a reason, together with the lock check of ``signoff``.
   * - R6
     - At ss (3.0 V, 85 C, high capacitance) and VD = +1 V, a comparator built
       for 60 uA took 18.6 ns, so STOP came at START + 72 ns against a window
       of about 71 ns. With START only 2 ns after T was driven, the delay at
       VD = -1 V was 62 ps shorter than at mid-scale, which alone limits SFDR
       to 63 dB. A faster pair at the same current raised the offset sigma to
       2.45 mV.
     - high
     - The comparator has budget lines of its own: a delay of 10.5 ns or less
       at ss with high capacitance, about 150 uA in all, and an offset sigma
       of 1.6 mV or less by design. The bias branches are counted one by one
       (about 40 uA). START comes 5 ns after T is driven, which holds the
       delay flat within 8 ps. D grows to about 30 ns, so the window at ss
       ends near 134 ns and the track phase keeps 16 ns. The current budget
       is 350 uA (360 uA with IBOUT, case D5) against the 400 uA row.
     - Row comparator_offset (offset bench, sigma of 30 seeds at tt on the
       extracted vtc_comparator) and row comparator_offset_methods, which
       holds the offset against a DC search for the trip point in every
       seed. Rows comparator_delay (10.5 ns), comparator_delay_spread (20 ps)
       and comparator_current (150 uA) of the delay bench, which runs the
       extracted vtc_ramp, vtc_hold and vtc_comparator together from five
       differential starts at every corner. The spread is open at ff
       (vtc:spec:comparator_delay_spread in signoff/pending). The budget's
       offset sigma and static current, read from cells/vtc_comparator.spice
       and held against the sampled sigma, and its lines for the longest
       conversion against the window and the track phase against its 15 ns
       floor (vtc/budget.py, tests/test_budget.py). Rows sample_rate and sfdr
       of the fft bench at ss come with the whole converter (unbuilt:fft).
   * - R7
     - At tt, in the 64-point record at 31/64 of the clock, a comparator tail
       mirrored from the IBIAS diode line, which also feeds the n-channel
       sink, gives an SFDR of 59.9 dB (HD2) without a filter capacitor. The
       tail's drain follows B_N down by 0.7 V plus VD/2, and its Cgd moves the
       shared line, which takes about 100 ns to recover. With 20 pF of filter
       the SFDR is 70.2 dB, and with the tail on a gate line of its own it is
       117.5 dB.
     - high
     - The comparator, and every branch whose drain follows B, is biased from
       a gate line of its own in vtc_bias, which takes its reference from
       IBOUT (case P2). The ramp's gate lines carry MIM filter capacitors.
       The error budget has a line of -70 dB for bias coupling.
     - Row ramp_bias_current (ramp bench) for IBOUT. vtc_comparator takes its
       bias as a current at its own port ICMP, through its own diode, and the
       offset and delay benches feed that port from a source of its own. The
       budget's SFDR line counts bias coupling at -70 dBc (vtc/budget.py).
       vtc_bias comes as a cell of its own (unbuilt:vtc_bias), and the filter
       capacitors with the MIM unit (unbuilt:filter_caps, case D1). The delay
       bench shows the same coupling inside vtc_ramp: the p cascode line
       rises by 51 mV during a 2.4 V start at ff, which is what leaves row
       comparator_delay_spread open there. Row sfdr of the fft bench and a
       test that the comparator's bias and the ramp's gate lines are
       different nets in the extracted netlist come with the whole converter
       (unbuilt:fft, unbuilt:vtc).
   * - X1
     - The comparator's input capacitance on B was said to make SFDR fail,
       at 45 dB at tt. The figure came from a testbench that started the
       ramps at ideal voltages with the nonlinear load already present, and
       so skipped the sampling step.
     - rejected
     - None. With sampling simulated, the charge balance of R4 cancels the
       load.
     - The charge-balance run of R4 (unbuilt:charge_balance).
   * - X2
     - Both hold nodes would be loaded equally with a complementary
       comparator pair, so that the voltage slopes match.
     - rejected
     - None. With each half's slope taken as its current over its own C_H
       (R1), unequal loads on B_P and B_N neither change the figure nor
       distort the output (R4). A complementary pair stays open to the
       comparator's design.
     - Rows slope_mismatch_sigma and slope_mismatch of the slope bench, and
       the charge-balance run of R4 (unbuilt:charge_balance).

These were noted without a change to the plan:

- Row supply_current counts the current into VDD and IBIAS. The references
  draw about 14 uA each, which the datasheet must report apart. The datasheet
  is not written yet, and signoff/pending has no row for it.
- An input beyond -1.4 V differential makes the comparator flip before START,
  so STOP has no edge. This lies outside the specified range and no bench uses
  it, so nothing tracks it.
- The kit's model gives a fully-on nfet_g5v0d10v5 negative thermal noise, so
  .noise reads about 24 % low with such a switch in the path. The noise bench
  must keep switches out of its noise path or state what it left out
  (unbuilt:noise).
- Unfiltered mirror stages can raise the ramp noise to about 340 uV (n half)
  and 550 uV (p half), which brings SNDR near 60 dB. The filter capacitors of
  R7 answer this (unbuilt:filter_caps), and row sndr will show it
  (unbuilt:sndr).
- CI time was estimated at 35 to 60 minutes on 2 cores, against its limit of
  60 minutes. A plain ngspice deck spent 7.5 s loading the models, about 130
  runs are needed, and a 6.5 us run of 171 devices took 78 s. The transient
  noise runs are the unknown, so the wall time of ``signoff run`` must be
  reported with every change. No row tracks it.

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
     - MIM filter units of 30 um x 30 um (about 1.8 pF each) stand on
       IBIAS, ncas, pgate and pcas, one each, and six on gp and one on gn,
       the steering switches' on levels (doc/vtc_ramp.rst).
     - Closed. The steer bench's HD2 of each half and the excursions of pcas
       and ncas at every corner (doc/vtc_ramp.rst). The comparator's delay
       spread at ff, which the moving p cascode line had left at 22.5 ps,
       is 2.7 ps on the delay bench, but the spread at ss is 52.0 ps
       (vtc:spec:comparator_delay_spread in signoff/pending). The fft and noise benches of
       the whole converter (unbuilt:fft, unbuilt:noise).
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
       microsecond. The 700 uA was later found to be the charge of the
       bench's first step after ``uic``; read after the first 100 ns, the
       peak is 244 uA to 450 uA (doc/vtc_ramp.rst).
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
     - The budget's current lines, IBOUT's 10 uA among them, against row
       supply_current (vtc/budget.py, tests/test_budget.py). The row itself
       comes with the fft bench (unbuilt:fft).

The review found these sound, with the numbers from its decks: 90.0 uA from
VDD at every corner; at least 0.108 V above saturation in the n-channel mirror
and 0.149 V in the p-channel mirror; XMNST held off by 0.38 V to 0.56 V of
negative gate-source voltage, with at most 1.4e-22 A of leakage in the model at
ff, 3.6 V, 85 C; 3.4 pA of substrate current in the 6 um cascode against
48.6 nA a finger in the 1.5 um one; IBOUT a net of its own, with a 1 V signal
on it moving the sink by 0.21 uA at 10 MHz; and a sigma of about 0.35 % for the
source against the sink from the kit's mismatch coefficients, by hand.

Sampling, steering, bias and phases review
------------------------------------------

These five cases were found in one pass over the plan's sampling switches,
steering, bias cell, clock phases, track and chain benches and CI time
budget, with only the requirements and the plan at hand, by reading, hand
calculation and a few single-threaded ngspice decks on the kit's models. Each
case changed the plan. S2, S3 and S4 are covered, and S1 in part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - S1
     - One bias line feeds ICMP and the delay stage, whose source is switched
       on at CLK rising while crossings from 90 ns to 100 ns are still being
       decided. The source's drain falls from 3.3 V to 1.58 V, and ICMP swings
       by -35 % and +27 % and is still 0.8 % off 5 ns later (tt), which moves
       a decision by about 40 ps on part of the range only.
     - high
     - ICMP gets a filtered line of its own in vtc_bias, and the delay stage's
       source is always on, its current steered between its MIM unit and a
       held node.
     - In part. vtc_bias gives ICMP a gate line of its own behind a
       low-pass filter (doc/vtc_bias.rst), and the bias bench's rows hold its
       currents. The ramp, currents, slope, delay, chain and steer benches
       take ICMP and IBOUT from the extracted vtc_bias, and row
       steer_icmp_curve holds the part of ICMP's excursion during a steered
       conversion that follows the input. The delay stage's steering comes with vtc_phases
       (unbuilt:vtc_phases), and with it the chain conversions whose
       crossings fall from 85 ns to 105 ns after CLK rising, against a run
       with the delay stage on an ideal bias.
   * - S2
     - An n-channel steering switch with its gate at VDD is in triode, so its
       node follows B_N. The sink's drain steps at START by up to 0.38 V (tt)
       and 0.69 V (ff) with the input, and the step reaches ncas, IBIAS,
       IBOUT and the comparator.
     - high
     - Each steering pair is driven between bias levels that keep both
       devices saturated up to the crossing at every corner, with the dump
       nodes inside that range (near 1.2 V on the n side). The p side's
       headroom at ss_cold must be shown.
     - The steering switches of vtc_ramp, with gp and gn as on levels
       (doc/vtc_ramp.rst). The steer bench (benches/steer.sp) prints the
       drain step at START and the excursions of pcas, ncas, IBOUT and ICMP,
       and its rows hold each half's HD2 and the quadratic part over the
       input of the steps and excursions at every corner, with bounds that
       vtc.budget derives from row sfdr. Fault rail_n_steering drives the n
       pair from VDD, the failing case, and row steer_step_curve_n catches
       it. At ss_cold the p switch keeps 0.22 V and the p cascode 0.38 V
       above saturation with B_P at 1.55 V (DC, schematic). The dump is one
       port at VCM in place of 1.2 V (review T0 below).
   * - S3
     - At 34 s of CPU per 100 ns, the plan's converter benches need about 476
       CPU minutes over four corners against a budget of 100, and one
       64-conversion run at a 20 ps step passes the sign-off's default limit
       of 30 minutes.
     - medium
     - Each long bench sets its largest step from its figures, is compared
       once with a four times smaller step, and has ``minutes``. The CPU time
       of every bench is reported with every change, and the chain bench is
       retired once the whole converter runs.
     - The time step and ``minutes`` of every bench, each long transient
       bench checked once against a four times smaller step
       (doc/time_steps.rst), the 32-conversion record of the track and chain
       benches, and the run time of each bench, which ``make test`` prints. A
       whole ``.ci/run`` on a clean clone restricted to two cores took
       41 min 6 s, with 74.9 CPU minutes in the benches (doc/ci_time.rst).
       It must be timed again with the whole converter.
   * - S4
     - With equal 15 um devices, the B switch's n-channel device carries
       VREFP and the p-channel one VREFN, so at ss the N half's time constant
       is 3.5 ns against 1.5 ns. A 16 ns track phase leaves 15 mV on the N
       half only, which gives about -75 dBc of HD2 that does not cancel, and
       a bench that reads B from the previous held sample could not see it.
     - medium
     - The p-channel device of the B switch in vtc_switch is four times as
       wide as the n-channel one (6 x 10 um against 3 x 5 um). The track
       bench starts each conversion from the state that the one before it
       left, reads the sampled charge as the crossing time of ideal 50 uA
       ramps, and prints the residual of each half.
     - Rows track_sfdr_db and switch_reference_ron of the track and
       switch_ron benches at every corner, with the residual of each half
       (doc/vtc_switch.rst). track_sfdr_db is 79.1 dB or more, and the two
       halves' residuals lie within 2.3 mV of each other at every corner.
   * - S5
     - The kit's model gives a fully-on nfet_g5v0d10v5 negative thermal
       noise, so a .noise deck with the n-channel halves of the transmission
       gates and the steering switch in its path reads low and overstates
       SNDR.
     - low
     - The noise bench replaces every fully-on nfet_g5v0d10v5 in its .noise
       deck by its on-resistance.
     - Not built. The noise bench (unbuilt:noise) brings a .noise run of one
       on-switch with and without the replacement, and predicted against
       measured time noise within 20 %.

Steering review
---------------

These cases were found in one review of the steering switches, their on
levels, their drivers and the filter units of vtc_ramp, with the
requirements, the plan and the cell's schematic at hand, in single-threaded
ngspice decks on the kit's models (schematic, no layout parasitics, no
mismatch). The review ran on the version with 10 um x 1 um p switches,
drivers twice the present width and three units on gn. T1 and T2 changed
the cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - T0
     - The plan holds the n side's dump near 1.2 V, and the cell has one
       DUMP port for both pairs at VCM. Both dump switches stay saturated
       there (0.40 V to 0.49 V above the p switch's saturation, 0.43 V to
       0.69 V for the n switch), and the net current into VCM averages
       -0.03 uA to -0.10 uA, with 25 fC to 37 fC at each edge of START.
     - none found
     - None. The deviation is kept and stated in doc/vtc_ramp.rst.
     - The steer bench, whose DUMP source stands for VCM.
   * - T1
     - gn is pumped down by the n switches' gate charge at every edge of
       START. At 10 MS/s the drivers took about 1.1 uA of gn's 2.5 uA, gn
       settled 170 mV to 270 mV below its DC level after about 40 periods,
       and outn fell to 0.96 V at ff, 3.0 V, 85 C, 0.11 V above the n
       cascode's saturation. gn's source and cascode run near triode at
       3.0 V. A stiffer gn from four p mirror units (+7.5 uA) was proposed.
     - medium
     - The drivers are half as wide, and gn keeps one MIM unit, so that it
       settles within about 20 periods (190 mV below its DC level at ss,
       schematic). The stiffer source is not taken, because row
       ramp_supply_current (100 uA, 97.5 uA drawn) leaves 2.5 uA.
     - Rows steer_hd2_n and steer_step_curve_n at every corner, after 15
       warm-up periods, and row ramp_drain_bow_n. A row on the levels' shift and the cascodes'
       margins in the periodic state is not built (unbuilt:steer_levels).
   * - T2
     - gp is pumped up, 55 mV to 75 mV, by the p switches' gate charge, and
       outp with it, which leaves the p cascode 0.264 V across it at ss
       against a saturation voltage of 0.238 V. By hand the sink runs out at
       about 14 MS/s at ff. On the extracted cell of that version, the steer
       bench read the p half's HD2 at -61.0 dBc at ss.
     - medium
     - The p switches are 5 um x 0.5 um fingers, a quarter of the gate
       area, and the drivers half as wide. gp settles 21 mV above its DC
       level at ss (schematic).
     - Row steer_hd2_p at every corner. A run above 10 MS/s is not made
       (unbuilt:steer_levels).
   * - T3
     - At power-up with START low, the p pair dumps into VCM before gn
       brings up the n pair, so VCM sinks up to 181 uA (tt) and 213 uA
       (ss_cold), 147 pC in all at tt, and about 50 uA still flows 4 us
       after the supply settles at ss_cold.
     - low
     - None in the cell. doc/vtc_ramp.rst states the current that VCM must
       sink at power-up.
     - A power-up bench of the dump current is not built
       (unbuilt:dump_power_up).
   * - T4
     - After an over-range conversion (B_P started above B_N), the ramps run
       to the rails until the window ends, and pcas, ncas and IBIAS recover
       slowly, so the next conversion is 47 ps (tt) to 259 ps (ss) early.
     - low
     - vtc_phases ends START at STOP, so the ramps never run past a
       crossing that has already happened.
     - vtc_phases and the linearity bench's over-range point
       (unbuilt:vtc_phases, unbuilt:linearity).
