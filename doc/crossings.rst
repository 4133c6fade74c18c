Crossings
=========

The specification signs the converter off at tt, ss (3.0 V, 85 C, high R and
C) and ff (3.6 V, -40 C, low R and C), and signoff/vtc.toml adds ss_cold (ss,
3.0 V, -40 C, high R and C). The operating range of 3.0 V to 3.6 V and -40 C
to 85 C allows three more crossings, which ``make crossings`` runs once,
outside CI, with each cell's shortest benches on the extracted netlists:

============  =======  ======  =====  ======
Corner        Process  VDD     Temp   R, C
============  =======  ======  =====  ======
ff_hot_low    ff       3.0 V   85 C   low
ss_low_rc     ss       3.0 V   85 C   low
ff_high_rc    ff       3.6 V   -40 C  high
============  =======  ======  =====  ======

The corners are in signoff/crossings.toml, which includes signoff/vtc.toml.
For each corner and each bench, the target runs

.. code-block:: text

   signoff sim signoff/crossings.toml BENCH --corner CORNER --samples 0

and leaves the output in build/crossings/BENCH-CORNER.txt. It runs every
bench before it fails, so that one missed row hides no other.

Results
-------

These figures are from ``make crossings`` on the cells of this release.

=================================  ==========  ==========  ==========  ==========
Figure                             ff_hot_low  ss_low_rc   ff_high_rc  Limit
=================================  ==========  ==========  ==========  ==========
ramp rows met, before steering   13 of 13    13 of 13    13 of 13
slope mismatch_pct, no mismatch    0.057 %     0.056 %     0.055 %
offset_mv, no mismatch             -0.36 mV    -0.24 mV    -0.11 mV
method_gap_mv                      0.014 mV    0.026 mV    0.001 mV    0.3 mV
comparator_delay                   7.06 ns     7.74 ns     5.65 ns     10.5 ns
comparator_delay_spread            47.2 ps     64.8 ps     1.8 ps      20 ps
comparator_current                 118.1 uA    115.2 uA    113.7 uA    150 uA
steer hd2_p_dbc, hd2_n_dbc         -68.7,      -67.2,      -81.5,      -67.0 dBc
                                   -83.1       -80.3       -72.9
steer step_curve_p, _n             2.31,       1.85,       1.62,       3.33,
                                   0.76 mV     0.50 mV     0.62 mV     12.3 mV
steer pcas_, ncas_curve            0.006,      0.041,      0.027,      17.5,
                                   0.028 mV    0.040 mV    0.13 mV     5.43 mV
steer icmp_curve                   0.20 nA     0.06 nA     0.76 nA     15.5 nA
track_sfdr_db                      85.3 dB     83.7 dB     90.5 dB     70 dB min
switch_stress_v                    3.49 V      3.50 V      4.21 V      5.5 V
switch_input_ron                   199.5 ohm   224.3 ohm   118.4 ohm   250 ohm
switch_reference_ron               295.0 ohm   336.2 ohm   168.2 ohm   350 ohm
residual_p_mv, residual_n_mv       8.5, 6.7    9.6, 7.8    6.2, 5.9
bias icmp_ua, idly_ua              10.15,      10.11,      10.20,      9.5 to
                                   10.04       10.02       10.13       10.5 uA
bias late_icmp_ua, late_idly_ua    10.14,      10.12,      10.19,      9.5 to
                                   10.04       10.02       10.13       10.5 uA
=================================  ==========  ==========  ==========  ==========

Every cell works at every crossing, and STOP comes at every start. The
switch_ron and track rows were added with vtc_switch. They come from the
target's command, ``signoff sim signoff/crossings.toml BENCH --corner CORNER
--samples 0``, run for those two benches alone, and the other rows are those
of the earlier run on the same cells. Every switch row holds at every
crossing. The bias rows were added with vtc_bias and come from the same
command for the bias bench, and hold at every crossing too. The B switch measures the same 336.2 ohm at ss_low_rc as at ss, so
the corner's resistance setting did not change the extracted wire resistance
in these runs.

The delay and steer rows come from the same command for those two benches,
run on the cells with the steering switches, vtc_bias in the delay bench and
the ramp's filter capacitors. Every steer row holds at every crossing, the p
half's HD2 with 0.2 dB to spare at ss_low_rc. The delay spread at
ff_high_rc, 20.6 ps before the filter capacitors, is now 1.8 ps, but at the
two hot crossings it misses its row. The five delays grow steadily with the
start, from 7.017 ns to 7.065 ns at ff_hot_low and from 7.671 ns to
7.736 ns at ss_low_rc, as at ss (doc/vtc_comparator.rst). These figures
stand in the row vtc:spec:comparator_delay_spread of signoff/pending. The
other rows were not run again.
