vtc_switch
==========

vtc_switch holds the sampling switches of one half of the converter, and the
converter places it twice. While the half tracks, a bootstrapped n-channel
switch connects the input IN to T, the bottom plates of the half's C_H, and a
transmission gate holds B, the top plates, at the half's reference VREF. SB
falls first and opens the B switch while B sits at a fixed voltage, so its
charge injection does not depend on the input (bottom-plate sampling). ST
falls about 1 ns later and opens the input switch, and SC then drives T to
VCM through a second transmission gate, so that B moves to
VCM + VREF - VIN. Both halves use the same cell, so the input switch's
time constant and charge injection match and their even orders cancel.

The B switch carries VREFP = 0.8 V in the P half and VREFN = 2.2 V in the N
half. At 2.2 V the n-channel device is nearly off at ss, so the p-channel
device carries the N half's current and is four times as wide as the
n-channel one (design review S4). Inverters inside the cell make the
complements of SB, ST and SC.

Ports
-----

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
IN        input      the half's input, tracked onto T
T         analog     bottom plates of the half's C_H
B         analog     top plates of the half's C_H
VREF      input      the half's reference, 0.8 V (P half) or 2.2 V (N half)
VCM       input      the level that T is driven to during a conversion
SB        input      3.3 V logic, B held at VREF while high
ST        input      3.3 V logic, input switch closed while high
SC        input      3.3 V logic, T driven to VCM while high
VDD       supply     supply, the n+ guard rings and the wells of the p devices
VSS       supply     ground, the p+ guard rings and the substrate
========  =========  ==========================================================

SB and ST must rise together or SB first, and SB must fall at least 0.5 ns
before ST. SC must not be high while ST is.

Devices
-------

cells/vtc_switch.spice is the schematic. Every device is
nfet_g5v0d10v5 or pfet_g5v0d10v5 with L = 0.5 um, and every finger is an
instance of its own.

=================  =====  ==============  =============================================
Group              Kind   Fingers x W um  Role
=================  =====  ==============  =============================================
XMS1-4             nfet   4 x 5           input switch, IN to T, gate g
XCB                MIM    20 x 20         bootstrap capacitor, top plate ct, bottom bot
XMC1               nfet   1 x 2           bot to VSS while ST is low
XMC2               pfet   1 x 2           ct to VDD while g is low, body on ct
XMB1               pfet   1 x 4           ct to g while tracking, body on ct
XMB2               nfet   1 x 2           IN to bot while tracking
XMB3, XMB4, XMB5   both   1 x 1 each      gate pg of XMB1, pulled to bot or VDD
XMD1, XMD2         nfet   1 x 2 each      discharge of g, XMD1 with its gate at VDD
XMTN1-2            nfet   2 x 5           T to VCM
XMTP1-4            pfet   4 x 5           T to VCM
XMRN1-3            nfet   3 x 5           B to VREF
XMRP1-6            pfet   6 x 10          B to VREF, 4 x the n-channel width
XMI1N-XMI3N        nfet   1 x 2, 1, 2     inverters to sbn, stn and scn
XMI1P-XMI3P        pfet   1 x 4, 2, 4     inverters to sbn, stn and scn
=================  =====  ==============  =============================================

While ST is low, XMC1 and XMC2 charge XCB to the supply and the discharge
path XMD1, XMD2 holds g at VSS. When ST rises, XMB3 pulls pg down to bot,
XMB1 connects the top plate to g, and XMB2 connects the bottom plate to the
input, so g sits about one supply above IN and the input switch's gate-source
voltage does not follow the input. XMB4 keeps pg at bot once g is high. XMD1
takes the drain-source voltage that XMD2 would otherwise see at VDD + VIN,
and the wells of XMC2 and XMB1 are on ct, so no device sees more than about
one supply between gate and source or drain in normal operation.

Layout
------

``python -m vtc.build`` draws the cell into build/gds/vtc_switch.gds
(vtc/switch.py). The n-channel devices stand in two p+ rings side by side
along the bottom, joined on met1, the bootstrap devices in one and the wide
switches and inverters in the other. The p-channel devices stand in two n+ rings along the
top. XMC2 and XMB1 have a ring and an nwell of their own on ct, kept 3 um from
the VDD nwell because ct rises to about one supply above VDD, and the other
p-channel devices share a ring on VDD. A channel of met2 tracks runs between
the rows, one for each net, with the nets that swing with the bootstrap (bot,
g, pg) kept off the tracks of IN, T and B. Every device brings its nets to the
channel on met3, and the wide devices do so along the whole of each source
and drain strip. The ports are labelled on their tracks. The bootstrap
capacitor is drawn with ``fogmatch.mim`` to the left of both rows, its bottom
plate led out on met3 to the bot track and its top plate on met4 to the ct
ring.

``make checks`` runs the guard ring check on the built cell. The cell is
extracted with wire resistance (``parasitics = "rc"`` in signoff/vtc.toml).

Benches
-------

The track bench (benches/track.sp) connects two extracted vtc_switch cells to
the extracted vtc_hold, drives them from 50 ohm a side with a 2 V
peak-to-peak differential sine at 15/32 of the clock, and runs 32
conversions after one that starts from the operating point. The phases,
VREFP, VREFN and VCM are ideal sources, and an ideal 50 uA current charges
each B from START until 50 mV past the crossing, so each conversion starts
from the state that the one before it left. The crossing time reads the
charge that was sampled, which stays linear while B's own voltage is bent by
its junctions. benches/fft.py turns the 32 crossing times into
track_sfdr_db with a rectangular window on coherent bins, DC excluded. The
bench also prints the residual of each B switch as SB starts to fall (its
distance from VREF), and switch_stress_v, the greatest voltage over the
record between the gate and the source or drain of any device of either cell.

The switch_ron bench (benches/switch_ron.sp) steps 100 uA through each
switch of one extracted cell and reads the on-resistance from the voltage
step, with a largest time step of 0.4 ns (doc/time_steps.rst). input_ohm is the greatest of the input switch at 1.15 V, 1.65 V and
2.15 V, and reference_ohm the greater of the B switch at VREFP and at VREFN.

Figures
-------

From ``signoff run signoff/vtc.toml`` on the extracted cells:

====================  ========  ========  ========  ========  =============
Row                   tt        ss        ff        ss_cold   Limit
====================  ========  ========  ========  ========  =============
track_sfdr_db         80.3 dB   80.9 dB   91.0 dB   79.1 dB   70 dB or more
switch_stress_v       3.86 V    3.51 V    4.19 V    3.54 V    5.5 V or less
switch_input_ron      160.4     217.9     119.3     146.7     250 ohm or
                                                              less
switch_reference_ron  234.1     336.2     168.2     226.3     350 ohm or
                                                              less
====================  ========  ========  ========  ========  =============

The largest spur is the second harmonic at every corner, and the third lies
at -89.9 dBc (ss) or below. The residuals of the P and N halves are 7.6 and
7.8 mV at tt, 12.3 and 10.0 mV at ss, 4.9 and 4.6 mV at ff, and 8.3 and
7.7 mV at ss_cold. They are mostly the drop of the tracking current, about
35 uA at the sine's steepest, in the B switch, and the two halves stay within
2.3 mV of each other because the p-channel device carries the N half (S4).
The B switch measures 336 ohm at VREFP and 265 ohm at VREFN at ss.

Extraction adds about 20 % to the switches' resistance: at tt the cell
extracted without wire resistance gives 134 ohm for the input switch and
219 ohm for the B switch. Doubling the width of the IN, T, B and VREF tracks
changed input_ohm by 0.7 ohm, so the added resistance lies in the devices'
contacts and strips, not in the channel's tracks. The sizing budget
(``make budget`` with ``--figures``) adds the 50 ohm source to the measured
switches and holds the sum, 604 ohm at ss, against the 698 ohm that settles
C_H to 12 bits in the track phase.

Time step and record
--------------------

The track bench's largest time step is 0.1 ns, set by the ``step``
parameter of the deck. These runs at tt on the extracted cells
(``signoff sim signoff/vtc.toml track --corner tt``, with
``--at step=0.025n`` for the smaller step) set the step and the record, and
the CPU time is that of the single ngspice thread:

======================  ===========  =============  ========
Record                  Step         track_sfdr_db  CPU
======================  ===========  =============  ========
64 at 31/64 of clock    0.1 ns       80.4 dB        277 s
32 at 15/32 of clock    0.1 ns       80.3 dB        140 s
32 at 15/32 of clock    0.025 ns     85.2 dB        443 s
======================  ===========  =============  ========

The 0.1 ns step reads SFDR 4.9 dB lower than the four times smaller step at
tt, and the residuals and the stress agree within 0.02 mV and 3 mV. The spur
that the step adds at tt is therefore no larger than about -76 dBc. If it is
of the same size at the other corners, the true SFDR of the worst one
(79.1 dB at ss_cold) lies above 71 dB even where the step's spur cancels part
of the true HD2. The 32-conversion record gives the same figure
as 64 conversions within 0.1 dB at half the CPU time, and it is the record
that the bench runs. The bench's four corners take about 560 s of CPU, and
``minutes = 10`` gives each run room on a loaded machine. Wire resistance
makes the extracted cell about ten times slower to simulate than the cell
extracted without it (29 s at tt for 64 conversions).
