Primitive sizes
===============

The converter's cells use sizes on a 10 nm grid only, so the sign-off of
vtc_ramp, vtc_hold and vtc_comparator says little about a pair, a mirror or an
array drawn at the sizes of another design. The sizes cells close that gap.
Each holds one primitive at both ends of every range it accepts and at odd
multiples of 5 nm, with a schematic of its own in cells/, and ``signoff run
signoff/vtc.toml`` judges them with the kit's KLayout deck, Magic's full rules,
netgen LVS and extraction like every other cell. The README lists what each
primitive accepts and the message with which it refuses the rest.

Sizes cells
-----------

============  ======================  ==========================================================
Cell          Instances               Ends of the ranges held
============  ======================  ==========================================================
mos_sizes     8 rows, 21 fingers      w of 0.42 um, 28.07 um and 100 um; l of 0.5 um and 20.2 um;
                                      2.905 um x 1.005 um and 0.665 um x 0.505 um; one to six
                                      fingers; fingers of two widths; rings of 0.29 um, 0.295 um,
                                      0.605 um and 1.055 um
pair_sizes    6 pairs, 82 devices     ABBA and cross-quad; w of 1.39 um, 1.395 um, 2.905 um,
                                      14.3 um and 100 um; l of 0.5 um, 0.505 um, 1.005 um and
                                      20.2 um; two and four units; two and four fingers
mirror_sizes  8 mirrors, 98 devices   with and without cascodes; fingers of 0.42 um and 14.3 um;
                                      cascodes of 0.42 um x 0.5 um, 0.6 um x 13.8 um and
                                      28.06 um x 20.2 um; a ratioed unit; reference groups that
                                      are not first or whose cascodes overhang the matched rows
array_sizes   4 arrays, 19 units      units of 2 um, 2.005 um x 4.995 um, 2.885 um x 2 um and
                                      30 um; 3, 4 and 1 units of three nets on three rows; a
                                      downward key
mim_sizes     3 units                 sides of 2 um, 9.6 um and 30 um
============  ======================  ==========================================================

What the sizes cells found
--------------------------

The first three cells were also built from the library as it stood before
these limits were set (commit 67074a5), and run through ``signoff run ...
--only drc,lvs`` with the same generators and schematics. mos_sizes failed 13
rules there and pair_sizes 11, and both pass now. The causes and the changes
that removed them are these.

===========================================  ==========================================  ===============================================
Cause                                        Seen as                                     Change
===========================================  ==========================================  ===============================================
A length that is an odd multiple of 5 nm     licon.1, licon.2, licon.3, ct.1_a, ct.1_b,  Contacts are spread from edges snapped inward
puts a centred row of contacts on a 2.5 nm   ct.2, mcon.2 (contacts of 0.165 um and      to the grid, and the spare length is split on
step, and each edge is rounded on its own    0.175 um, gaps of 0.185 um)                 the grid; a dummy gate's contact and a ring's
                                                                                         contact rows are snapped down the same way
A region with a single contact, in fingers   m1.6, via.5a                                The met1 strip of such a region is lengthened
narrower than about 0.71 um                                                              to 0.32 um, away from the gate strap
A wide ring whose corner contacts were       licon.2 (0.165 um), seen first in the new   The side walls' contacts keep a spacing clear
placed from its unsnapped middle             mos_sizes                                   of the snapped corner rows
Fingers wider than the ring's taps reach     LU.2, LU.3 in Magic's full rules            mos, pair and mirror refuse them, naming the
                                                                                         rule and the widest finger they take, for
                                                                                         unequal fingers with the others as given
A cascoded mirror whose reference cascodes   met2 tracks overlapping, vias overhanging   Tracks are fitted to the strips at the met2
are wider than the matched rows              met1, the gate strap left unconnected       pitch, the reference cascodes are placed
                                                                                         first over the strap, and met3 verticals are
                                                                                         moved where they would clash
Odd counts of several nets in                IndexError                                  The search places triangles of cells with
``common_centroid``                                                                      backtracking and widens the grid where needed
===========================================  ==========================================  ===============================================

Latch-up reach
--------------

Magic's LU.2 and LU.3 grow the tap contacts by squares, so a point of
diffusion is reached from a ring wall when it lies within 15 um of the wall
along x or along y. ``fogmatch.shapes.tap_reach`` measures the greatest such
distance from a row's diffusion to the middle of its ring's walls. Measured
from the middle rather than from the contacts' inner edges, it is 0.085 um
longer than Magic's, so the limits it sets err on the safe side. A row of eight
5 um gates in a 0.6 um ring was run through ``signoff run ... --only drc``
outside CI at three widths: 29.2 um and 30 um (reach 15.57 um and 15.97 um)
were flagged LU.2 and LU.3, and 28.07 um (reach 15.0 um), the widest that mos
accepts, was clean. Two fingers of 100 um and 1.005 um in mos_sizes are
reached from the side walls and are clean too.

A row of fingers of unequal widths needs a step region wherever two
neighbours differ, so it is longer than a row of as many equal fingers.
``mos`` measures its reach with the diffusion taken as tall as its widest
finger over the whole row. When the row is refused, the message names the
widest that the widest finger (every finger at the greatest width, if
several share it) can be with the other fingers as given, on the 5 nm grid.
The search allows for the step regions that appear or vanish as that finger
passes a neighbour's width. Where no width of that finger helps, because the
row is too long for its other fingers, the message names the row's length
and the longest row that the ring's taps reach. For example, a row of ten
fingers 2.065 um long from 0.495 um to 39.095 um wide with dummies is
refused with a bound of 28.07 um for its widest finger, and mos_sizes draws
it with that finger at 28.07 um, clean in the kit's DRC. Rows of equal
fingers keep the message and bound that they had.
