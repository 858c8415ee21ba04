# Fothar design notes

Fothar's MCML cells steer a constant tail current between two PMOS loads, so their supply current stays flat; the DICE cells store each bit on four interlocked nodes. This note records the decisions behind the first two MCML cells, fothar_mcml_and2_1 and fothar_mcml_bias_1, the runs that back them, and the rules that cells not built yet must follow. The review findings and their status are in doc/design_review.rst.

## Supply and signal levels

We keep the kit's core supply and the MCML report's level scheme (section 5.7): both levels of the NMOS tree see the same input levels, the high level is VDD and no level shifter is used.

| item | value |
|---|---|
| supply | 1.2 V, 1.08 V at ss, 1.32 V at ff |
| MCML high level | VDD |
| MCML low level | VDD less the swing |
| swing | 0.466 to 0.575 V over every corner at -40 and 125 C, 0.52 to 0.53 V at tt |
| tail current | 50 uA nominal, 45.4 to 53.9 uA over every corner at -40 and 125 C |
| bias cell current | 99 to 114 uA, IREF excluded |
| reference | IREF, 10 uA sunk by the chip's bias block |

The swing, tail and bias current figures are the bias rows of `signoff run signoff/fothar.toml`, on the extracted AND2 and bias cell (table under After extraction).

## AND2

The AND2 is the report's symmetrised NAND2 (section 7.3.1, figure 24) with PMOS loads. The upper pair takes A, the lower pair B. The added device sits in series with the B_N device, its gate tied to VDD, so the B_N branch is as tall as the A.B branch. The report's cross-coupled pair is left out: the speed study below found that even at minimum size it cost 16% of the delay and gave nothing to the mismatch swing.

Each load is a triode PMOS on VBP with a diode-connected PMOS beside it. The triode load alone drops 0.5 V close to saturation, where a small current or threshold error moves the output level several times over; the diode makes the load steeper there.

| device | role | W / L (um) |
|---|---|---|
| XPY, XPN | triode loads, gate VBP | 1 / 0.13 |
| XDY, XDN | diode loads | 2 / 0.2 |
| XUA, XUAN | upper pair | 2 / 0.13 |
| XUD | added device, gate VDD | 2 / 0.13 |
| XLB, XLBN | lower pair | 2 / 0.13 |
| XT | tail, gate VBN | 4 x 2 / 1 |

## Bias cell

The reference current is sunk from IREF through a diode-connected PMOS. Its mirror feeds the VBN diode, a unit of the tail device, at 12.5 uA; the ratio carries a 2% trim that centres the tail range. A cascoded copy of the same mirror sinks 20 uA through a 50 um rppd resistor, so VREF sits at VDD less 0.51 V whatever the supply. A replica half circuit (loads, upper and lower device on at VDD, full tail) and a symmetrical OTA set VBP so that the replica's output reaches VREF. The OTA has a push-pull output stage, because the weakest corner needs VBP near ground, below the reach of a five-transistor OTA. VBP has 0.1 pF to VDD, which makes it the dominant pole of that loop.

| device | role | W / L (um) |
|---|---|---|
| XP1, XP3 | reference diode and mirror | 2 / 2 |
| XP2 | VBN branch, 1.25 x 1.02 of the reference | 2.575 / 2 |
| XP4, XNC | cascode bias | 0.5 / 2, 0.2 / 3 |
| XN2 | VBN diode, one tail unit | 2 / 1 |
| XN3, XN3C, XRT, XRC | cascoded 20 uA sink | 1.6 / 1, 1.6 / 0.13 |
| XRR | reference resistor, rppd | 0.5 / 50 |
| XQP, XQD, XQU, XQL, XQT | replica half circuit | as the AND2 |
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
| 0.45 | 0.49% | 0.84% |
| 0.475 | 0.28% | 0.52% |
| 0.50 | 0.16% | 0.32% |

The plan's probe gave 0.58% at 0.5 V and about 1.6% at 0.45 V at ff, 125 C; ours is 1.8 times lower at 0.5 V, with the same slope of about 118 mV per decade. The drawn lower pair is wide, so the tail node sits higher and the off device sees less gate drive. Every case meets the 1% limit, so the lower pair keeps the minimum length. The landed AND2 with its cross-coupled pair gave about half these ratios; the speed study below weighs that against its delay.

### Tail current

The least tail current of all corners is at ss, -40 C, 1.08 V: 45.4 uA after extraction (table below), 91% of nominal. The plan's probe mirror fell to 85% of its 1.5 V value there.

### Speed study

The landed AND2 took 332 ps per stage at 20 fF (tt, schematic) against the 250 ps row. Its delay grew by 9.76 ps per fF of load, 0.94 times R = 0.52 V / 50 uA, so the gate is an RC stage, and the 137 ps it took with no load is 14 fF of its own load. The tail current and the swing are locked, so the levers are the own load and the shape of the load's response. We compared eight designs on the schematics. Each has its own deck, benches/study_speed_NAME.spice, whose .param line sets the sizes; benches/study_gate.inc holds the gate and a copy of the bias cell whose replica follows the design's loads, and benches/study_chain.inc the chain of ten gates through B, its delay and swing measures and the off-branch ratio of the second gate, whose lower pair is driven by the first.

| command | figures |
|---|---|
| `signoff sim signoff/fothar.toml study_speed_NAME --schematic --corner tt,ss,ff --at cload=0,10,20` | delay per stage at each load |
| `signoff sim signoff/fothar.toml study_speed_NAME --schematic --corner ss,ff --at temp=125` | off-branch ratio |
| `signoff sim signoff/fothar.toml study_speed_NAME --schematic --corner tt --samples 30` | least swing at the tenth gate |

Only the landed design keeps the cross-coupled pair. Own load is the delay with no load over the slope from 0 to 20 fF at tt.

| design | triode, diode load (W / L, um) | pairs W (um) | delay at 0, 10, 20 fF, tt (ps) | own load (fF) | delay at 20 fF, ss and ff (ps) | least swing, 30 samples (V) | off-branch at 125 C, ss and ff (%) |
|---|---|---|---|---|---|---|---|
| landed, with cross-coupled pair | 1 / 0.13, 2 / 0.2 | 2 | 137, 234, 332 | 14.0 | 383, 308 | 0.423 | 0.022, 0.38 |
| uncrossed (drawn) | 1 / 0.13, 2 / 0.2 | 2 | 109, 193, 278 | 13.0 | 326, 250 | 0.422 | 0.035, 0.71 |
| lean | 1 / 0.13, none | 2 | 89, 170, 254 | 10.7 | 297, 230 | 0.300 | 0.035, 0.71 |
| small | 1 / 0.13, 0.5 / 0.13 | 2 | 93, 176, 261 | 11.2 | 303, 234 | 0.345 | 0.034, 0.70 |
| peaking | 1 / 0.13, 2 / 0.2 with a 0.15 / 0.3 PMOS from drain to gate | 2 | 108, 191, 276 | 12.8 | 307, 251 | 0.425 | 0.035, 0.71 |
| medium | 1 / 0.13, 1 / 0.2 | 1.4 | 82, 172, 262 | 9.2 | 304, 237 | 0.349 | 0.087, 1.65 |
| longtriode | 1.5 / 0.25, 1 / 0.2 | 1.4 | 91, 180, 269 | 10.2 | 312, 244 | 0.400 | 0.083, 1.57 |
| narrow | 1 / 0.13, 2 / 0.2 | 1.25 | 88, 180, 272 | 9.6 | 319, 246 | 0.478 | 0.12, 2.2 |

- The cross-coupled pair costs 16% of the delay at 20 fF and adds nothing to the mismatch swing. Without it the off-branch ratio at ff, 125 C doubles but stays under 1%.
- Lighter loads are faster but fail the 30-sample row. The 2 / 0.2 diode is what holds the swing under mismatch.
- Peaking the diode through a PMOS gate resistor gains 1% and overshoots, so that the swing reads 0.67 V at ss. A resistor large enough for real peaking, about 20 kohm, is some 15 squares of rhigh or 75 of rppd for each output, too large for the cell.
- Pairs narrower than 2 um cut the own load to 9 to 10 fF, but steer less completely: 1.6 to 2.2% off-branch current at ff, 125 C, against 1%.
- At ss every design is 11 to 17% slower than at tt; the wcs resistor raises the swing there to 0.57 V, 10% above tt (bias rows below). At ff the bcs resistor lowers it to 0.46 V and raises the off-branch current.

We take the uncrossed design: the landed loads and pairs without the cross-coupled pair. No design of the study reaches 250 ps at every corner while it keeps the 30-sample swing and the off-branch limit, so cascade_and2_delay stays open with its measured value.

The delay measure of the study chain agrees with the cascade_and2 bench, a deck written apart: on the landed design the review's cascade_and2 run gave 332 ps at 20 fF, tt, and study_speed_landed gives 331.9 ps. The off-branch ratio divides by the tail device's current, which with m = 4 is the whole tail: 54.25 uA, equal to the sum of the lower and cross-coupled pairs' currents, printed once from a copy of the landed deck at ff, 125 C.

### Mismatch

`signoff sim signoff/fothar.toml cascade_and2 --schematic --corner tt --samples 30` gives a least swing at the tenth gate of 0.435 V, against the 0.40 V row, and 0.574 V at most. The tail (8 um2 of gate), the diode loads and the lower pair were sized by this run; the lean and small rows of the speed study show what lighter loads give.

### After extraction

`signoff run signoff/fothar.toml` runs the bias and cascade benches on the extracted AND2 and bias cell, with ss on the wcs resistor and ff on the bcs resistor.

| corner | temperature | tail (uA) | bias current (uA) | swing (V) | delay per stage (ps) | swing at the tenth (V) | kept (%) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 49.5 | 107.0 | 0.529 | 307 | 0.530 | 100.3 |
| tt | 125 | 50.8 | 106.8 | 0.522 | 311 | 0.522 | 100.0 |
| ss | -40 | 45.4 | 98.8 | 0.568 | 346 | 0.570 | 100.1 |
| ss | 125 | 47.1 | 100.5 | 0.575 | 355 | 0.575 | 99.9 |
| ff | -40 | 53.4 | 114.1 | 0.489 | 273 | 0.490 | 100.3 |
| ff | 125 | 53.9 | 111.5 | 0.466 | 273 | 0.465 | 99.6 |

The swing follows the resistor corner and misses the bias_swing row at ss and at ff, 125 C: IREF is fixed, so the 20 uA through the rppd reference drops 10% more or less with its sheet resistance. The 30 mismatch samples give a least swing at the tenth gate of 0.471 V.

`signoff sim signoff/fothar.toml cascade_and2 --corner tt,ss,ff --at cload=0,10,20 --samples 0` repeats the load sweep on the extracted cells, each corner at its own temperature.

| load per output (fF) | tt (ps) | ss (ps) | ff (ps) | landed tt (ps) | landed ss (ps) | landed ff (ps) |
|---|---|---|---|---|---|---|
| 0 | 132 | 153 | 120 | 171 | 196 | 159 |
| 10 | 218 | 253 | 196 | 270 | 310 | 251 |
| 20 | 305 | 355 | 273 | 370 | 425 | 343 |

The landed columns are the same command on the landed layout, checked out with this bench and the present corners. Extraction adds 20 to 30 ps per stage at 20 fF to the schematic figures, from 13.5 fF of wiring in the AND2. The drawn cell misses 300 ps at ss, where the wcs resistor's swing of 0.575 V is 10% above the tt swing and the delay follows it, and at tt by 5 to 11 ps.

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
| fothar_mcml_and2_1 | 13.44 | 50.8 | 13.5 |
| fothar_mcml_bias_1 | 57.60 | 217.7 | 47.8 |
| fothar_fill_1 | 0.48 | 1.8 | 0.06 |
| sg13g2_and2_1 plus sg13g2_nand2_1 | | 16.3 | |

Areas and wiring are signoff's lvs and pex figures. The landed AND2 was 14.88 um wide with 14.9 fF of wiring; taking out the cross-coupled pair saved two sites. It still misses its 30 um2 goal: the tail (4 x 2 / 1) and the five 2 um pair devices take the full row height, so the PMOS loads stand in a column of their own beside them. Loads above the NMOS tree, as in the kit's cells, leave the tree 1.25 um of height, and pairs that narrow miss the off-branch limit (study_speed_narrow), so that floorplan waits for a tail refolded into 1.33 um fingers with a matching unit in the bias cell. Its pins are on Metal1, with A and A_N, B_N and B, and Y and Y_N side by side.

The bias cell is as wide as its parts: the 50 um rppd resistor is four series rows of 12.5 um, and the mirror, capacitor and replica devices take the full height. Magic writes rppd without the EXTBlock layer that marks it as a resistor, so `make` adds EXTBlock around each resistor's body and heads (klayout/extblock.py) and signoff judges the GDS that `make` writes. The bias cell's PMOS wells are wide enough that the kit derives nBuLay under them, which failed NBL.b against rows above and below; nBuLay:block is drawn over the cell, reaching 0.24 um past its sides and 1.03 um into the row above. Two bias cells 0.96 to 1.44 um apart would still fail NBLB.b, so bias cells are placed abutted or further apart.

## Rules for cells not built yet

These rules come from the second review of the plan (doc/design_review.rst, S1 to S4); each is a row of signoff/pending until its cell is built.

- DICE cells make their clock complement inside the cell with separate local inverters for the two write paths of each node pair, their drains spaced as a sensitive pair; the qcrit bench strikes every internal clock node with D opposite to the stored bit.
- The hardened MCML flip-flop's bench strikes VBN and VBP with 100 fC, with the fewest and the most gates on the bias cell; the bias nets get capacitance or drive until the stored bit survives.
- In the DICE flip-flop, node pairs joined through a conducting transmission gate (M0 with S2, M2 with S0, and likewise) are sensitive pairs for placement and for the spacing script, at 3 um.
- Setup and hold tables carry a clock-slew axis with at least the fastest and the slowest characterised slews.
