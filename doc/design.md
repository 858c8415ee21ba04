# Fothar design notes

Fothar's MCML cells steer a constant tail current between two PMOS loads, so their supply current stays flat; the DICE cells store each bit on four interlocked nodes. This note records the decisions behind the first two MCML cells, fothar_mcml_and2_1 and fothar_mcml_bias_1, the runs that back them, their characterisation and CI budget, and the rules that cells not built yet must follow. The review findings and their status are in the design review.

## Supply and signal levels

We keep the kit's core supply and the MCML report's level scheme (section 5.7): both levels of the NMOS tree see the same input levels, the high level is VDD and no level shifter is used.

| item | value |
|---|---|
| supply | 1.2 V, 1.08 V at ss, 1.32 V at ff |
| MCML high level | VDD |
| MCML low level | VDD less the swing |
| swing | 0.492 to 0.535 V over every corner at -40 and 125 C, 0.505 to 0.516 V at tt |
| tail current | 50 uA nominal, 42.3 to 59.4 uA over every corner at -40 and 125 C |
| bias cell current | 70 to 98 uA, IREF excluded |
| reference | IREF, sunk by the chip's reference block as a bandgap voltage over an rppd resistor, 10 uA at the typical sheet resistance |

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

The reference current is sunk from IREF through a diode-connected PMOS. Its mirror feeds the VBN diode, a unit of the tail device, at 12.9 uA; the ratio carries a 3% trim that centres the tail range. A cascoded copy of the same mirror sinks 20 uA through a 49 um rppd resistor, so VREF sits at VDD less 0.51 V whatever the supply. A replica of half a gate (half-width loads, upper and lower device on at VDD, two of the four tail fingers) and a symmetrical OTA set VBP so that the replica's output reaches VREF. The OTA has a push-pull output stage, because the weakest corner needs VBP near ground, below the reach of a five-transistor OTA. VBP has 0.1 pF to VDD, which makes it the dominant pole of that loop.

| device | role | W / L (um) |
|---|---|---|
| XP1, XP3 | reference diode and mirror | 2 x 1 / 2 |
| XP2 | VBN branch, 1.25 x 1.03 of the reference | 2 x 1.29 / 2 |
| XP4, XNC | cascode bias | 0.5 / 2, 0.2 / 3 |
| XN2 | VBN diode, one tail unit | 2 / 1 |
| XN3, XN3C, XRT, XRC | cascoded 20 uA sink | 1.6 / 1, 1.6 / 0.13 |
| XRR | reference resistor, rppd | 0.5 / 49 |
| XQP, XQD, XQU, XQL, XQT | replica of half a gate | half the AND2's widths, 2 x 2 / 1 tail |
| XOA, XOB | OTA input pair | 2 / 0.5 |
| XOC to XOH | OTA mirrors | 1 / 0.5 |
| XCP | VBP capacitor, about 0.1 pF | 1.6 / 4 |

### Reference current

The cell's rppd sets the swing, so IREF must follow the same sheet resistance, which spans 234 to 286 ohm/sq over the kit's resistor corners. The chip's reference block forces its bandgap voltage across an rppd resistor and mirrors that current into IREF. IREF times the cell's own rppd then does not depend on the resistor corner, and the swing holds at every corner. The bias bench, the cascade bench and signoff's fixture for the MCML cells all make IREF this way: 0.6 V across an rppd of 0.5 by 116.5 um (60 kohm, 10 uA at 260 ohm/sq), whose current a current-controlled source copies into IREF. This is the cell's input as the datasheet must state it.

The tail current is a fixed multiple of IREF, so it now follows the sheet resistance: 9% below tt at the wcs resistor and 11% above at bcs. With the mirror's own loss of headroom at ss, -40 C, the tail spans 42.3 to 59.4 uA after extraction and misses the bias_tail row at ss and ff, where it stays open in signoff/pending. We keep the swing and let the tail move, because the swing decides whether the next gate steers fully while the tail only sets the speed. A reference inside the cell that held both would need a bandgap of its own.

The replica was a full gate. With IREF 13% above typical at ff, -40 C, the cell drew 127 uA against the 120 uA row (bias on the schematics), so the replica is now half a gate. Its narrower devices move the swing by -31 to +3 mV on the schematics, most at ss, -40 C. With the resistor shortened from 50 to 49 um, the extracted swing keeps 12 and 15 mV from the two ends of the row.

We also tried a regulated tail mirror, an amplifier holding a fifth-size replica of the stack at the output level. It removed the tail's supply dependence but oscillated, so the simple tail mirror stays (design review, D3).

## Study

The supply decision was made on the schematics, before layout; each table names the command that made it. The last table gives the same benches after extraction.

### Off-branch current

`signoff sim signoff/fothar.toml study_offratio --schematic --corner ss,ff --at temp=125 --at swing=0.45,0.475,0.5` gives the current of the lower pair's off device over the tail current, with the AND2 fed by the bias cell. The table was made with the bias cell's full replica and a fixed IREF of 10 uA, before the reference changed; the input swing is set by the bench, so the reference enters only through the tail current.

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
- At ss every design is 11 to 17% slower than at tt. The study's IREF is a fixed 10 uA, so the wcs resistor raises the swing there to 0.57 V, 10% above tt, and at ff the bcs resistor lowers it to 0.46 V and raises the off-branch current. The bandgap reference (Reference current, above) has since removed both.

We take the uncrossed design: the landed loads and pairs without the cross-coupled pair. No design of the study reaches 250 ps at every corner while it keeps the 30-sample swing and the off-branch limit, so cascade_and2_delay stays open with its measured value.

The delay measure of the study chain agrees with the cascade_and2 bench, a deck written apart: on the landed design the review's cascade_and2 run gave 332 ps at 20 fF, tt, and study_speed_landed gives 331.9 ps. The off-branch ratio divides by the tail device's current, which with m = 4 is the whole tail: 54.25 uA, equal to the sum of the lower and cross-coupled pairs' currents, printed once from a copy of the landed deck at ff, 125 C.

### Mismatch

`signoff sim signoff/fothar.toml cascade_and2 --schematic --corner tt --samples 30` gives a least swing at the tenth gate of 0.440 V, against the 0.40 V row, and 0.566 V at most. The same run with the bias cell's full replica, on a copy of the schematic, gives 0.446 V. The tail (8 um2 of gate), the diode loads and the lower pair were sized by this run; the lean and small rows of the speed study show what lighter loads give.

### After extraction

`signoff run signoff/fothar.toml` runs the bias and cascade benches on the extracted AND2 and bias cell, with ss on the wcs resistor and ff on the bcs resistor.

| corner | temperature | tail (uA) | bias current (uA) | swing (V) | delay per stage (ps) | swing at the tenth (V) | kept (%) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 50.2 | 84.0 | 0.516 | 297 | 0.519 | 100.4 |
| tt | 125 | 50.3 | 80.6 | 0.505 | 307 | 0.505 | 100.0 |
| ss | -40 | 42.3 | 72.0 | 0.492 | 326 | 0.497 | 101.8 |
| ss | 125 | 43.0 | 70.5 | 0.506 | 350 | 0.506 | 100.0 |
| ff | -40 | 59.4 | 97.6 | 0.535 | 266 | 0.535 | 99.9 |
| ff | 125 | 58.4 | 92.1 | 0.506 | 268 | 0.507 | 99.9 |

The swing holds at every resistor corner; the tail follows IREF and misses bias_tail at ss and ff (Reference current, above). The 30 mismatch samples give a least swing at the tenth gate of 0.422 V, where the layout before this change gave 0.471 V. On the schematics the half replica costs 6 mV of it (Mismatch, above); we have not traced the rest of the drop after extraction.

`signoff sim signoff/fothar.toml cascade_and2 --corner tt,ss,ff --at cload=0,10,20 --samples 0` repeats the load sweep on the extracted cells, each corner at its own temperature.

| load per output (fF) | tt (ps) | ss (ps) | ff (ps) | landed tt (ps) | landed ss (ps) | landed ff (ps) |
|---|---|---|---|---|---|---|
| 0 | 132 | 153 | 120 | 171 | 196 | 159 |
| 10 | 218 | 253 | 196 | 270 | 310 | 251 |
| 20 | 305 | 355 | 273 | 370 | 425 | 343 |

The sweep was run with a fixed IREF of 10 uA, before the reference changed. The landed columns are the same command on the landed layout, checked out with this bench and the present corners. Extraction adds 20 to 30 ps per stage at 20 fF to the schematic figures, from 13.5 fF of wiring in the AND2. In that run the drawn cell missed 300 ps at ss, where the wcs resistor's swing of 0.575 V was 10% above the tt swing, and at tt by 5 to 11 ps. With the bandgap reference the ss swing is back at the tt value, but the tail is 15% lower, so ss still takes 326 to 350 ps (table above).

### Loop settling

`signoff sim signoff/fothar.toml study_bias_step --schematic --at gates=1,32` powers the bias cell up with one gate, or with the load of 32, and kicks a tail with 20 uA for 1 ns. On the bias cell with the full replica and a fixed IREF, VBN and VBP settled at every corner with no ringing left (below 1 uV peak to peak 1 us after the kick). The fan-out study below repeats the kick on the present cell.

### Fan-out

`signoff sim signoff/fothar.toml study_fanout --schematic --corner tt,ss,ff --at gates=1,32,128,512 --samples 0` feeds a row of N AND2 gates from one bias cell and reads the gate at the far end. VBN and VBP run the length of the row, N times 13.44 um, as Metal2 of the least width with the figures of the kit's technology LEF (0.103 ohm/sq, 18.1 aF/um2 and 44.7 aF/um per edge, so 0.515 ohm and 93 aF per um), in eight lumped segments. VDD and VSS are ideal. The gates of a segment are one AND2 whose VBN and VBP pin currents are copied by controlled sources, because an m on a cell instance does not work under signoff (D16 in the review). The far gate's tail node takes 20 uA for 1 ns at 20 ns; from 120 ns every gate switches B at 500 MHz with 10 fF on each output, for 8 periods. The tail while switching is the channel current of the far gate's tail device, because its VSS lead also carries the junction charge of each edge.

| corner | gates | tail at rest (uA) | tail while switching, least and greatest (uA) | VBN ripple (mV) | VBN mean shift (mV) | VBN kick peak (mV) | VBN ring (%) | VBP ring (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 50.53 | 48.42, 51.41 | 3.5 | 0.01 | -1.77 | 0 | 57 |
| tt | 32 | 50.52 | 47.63, 51.83 | 6.1 | 0.22 | -0.17 | 0.01 | 5.2 |
| tt | 128 | 50.52 | 47.68, 51.82 | 5.9 | 0.29 | -0.12 | 0 | 1.8 |
| tt | 512 | 50.50 | 47.67, 51.80 | 5.9 | 0.31 | -0.05 | 0 | 0 |
| ss | 1 | 43.02 | 41.42, 43.93 | 3.9 | 0.04 | -2.87 | 0 | 46 |
| ss | 32 | 43.02 | 40.91, 44.32 | 6.7 | 0.44 | -0.23 | 0 | 5.6 |
| ss | 128 | 43.02 | 40.95, 44.31 | 6.5 | 0.54 | -0.17 | 0 | 2.4 |
| ss | 512 | 43.01 | 40.94, 44.32 | 6.5 | 0.57 | -0.08 | 0.02 | 0 |
| ff | 1 | 59.45 | 56.86, 60.54 | 3.5 | 0.00 | -1.47 | 0 | 62 |
| ff | 32 | 59.45 | 55.78, 61.05 | 5.9 | 0.15 | -0.15 | 0.04 | 6.0 |
| ff | 128 | 59.44 | 55.83, 61.03 | 5.8 | 0.21 | -0.10 | 0 | 1.7 |
| ff | 512 | 59.40 | 55.81, 60.99 | 5.8 | 0.23 | -0.04 | 0 | 0.03 |

The ring is the swing against the kick's rebound that follows the rebound, because the kick's two edges leave a dip and a rebound even on a plain RC net.

- VBN does not ring at any N. 50 ns after the kick it is within 1.3 uV of rest. VBP rings with one gate and is damped from 32 gates on by the gates' own load.
- Each edge pulls the far tail down by 2 to 3.7 uA and VBN with it. The dip grows from one gate to 32 and then stays, because once the gates make up most of the VBN capacitance, each edge moves VBN by a gate's coupling over its own pin capacitance.
- The wire does not limit the fan-out. With 2048 gates (`--at gates=2048`) and with LibreLane's Metal2 fit (`--at gates=512 --at metal2_ohm_per_um=2.53519 --at metal2_af_per_um=169.121`, five times the resistance) the far tail's figures move by at most 0.32 uA from the 512-gate rows, and VBN still does not ring.
- 500 periods of switching at 512 gates (`--at gates=512 --at cycles=500`) shift VBN by 1.4 mV at ss and move the far tail's range to 41.19 to 44.57 uA; tt and ff move by less than 0.2 uA.
- The kick decays with 18.5 ns at 32 gates, tt. An AC run gives the VBN diode 8.14 kohm, and 32 tail gates of 71.2 fF, 40 fF of wire and 49 fF in the cell make 19.3 ns with it. At 512 gates the same figures give about 0.3 us, the time the bias nets take to recover from a disturbance.

At tt the far tail stays within the 45 to 55 uA of the bias_tail row at every N up to 512, the largest of the table, and VBN settles without ringing. At ss and ff the tail misses that row at rest, with one gate already (Reference current), so no N meets it there and the fan-out is not what limits it. The block flow places one bias cell per 512 gates at most.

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
| fothar_mcml_bias_1 | 60.96 | 230.4 | 43.6 |
| fothar_fill_1 | 0.48 | 1.8 | 0.06 |
| sg13g2_and2_1 plus sg13g2_nand2_1 | | 16.3 | |

Areas and wiring are signoff's lvs and pex figures. The landed AND2 was 14.88 um wide with 14.9 fF of wiring; taking out the cross-coupled pair saved two sites. It still misses its 30 um2 goal: the tail (4 x 2 / 1) and the five 2 um pair devices take the full row height, so the PMOS loads stand in a column of their own beside them. Loads above the NMOS tree, as in the kit's cells, leave the tree 1.25 um of height, and pairs that narrow miss the off-branch limit (study_speed_narrow), so that floorplan waits for a tail refolded into 1.33 um fingers with a matching unit in the bias cell. Its pins are on Metal1, with A and A_N, B_N and B, and Y and Y_N side by side.

The bias cell is as wide as its parts: the 49 um rppd resistor is four series rows of 12.25 um, and the NMOS mirrors, replica and OTA pair take the full height. Magic writes rppd without the EXTBlock layer that marks it as a resistor, so `make` adds EXTBlock around each resistor's body and heads (klayout/extblock.py) and signoff judges the GDS that `make` writes.

The bias cell keeps the template's well outline. Every PMOS sits in the upper band with its diffusion ending 3.30 um up: the reference mirror as three strips of 2 um fingers on one IREF poly bar, the replica loads and the VBP capacitor as strips on one VBP bar. The N-well reaches down to 1.39 um at the lowest, under the capacitor, so no part of it is more than 3 um tall and the kit derives no nBuLay in the cell. No nBuLay:block is drawn, and every layer stays within the kit's own overhang past the cell's box (N-well 0.24 um at the sides and 0.39 um above, pSD 0.18 um below and 0.05 um at the sides, where the kit's reaches 0.07 um). The redraw cost 3.4 um of width.

## Characterisation

tcl/characterise.tcl writes build/lib/CORNER.lib from ngspice runs on the netlists that `signoff extract` writes, and tcl/verilog.tcl writes build/verilog/fothar.v from the typical Liberty, each `specify` delay being the table's entry at 150 ps and 10 fF. `make` runs both; `make release-views` copies them to lib/ and verilog/. The characteriser reads the corners from the specification's `[[corner]]` tables and names each file and library after the corner's `lib` entry. Each deck runs in its own folder under build/characterise, one thread per ngspice run, as many at once as `nproc` gives.

- Each MCML cell is fed by the bias cell and the reference block of signoff's fixture, on their own supply (design review, R10).
- Differential inputs are driven as pairs between VDD less 0.5 V and VDD, the complement ramping at the same instant, on a straight ramp whose 20% to 80% time is the table's slew.
- Both outputs carry the table's load, since a differential pair drives the two pins of one input pair. With the other output at 1 fF, delays differ by up to 9.5% and slews by up to 7%, more than signoff's 5%; signoff's own runs load both alike (D19).
- Output thresholds are 50% for delay and 20% and 80% for slew, of each run's own output swing: from the level before the edge to the level at the end of the run, 2 ns plus 60 ps per fF after the edge.
- Delay and slew tables are 5 by 5: input slews of 20, 60, 150, 350 and 800 ps, loads of 1, 5, 10, 20 and 40 fF. One deck for each input pair, edge and slew runs the five loads.
- A_N and B_N carry arcs too, of the opposite sense to A and B: the same edge, timed from their own crossing. The output functions are written over both pins of each pair, such as "(A&!A_N)&(B&!B_N)" for Y.
- Internal energy is written on each output pin, as signoff defines it: the supply energy of the edge beyond the supply power at the end of the run, less C VDD^2 for the rising output. It is negative, because the output swings 0.5 V and not VDD. A power tool counts each edge on both output pins (D20).
- Leakage is VDD times the cell's own supply current in each legal state, that is the tail. The bias cell's leakage is its whole supply power, the reference mirror included.
- Signal input capacitance is charge over swing, the mean over both edges and both states of the other pair, at 150 ps and 1 fF. VBN, VBP and IREF carry no signal, so theirs is the small-signal value at the operating point, from an AC run at 1 MHz through a copy of the fixture's voltage.

The bias pins' capacitance and the bias cell's leakage are the figures that signoff does not simulate again. The test hand-leakage finds 4 fF on a 4 fF capacitor by the AC method and 60 uW on a 50 uA source, and the bias bench (`signoff sim signoff/fothar.toml bias`) gives the same bias cell leakage as the Liberty files:

| corner | Liberty | bias bench, (supply_ua + iref_ua) x VDD |
|---|---|---|
| tt, 25 C | 110.99 uW | (82.372 + 10.121) uA x 1.2 V = 110.99 uW |
| ss, 125 C | 85.87 uW | (70.494 + 9.018) uA x 1.08 V = 85.87 uW |
| ff, -40 C | 143.74 uW | (97.55 + 11.346) uA x 1.32 V = 143.74 uW |

The same bench's tail at tt, 25 C, 50.514 uA, times 1.2 V is the AND2's leakage in every state, 60.6 uW.

### AND2 against the kit

Typical Liberty, 60 ps input slew and 10 fF, ours at a grid point and the kit's sg13g2_and2_1 interpolated linearly in its own tables:

| arc | fothar_mcml_and2_1 rise / fall (ps) | sg13g2_and2_1 rise / fall (ps) |
|---|---|---|
| A to Y | 115.2 / 166.5 | 111.2 / 97.0 |
| B to Y | 141.1 / 224.4 | 115.1 / 103.5 |
| static power | 60.6 uW | 138 pW |

B is 22% slower than A on a rising output and 35% on a falling one, so the later of two signals belongs on A. The AND2's area is 50.8 um2 against the kit's 9.1.

## CI and budgets

The plan's budget table with the steps measured so far; "8 cores" and "2 cores" are wall times on this machine, the latter under `taskset -c 0,1`.

| step | runs | CPU | 8 cores | 2 cores |
|---|---|---|---|---|
| characterisation, AND2 and bias cell, one corner | 22 decks: 20 of 5 transients, a capacitance deck of 8 and a pins deck | about 45 s | 7.4 s | |
| characterisation, three corners | 66 decks | 2.2 min | 23 to 33 s | 71 s |
| `make views` on a clean clone: GDS, LEF and extraction of three cells, characterisation | | 2.5 min | 38 s | |
| `make check`: our tests and `signoff run` | 38 tests; spec 182 s, arcs 36 s, faults 20 s of it | 26.6 min | 4.0 min | |
| `.ci/run` in all | | 29.2 min | 4.6 min | |

The rows below the first two are the clean-clone run of .ci/run at ea2669d, with an empty HOME. The table grows with each characterised cell.

## Rules for cells not built yet

These rules come from the second review of the plan (design review, S1 to S4); each is a row of signoff/pending until its cell is built.

- DICE cells make their clock complement inside the cell with separate local inverters for the two write paths of each node pair, their drains spaced as a sensitive pair; the qcrit bench strikes every internal clock node with D opposite to the stored bit.
- The hardened MCML flip-flop's bench strikes VBN and VBP with 100 fC, with the fewest and the most gates on the bias cell; the bias nets get capacitance or drive until the stored bit survives.
- In the DICE flip-flop, node pairs joined through a conducting transmission gate (M0 with S2, M2 with S0, and likewise) are sensitive pairs for placement and for the spacing script, at 3 um.
- Setup and hold tables carry a clock-slew axis with at least the fastest and the slowest characterised slews.
