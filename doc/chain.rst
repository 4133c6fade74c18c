Chain bench
===========

The chain bench (benches/chain.sp) gives an SFDR figure through every
extracted cell that exists before the whole converter does. Two vtc_switch
cells sample a coherent sine onto vtc_hold, vtc_ramp charges B_P and B_N, and
vtc_comparator ends each conversion with STOP, all on their extracted
netlists, with vtc_bias feeding ICMP from IBOUT and the steering switches
of vtc_ramp sending the ramp currents onto B_P and B_N from START until
STOP and into VCM otherwise. Ideal parts stand in for the cell not built
yet:

===================  ===================================================  ======================
Cell                 Stand-in                                             Pending row
===================  ===================================================  ======================
vtc_phases           pulse sources for SB, ST and SC, START gated by      unbuilt:vtc_phases
                     STOP, and IDLY into a source at 1.5 V
===================  ===================================================  ======================

The input, VREFP, VREFN, VCM and IBIAS are ideal sources, as they come from
outside the block. The input is the track bench's: 2 V peak-to-peak differential
from 50 ohm a side at 15/32 of the clock, 32 conversions after one that
starts from the operating point. Each conversion starts from the state that
the one before it left.

The bench prints the output time of each conversion, STOP at half the supply
minus the middle of the START edge, and benches/fft.py turns the 32 times
into chain_sfdr_db. It also prints chain_longest_ns, the longest output time,
and the comparator's delay from the crossing of B_P and B_N to STOP in the
first and last conversions (chain_delay_first_ns, chain_delay_last_ns). These
three figures are printed only when every conversion has its crossing after
START and its STOP, and the row chain_sfdr_db (60 dB or more at every
corner) fails on a missing conversion. The bench is retired once the fft
bench runs on the whole converter.

Figures
-------

From ``signoff run signoff/vtc.toml``:

=====================  ========  ========  ========  ========  ===========
Figure                 tt        ss        ff        ss_cold   Row
=====================  ========  ========  ========  ========  ===========
chain_sfdr_db          69.5 dB   58.5 dB   67.3 dB   70.2 dB   60 dB min
largest spur           bin 1     HD2       HD2       bin 1
HD2                    -72.7     -58.5     -67.3     -73.7     dBc
HD3                    -82.6     -63.5     -75.6     -87.9     dBc
chain_longest_ns       66.3      74.4      59.1      72.2      ns
chain_delay_first_ns   6.632     8.158     5.553     6.716     ns
chain_delay_last_ns    6.634     8.157     5.555     6.720     ns
=====================  ========  ========  ========  ========  ===========

The row misses at ss by 1.5 dB and is open in signoff/pending. At every
corner the comparator's delay stays within 12 ps over the record, and the
spectrum of the crossing times alone (the crossing of B_P and B_N minus
START) has the same spurs within 0.4 dB, so the distortion lies in the
charge that reaches the crossing and not in the comparator's delay.

Where the distortion comes from
-------------------------------

``make chain-study`` runs the chain at one corner (``CHAIN_CORNER``, tt by
default) as it is and with each part made ideal in turn.
benches/chain_study.py writes the three decks into build/chain_study/, each
with one part replaced by an ideal cell, and signoff/chain_study.toml names
them:

- ideal switches, 1 ohm when closed, in place of both vtc_switch cells
- ideal ramp currents, 50 uA out of OUTP and into OUTN
- an ideal crossing detector with no input load in place of vtc_comparator,
  whose STOP follows the crossing through a matched line of 6.6 ns, the real
  comparator's delay at tt (without a delay the steering stops the ramps at
  the crossing and STOP chatters there)

Each row below is one ``signoff sim signoff/chain_study.toml BENCH --corner
CORNER`` run, as the target runs them:

=======================  =============  ======  ======  =============  ======  ======
Part made ideal          tt SFDR        HD2     HD3     ss SFDR        HD2     HD3
=======================  =============  ======  ======  =============  ======  ======
none                     69.5 (bin 1)   -72.8   -82.8   58.5           -58.5   -63.5
input switches           69.9 (bin 1)   -70.2   -77.0   59.3           -59.3   -63.3
ramp currents            69.2 (bin 1)   -81.8   -79.8   60.3           -60.3   -65.7
comparator               63.5 (bin 1)   -69.6   -73.8   68.8 (bin 1)   -70.2   -72.6
=======================  =============  ======  ======  =============  ======  ======

At ss, where the row misses, the comparator is the largest contributor.
With the ideal crossing detector HD2 falls by 11.7 dB, while ideal ramp
currents gain 1.8 dB and ideal switches 0.8 dB. The comparator's delay does
not vary over the record, so it must move the charge on B itself. The charge
balance that makes the capacitance on B harmless holds only while every
charge on B depends on the node voltages alone. The comparator flips back
when B is reset at the start of tracking, 16 ns before the sampling instant,
and at ss it has not settled by then. A probe run at ss, the chain deck with
the comparator's tail, a and o1 read at each sampling instant (kept outside
the repository), found the tail between 0.713 V and 0.761 V there, although
B_P and B_N sit at their references at that instant in every conversion.
Through the gate capacitance of the input pair, 48 mV on the tail moves a
few fC on B, which is tens of ps of output time and the size of the HD2
seen. The fix belongs to the comparator or to the phases (a comparator that
settles faster after the reset, or a reset of B earlier in the period), and
the row stays open until then. At tt the ramp currents set HD2 (-72.8 dBc
against -81.8 dBc with ideal currents), and the largest spur is not a
harmonic but the lowest bin, a slow wander of about 10 ps over the record
that none of the ideal parts removes.
