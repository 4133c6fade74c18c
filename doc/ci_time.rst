CI time
=======

CI must finish within 60 minutes on a machine with two cores, so the whole
``signoff run signoff/vtc.toml`` must stay within about 100 minutes of CPU
time. Nearly all of that time is ngspice, which runs single-threaded, one
run a core. ``make test`` prints the time of each bench's runs after the
sign-off (``python -m vtc.run_times``). A run's time is read from its run
folder, from the deck's writing to the end of its log, and it equals the
run's CPU time while no more runs go at once than there are cores.

Whole runs
----------

Each row is one ``.ci/run`` on a clean clone of commit d8f4737, with an
empty HOME, timed with ``time``:

=============================  ===========  ===========  ==============  ========
Machine                        Wall         User CPU     signoff run     pytest
=============================  ===========  ===========  ==============  ========
2 cores (``taskset -c 0,1``)   41 min 6 s   79.0 min     2339 s          93 s
8 cores                        14 min 39 s  67.3 min     786 s           68 s
=============================  ===========  ===========  ==============  ========

The two-core run shared the machine with other simulations pinned to the
other six cores, so it is no faster than a two-core machine of its own would
be, and it ended 19 minutes inside the limit. On eight cores the benches'
runs took 3834 s in all, against 4491 s on two. Nothing had to be shortened
for it. The chain and track benches run the shorter record of 32
conversions, which halves their time against 64 (doc/vtc_switch.rst), and
the time step of every bench is set in doc/time_steps.rst.

Benches
-------

The run time of each bench in the two-core run, as ``make test`` printed it:

==========  ====  =======  =======  ===========
Bench       Runs  Total s  Longest  Longest run
==========  ====  =======  =======  ===========
chain       4     2291     601      ff
offset      30    845      36       tt sample 14
delay       4     699      184      ss
track       4     551      145      ss_cold
ramp        4     59       17       ff
slope       30    20       1.0      tt sample 9
currents    30    13       0.7      tt sample 30
switch_ron  4     13       3.2      tt
total       110   4491     601      chain at ff
==========  ====  =======  =======  ===========

The benches take 74.9 CPU minutes of the budget of 100. The chain bench is
half of it, and it is retired once the fft bench runs on the whole
converter, which will need at least as much.

With the steering switches and vtc_bias
---------------------------------------

A ``.ci/run`` on a clean clone of commit 2014d39, with an empty HOME, on
eight cores, took 18 min 9 s of wall time and 83.8 min of user CPU, of
which ``signoff run`` took 971 s. It was not repeated on two cores. The
benches' runs, as ``make test`` printed them:

==========  ====  =======  =======  ===========
Bench       Runs  Total s  Longest  Longest run
==========  ====  =======  =======  ===========
chain       4     2326     605      ff
offset      30    692      36       tt sample 8
delay       4     684      176      tt
track       4     511      131      ff
bias        4     144      38       tt
ramp        4     85       23       tt
steer       4     84       22       ss_cold
slope       30    25       1.0      tt sample 9
currents    30    14       0.6      tt sample 26
switch_ron  4     12       3.2      ff
total       118   4576     605      chain at ff
==========  ====  =======  =======  ===========

The benches take 76.3 CPU minutes of the budget of 100. The faults add
120 s of wall time, one run at a time, the largest the ramp bench at four
corners for rail_n_steering. The steer bench holds its cost down by
converting 15 warm-up periods and five measured ones, with ICMP into a
source in place of the comparator. With 25 warm-up periods and the
extracted comparator, a run took 278 s at ff against 22 s now.
