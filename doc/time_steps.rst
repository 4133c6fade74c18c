Time steps
==========

The delay, offset, ramp and switch_ron benches take their largest transient
step from a deck parameter, ``step``, in the same way as the track bench. Each
deck declares it with ``.param``, passes it to the control section with
``.csparam step={step}``, and gives it to ``tran`` both as the print step and
as the fourth argument, the largest step. You can run a bench at another step
without editing its deck:

.. code-block:: text

   signoff sim signoff/vtc.toml ramp --corner tt --samples 0 --at step=2.5n

The tool appends ``.param step=2.5n`` after the deck, and ngspice keeps the
last definition, also across the ``alterparam`` and ``reset`` of the delay and
switch_ron loops. These are the defaults:

==========  ============  ============  ==========================
Bench       Old step      Step          Transient runs
==========  ============  ============  ==========================
delay       20 ps         20 ps         five of 100 ns
offset      2 ns          2 ns          one of 4 us
ramp        10 ns         5 ns          40 us and 45 us, with uic
switch_ron  0.1 ns        0.4 ns        three of 90 ns
==========  ============  ============  ==========================

At its old value the parameter leaves every figure as it was. The ramp and
switch_ron benches printed the same figures to the last digit before and
after the edit, and so did the delay bench. The offset bench differed in the
sixth or seventh digit (offset_mv -0.1716526 mV before, -0.1716528 mV after).
That is the spread between any two runs on vtc_comparator, because
``signoff sim`` extracts the cell afresh for each run and the RC netlist lists
the same parts in another order each time. Run by ngspice on one extracted
netlist, the offset deck printed identical figures before and after the edit.

How a step is chosen
--------------------

Each bench was run at tt at its old step, at a step four times smaller and at
other steps, larger and smaller. A step is accepted when every judged figure
differs from its value at a four times smaller step by no more than the row's
tolerance. The tolerance is the smaller of 1 % of the limit and a tenth of the
least margin over the four corners in the figures of the sign-off run before
this study (build/signoff/vtc/spec/values.csv, at the old steps). The row
comparator_delay_spread misses its limit at ff, so its tolerance is 1 % of
the limit, and a larger step is refused if it moves that figure towards
passing. Each bench takes the largest accepted step. A bench whose step
changed was then run at ss, ff and ss_cold at the new and the old step.

==========================  ========================  =======  =====================  ========
Row                         Figure                    Limit    Least margin           Tolerance
==========================  ========================  =======  =====================  ========
comparator_delay            delay_ns                  10.5 ns  2.49 ns (ss)           105 ps
comparator_delay_spread     delay_spread_ps           20 ps    misses by 2.5 ps (ff)  0.2 ps
comparator_current          current_ua                150 uA   35.4 uA (ss)           1.5 uA
comparator_offset           offset_mv                 2 mV     0.54 mV (tt)           20 uV
comparator_offset_methods   method_gap_mv             0.3 mV   0.288 mV (tt)          3 uV
ramp start-up rows          start and late currents   49 uA    0.86 uA (ff)           0.086 uA
switch_input_ron            input_ohm                 250 ohm  31.8 ohm (ss)          2.5 ohm
switch_reference_ron        reference_ohm             350 ohm  13.8 ohm (ss)          1.38 ohm
==========================  ========================  =======  =====================  ========

The ramp start-up rows are ramp_start_source, ramp_start_sink,
ramp_late_start_source and ramp_late_start_sink, and the least margin of the
four is that of ramp_start_source at ff. The offset limit is on the sigma of
30 samples, so the per-sample tolerance is conservative, because a shift of
20 uV in every sample moves the sigma by at most 20 uV. The other figures that the benches print are tabulated below but
do not decide the step.

Every run used the following command, with ``--at step=VALUE`` for any step
other than the deck's default, and a folder of its own under build/steps/:

.. code-block:: text

   /usr/bin/time -f "%U %S %e" signoff sim signoff/vtc.toml BENCH \
       --corner CORNER --samples 0 -j 1 --out build/steps/NAME

CPU time is user plus system time. It includes the ngspice run and the
extraction that ``signoff sim`` does first, and the wall-clock time was within
a few seconds of it in every run. The machine ran other simulations at the
same time, with a load average near 13 on 8 cores, so repeated runs differ by
up to about 20 % (169 s and 182 s for the delay bench at tt and 20 ps).

The run logs do not print the ngspice banner. They are run by
/usr/local/bin/ngspice, whose ``ngspice --version`` gives
``** ngspice-45 : Circuit level simulation program``, and each log says
``Using SPARSE 1.3 as Direct Linear Solver``.

Delay
-----

The bench runs five 100 ns transients, one for each start. At tt:

=======  ========  ===============  ==========  ======
Step     delay_ns  delay_spread_ps  current_ua  CPU s
=======  ========  ===============  ==========  ======
5 ps     6.53033   4.44             112.840     727
20 ps    6.53113   4.42             112.838     182
40 ps    6.52973   4.24             112.840     101
=======  ========  ===============  ==========  ======

At ff, where comparator_delay_spread misses its row:

=======  ========  ===============  ==========  ======
Step     delay_ns  delay_spread_ps  current_ua  CPU s
=======  ========  ===============  ==========  ======
5 ps     5.48702   22.44            104.611     685
20 ps    5.48847   22.50            104.608     199
40 ps    5.48767   22.13            104.614     103
=======  ========  ===============  ==========  ======

The delays at each start, at tt, in ns:

=======  =======  =======  =======  =======  =======
Step     0.4 V    0.9 V    1.4 V    1.9 V    2.4 V
=======  =======  =======  =======  =======  =======
5 ps     6.52635  6.52589  6.52691  6.52869  6.53033
20 ps    6.52714  6.52671  6.52772  6.52946  6.53113
40 ps    6.52582  6.52549  6.52659  6.52813  6.52973
=======  =======  =======  =======  =======  =======

The bench also prints the crossing time, the STOP time and the mean supply
current of each start. At 20 ps the crossings come about 9 ps earlier than at
5 ps (21.1440 ns against 21.1527 ns at the first start) and the STOP times
about 8 ps earlier, so the delays differ by only 0.8 ps. The supply currents
agree to 0.01 %.

The step stays at 20 ps. Against 5 ps, it moves delay_spread_ps by 0.02 ps at
tt and 0.06 ps at ff, delay_ns by 0.8 ps and 1.5 ps, and current_ua by less
than 0.01 uA. A 40 ps step would save 45 % of the time, but it lowers the
spread at ff from 22.50 ps to 22.13 ps, towards passing the row that misses
there, and leaves it 0.31 ps below the 5 ps figure, more than the tolerance.

Offset
------

The bench runs one 4 us transient and a DC search. At tt, with up_v and
down_v, which the bench prints in V, shown here in mV:

=======  =======  ========  =========  =============  ============  =============  =====
Step     up_v     down_v    offset_mv  hysteresis_mv  dc_offset_mv  method_gap_mv  CPU s
=======  =======  ========  =========  =============  ============  =============  =====
0.5 ns   0.34201  -0.68149  -0.16974   1.02350        -0.17676      0.00702        75.5
1 ns     0.33983  -0.68013  -0.17015   1.01996        -0.17680      0.00665        36.0
2 ns     0.33654  -0.67985  -0.17165   1.01639        -0.17672      0.00506        27.6
4 ns     0.35022  -0.68030  -0.16504   1.03052        -0.17682      0.01178        22.7
8 ns     0.30332  -0.64063  -0.16866   0.94394        -0.17678      0.00812        18.7
=======  =======  ========  =========  =============  ============  =============  =====

The step stays at 2 ns. Against 0.5 ns, it moves offset_mv by 1.9 uV and
method_gap_mv by 2.0 uV, inside the 3 uV tolerance. A 4 ns step moves
method_gap_mv by 5.1 uV against 1 ns, and an 8 ns step moves it by 3.1 uV
against 2 ns and the hysteresis by 72 uV. The input moves 20 uV during one
2 ns step, and the trip points carry errors of that order that do not fall
steadily with the step. The DC figure changes by no more than 0.1 uV, the
resolution of its search, which starts from the transient's offset.

In the sign-off the bench runs only at tt, as 30 mismatch samples. Two samples
at tt and 2 ns (the command above with ``--samples 2``) took 45.5 s of CPU
together, so one sample costs about 23 s to 28 s, and the 30 samples about
11 to 14 minutes of CPU.

Ramp
----

The DC figures do not depend on the step. At tt they are the same at every
step to the last printed digit: source_ua 50.0064, sink_ua 50.0040, bias_ua
10.0007, mismatch_pct 0.0048, supply_ua 90.008, rout_source_mohm 263.31,
rout_sink_mohm 83.187, bias_low_ua 9.9980 and bias_high_ua 10.0011. The two
start-up transients give, at tt:

========  ============  ==========  ===========  =========  =========  ============  ============  =====
Step      start_source  start_sink  late_source  late_sink  settle_us  peak_sink_ua  peak_ibias_v  CPU s
========  ============  ==========  ===========  =========  =========  ============  ============  =====
0.625 ns  50.0064       50.0040     50.0064      50.0040    4.737      11095         2.2591        87.9
1.25 ns   50.0064       50.0039     50.0071      50.0041    4.738      5568          2.2591        45.8
2.5 ns    50.0051       50.0039     50.0005      50.0052    4.736      2789          2.2591        32.3
5 ns      50.0216       50.0072     50.0411      50.0039    4.748      1396          2.2591        23.9
10 ns     49.8777       49.9536     50.0680      50.0570    4.785      698           2.2590        13.2
20 ns     49.8335       49.7679     50.1848      50.2353    14.99      349           2.2587        11.5
========  ============  ==========  ===========  =========  =========  ============  ============  =====

The start and late columns are start_source_ua, start_sink_ua,
late_source_ua and late_sink_ua, in uA.

The step is now 5 ns. At 10 ns the output currents ring from one time point
to the next, the ringing of ngspice's default trapezoidal integration, and
the figures read the last point. The 10 ns deck, run by ngspice in its tt folder with the
last points printed, shows OUTP alternating between 50.135 uA and 49.878 uA
at 40 us about its DC current of 50.006 uA. That leaves start_source_ua
0.127 uA below its value at 2.5 ns, more than the 0.086 uA tolerance. At 5 ns
every start-up figure is within 0.034 uA of its value at 1.25 ns.

In this table peak_sink_ua doubles each time the step halves. It was set by
the charge that moves in the first step after ``uic``, about 7 pC at every
step, and not by the circuit. The bench now takes the peak after the first
100 ns, and reads 312.9 uA at 5 ns and 313.2 uA at 1.25 ns at tt
(``signoff sim signoff/vtc.toml ramp --corner tt --at step=1.25n``).
settle_us changes by less than 50 ns from 0.625 ns to 10 ns, and reads 15 us
at 20 ns.

At the other corners, at the new and the old step:

=======  =====  ============  ==========  ===========  =========  =====
Corner   Step   start_source  start_sink  late_source  late_sink  CPU s
=======  =====  ============  ==========  ===========  =========  =====
ff       5 ns   50.0103       49.9971     49.9753      49.9921    18.5
ff       10 ns  49.8637       49.8953     50.0664      50.1727    13.4
ss_cold  5 ns   50.0285       50.0082     50.0448      50.0109    14.3
ss_cold  10 ns  50.0329       50.0100     50.1024      50.0486    11.4
ss       5 ns   49.9851       50.0004     50.0223      50.0066    19.3
=======  =====  ============  ==========  ===========  =========  =====

The ss figures at 10 ns in the sign-off run before this study are 50.1091, 50.0134,
50.0111 and 50.0173 uA. At 5 ns every start-up figure at every corner lies
within 0.05 uA of its DC current, and ff gains 0.15 uA of margin on
ramp_start_source.

Switch on-resistance
--------------------

The bench runs three 90 ns transients, one for each input level. The
resistances at tt, in ohm:

========  ======  ======  ======  =========  ================  ===========  ===========  =============  =====
Step      1.15 V  1.65 V  2.15 V  input_ohm  input_spread_ohm  reference_p  reference_n  reference_ohm  CPU s
========  ======  ======  ======  =========  ================  ===========  ===========  =============  =====
0.025 ns  151.47  156.12  160.59  160.59     9.12              233.15       234.12       234.12         40.5
0.05 ns   151.47  156.12  160.59  160.59     9.12              233.15       234.12       234.12         22.8
0.1 ns    151.45  156.12  160.57  160.57     9.12              233.15       234.12       234.12         13.9
0.2 ns    151.47  156.09  160.57  160.57     9.10              233.15       234.12       234.12         9.9
0.4 ns    151.63  156.42  160.43  160.43     8.80              233.14       234.11       234.11         7.4
0.8 ns    153.71  156.10  159.77  159.77     6.06              233.16       234.13       234.13         5.9
========  ======  ======  ======  =========  ================  ===========  ===========  =============  =====

The first three columns are the input switch at each level, which the bench
prints as the vector ``input``. The bench also prints the node voltages that
the resistances are taken from (t_idle, t_loaded, idle_p, loaded_p, idle_n
and loaded_n). The same at ff:

========  ======  ======  ======  =========  ================  =============  =====
Step      1.15 V  1.65 V  2.15 V  input_ohm  input_spread_ohm  reference_ohm  CPU s
========  ======  ======  ======  =========  ================  =============  =====
0.025 ns  115.45  117.84  120.05  120.05     4.60              168.245        44.7
0.05 ns   115.45  117.84  120.06  120.06     4.61              168.245        24.6
0.1 ns    115.53  117.86  120.03  120.03     4.50              168.245        12.4
0.2 ns    115.04  117.85  119.89  119.89     4.85              168.252        12.2
0.4 ns    113.37  118.64  119.26  119.26     5.89              168.263        6.1
0.8 ns    100.95  133.80  113.22  133.80     32.85             168.281        7.2
========  ======  ======  ======  =========  ================  =============  =====

The step is now 0.4 ns. Against 0.1 ns it moves input_ohm by 0.14 ohm at tt
and 0.77 ohm at ff, and reference_ohm by no more than 0.02 ohm. At 0.8 ns
input_ohm at ff is 13.9 ohm above its value at 0.2 ns, far past the 2.5 ohm
tolerance. At ff the largest change of any one input level, each against a
four times smaller step, grows from 0.4 ohm at 0.2 ns to 2.2 ohm at 0.4 ns
and 16 ohm at 0.8 ns, so do not raise the step further. The reference
switches hardly depend on the step.

At the other corners, at the new and the old step:

=======  ======  ======  ======  ======  =========  =============  =====
Corner   Step    1.15 V  1.65 V  2.15 V  input_ohm  reference_ohm  CPU s
=======  ======  ======  ======  ======  =========  =============  =====
ss       0.4 ns  200.68  209.71  217.93  217.93     336.197        6.0
ss       0.1 ns  200.91  209.58  218.16  218.16     336.186        12.6
ss_cold  0.4 ns  137.62  141.68  146.72  146.72     226.319        6.9
ss_cold  0.1 ns  137.58  142.17  146.64  146.64     226.328        13.5
=======  ======  ======  ======  ======  =========  =============  =====

track
-----

The track bench's step was set with its record when vtc_switch was built, at
tt on the extracted cells (doc/vtc_switch.rst gives the table). At 0.1 ns it
reads track_sfdr_db 80.3 dB against 85.2 dB at 0.025 ns, on the safe side, and
the residuals and the stress agree within 0.02 mV and 3 mV. The 0.1 ns step
costs 140 s of CPU and the 0.025 ns step 443 s.

chain
-----

The chain bench runs at a largest step of 0.1 ns. These runs of
``signoff sim signoff/vtc.toml chain --corner CORNER --at step=STEP`` on the
extracted cells set it (the 0.025 ns run at tt needed ``patience = 3`` in a
configuration that includes signoff/vtc.toml, because it outlasts the
bench's own time-out):

=======  ========  ============  ===================  ========
Corner   Step      chain_sfdr    largest spur         CPU s
=======  ========  ============  ===================  ========
tt       0.1 ns    69.5 dB       lowest bin, -69.5    550
tt       0.05 ns   77.2 dB       HD2, -77.2           1097
tt       0.025 ns  77.0 dB       HD2, -77.0           2375
ss       0.1 ns    58.5 dB       HD2, -58.5           627
ss       0.05 ns   58.1 dB       HD2, -58.1           1103
=======  ========  ============  ===================  ========

At 0.1 ns the integration error shows as a slow wander of about 10 ps over
the record, in the lowest bin at -69.5 dBc at tt, and the figure reads
7.5 dB low there. At ss, where the distortion of the circuit itself is
larger, the two steps agree within 0.4 dB, so the miss of the 60 dB row at
ss is not an artefact of the step. A step of 0.05 ns would double the
bench's 44 CPU minutes over its four corners and take the sign-off past its
budget of 100 minutes, so the bench keeps 0.1 ns, whose error floor lies
9.5 dB above the row. The same deck with ``.option method=gear`` read
74.0 dB at tt at 0.1 ns for 626 s of CPU, which is the cheapest way to lower
that floor if the row ever needs it.

bias
----

The bias bench runs two power-ups of 40 us and 45 us on the extracted
vtc_ramp, vtc_bias and vtc_comparator, and reads the currents at the end of
each. At the ramp bench's 5 ns it took about 150 s a corner in a sign-off
run. At tt, ss_cold and ff (``signoff sim signoff/vtc.toml bias --corner
CORNER --at step=STEP``):

=======  ======  =======  =======  ============  ============  =====
Corner   Step    icmp_ua  idly_ua  late_icmp_ua  late_idly_ua  CPU s
=======  ======  =======  =======  ============  ============  =====
tt       5 ns    10.150   10.070   10.166        10.070
tt       20 ns   10.154   10.071   10.144        10.067
ss_cold  5 ns    10.079   10.004   10.027        10.004        97.9
ss_cold  10 ns   10.086   10.006   10.040        10.001        52.9
ss_cold  20 ns   10.075   10.008   10.036        10.002        29.0
ff       5 ns    10.202   10.119   10.203        10.119
ff       20 ns   10.203   10.122   10.189        10.118        30.6
=======  ======  =======  =======  ============  ============  =====

At 20 ns every judged current lies within 0.022 uA of its value at 5 ns,
against rows 0.5 uA wide, so the bench runs at 20 ns. The peak figures,
which no row judges, are read at the bench's time points and can miss an
overshoot shorter than the step. Their tests run the deck at 2 ns.

CPU time at each corner
-----------------------

One run of each bench at its step, in CPU seconds:

==========  ======  =====  =====  =====  =======
Bench       Step    tt     ss     ff     ss_cold
==========  ======  =====  =====  =====  =======
delay       20 ps   182    157    199    157
offset      2 ns    27.6   18.5   28.3   23.8
ramp        5 ns    23.9   19.3   18.5   14.3
switch_ron  0.4 ns  7.4    6.0    6.1    6.9
==========  ======  =====  =====  =====  =======

The offset bench runs at the other corners only in this study. The sign-off
runs it as 30 mismatch samples at tt, about 23 s to 28 s each. The ramp bench
costs 3 s to 11 s more per corner than at 10 ns (13.2 s at tt, 13.4 s at ff,
11.4 s at ss_cold), and the switch_ron bench about 6.5 s less than at 0.1 ns
(13.9 s at tt, 12.6 s at ss, 12.4 s at ff, 13.5 s at ss_cold).

Steer bench
-----------

The steer bench (benches/steer.sp) runs at a largest step of 0.1 ns. Its
figures are read from times to a level, fitted over five starts, so a step
error that is the same for every start drops out of the fit. On the
schematics at ss, with an earlier version of the cell, the p half's HD2 was
-70.6 dBc at 0.1 ns and -69.2 dBc at 0.025 ns, a difference of 1.4 dB
against the row's margin of a few dB, and the bench was kept at 0.1 ns. It
reads the times from START with a trigger and target measure, because a
measure keeps only about seven digits, which at 1.5 us from zero is 1 ps.
