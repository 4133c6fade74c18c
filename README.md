# fogmatch

fogmatch is a Python library of matched layout primitives for the SKY130 thick-oxide devices nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1. It draws thick-oxide devices as rows of fingers, guard rings, cascode current mirrors, MIM capacitor units and common-centroid arrays of them with gdstk, and each primitive returns its cell together with a record of its ports and matched groups. Its guard ring, centroid and dummy ring checks, on klayout.db, cover what the PDK's rule deck does not judge.

The primitives are proven on a differential ramp-and-comparator voltage-to-time converter that runs at 3.3 V and 10 MS/s. Its cells are built from fogmatch alone by the generators in the package vtc, and the ramp generator vtc_ramp is the first of them. Every cell also has a SPICE schematic in cells/, written apart from its generator, so LVS compares two independent descriptions.

## Getting started

From the top of the repository, run:

    make
    make test

`make` sets up a virtual environment in .venv, builds every layout and netlist, and prints where they are. The layouts are written to build/gds/, and the extracted netlists to build/extracted/. The schematics are the files in cells/.

`make test` runs the unit tests and then `signoff run signoff/vtc.toml`, which judges the converter's cells. Only SIGNOFF PASS on the last line of its output means that they are signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending, one row per line with its reason and best figure. CI prints that list just before it runs `make test`. SIGNOFF FAIL makes `make test` fail. After the sign-off, `make test` prints the sizing budget with the run's figures and fails if a line misses its bound.

`make crossings` runs each cell's shortest benches once at the crossings of the operating range that the signed-off corners leave out (signoff/crossings.toml), and leaves their output in build/crossings/. It is not part of CI, and doc/crossings.rst gives its results.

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
mirror_cell, mirror_record = mirror(
    "nfet", units, 1.0, None, None, None, "bias", {"bias": "bias", "tail": "tail"}, None, name="tail_mirror"
)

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

## Cells

### vtc_ramp

vtc_ramp is the ramp current generator. It mirrors IBIAS into a cascoded p-channel source and a cascoded n-channel sink of 50 uA each, which ramp the two hold nodes, and into a 10 uA cascoded sink for the bias cell of the comparator and delay stage. The reference devices are placed in the same matched rows as the output devices, with dummies at the row ends and a guard ring around each device group. A start-up device on the n-channel cascode line makes sure that the bias loop leaves its zero-current state at power-up. The MIM filter capacitors on the ramp's gate lines and the steering switches join the cell later. doc/vtc_ramp.rst gives its design and figures.

| Port | Direction | Function |
|---|---|---|
| IBIAS | input | reference current of 10 uA into the cell |
| OUTP | output | 50 uA from the cascoded p-channel source |
| OUTN | output | 50 uA into the cascoded n-channel sink |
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

### mim_sizes

mim_sizes is not part of the converter. It holds one cap_mim_m3_1 unit of the least (2 um x 2 um), the hold array's (9.6 um x 9.6 um) and the greatest (30 um x 30 um) size that `fogmatch.mim` draws, each with both plates on ports (A0 to A2 on the top plates, B0 to B2 on the bottom plates). It is listed in signoff/vtc.toml so that the sign-off's DRC, LVS and extraction judge the primitive at both ends of its range.

## Layout checks

`make checks` runs the library's own checks on the built layouts: the guard ring check on vtc_ramp and vtc_comparator, the centroid check on the mirrors of vtc_ramp, on vtc_hold and on the pair and mirrors of vtc_comparator, and the dummy ring check on vtc_hold. You can run each of them on any GDS file:

    .venv/bin/python -m fogmatch.check guard-ring build/gds/vtc_ramp.gds vtc_ramp
    .venv/bin/python -m fogmatch.check centroid build/gds/vtc_hold.gds vtc_hold BP:11 BN:11
    .venv/bin/python -m fogmatch.check centroid build/gds/vtc_comparator.gds vtc_comparator gate=INP:20 gate=INN:20
    .venv/bin/python -m fogmatch.check dummy-ring build/gds/vtc_hold.gds vtc_hold

The centroid check fails when the nets of a matched group have unequal unit counts or gate areas, when their centroids lie more than 5 nm apart, or when a row of transistor fingers of the group has no dummy at an end. The dummy ring check fails when a MIM unit of a signal net has a side with no unit within 10 um. Each check exits with 1 on a failure and with 2 when it cannot read its input.

## Sizing budget

`make budget` prints the converter's sizing budget (vtc/budget.py): the kT/C, settling, jitter and ramp noise bounds of the Voltage-to-Time Converter thesis, the time range and conversion window at each corner's MIM capacitance, HD2 from the ramp's output resistance, the slope mismatch stage by stage, the comparator's offset and the current budget branch by branch. It reads the limits from signoff/vtc.limits.toml, the mismatch and MIM coefficients from the kit's model files, the mirror sizes from cells/vtc_ramp.spice, the hold units from cells/vtc_hold.spice and the pair, load and bias sizes from cells/vtc_comparator.spice, and prints each line with its value, bound and margin. With `--figures build/signoff/vtc/spec/values.csv` it also holds the mirror chains' sigma against the 30 mismatch samples of the bench benches/currents.sp, and the comparator's offset sigma against that of row comparator_offset. doc/budget.rst lists its inputs and figures.

## Repository

| Path | Contains |
|---|---|
| fogmatch/ | the primitives library and its layout checks |
| vtc/ | a layout generator for each converter cell, and the sizing budget |
| cells/ | SPICE schematics, one per cell |
| benches/ | ngspice testbenches and the scripts that turn their results into figures |
| signoff/ | the sign-off configuration vtc.toml, the locked specification vtc.limits.toml, the pending list, and crossings.toml, which `make crossings` uses |
| tests/ | unit tests, with their inputs in tests/cases, files from elsewhere in tests/fixtures and fault patches in tests/faults |
| doc/ | cell design notes, the sizing budget and the design review table |

Everything generated goes into build/, and none of it is committed. `make clean` removes it.
