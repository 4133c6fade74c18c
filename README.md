# fogmatch

fogmatch is a Python library of matched layout primitives for the SKY130 thick-oxide devices nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1. It draws thick-oxide devices as rows of fingers, guard rings, cascode current mirrors, MIM capacitor units and common-centroid arrays of them with gdstk, and each primitive returns its cell together with a record of its ports and matched groups. Its guard ring, centroid and dummy ring checks, on klayout.db, cover what the PDK's rule deck does not judge.

The primitives are proven on a differential ramp-and-comparator voltage-to-time converter that runs at 3.3 V and 10 MS/s. Its cells are built from fogmatch alone by the generators in the package vtc, and the ramp generator vtc_ramp is the first of them. Every cell also has a SPICE schematic in cells/, written apart from its generator, so LVS compares two independent descriptions.

## Getting started

From the top of the repository, run:

    make
    make test

`make` sets up a virtual environment in .venv, builds every layout and netlist, and prints where they are. The layouts are written to build/gds/, and the extracted netlists to build/extracted/. The schematics are the files in cells/.

`make test` runs the unit tests and then `signoff run signoff/vtc.toml`, which judges the converter's cells. Only SIGNOFF PASS on the last line of its output means that they are signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending, one row per line with its reason and best figure. CI prints that list just before it runs `make test`. SIGNOFF FAIL makes `make test` fail. After the sign-off, `make test` prints the time that each bench's runs took (`python -m vtc.run_times`), then the sizing budget with the run's figures, and fails if a budget line misses its bound. A whole CI run (`.ci/run`) took 18 min 9 s on eight cores with the steering switches and vtc_bias in the benches, and 41 min 6 s on two before them, nearly all of it in the sign-off's simulations, and doc/ci_time.rst gives the time of each bench.

`make crossings` runs each cell's shortest benches once at the crossings of the operating range that the signed-off corners leave out (signoff/crossings.toml), and leaves their output in build/crossings/. It is not part of CI, and doc/crossings.rst gives its results.

`make chain-study` runs the chain bench at tt as it is and with the input switches, the ramp currents and the comparator made ideal in turn (benches/chain_study.py writes those decks into build/chain_study/, and signoff/chain_study.toml names them). It is not part of CI, and doc/chain.rst gives its results.

## Requirements

You need these tools on your PATH:

- the SKY130 PDK (sky130A) under $PDK_ROOT
- Magic
- netgen
- ngspice
- KLayout
- Python 3.11 as `python3`, with the venv module
- `signoff`, the sign-off command

`signoff` runs the PDK's DRC, Magic extraction, netgen LVS and the project's own benches on the extracted netlists, over corners and mismatch. The Python packages gdstk, klayout and numpy come from PyPI, and `make` installs them into .venv together with pytest.

## Using the library

Each primitive returns a gdstk cell and a record of what it drew. For example, this draws two capacitors of four 9.6 um x 9.6 um MIM units each in a common-centroid order, inside a ring of dummies, with both plates of each capacitor routed to labelled buses:

```python
import gdstk
from fogmatch.cap_array import cap_array, common_centroid

pattern = common_centroid({"A": 4, "B": 4}, rows=2)
cell, array = cap_array(9.6, 9.6, pattern, {"A": ("TOPA", "BOTA"), "B": ("TOPB", "BOTB")})
library = gdstk.Library()
library.add(cell, *cell.dependencies(True))
library.write_gds("pair_of_caps.gds")
```

`common_centroid` returns the rows of the order, here `BBAA` over `AABB`, and `array.groups` lists each capacitor's units. A net with an odd count needs an odd number of rows and columns.

The pair and the mirror draw no guard ring of their own. You draw each ring around the box that the record gives, with the same ring width as the primitive, because the dummies are tied to the middle of the ring wall. This draws a cross-quad n-channel input pair and its tail mirror without cascodes, each in its own p+ ring, side by side in a cell of your own:

```python
import gdstk
from fogmatch.mirror import mirror
from fogmatch.pair import pair
from fogmatch.ring import guard_ring
from fogmatch.route import label

# Draw a cross-quad pair, A B over B A, and a mirror without cascodes
pair_cell, pair_record = pair("nfet", w=2.0, l=1.0, units=2, pattern="cross")
units = {"bias": [2.5], "tail": [2.5, 2.5]}
mirror_cell, mirror_record = mirror("nfet", units, l=1.0, reference="bias", name="tail_mirror")

# Place each in its own ring, the rings 2 um apart
top = gdstk.Cell("input_stage")
shift = pair_record.extent.x1 - mirror_record.extent.x0 + 2.0
top.add(gdstk.Reference(pair_cell), gdstk.Reference(guard_ring("p", pair_record.box)[0]))
for cell in (mirror_cell, guard_ring("p", mirror_record.boxes[0])[0]):
    top.add(gdstk.Reference(cell, (shift, 0)))

# Label the pair's pins and the mirror's output
nets = {"a_gate": "INP", "b_gate": "INN", "a_drain": "OUTN", "b_drain": "OUTP", "source": "tail"}
for role, net in nets.items():
    label(top, "met3", net, pair_record.pins[role][0])
label(top, "met3", "tail", mirror_record.pins["tail"][0].moved(shift, 0))

# Write the layout
library = gdstk.Library()
library.add(top, *top.dependencies(True))
library.write_gds("input_stage.gds")
```

The mirror takes the kind and the units by position and every other parameter by keyword:

| Parameter | Default | Meaning |
|---|---|---|
| `l` | | gate length of the matched rows, in um |
| `reference` | | the group whose drain is tied to the mirror gates |
| `outputs` | each group's own name | the net of each group's pin |
| `cascode` | `None`, no cascode row | a `fogmatch.mirror.Cascode` record of the cascode row |
| `pattern` | the largest group on every other cell | the order of the cells of the first matched row |
| `ring_width` | 0.6 | the width of the ring that you draw around each box |
| `name` | `mirror` | the cell name |

`Cascode(w=5.0, l=3.0, fingers={"bias": 2, "tail": 4}, gate="ncas")` gives the bias group two cascode fingers of 5 um x 3 um and the tail group four, joins their gates on ncas, and puts the bias cascodes first, over the gate strap. Its `spare` (0 um unless given) leaves that much room on the right of the cascode row, inside the same ring, for devices of your own, and the record's `spare` box gives the place.

Each record gives its boxes in the coordinates of its own cell. Move them by the offset at which you place the cell, as the mirror's tail pin is moved above.

| Record | Field | Holds |
|---|---|---|
| pair | `groups` | sides `a` and `b`, each with its gate boxes (`gates`) and their `centroid` |
| pair | `pins` | a list of met3 pins at the top edge for each role: `a_gate`, `a_drain`, `source`, `b_drain` and `b_gate` |
| pair | `box` | the inside edge of the guard ring |
| pair | `extent` | the ring's outside edge, up to the top of the pins |
| mirror | `groups` | one entry for each group, named after its drain net, with its gate boxes and `centroid` |
| mirror | `pins` | met3 pins at the top edge by output net, and the cascode gate net when there are cascodes |
| mirror | `boxes` | the inside edges of the rings, the matched rows first and the cascodes, when there are any, second |
| mirror | `extent` | the outside edge of the rings, up to the top of the pins |

The pair's pins carry no labels until you place some. The mirror labels each group's drain tracks on met2 with the group's name, and because the reference drain is tied to the gates, `bias` also names the mirror's gate net. If you ran the example from the top of the repository, these commands check the result:

    .venv/bin/python -m fogmatch.check guard-ring input_stage.gds input_stage
    .venv/bin/python -m fogmatch.check centroid input_stage.gds input_stage gate=INP:4 gate=INN:4
    .venv/bin/python -m fogmatch.check centroid input_stage.gds input_stage --gate bias drain=bias:4 drain=tail:8

A `gate=NET` group holds the fingers whose gate is on NET, and a `drain=NET` group the fingers with a diffusion terminal on NET. With `:COUNT`, the group must have exactly that many fingers. Each side of the pair has two units of two fingers, 4 fingers in all. A mirror unit is two cells of two fingers, so bias has 4 fingers and tail 8. The option `--gate bias` counts only the fingers whose gate is on bias, which keeps the pair out of `drain=tail`, because the pair's sources are on tail as well.

## Sizes the primitives accept

Every primitive takes lengths in um on the 5 nm drawing grid, and draws every contact and via at its exact rule size for any value it accepts, odd multiples of 5 nm among them. What a primitive cannot draw cleanly it refuses with `fogmatch.errors.ParameterError`, a `ValueError` whose message names the parameter, its value, the limit and the rule. The sizes cells (see below) hold each primitive at the ends of these ranges for the sign-off's DRC, LVS and extraction, and tests/test_parameter_grid.py calls every primitive over a fixed grid of values around them, in which each call must draw or refuse.

| Primitive | Parameter | Accepted | Refused with, for example |
|---|---|---|---|
| `mos` | `kind` | `nfet`, `pfet` | `kind must be one of nfet, pfet, not 'nmos'` |
| `mos` | `w` | 0.42 um to 100 um, one width or one per finger | `w = 0.4 um is below the thick-oxide minimum of 0.42 um for nfet` or `w = 100.005 um is above 100 um, the widest that the kit's models of pfet cover` |
| `mos` | `w`, against the ring | every part of the row within 15 um of the taps of a ring 0.4 um from the diffusion; a row of unequal fingers is judged as tall as its widest finger, with its step regions in its length | `w = 28.075 um is above 28.07 um, the widest finger of a row of 8 gates 5.0 um long whose diffusion lies within 15 um of the taps of its guard ring (LU.2)`, or for unequal fingers `w = 39.095 um is above 28.07 um, the widest that its widest finger can be, with the other fingers as given, in a row of 12 gates 2.065 um long whose diffusion lies within 15 um of the taps of its guard ring (LU.2)` |
| `mos` | `l` | 0.5 um to 20.2 um | `l = 20.205 um is above 20.2 um, the longest that the kit's models of nfet cover` |
| `mos` | `fingers` | a whole number from 1, even with dummies | `fingers must be even with dummies, so that both row ends are sources, not 3` |
| `guard_ring` | `width` | 0.29 um and wider | `width = 0.285 um is below 0.29 um, one licon with its tap enclosure (licon.1, licon.5c)` |
| `guard_ring` | `box` | corners on the grid, sides of 1.07 um or more | `box ... is too small for a ring, whose inside takes hvntm at least 1.07 um wide (hvntm.1, hvntm.6a)` |
| `pair` | `w` | 1.39 um to 100 um, within reach of the ring's taps | `w = 1.385 um is too narrow for three met2 tracks 0.5 um apart over the fingers, at least 1.39 um (m2.1, m2.2, via.5a)` or `w = 14.305 um is above 14.3 um for the cross pattern, beyond which part of the diffusion lies more than 15 um from the taps of the guard ring (LU.2)` |
| `pair` | `units`, `fingers`, `pattern` | even units from 2, even fingers from 2, `abba` or `cross` | `units must be even for the abba pattern, so that A and B share a centroid, not 3` |
| `mirror` | unit widths | from 0.42 um (0.86 um for three groups), within reach of the ring's taps | `the widest finger w = 0.855 um is below 0.86 um, the least that holds 3 drain tracks over a matched row at the met2 spacing of 0.14 um (m2.2)` or `w = 14.305 um is above 14.3 um, beyond which the strap side of a matched row lies more than 15 um from the taps of its ring (LU.2)` |
| `mirror` | cascode w and l | as for `mos`, the cascode row in a ring of its own | the messages of `mos` |
| `mim` | `w`, `l` | 2 um to 30 um | `w = 30.005 um is outside 2 um to 30 um, the sides the kit allows for one sky130_fd_pr__cap_mim_m3_1` |
| `cap_array` | unit `w` | as for `mim`, and 2.88 um or more with a `downward` key | `w = 2.875 um is too narrow for the bottom-plate lead of a downward key: kept m3.2 (0.3 um) clear of the lead before it, ...` |
| `cap_array` | `column_gap` | 1.48 um and more | `column_gap = 1.475 um is below 1.48 um, which keeps capm.11 (1.34 um) from a capm to its neighbour's met3` |
| `common_centroid` | counts and rows | any counts on any rows, but odd counts only on odd rows and at most one net of one unit | `counts {'A': 3, 'B': 2} on rows = 2: nets ['A'] have odd counts, and on an even number of rows the centre falls between two rows, ...` |

The `l` of `pair` and `mirror` and every ring width follow the limits of `mos` and `guard_ring`, with the same messages. A finger narrower than about 0.71 um holds a single contact in each region, and its met1 strip is lengthened to 0.32 um, away from the gate strap, for the least met1 area (m1.6). The latch-up limit depends on the row, because it is measured as Magic's latch-up rules measure it, along x or y from the middle of the nearest ring wall. A short row of wide fingers is reached from the ring's side walls, so two 100 um fingers 1 um long are drawn, while a row of eight 5 um gates takes fingers up to 28.07 um. The rows of a cross-quad pair and of a mirror face each other across their gate straps, so their strap sides lie a whole finger from the ring, and in long rows they take up to 14.3 um with a ring 0.6 um wide. `common_centroid` widens its grid where the odd counts need room, so `{"A": 3, "B": 4, "C": 1}` on 3 rows gives `DBDAB`, `DACDD`, `BDABD`.

## Cells

### vtc_ramp

vtc_ramp is the ramp current generator. It mirrors IBIAS into a cascoded p-channel source and a cascoded n-channel sink of 50 uA each, and into a 10 uA cascoded sink for the bias cell of the comparator and delay stage. The reference devices are placed in the same matched rows as the output devices, with dummies at the row ends and a guard ring around each device group. A start-up device on the n-channel cascode line makes sure that the bias loop leaves its zero-current state at power-up. A pair of steering switches on each output sends the current onto B_P and B_N while START is high and into DUMP otherwise. Each pair's gates swing between a supply and an on level of its own (gp and gn) at which the switches stay saturated up to the crossing, so the output's drain hardly moves at START. MIM filter capacitors hold the gate lines and the on levels. doc/vtc_ramp.rst gives its design and figures.

| Port | Direction | Function |
|---|---|---|
| IBIAS | input | reference current of 10 uA into the cell |
| BP | output | 50 uA from the cascoded p-channel source while START is high |
| BN | output | 50 uA into the cascoded n-channel sink while START is high |
| START | input | 3.3 V logic, high to steer the currents onto BP and BN |
| DUMP | analog | takes both currents while START is low, held at VCM |
| IBOUT | output | 10 uA cascoded sink that feeds the comparator and delay-stage bias cell |
| VDD, VSS | supply | 3.3 V and ground |

### vtc_hold

vtc_hold holds the hold capacitors of both halves, 11 cap_mim_m3_1 units of 9.6 um x 9.6 um each (2.09 pF), in one common-centroid array inside a ring of dummy units. The top plates are on B, the nodes that the ramp currents charge. The slope bench (benches/slope.sp, with the post script benches/slope.py) divides each ramp current of the extracted vtc_ramp by its half's capacitance in the extracted vtc_hold, in the same mismatch sample, and prints the slope mismatch that the rows slope_mismatch_sigma and slope_mismatch judge. doc/vtc_hold.rst gives its layout and figures.

| Port | Direction | Function |
|---|---|---|
| BP, BN | analog | top plates of the positive and negative halves (B_P and B_N) |
| TP, TN | analog | bottom plates of the positive and negative halves (T_P and T_N) |
| VSS | supply | the dummies' plates and the substrate ring |

### vtc_comparator

vtc_comparator marks the crossing of B_P and B_N. An n-channel input pair of 100 um2 a side, drawn as a cross-quad by `fogmatch.pair`, drives a p-channel mirror load, and a p-channel gain stage and two inverters turn its output into STOP as 3.3 V logic. The comparator takes its bias as 10 uA into a diode of its own at ICMP, and a mirror without cascodes copies it into the 100 uA tail and the 30 uA gain stage. The offset bench (benches/offset.sp) ramps the extracted comparator slowly through its trip point in both directions, and the delay bench (benches/delay.sp) releases the extracted vtc_ramp, vtc_hold and vtc_comparator together from five differential starts. doc/vtc_comparator.rst gives its design and figures.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | B_P and B_N; STOP rises when INP is above INN |
| ICMP | input | bias current of 10 uA into the comparator's own diode |
| STOP | output | 3.3 V logic, high once the ramps have crossed |
| VDD, VSS | supply | supply and ground |

### vtc_switch

vtc_switch holds one half's sampling switches and is placed twice in the converter. A bootstrapped n-channel switch of four 5 um fingers connects the input to T while it tracks, its gate held one supply above the input by a 20 um x 20 um MIM capacitor drawn with `fogmatch.mim`. A transmission gate puts T at VCM during the conversion, and a second one holds B at its reference until the sampling instant, when SB falls (bottom-plate sampling). The p-channel device of the B switch is four times as wide as the n-channel one because it carries the N half's current at VREFN = 2.2 V. Inverters inside the cell make the complements of SB, ST and SC. The track bench (benches/track.sp) samples a coherent sine through two extracted vtc_switch cells onto the extracted vtc_hold and reads the sampled charge as the crossing times of ideal ramps, which the post script benches/fft.py turns into SFDR. The switch_ron bench (benches/switch_ron.sp) measures the on-resistance of the input and B switches. doc/vtc_switch.rst gives its design and figures. The chain bench (benches/chain.sp) runs the same record through the extracted vtc_switch, vtc_hold, vtc_ramp and vtc_comparator together, with ideal phases, steering and bias in place of the cells not built yet, and turns STOP minus START into chain_sfdr_db. doc/chain.rst gives its figures.

| Port | Direction | Function |
|---|---|---|
| IN | input | the half's input, tracked onto T |
| T | analog | bottom plates of the half's C_H |
| B | analog | top plates of the half's C_H, held at VREF while SB is high |
| VREF | input | the half's reference, VREFP = 0.8 V or VREFN = 2.2 V |
| VCM | input | common-mode level that T is driven to during a conversion |
| SB | input | 3.3 V logic, B switch closed while high; its falling edge is the sampling instant |
| ST | input | 3.3 V logic, input switch closed while high |
| SC | input | 3.3 V logic, T driven to VCM while high |
| VDD, VSS | supply | 3.3 V and ground |

### vtc_bias

vtc_bias takes the 10 uA that IBOUT of vtc_ramp sinks into a p-channel diode of its own and hands it on as ICMP, into the comparator's diode, and IDLY, the always-on current of the delay stage. ICMP comes from a gate line of its own, filtered from the diode's line by a long p-channel device and a MIM capacitor, so that nothing that switches can reach the comparator's bias. The bias bench (benches/bias.sp) powers the extracted vtc_ramp, vtc_bias and vtc_comparator up together and reads both currents. doc/vtc_bias.rst gives its design and figures. The ramp, currents, slope, delay, chain and steer benches take IBOUT and ICMP through the extracted vtc_bias as well, and only the offset bench (the comparator alone) feeds ICMP from an ideal source.

| Port | Direction | Function |
|---|---|---|
| IBOUT | input | the 10 uA reference that vtc_ramp draws out of the diode |
| ICMP | output | 10 uA into the comparator's diode |
| IDLY | output | 10 uA for the delay stage, whose drain must be held |
| VDD, VSS | supply | supply and ground |

### Sizes cells

The sizes cells are not part of the converter. They are listed in signoff/vtc.toml so that the sign-off's DRC, LVS and extraction judge each primitive at both ends of its range, and each has its own schematic in cells/. Every instance sits in its own guard ring, or in one substrate ring for the MIM cells, with its pins on ports numbered by instance. The sizes are fixed in the generators, whose lists give each instance's parameters.

| Cell | Generator | Holds |
|---|---|---|
| mos_sizes | vtc/mos_sizes.py | 9 rows of both kinds: the narrowest finger (0.42 um) with one and two fingers, the shortest and longest gate, odd multiples of 5 nm (2.905 um x 1.005 um, 0.665 um x 0.505 um), fingers of two widths with dummies, the widest finger that its ring reaches in a row of eight gates (28.07 um), two 100 um fingers, ten fingers of unequal widths with the widest at the 28.07 um that the ring reaches with the others as given, and rings of 0.29 um to 1.055 um |
| pair_sizes | vtc/pair_sizes.py | 6 pairs in both patterns: the narrowest finger (1.39 um), an odd multiple of 5 nm, two and four units of two and four fingers, the longest gate, the widest cross-quad finger that its ring reaches (14.3 um) and a 100 um ABBA pair |
| mirror_sizes | vtc/mirror_sizes.py | 8 mirrors of both kinds, with and without cascodes: 0.42 um and 14.3 um fingers, gates from 0.5 um to 20.2 um, cascodes of 0.42 um x 0.5 um, 0.6 um x 13.8 um and 28.06 um x 20.2 um, a ratioed unit, and reference groups that are not first or whose cascodes are wider than the matched rows |
| array_sizes | vtc/array_sizes.py | 4 arrays: 2 um units with 3, 4 and 1 units on 3 rows, one 30 um unit, 2.005 um x 4.995 um units on one row, and 2.885 um x 2 um units with a downward key |
| mim_sizes | vtc/mim_sizes.py | one cap_mim_m3_1 unit of the least (2 um x 2 um), the hold array's (9.6 um x 9.6 um) and the greatest (30 um x 30 um) size, with A0 to A2 on the top plates and B0 to B2 on the bottom plates |

## Layout checks

`make checks` runs the library's own checks on the built layouts: the guard ring check on vtc_ramp, vtc_comparator, vtc_switch and vtc_bias, the centroid check on the mirrors of vtc_ramp, on vtc_hold, on the pair and mirrors of vtc_comparator and on the mirror of vtc_bias, and the dummy ring check on vtc_hold. You can run each of them on any GDS file:

    .venv/bin/python -m fogmatch.check guard-ring build/gds/vtc_ramp.gds vtc_ramp
    .venv/bin/python -m fogmatch.check centroid build/gds/vtc_hold.gds vtc_hold BP:11 BN:11
    .venv/bin/python -m fogmatch.check centroid build/gds/vtc_comparator.gds vtc_comparator gate=INP:20 gate=INN:20
    .venv/bin/python -m fogmatch.check dummy-ring build/gds/vtc_hold.gds vtc_hold

The centroid check fails when the nets of a matched group have unequal unit counts or gate areas, when their centroids lie more than 5 nm apart, or when a row of transistor fingers of the group has no dummy at an end. The dummy ring check fails when a MIM unit of a signal net has a side with no unit within 10 um. Each check exits with 1 on a failure and with 2 when it cannot read its input.

## Sizing budget

`make budget` prints the converter's sizing budget (vtc/budget.py): the kT/C, settling, jitter and ramp noise bounds of the Voltage-to-Time Converter thesis, the time range and conversion window at each corner's MIM capacitance and the wiring across it, HD2 from the ramp's output resistance, the slope mismatch stage by stage, the comparator's offset and the current budget branch by branch. It reads the limits from signoff/vtc.limits.toml, the mismatch and MIM coefficients from the kit's model files, the mirror sizes from cells/vtc_ramp.spice, the hold units from cells/vtc_hold.spice, the wiring across each C_H from build/extracted/vtc_hold.spice when `make netlists` has written it, and the pair, load and bias sizes from cells/vtc_comparator.spice, and prints each line with its value, bound and margin. Without the extracted netlist its range, window and settling lines use the MIM units alone and say so. With `--figures build/signoff/vtc/spec/values.csv` it also holds the mirror chains' sigma against the 30 mismatch samples of the bench benches/currents.sp, the comparator's offset sigma against that of row comparator_offset, and the track-mode settling against the measured on-resistance of the input and B switches at each corner (rows switch_input_ron and switch_reference_ron). doc/budget.rst lists its inputs and figures.

## Repository

| Path | Contains |
|---|---|
| fogmatch/ | the primitives library and its layout checks |
| vtc/ | a layout generator for each converter cell, their shared ring and pin helpers (rows.py), and the sizing budget |
| cells/ | SPICE schematics, one per cell |
| benches/ | ngspice testbenches and the scripts that turn their results into figures |
| signoff/ | the sign-off configuration vtc.toml, the locked specification vtc.limits.toml, the pending list, crossings.toml, which `make crossings` uses, and chain_study.toml, which `make chain-study` uses |
| tests/ | unit tests, with their inputs in tests/cases, files from elsewhere in tests/fixtures and fault patches in tests/faults |
| doc/ | cell design notes, the sizing budget and the design review table |

Everything generated goes into build/, and none of it is committed. `make clean` removes it.
