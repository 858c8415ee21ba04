# Fothar design notes

Fothar's MCML cells steer a constant tail current between two PMOS loads, so their supply current stays flat; the DICE cells store each bit on four interlocked nodes. This note records the decisions behind the first two MCML cells, fothar_mcml_and2_1 and fothar_mcml_bias_1, the runs that back them, and the rules that cells not built yet must follow. The review findings and their status are in doc/design_review.rst.

## Supply and signal levels

We keep the kit's core supply and the MCML report's level scheme (section 5.7): both levels of the NMOS tree see the same input levels, the high level is VDD and no level shifter is used.

| item | value |
|---|---|
| supply | 1.2 V, 1.08 V at ss, 1.32 V at ff |
| MCML high level | VDD |
| MCML low level | VDD less the swing |
| swing | 0.517 to 0.538 V over every corner at -40 and 125 C |
| tail current | 50 uA nominal, 45.8 to 54.1 uA over every corner at -40 and 125 C |
| bias cell current | 100 to 114 uA, IREF excluded |
| reference | IREF, 10 uA sunk by the chip's bias block |

The swing, tail and bias current figures are the bias rows of `signoff run signoff/fothar.toml`, on the extracted AND2 and bias cell.

## AND2

The AND2 is the report's symmetrised NAND2 (section 7.3.1, figure 24) with PMOS loads. The upper pair takes A, the lower pair B. The added device sits in series with the B_N device, its gate tied to VDD, so the B_N branch is as tall as the A.B branch. A minimum-size cross-coupled pair joins the outputs to the tail node.

Each load is a triode PMOS on VBP with a diode-connected PMOS beside it. The triode load alone drops 0.5 V close to saturation, where a small current or threshold error moves the output level several times over; the diode makes the load steeper there.

| device | role | W / L (um) |
|---|---|---|
| XPY, XPN | triode loads, gate VBP | 1 / 0.13 |
| XDY, XDN | diode loads | 2 / 0.2 |
| XCY, XCN | cross-coupled pair | 0.15 / 0.13 |
| XUA, XUAN | upper pair | 2 / 0.13 |
| XUD | added device, gate VDD | 2 / 0.13 |
| XLB, XLBN | lower pair | 2 / 0.13 |
| XT | tail, gate VBN | 4 x 2 / 1 |

## Bias cell

The reference current is sunk from IREF through a diode-connected PMOS. Its mirror feeds the VBN diode, a unit of the tail device, at 12.5 uA; the ratio carries a 2% trim that centres the tail range. A cascoded copy of the same mirror sinks 20 uA through a 50 um rppd resistor, so VREF sits at VDD less 0.51 V whatever the supply. A replica half circuit (loads, cross-coupled device, upper and lower device on at VDD, full tail) and a symmetrical OTA set VBP so that the replica's output reaches VREF. The OTA has a push-pull output stage, because the weakest corner needs VBP near ground, below the reach of a five-transistor OTA. VBP has 0.1 pF to VDD, which makes it the dominant pole of that loop.

| device | role | W / L (um) |
|---|---|---|
| XP1, XP3 | reference diode and mirror | 2 / 2 |
| XP2 | VBN branch, 1.25 x 1.02 of the reference | 2.575 / 2 |
| XP4, XNC | cascode bias | 0.5 / 2, 0.2 / 3 |
| XN2 | VBN diode, one tail unit | 2 / 1 |
| XN3, XN3C, XRT, XRC | cascoded 20 uA sink | 1.6 / 1, 1.6 / 0.13 |
| XRR | reference resistor, rppd | 0.5 / 50 |
| XQP, XQD, XQC, XQU, XQL, XQT | replica half circuit | as the AND2 |
| XOA, XOB | OTA input pair | 2 / 0.5 |
| XOC to XOH | OTA mirrors | 1 / 0.5 |
| XCP | VBP capacitor, about 0.1 pF | 2.5 / 2.5 |

We also tried a regulated tail mirror, an amplifier holding a fifth-size replica of the stack at the output level. It removed the tail's supply dependence but oscillated, so the simple tail mirror stays (doc/design_review.rst, D3).

## Study

The supply decision was made on the schematics, before layout; each table names the command that made it. The last table gives the same benches after extraction.

### Off-branch current

`signoff sim signoff/fothar.toml study_offratio --schematic --corner ss,ff --at temp=125 --at swing=0.45,0.475,0.5` gives the current of the lower pair's off device over the tail current, with the AND2 fed by the bias cell.

| input swing (V) | ss, 125 C | ff, 125 C |
|---|---|---|
| 0.45 | 0.26% | 0.58% |
| 0.475 | 0.15% | 0.35% |
| 0.50 | 0.085% | 0.21% |

The plan's probe gave 0.58% at 0.5 V and about 1.6% at 0.45 V at ff, 125 C; ours is 2.7 times lower at 0.5 V, with the same slope of about 115 mV per decade. The drawn lower pair is wide, so the tail node sits higher and the off device sees less gate drive. Every case meets the 1% limit, so the lower pair keeps the minimum length.

### Tail current and delay

`signoff sim signoff/fothar.toml bias --schematic` gives 45.8 uA at ss, -40 C, 1.08 V, the least tail current of all corners, 92% of nominal; the plan's probe mirror fell to 85% of its 1.5 V value there. The extracted cells give the same 45.8 uA.

`signoff sim signoff/fothar.toml cascade_and2 --schematic` runs ten AND2 gates through B with 20 fF on each output.

| corner | temperature | delay per stage (ps) | swing at the tenth (V) | kept (%) |
|---|---|---|---|---|
| tt | -40 | 336 | 0.522 | 100.2 |
| tt | 125 | 341 | 0.515 | 99.7 |
| ss | -40 | 335 | 0.518 | 101.0 |
| ss | 125 | 350 | 0.522 | 100.0 |
| ff | -40 | 343 | 0.530 | 99.7 |
| ff | 125 | 336 | 0.510 | 99.6 |

The delay misses the 250 ps row at every corner. It is set by the load, 0.5 V over 50 uA, and by about 25 fF of the gate's own load besides the 20 fF; the plan's probe gave 136 ps with 10 fF. With the tail current and swing locked, the row stays open (doc/design_review.rst, D4).

### Mismatch

The same bench with 30 mismatch samples at tt (`--corner tt`, signoff's fixed seeds) gives a least swing at the tenth gate of 0.430 V, against the 0.40 V row, and 0.588 V at most. The tail (8 um2 of gate), the diode loads and the lower pair were sized by this run; a version with plain triode loads and no diode fell well below 0.40 V.

### After extraction

`signoff run signoff/fothar.toml` runs the bias and cascade benches on the extracted AND2 and bias cell.

| corner | temperature | tail (uA) | bias current (uA) | swing (V) | delay per stage (ps) | swing at the tenth (V) | kept (%) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 49.9 | 107.4 | 0.529 | 375 | 0.530 | 100.1 |
| tt | 125 | 51.1 | 107.1 | 0.522 | 377 | 0.523 | 99.9 |
| ss | -40 | 45.8 | 100.2 | 0.522 | 374 | 0.525 | 100.7 |
| ss | 125 | 47.6 | 101.6 | 0.528 | 388 | 0.528 | 100.0 |
| ff | -40 | 53.8 | 114.1 | 0.538 | 382 | 0.538 | 99.8 |
| ff | 125 | 54.1 | 111.6 | 0.517 | 370 | 0.518 | 99.8 |

The 30 mismatch samples give a least swing at the tenth gate of 0.485 V. Extraction adds about 35 ps per stage, with 14.9 fF of wiring in the AND2, and raises the swing by about 0.01 V: the four resistor rows have six more heads than the schematic's one resistor, about 70 ohm each on 26 kohm.

### Loop settling

`signoff sim signoff/fothar.toml study_bias_step --schematic --at gates=1,32` powers the bias cell up with one gate, or with the load of 32, and kicks a tail with 20 uA for 1 ns. At every corner VBN and VBP settle with no ringing left (below 1 uV peak to peak 1 us after the kick).

## Layout

The single template is 3.78 um tall on CoreSite. VSS and VDD run on Metal1 0.44 um wide along the cell edges, with a p+ tie under VSS and an n-well tie under VDD across the full width, as in the kit's cells. fothar_fill_1 is the empty frame; it passed abutment beside sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1 before devices went in. A one-site p+ tie is below the least pSD area, so the fill cell has no substrate tie.

Every layout is drawn by a Magic Tcl script (mag/CELL.tcl) that places boxes through the procedures in tcl/draw.tcl, and the script's output, mag/CELL.mag, is committed.

| keep-out | value | reason |
|---|---|---|
| N+ diffusion above y = 1.44 um | 0.55 um from the side edges | kit cells carry N-well 0.24 um over their edge from y = 1.75 um |
| gate | 0.33 um from the tie strip | pSD.i and pSD.j |
| last PMOS diffusion | 0.13 um from the edge, end squared | its pSD merges with the kit's over the edge without a notch |

| cell | width (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| fothar_mcml_and2_1 | 14.88 | 56.2 | 14.9 |
| fothar_mcml_bias_1 | 57.60 | 217.7 | 47.8 |
| fothar_fill_1 | 0.48 | 1.8 | 0.06 |
| sg13g2_and2_1 plus sg13g2_nand2_1 | | 16.3 | |

Areas and wiring are signoff's lvs and pex figures. The AND2 misses its 30 um2 goal: the tail is 8 um2 of gate, the five pair devices are 2 um wide, and the PMOS loads need a well of their own. Its pins are on Metal1, with A and A_N, B_N and B, and Y and Y_N side by side.

The bias cell is as wide as its parts: the 50 um rppd resistor is four series rows of 12.5 um, and the mirror, capacitor and replica devices take the full height. Magic writes rppd without the EXTBlock layer that marks it as a resistor, so `make` adds EXTBlock around each resistor's body and heads (klayout/extblock.py) and signoff judges the GDS that `make` writes. The bias cell's PMOS wells are wide enough that the kit derives nBuLay under them, which failed NBL.b against rows above and below; nBuLay:block is drawn over the cell, reaching 0.24 um past its sides and 1.03 um into the row above. Two bias cells 0.96 to 1.44 um apart would still fail NBLB.b, so bias cells are placed abutted or further apart.

## Rules for cells not built yet

These rules come from the second review of the plan (doc/design_review.rst, S1 to S4); each is a row of signoff/pending until its cell is built.

- DICE cells make their clock complement inside the cell with separate local inverters for the two write paths of each node pair, their drains spaced as a sensitive pair; the qcrit bench strikes every internal clock node with D opposite to the stored bit.
- The hardened MCML flip-flop's bench strikes VBN and VBP with 100 fC, with the fewest and the most gates on the bias cell; the bias nets get capacitance or drive until the stored bit survives.
- In the DICE flip-flop, node pairs joined through a conducting transmission gate (M0 with S2, M2 with S0, and likewise) are sensitive pairs for placement and for the spacing script, at 3 um.
- Setup and hold tables carry a clock-slew axis with at least the fastest and the slowest characterised slews.
