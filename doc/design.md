# Fothar design notes

Fothar's MCML cells steer a constant tail current between two PMOS loads, so their supply current stays flat; the DICE cells store each bit on four interlocked nodes. This note records the decisions behind the first MCML cells, fothar_mcml_and2_1, fothar_mcml_fanout2_1, fothar_mcml_bias_1 and the schematic of fothar_mcml_dff_1, and the CMOS tie cell fothar_tie_1, the runs that back them, their characterisation and CI budget, and the rules that cells not built yet must follow. The review findings and their status are in the design review.

## Supply and signal levels

We keep the kit's core supply and the MCML report's level scheme (section 5.7): both levels of the NMOS tree see the same input levels, the high level is VDD and no level shifter is used.

| item | value |
|---|---|
| supply | 1.2 V, 1.08 V at ss, 1.32 V at ff |
| MCML high level | VDD |
| MCML low level | VDD less the swing |
| swing | 0.494 to 0.534 V over every corner at -40 and 125 C, 0.504 to 0.516 V at tt, read at the receiver that the AND2 drives |
| tail current | 50 uA nominal, 45.7 to 54.3 uA over every corner at -40 and 125 C |
| bias cell current | 74 to 93 uA, IREF and ITAIL excluded |
| references | IREF, sunk by the chip's bias block as a bandgap voltage over an rppd resistor, 10 uA at the typical sheet resistance; ITAIL, a constant 10 uA |

The swing, tail and bias current figures are the bias rows of `signoff run signoff/fothar.toml`, on the extracted AND2 and bias cell (table under After extraction). The bias bench feeds two AND2 from the bias cell, one with its output high and one low, draws each input pair's current with a tail, reads each tail at its own VSS and the swing at a receiver on each output pair, as a current-mode gate is read.

## AND2

The AND2 is the report's symmetrised NAND2 (section 7.3.1, figure 24) with the report's cross-coupled low-impedance pair at its inputs (section 5.4, figure 25), as the Low-impedance pair study below chose. Each input pair has a receiver: two PMOS loads per side, the cross-coupled pair from each load node to its pin, and a clamp gated at VDD beside each pair device. The receiver's load nodes QA, QA_N, QB and QB_N drive the tree. The upper pair takes A, the lower pair B. The added device sits in series with the B_N tree device, its gate tied to VDD, so the B_N branch is as tall as the A.B branch. The tree's drains are the output pins, so a wire between two gates carries the driving gate's tail current into the next gate's receiver (Current-mode nets).

Each load is a triode PMOS on VBP with a diode-connected PMOS beside it. The triode load alone drops 0.5 V close to saturation, where a small current or threshold error moves the output level several times over; the diode makes the load steeper there.

| device | role | W / L (um) |
|---|---|---|
| XPA, XPAN, XPB, XPBN | triode loads, gate VBP | 1 / 0.13 |
| XDA, XDAN, XDB, XDBN | diode loads | 2 / 0.2 |
| XXA, XXAN, XXB, XXBN | low-impedance pair, each gated by the other load node | 3 / 0.13 |
| XKA, XKAN, XKB, XKBN | clamps, gate VDD | 0.5 / 0.13 |
| XUA, XUAN | upper pair, gates QA and QA_N | 2 / 0.13 |
| XUD | added device, gate VDD | 2 / 0.13 |
| XLB, XLBN | lower pair, gates QB and QB_N | 2 / 0.13 |
| XT | tail, gate VBN | 4 x 2 / 1 |

| pin | what it is |
|---|---|
| A, A_N, B, B_N | sources of a receiver's pair device and clamp; A is 1 while the driving cell's tail current leaves through A_N |
| Y, Y_N | drains of the tree; Y is 1 while the cell's own tail current enters through Y_N |
| VBN, VBP | tail and load bias from the bias cell |

The voltage-mode AND2 before this change had its loads on Y and Y_N and no receivers (commit d808924, and branch study-and2-voltage-mode for its comparison benches).

## XOR2

fothar_mcml_xor2_1 is the report's XOR2 (section 7.3.2, figure 26) with the AND2's receivers and tail. Its tree has two upper pairs, both gated by QA and QA_N, over the lower pair on QB and QB_N: with B at 1 the current runs through S1 and Y follows A_N, with B at 0 through S2 and Y follows A.

| device | role | W / L (um) |
|---|---|---|
| XP, XD, XX, XK of each receiver | as in the AND2 | 1 / 0.13, 2 / 0.2, 3 / 0.13, 0.5 / 0.13 |
| XU1, XU1N | upper pair on S1: drains Y and Y_N, gates QA and QA_N | 2 / 0.13 |
| XU2, XU2N | upper pair on S2: drains Y_N and Y, gates QA and QA_N | 2 / 0.13 |
| XLB, XLBN | lower pair, gates QB and QB_N | 2 / 0.13 |
| XT | tail, gate VBN | 4 x 2 / 1 |

Its pins are those of the AND2. Each arc is non-unate, because B decides the sense of A and A that of B.

cascade_xor2 chains eleven XOR2 through B with A held at 1, each gate's Y on the next gate's B_N so that the chain does not invert. After extraction (`signoff run signoff/fothar.toml`):

| corner | temperature | delay per stage (ps) | swing at the tenth (V) | kept (%) |
|---|---|---|---|---|
| tt | -40 | 308 | 0.515 | 100.3 |
| tt | 125 | 325 | 0.499 | 100.0 |
| ss | -40 | 305 | 0.492 | 100.8 |
| ss | 125 | 338 | 0.503 | 100.1 |
| ff | -40 | 320 | 0.531 | 99.9 |
| ff | 125 | 325 | 0.497 | 99.8 |

The swing rows hold, and 30 mismatch samples keep 0.441 V at least. The delay misses the 300 ps of cascade_xor2_delay at every corner by 5 to 38 ps; through B the XOR2 takes 9 to 10 ps more per stage than the AND2.

## Fan-out cell

fothar_mcml_fanout2_1 serves a current-mode net of two sinks (Fan-out at the receiver). It has one receiver on A, A_N, as the AND2 has, and for each output pair Y1, Y1_N and Y2, Y2_N a differential pair of 2 / 0.13 um gated by QA and QA_N with its own 4 x 2 / 1 um tail, so each output carries a full tail. Y1 and Y2 are 1 while A is 1. The four-output cell of the study is not drawn yet.

## MCML flip-flop

fothar_mcml_dff_1 is the report's master-slave flip-flop (section 7.3.3, figure 28) with the current-mode pins of the other MCML cells. Its layout is described under Layout. A receiver on D and one on CLK are the AND2's receivers, and the CLK receiver's load nodes QC and QC_N drive the clock pairs of both latches. Each latch has its own 4 x 2 / 1 um tail on VBN, a clock pair, a tracking pair and a cross-coupled hold pair, with the AND2's loads on its two nodes. The master (M, M_N) tracks the D receiver while CLK is 0 and holds while CLK is 1, and the slave (S, S_N) tracks the master while CLK is 1. An output pair on S and S_N with a third tail draws its current from Q or Q_N, so Q and Q_N are tree drains as the AND2's Y and Y_N are. Q takes the value of D at the rising edge of CLK, and the cell draws three tails, 150 uA.

| device | role | W / L (um) |
|---|---|---|
| XPD, XDD, XXD, XKD and their _N twins | receiver of D, as the AND2's | 1 / 0.13, 2 / 0.2, 3 / 0.13, 0.5 / 0.13 |
| XPC, XDC, XXC, XKC and their _N twins | receiver of CLK | as the receiver of D |
| XPM, XPMN, XDM, XDMN | master loads, triode on VBP and diode | 1 / 0.13, 2 / 0.2 |
| XMT, XMTN | master tracking pair, gates QD and QD_N | 1.5 / 0.13 |
| XMH, XMHN | master hold pair, each gated by the other node | 1.5 / 0.13 |
| XMC, XMCN | master clock pair, gates QC_N and QC | 2 / 0.13 |
| XTM | master tail, gate VBN | 4 x 2 / 1 |
| XPS, XPSN, XDS, XDSN | slave loads | 1 / 0.13, 2 / 0.2 |
| XST, XSTN | slave tracking pair, gates M and M_N | 1.5 / 0.13 |
| XSH, XSHN | slave hold pair | 1.5 / 0.13 |
| XSC, XSCN | slave clock pair, gates QC and QC_N | 2 / 0.13 |
| XTS | slave tail | 4 x 2 / 1 |
| XO, XON | output pair, gates S and S_N, drains Q_N and Q | 2 / 0.13 |
| XTO | output tail | 4 x 2 / 1 |

| pin | what it is |
|---|---|
| D, D_N, CLK, CLK_N | sources of a receiver's pair device and clamp; D is 1 while the driving cell draws its tail current from D_N |
| Q, Q_N | drains of the output pair; Q is 1 while the cell's output tail enters through Q_N |
| VBN, VBP | tail and load bias from the bias cell |

The cell has no reset in this release.

### Divider bench

benches/divider_dff wires the flip-flop as a divide-by-two, Q on D_N and Q_N on D, with 5 fF from each wire to ground. The divided output is read where the cell turns it into a voltage, at its own D receiver (QD less QD_N). The clock comes from an ideal differential source at the MCML levels through cascade_and2's bare tree into CLK and CLK_N, and one bias cell with the reference of the other benches feeds the tree and the cell. Each run starts from the operating point, which is balanced, and 50 uA is drawn from Q for 0.3 ns before the first clock edge, as the report kicks its divider (section 7.3.3).

- swing_v is half the peak-to-peak of QD less QD_N over the last 8 of 24 periods of a 500 MHz clock.
- A clock works when, over the last 8 of 24 periods, the output crosses zero once per period and keeps half the swing of the 500 MHz run. fmax_ghz is found in one ngspice run. The clock rises in steps of 0.5 GHz to 4 GHz and of 25% above, and the interval between the last clock that works and the first that fails is then halved to 31 MHz. If the divider fails at 500 MHz, or works up to 20 GHz, nothing is printed and the row fails.
- divides_unkicked applies the same test to the last 8 of 40 periods at 500 MHz without the kick.

Above its highest clock the divider keeps most of its swing but stops dividing by two (4 crossings in 8 periods at 2.5 GHz, tt, 25 C, with 2 um latch pairs), so the crossing count decides, not the swing.

### Options studied

A current-mode output needs a tail that the stored state steers at every moment. A latch's tail is steered by the clock between its tracking and hold pairs, so a flip-flop of two tails must end both halves of its slave on Q and Q_N, and the slave, having no load of its own, must read its stored bit from the two output wires. That is the one two-tail arrangement we found. We compared it on the schematics with an output pair and third tail behind a slave with its own loads, in several sizes. The receivers are the same in every design.

| design | latch pairs (tracking, hold) | clock pairs | latch tails and loads | gate area (um2) | tails (uA) |
|---|---|---|---|---|---|
| three tails, 2 um | 2 / 0.13 | 2 / 0.13 | 4 x 2 / 1, the AND2's loads | 33.70 | 150 |
| three tails, 1.5 um (chosen) | 1.5 / 0.13 | 2 / 0.13 | as above | 33.18 | 150 |
| three tails, 1 um | 1 / 0.13 | 2 / 0.13 | as above | 32.66 | 150 |
| three tails, 1 um, long clock pair | 1 / 0.13 | 2 / 0.2 | as above | 33.22 | 150 |
| three tails, half-current latches | 2 / 0.13 | 2 / 0.13 | 2 x 2 / 1, loads of half width | 24.64 | 100 |
| two tails | 2 / 0.13 | 2 / 0.13 | slave without loads, its hold pair gated by Q and Q_N | 24.12 | 100 |

Gate area is the sum of W x L over every device, the two receivers' 3.94 um2 included. Each tail takes 8 um2, so the tails decide the area.

Divider swing in V and highest clock in GHz:

| corner | 2 um | 1.5 um (chosen) | 1 um | 1 um, long clock pair | half-current latches |
|---|---|---|---|---|---|
| tt, -40 C | 0.518 / 2.25 | 0.517 / 2.38 | 0.516 / 2.50 | 0.518 / 2.28 | 0.516 / 1.66 |
| tt, 125 C | 0.507 / 1.94 | 0.506 / 2.09 | 0.505 / 2.25 | 0.501 / 2.09 | 0.506 / 1.50 |
| ss, -40 C | 0.503 / 2.34 | 0.503 / 2.50 | 0.503 / 2.63 | 0.499 / 0.84 | 0.501 / 1.81 |
| ss, 125 C | 0.517 / 1.94 | 0.516 / 2.06 | 0.515 / 2.19 | 0.509 / 2.09 | 0.516 / 1.50 |
| ff, -40 C | 0.532 / 2.03 | 0.531 / 2.16 | 0.530 / 2.31 | 0.530 / 2.13 | 0.531 / 1.53 |
| ff, 125 C | 0.505 / 1.91 | 0.504 / 2.06 | 0.503 / 2.22 | 0.501 / 2.09 | 0.504 / 1.50 |

Current of each latch's off clock device over its tail at 125 C, at the end of a 10 ns clock phase (the master's with CLK at 1, the slave's with CLK at 0). The two latches agree within 0.001%.

| corner | 2 um | 1.5 um (chosen) | 1 um | 1 um, long clock pair | half-current latches |
|---|---|---|---|---|---|
| tt (%) | 0.243 | 0.420 | 1.118 | 3.945 | 0.077 |
| ss (%) | 0.098 | 0.176 | 0.491 | 2.348 | 0.028 |
| ff (%) | 0.357 | 0.609 | 1.569 | 4.864 | 0.115 |

- The two-tail design does not divide at any corner. Its slave's hold pair is gated at the wire levels, up to 0.71 V below VDD (Current-mode nets), while its tracking pair is gated at the load levels, and the slave's clock pair cannot steer between the two. Its off clock device carries 44 to 77% of the slave's tail. Its master alone keeps 0.37 to 0.51 V.
- The off clock device's gate is at QC's low level and its source at the tail node, so whatever lowers the tail node raises its current. Narrower latch pairs need more gate-source voltage, and so does a longer clock device. The 0.2 um clock pair raised the ratio to 4.9% instead of cutting it, and at ss, -40 C it left the divider working only up to 0.84 GHz.
- The half-current latches save 9 um2 and 50 uA but reach only 1.50 to 1.81 GHz, because the pairs' capacitance stays while the current halves.
- The swing depends little on the design, and every three-tail design keeps 0.50 to 0.53 V.

We chose the three tails with 1.5 um latch pairs. It is the one design that keeps the divider above the 2 GHz stretch at every corner and temperature (2.06 to 2.50 GHz) with the off-branch ratio within 1% (0.61% at ff, 125 C), and it is smaller than the 2 um design, which misses 2 GHz at 125 C. The 1 um pairs are faster but exceed 1% at tt and ff, 125 C. The table of cells in Fothar architecture counts two tails for the flip-flop, and a current-mode Q takes the third.

### Results of the chosen schematic

`signoff sim signoff/fothar.toml divider_dff --schematic --samples 0`, which runs the rows' corners and temperatures:

| corner | temperature | swing_v (V) | fmax_ghz | divides_unkicked |
|---|---|---|---|---|
| tt | -40 C | 0.517 | 2.38 | 1 |
| tt | 25 C | 0.513 | 2.25 | 1 |
| tt | 125 C | 0.506 | 2.09 | 1 |
| ss | -40 C | 0.503 | 2.50 | 1 |
| ss | 125 C | 0.516 | 2.06 | 1 |
| ff | -40 C | 0.531 | 2.16 | 1 |
| ff | 125 C | 0.504 | 2.06 | 1 |

divider_dff_swing (at least 0.45 V) holds on the schematic by 53 mV and divider_dff_fmax (2 GHz, stretch) by 63 MHz. The figures equal those of the study's 1.5 um design. The divider also starts without the kick at every corner, but on nominal devices its operating point is balanced to the printed 10 uV (QD, M and S each equal to its complement), so that start rests on the simulator's rounding, which each hold phase amplifies. A block that needs a known phase waits for a reset, which this release does not have.

The nine runs took 43 to 61 s each, 3 min 18 s in all with `-j 4` on a shared machine.

| figures | command | commit |
|---|---|---|
| study, three tails | `signoff sim signoff/fothar.toml study_dff --schematic --samples 0 --corner tt,ss,ff --at temp=-40,125 --at tails=3`, with `--at pair_w=1.5`, `--at pair_w=1`, `--at pair_w=1 --at clock_l=0.2` or `--at latch_m=2 --at load_scale=0.5` added | ddf0a94 |
| study, two tails | the same with `--at tails=2` | ddf0a94 |
| crossing counts at tt, 25 C | `signoff sim signoff/fothar.toml study_dff --schematic --samples 0 --corner tt --at temp=25 --at tails=3,2` | ddf0a94 |
| results of the chosen schematic | `signoff sim signoff/fothar.toml divider_dff --schematic --samples 0` | 36ae5ac |

benches/study_dff holds the designs of the study (benches/study_dff.inc) in the divider bench, and reads each latch's off clock device and tail by name, so it runs on schematics only. Still open are the flip-flop's Liberty and logic check, the divider under mismatch, and its qcrit row (signoff/pending).

### Off-branch current of the latches

offratio_dff is a command bench of tcl/offratio.tcl, as offratio_and2 is (Off-branch current after extraction), so it reads the cell that signoff hands it, the schematic under `--schematic` and the extracted cell otherwise. In that netlist it finds each latch's clock pair by its gates, QC and QC_N, and its source on the latch's tail node, and the tail's fingers by VBN and the same node. The off clock device's drain and the tail are moved behind 0 V sources. The finder works on the schematic's device names and on a flat netlist of renumbered fingers in any order. Both devices of each clock pair must be found, so the layout must label QC, QC_N, TM and TS.

| latch | tail node | off device | read while |
|---|---|---|---|
| master | TM | gated by QC_N (XMC) | CLK is 1 |
| slave | TS | gated by QC (XSC) | CLK is 0 |

CLK and D come from two AND2 gates fed by the bias cell, each with A at 1 and B steered by a bare tree, and Q feeds a receiver. CLK is 0, 1 and 0 for 10 ns each, and D falls from 1 to 0 2 ns after the rising edge. Each latch therefore holds a 1 while its tracking pair is steered to 0, as in the divider, which raises the off device's drain and so its current. Each latch is read at the end of its phase, and ratio_pct is the larger of the two ratios. The driving AND2 and the bias cell are the extracted ones in build/extracted, as in offratio_and2, so `make` must have run first.

`signoff sim signoff/fothar.toml offratio_dff --schematic --samples 0` on commit c6adff3, against the study's 1.5 um design (Options studied):

| corner, 125 C | master (%) | slave (%) | study_dff (%) |
|---|---|---|---|
| tt | 0.443 | 0.440 | 0.420 |
| ss | 0.211 | 0.210 | 0.176 |
| ff | 0.616 | 0.612 | 0.609 |

- offratio_dff (at most 1%) holds on the schematic, with 0.38 points to spare at ff.
- At ff the bench and the study agree within 1.1%, and at tt within 5.5%. At ss the bench reads 20% more, though only 0.035 points. The study clocked the cell from a bare tree and let D follow Q, while the bench drives CLK and D from AND2 gates.
- The two latches differ by under 0.004 points, the master being the larger at every corner.

tests/offratio.test checks the finder on the schematic and on a hand-written flat netlist of the flip-flop (tests/cases/offratio/dff.spice), with the devices in another order, without a clock device, with a garbled line, and the larger ratio with either latch ahead.

### Results after extraction

`signoff sim signoff/fothar.toml divider_dff --samples 0` on the extracted cell of commit 9d97689:

| corner | temperature | swing_v (V) | fmax_ghz | divides_unkicked |
|---|---|---|---|---|
| tt | -40 C | 0.526 | 1.63 | 1 |
| tt | 25 C | 0.520 | 1.56 | 1 |
| tt | 125 C | 0.511 | 1.44 | 1 |
| ss | -40 C | 0.507 | 1.75 | 1 |
| ss | 125 C | 0.519 | 1.41 | 1 |
| ff | -40 C | 0.541 | 1.50 | 1 |
| ff | 125 C | 0.509 | 1.44 | 1 |

The swing holds and grows by 3 to 10 mV, so divider_dff_swing is met by 57 mV. The highest clock falls by 30 to 32% against the schematic, to 1.41 to 1.75 GHz, and the stretch row divider_dff_fmax (2 GHz) is missed at every corner. The layout adds 81.6 fF of wiring, 7 to 8.5 fF of it on each latch node and 9 to 10 fF on QC and QC_N. The nine runs took 3 min 52 s with `-j 4`.

On the same extracted cell, `signoff sim signoff/fothar.toml offratio_dff --samples 0` gives the larger latch ratio at 125 C as 0.471% at tt, 0.228% at ss and 0.670% at ff (the master's; the slave's is within 0.005 points), and `signoff sim signoff/fothar.toml spikes_dff --corner tt,ss,ff --samples 0` gives spike ratios of 15.17, 10.16 and 23.44 (the MCML divider's 17.0, 15.1 and 18.2 uA peak-to-peak against the kit's 258.6, 153.8 and 425.9 uA). Both rows are met after extraction, on commit 067f508 with the layout of 9d97689. The flip-flop is the accumulator's register in the routed block, with its bias pins as landings (Pin landings, Routed block).

### Liberty

tcl/flop.tcl characterises the flip-flop in the same run as the other MCML cells (Characterisation), with the same fixture, standard trees, standard load and timing points: the cell's own clock and data receivers, and the standard load's B receiver on Q.

- Every run starts from a stored level: the closed latch is held at the complement of the level under test by `.ic` during the operating point and released at the start, because at a plain operating point a closed latch sits at its balance point (design review, D59). The clock rises once.
- Clock-to-Q: one deck for each edge of Q and each clock wire of 1, 40, 80 and 160 fF, a run for each of the five loads. The 20 fF wire is left out because up to 40 fF the clock receiver sets the slew (D61). Energy is the supply energy of the edge beyond the power at the end of the run, as for the other MCML cells.
- Setup and hold: one deck for each of setup and hold and each edge of D, with the clock on the 40 fF wire and 10 fF on Q, for data wires of 1, 20, 40 and 160 fF; with three wires the hold at 20 fF lay above the straight line between its neighbours (design review, D65). A capture counts where Q crosses half its swing within 10% more than its clock-to-Q with the data settled, and still holds its level 2.5 ns after the edge. The first run of a deck gives that clock-to-Q. Then each data wire is bisected inside the same ngspice process, the first over a data lead of -400 to 800 ps in 8 runs, each next one over 640 ps from the answer before it in 7 runs, because a longer wire only delays the data (review R5). The constraint is read at the receivers in the last passing run: the clock receiver's crossing less the data receiver's for setup, the reverse for hold. Each table is one row over the data receiver's slew on the four wires, which the setup deck measures by the characteriser's rule.
- Minimum pulse width: one deck for each of a high and a low clock pulse and each stored level, the pulse's flat top bisected from -400 to 800 ps in 8 runs; below zero the gate turns back before it reaches the far level. A pulse counts where Q is captured as above, timed from the gate edge that opens the slave, and the clock receiver crosses zero both ways; its width is that of the receiver's pulse between the crossings (D60). min_pulse_width_high and _low are the greater of the two levels' on CLK, and the other way round on CLK_N.
- Leakage and pin capacitance come from the pins deck, with the four states of D and CLK.
- The Liberty has `ff (IQ, IQN)` with clocked_on "CLK&!CLK_N" and next_state "D&!D_N"; Q's function is IQ and Q_N's IQN. Q and Q_N carry rising_edge arcs from CLK, Q_N's rise being Q's fall, and D and D_N setup_rising and hold_rising tables to CLK, D_N's rise being D's fall. CLK and CLK_N carry `clock : true`.
- tcl/verilog.tcl writes a model that stores D as CLK & ~CLK_N rises (D62), the clock counting as high only while the pair is known and complementary, so that a pair passing through x at a falling edge stores nothing in a simulation without delays; it has the middle clock-to-Q entries as `specify` delays and `$setuphold` on each edge of D and D_N from the middle constraint entries. It starts unknown: the cell has no reset.

The flip-flop's 16 decks at one corner, 8 of clock-to-Q, 4 searches of setup and hold and 4 of pulse width, run in 250 s under `taskset -c 0,1` with two jobs, 472 CPU-s (tt, the code of f11f348, on cores 0 and 1 while a `signoff run` held the other six). A setup deck runs 34 transients in one ngspice process, a hold deck 30, a pulse deck 9 and a clock-to-Q deck 5. The operating point, which gmin stepping finds, takes about 1.7 s of each run (the setup deck's circuit at tt, run alone).

The Liberty at each corner at the constraint decks' point, the 40 fF clock and data wires and 10 fF of wire on Q, where Q's net with the B pin is 15.8, 17.9 and 13.8 fF; these entries are the same in the files of f11f348 and in those indexed by the net:

| corner | clock slew (ps) | clock-to-Q rise, fall (ps) | Q slew rise, fall (ps) | setup D rise, fall (ps) | hold D rise, fall (ps) | least pulse high, low (ps) | leakage (uW) | CLK, D capacitance (fF) |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 468 | 453, 457 | 302, 297 | 198, 192 | -66, -65 | 152, 103 | 183.4 | 8.5, 4.4 |
| ss, 125 C | 482 | 482, 486 | 326, 321 | 219, 219 | -51, -49 | 123, 49 | 156.6 | 10.9, 7.0 |
| ff, -40 C | 435 | 464, 468 | 276, 274 | 186, 185 | -97, -96 | 183, 162 | 215.7 | 4.8, 2.7 |

- From the 1 fF to the 160 fF data wire setup grows by 6 to 24 ps and hold rises toward zero by 17 to 45 ps. Hold is negative at every corner: on the 40 fF data wire D may change 49 to 97 ps before the clock receiver's crossing.
- From the 1 fF to the 160 fF clock wire, at 10 fF, the clock-to-Q falls by 17 to 24%. The slave starts to switch before its clock receiver crosses zero (D60), and the slower the clock's edge, the more of the switching lies before the crossing from which the arc is timed.
- The leakage is the three tails: the bias bench's 50.60 uA at tt times three times 1.2 V gives 182.2 uW, 0.7% under the table.
- The least pulses are longest at ff, 183 ps high against 123 ps at ss; we have not looked for the cause.
- The chain check finds the hold tables optimistic by a few ps below their first slew, at 10 fF, and between 40 and 160 fF at ff (design review, D66); setup holds at every point that it runs.

### Against the kit's flip-flop

| figure | fothar_mcml_dff_1 | sg13g2_dfrbpq_1 | run |
|---|---|---|---|
| area (um2) | 223.2 | 49.0 | our LEF; the kit's typical Liberty |
| clock-to-Q at tt, rise and fall (ps) | 435, 439 | 220, 214 | our typical Liberty at its 40 fF clock wire (468 ps slew at the receiver) and a net of 10 fF; the kit's interpolated at 97 ps clock slew and 10 fF |
| setup at tt, D rise and fall (ps) | 198, 192 | 126, 121 | the same Liberty files, ours on the 40 fF data wire, the kit's at 97 ps data and clock slews |
| supply power, clock at 100 MHz (uW) | 244.7 | 6.5 | `signoff sim signoff/fothar.toml spikes_dff --corner tt --at period=1e-8,1e-9 --samples 0` on the extracted cells of f11f348 but for the flip-flop's VBN pad, which sat on its track then (D64): mean supply current times 1.2 V |
| supply power, clock at 1 GHz (uW) | 243.1 | 64.3 | the same run |
| supply current peak to peak, 100 MHz and 1 GHz (uA) | 17.9, 21.1 | 258.7, 258.5 | the same run: ratios 14.5 and 12.3 |
| supply current peak to peak, 500 MHz (uA) | 17.0 | 258.6 | spikes_dff at 067f508 (Results after extraction): ratio 15.2 |

- Both are dividers by two with 5 fF on each wire (Flip-flop dividers). The MCML power holds four tails, the two latches', the output pair's and the clock tree's, because a clock driven by an MCML gate carries that gate's tail.
- The kit divider's power grows with the clock, 10.0 times from 100 MHz to 1 GHz; at that rate it would reach the MCML divider's only at about 3.8 GHz, above the MCML divider's highest clock of 1.41 to 1.75 GHz. The MCML flip-flop buys its flat supply current, 12 to 15 times steadier, with power at every clock the divider reaches.
- The MCML cell is 4.6 times the kit's area and about twice its clock-to-Q. Its arcs run from its own clock receiver to the receiver that Q feeds, so they hold the output wire's delay, which a CMOS arc leaves to the net.

## Bias cell

The cell takes two reference currents, both sunk from the cell by the chip's bias block (Reference currents). ITAIL, constant, is sunk through a diode-connected PMOS whose mirror feeds the VBN diode, a unit of the tail device, at 13.25 uA; the ratio carries a 6% trim that centres the tail range. IREF, which follows rppd, is sunk through a second diode whose cascoded mirror sinks 20 uA through a 49 um rppd resistor, so VREF sits at VDD less 0.51 V whatever the supply. A replica of half a gate (half-width loads, a 1.75 / 0.13 um device for half the receiver's pair device and clamp, upper and lower device on at VDD, two of the four tail fingers) and a symmetrical OTA set VBP so that the replica's output reaches VREF. The OTA has a push-pull output stage, because the weakest corner needs VBP near ground, below the reach of a five-transistor OTA. VBP has 0.1 pF to VDD, which makes it the dominant pole of that loop.

| device | role | W / L (um) |
|---|---|---|
| XP5, XP2 | tail reference diode on ITAIL and VBN branch, 1.325 of it | 2 x 1 / 2, 2 x 1.325 / 2 |
| XP1, XP3 | swing reference diode on IREF and mirror | 2 x 1 / 2 |
| XP4, XNC | cascode bias | 0.5 / 2, 0.2 / 3 |
| XN2 | VBN diode, one tail unit | 2 / 1 |
| XN3, XN3C, XRT, XRC | cascoded 20 uA sink | 1.6 / 1, 1.6 / 0.13 |
| XRR | reference resistor, rppd | 0.5 / 49 |
| XQP, XQD, XQX, XQU, XQL, XQT | replica of half a gate | half the AND2's widths, 2 x 2 / 1 tail |
| XOA, XOB | OTA input pair | 2 / 0.5 |
| XOC to XOH | OTA mirrors | 1 / 0.5 |
| XCP | VBP capacitor, about 0.1 pF | 1.6 / 4 |

| pin | what it is |
|---|---|
| IREF | swing reference, 10 uA sunk from the pin, following rppd |
| ITAIL | tail reference, 10 uA sunk from the pin, constant |
| VBN, VBP | tail and load bias of the MCML gates |

### Reference currents

The cell's rppd sets the swing, so IREF must follow the same sheet resistance, which spans 234 to 286 ohm/sq over the kit's resistor corners. The chip's bias block forces its bandgap voltage across an rppd resistor and mirrors that current into IREF. IREF times the cell's own rppd then does not depend on the resistor corner, and the swing holds at every corner. The tails must not follow the sheet resistance, so they take a second, constant current, ITAIL, a bandgap voltage over a trimmed or off-chip resistor. A detector read-out chip's bias block hands out several currents of both kinds.

The benches, the characteriser and signoff's fixture for the MCML cells make IREF as 0.6 V across an rppd of 0.5 by 116.5 um (60 kohm, 10 uA at 260 ohm/sq), whose current a current-controlled source copies into IREF, and ITAIL as an ideal 10 uA source (benches/reference.inc). These are the cell's inputs as the datasheet must state them.

With one reference per role the tail holds 45.7 to 54.3 uA and the swing 0.494 to 0.534 V over every corner at -40 and 125 C after extraction (After extraction). With IREF alone setting both, the tail followed the sheet resistance, 9% below tt at the wcs resistor and 11% above at bcs, and spanned 41.7 to 58.9 uA. The XP2 trim was set on the schematics, where 1.29, 1.32 and 1.33 give 44.7 to 53.2, 45.6 to 54.2 and 45.9 to 54.5 uA, and 1.325 gives 45.8 to 54.4 uA; the lowest tail is at ss, -40 C, where the VBN mirror loses headroom, and the highest at ff, 125 C.

### Power-up

`signoff sim signoff/fothar.toml bias --corner tt,ss,ff --at powerup=1,2,3,4 --samples 0` powers up the extracted bias cell and its two AND2: the supplies rise in 10 ns, and IREF arrives at 0.1 us and ITAIL 1 us later (1), the other way round (2), IREF alone (3) or ITAIL alone (4). The run ends at 3 us.

- With both references, in either order, every corner and temperature settles to the operating point of the DC run: the same tails, VBN and VBP, and swings to 0.1 mV. VBN and VBP move by less than 0.02 uV in the last microsecond, and VBP overshoots its settled level by less than 1 uV after 1.2 us, so the gates settle with no ringing.
- With ITAIL missing, VBN stays at 0.002 to 0.14 V and the tails carry 0.001 to 0.3 uA. VBP sits at VDD, so the gates draw no current and their receivers read 0.03 to 0.16 V: no gate holds a logic state.
- With IREF missing, the 20 uA sink is off, the OTA has no tail and VBP falls to 5 to 17 mV, so every load is fully on. The tails flow (46.5 to 55.5 uA), but the receivers read -0.008 to 0.07 V: the gates switch current with no usable swing. At ss, -40 C VBP is still moving by 158 mV in the last microsecond.

A block must not be clocked until VBN and VBP have settled after power-up or after a reference returns. The settling time grows with the number of gates on the bias cell, since the cell charges VBN through its own mirror; this power-up run measures it with two AND2 only.

The replica was a full gate. With IREF 13% above typical at ff, -40 C, the cell drew 127 uA against the 120 uA row (bias on the schematics), so the replica is now half a gate. Its narrower devices move the swing by -31 to +3 mV on the schematics, most at ss, -40 C. With the resistor shortened from 50 to 49 um, the extracted swing keeps 12 and 15 mV from the two ends of the row. The half replica also widens the swing's spread under mismatch (Mismatch of the swing).

We also tried a regulated tail mirror, an amplifier holding a fifth-size replica of the stack at the output level. It removed the tail's supply dependence but oscillated, so the simple tail mirror stays (design review, D3).

## Tie cell

fothar_tie_1 gives a block the CMOS constants, HI at VDD and LO at VSS, with no gate of the cell on a rail. A diode-connected NMOS (XNL) holds the node NL a little above VSS, and NL turns on the PMOS that drives HI (XPH). A diode-connected PMOS (XPL) holds NH a little below VDD, and NH turns on the NMOS that drives LO (XNH). Nothing pulls a diode node away from its rail but the gate current of the device that it drives, so each settles where the diode's subthreshold current equals that gate current.

| device | role | W / L (um) |
|---|---|---|
| XNL | diode, holds NL low | 0.6 / 0.13 |
| XPH | drives HI, gate NL | 0.9 / 0.13 |
| XPL | diode, holds NH high | 0.9 / 0.13 |
| XNH | drives LO, gate NH | 0.6 / 0.13 |

| pin | what it is |
|---|---|
| HI | drain of XPH, always 1 |
| LO | drain of XNH, always 0 |

The cell is four sites wide, 1.92 um by 3.78 um (7.26 um2), as wide as the kit's sg13g2_tiehi, which gives one constant where ours gives both.

### Power-up

`signoff sim signoff/fothar.toml tie_powerup --corner tt,ss,ff --at rise=10n,100u` and the same with `--at temp=-40,125` ramp the supply of the extracted cell from 0 V in 10 ns or 100 us and hold it for 100 us, with 5 fF on each output. With the 10 ns ramp:

| corner | temperature (C) | HI below VDD at the ramp's end (mV) | LO at the ramp's end (mV) | NL settled (mV) | NH below VDD, settled (mV) | supply power, last 10 us (pW) |
|---|---|---|---|---|---|---|
| tt | 25 | 2.50 | 0.15 | 51.7 | 24.4 | 27.90 |
| tt | -40 | 3.08 | 0.19 | 135.8 | 99.5 | 12.97 |
| tt | 125 | 2.09 | 0.13 | 2.7 | 1.0 | 51.24 |
| ss | -40 | 140.3 | 1.07 | 188.7 | 148.4 | 1.82 |
| ss | 125 | 3.84 | 0.21 | 4.6 | 0.9 | 7.09 |
| ff | -40 | 1.55 | 0.10 | 112.3 | 77.6 | 94.47 |
| ff | 125 | 1.49 | 0.10 | 2.8 | 1.3 | 350.74 |

- 100 ns after the ramp both outputs are within 0.5 uV of their rails at every corner and temperature, and they stay there.
- At ss, -40 C the supply couples NL up through XPH's gate while it rises, and the cold diode drains it slowly, so HI trails VDD by 140 mV when the ramp ends.
- With the 100 us ramp both outputs are within 0.13 uV of their rails when the ramp ends, and every node settles within 1 mV of where it does after the fast ramp.

### Leakage

The supply current is the gate current of XPH and XNH, whose gates see nearly the whole supply, returned to the rails through the diodes. Every channel has almost no voltage across it, so no subthreshold current flows from VDD to VSS. study_tie_gates places a copy of the schematic's devices, with a 0 V source in series with each output device's gate, beside the schematic cell (`signoff sim signoff/fothar.toml study_tie_gates --schematic --corner tt,ss,ff`). At tt 11.7 pA leaves XPH's gate and 13.4 pA enters XNH's, together the cell's whole 25.07 pA, and the two gates add up to the cell's current at ss and ff too. The ss corner, with the lowest supply, leaks least even at 125 C, as the kit's tie cells do.

| corner | Liberty (pW) | tie_powerup, last 10 us (pW) | sg13g2_tiehi plus sg13g2_tielo, kit Liberty (pW) |
|---|---|---|---|
| tt | 27.90 | 27.90 | 58.07 + 57.85 |
| ss | 7.09 | 7.09 | 14.34 + 12.60 |
| ff | 94.47 | 94.47 | 230.88 + 246.50 |

The Liberty figure is VDD times the supply current at the operating point of the extracted cell with its outputs open (Characterisation), and the power-up run, a transient of the same netlist, gives the same figure to 0.01%. signoff's arcs check finds no arc of the tie to simulate and so does not compare its leakage (`signoff run signoff/fothar.toml --only arcs`). Two tests stand in: tie-transient repeats the comparison with the power-up transient at tt against the committed Liberty, and tie-kit runs the characteriser's deck on the kit's sg13g2_tiehi and sg13g2_tielo, whose Liberty figures it meets within 0.2% at every corner.

## Study

The supply decision was made on the schematics, before layout; each table names the command that made it. The last table gives the same benches after extraction.

### Off-branch current

`signoff sim signoff/fothar.toml study_offratio --schematic --corner ss,ff --at temp=125 --at swing=0.45,0.475,0.5` gives the current of the lower pair's off device over the tail current, with the AND2 fed by the bias cell. The table was made with the bias cell's full replica and a fixed IREF of 10 uA, before the reference changed; the input swing is set by the bench, so the reference enters only through the tail current.

| input swing (V) | ss, 125 C | ff, 125 C |
|---|---|---|
| 0.45 | 0.49% | 0.84% |
| 0.475 | 0.28% | 0.52% |
| 0.50 | 0.16% | 0.32% |

The plan's probe gave 0.58% at 0.5 V and about 1.6% at 0.45 V at ff, 125 C; ours is 1.8 times lower at 0.5 V, with the same slope of about 118 mV per decade. The drawn lower pair is wide, so the tail node sits higher and the off device sees less gate drive. Every case meets the 1% limit, so the lower pair keeps the minimum length. The landed AND2 with its pair from the outputs to the tail gave about half these ratios; the speed study below weighs that against its delay.

### Tail current

The least tail current of all corners is at ss, -40 C, 1.08 V: 45.4 uA after extraction (table below), 91% of nominal. The plan's probe mirror fell to 85% of its 1.5 V value there.

### Speed study

The landed AND2 took 332 ps per stage at 20 fF (tt, schematic) against the 250 ps row. Its delay grew by 9.76 ps per fF of load, 0.94 times R = 0.52 V / 50 uA, so the gate is an RC stage, and the 137 ps it took with no load is 14 fF of its own load. The tail current and the swing are locked, so the levers are the own load and the shape of the load's response. We compared eight designs on the schematics. Each has its own deck, benches/study_speed_NAME.spice, whose .param line sets the sizes; benches/study_gate.inc holds the gate and a copy of the bias cell whose replica follows the design's loads, and benches/study_chain.inc the chain of ten gates through B, its delay and swing measures and the off-branch ratio of the second gate, whose lower pair is driven by the first.

| command | figures |
|---|---|
| `signoff sim signoff/fothar.toml study_speed_NAME --schematic --corner tt,ss,ff --at cload=0,10,20` | delay per stage at each load |
| `signoff sim signoff/fothar.toml study_speed_NAME --schematic --corner ss,ff --at temp=125` | off-branch ratio |
| `signoff sim signoff/fothar.toml study_speed_NAME --schematic --corner tt --samples 30` | least swing at the tenth gate |

Only the landed design keeps the pair from the outputs to the tail (positive feedback), which is not the report's low-impedance pair. Own load is the delay with no load over the slope from 0 to 20 fF at tt.

| design | triode, diode load (W / L, um) | pairs W (um) | delay at 0, 10, 20 fF, tt (ps) | own load (fF) | delay at 20 fF, ss and ff (ps) | least swing, 30 samples (V) | off-branch at 125 C, ss and ff (%) |
|---|---|---|---|---|---|---|---|
| landed, with the pair to the tail | 1 / 0.13, 2 / 0.2 | 2 | 137, 234, 332 | 14.0 | 383, 308 | 0.423 | 0.022, 0.38 |
| uncrossed (drawn) | 1 / 0.13, 2 / 0.2 | 2 | 109, 193, 278 | 13.0 | 326, 250 | 0.422 | 0.035, 0.71 |
| lean | 1 / 0.13, none | 2 | 89, 170, 254 | 10.7 | 297, 230 | 0.300 | 0.035, 0.71 |
| small | 1 / 0.13, 0.5 / 0.13 | 2 | 93, 176, 261 | 11.2 | 303, 234 | 0.345 | 0.034, 0.70 |
| peaking | 1 / 0.13, 2 / 0.2 with a 0.15 / 0.3 PMOS from drain to gate | 2 | 108, 191, 276 | 12.8 | 307, 251 | 0.425 | 0.035, 0.71 |
| medium | 1 / 0.13, 1 / 0.2 | 1.4 | 82, 172, 262 | 9.2 | 304, 237 | 0.349 | 0.087, 1.65 |
| longtriode | 1.5 / 0.25, 1 / 0.2 | 1.4 | 91, 180, 269 | 10.2 | 312, 244 | 0.400 | 0.083, 1.57 |
| narrow | 1 / 0.13, 2 / 0.2 | 1.25 | 88, 180, 272 | 9.6 | 319, 246 | 0.478 | 0.12, 2.2 |

- The pair to the tail costs 16% of the delay at 20 fF and adds nothing to the mismatch swing. Without it the off-branch ratio at ff, 125 C doubles but stays under 1%.
- Lighter loads are faster but fail the 30-sample row. The 2 / 0.2 diode is what holds the swing under mismatch.
- Peaking the diode through a PMOS gate resistor gains 1% and overshoots, so that the swing reads 0.67 V at ss. A resistor large enough for real peaking, about 20 kohm, is some 15 squares of rhigh or 75 of rppd for each output, too large for the cell.
- Pairs narrower than 2 um cut the own load to 9 to 10 fF, but steer less completely: 1.6 to 2.2% off-branch current at ff, 125 C, against 1%.
- At ss every design is 11 to 17% slower than at tt. The study's IREF is a fixed 10 uA, so the wcs resistor raises the swing there to 0.57 V, 10% above tt, and at ff the bcs resistor lowers it to 0.46 V and raises the off-branch current. The bandgap reference (Reference currents, above) has since removed both.

We take the uncrossed design: the landed loads and pairs without the pair to the tail. No design of the study reaches 250 ps at every corner while it keeps the 30-sample swing and the off-branch limit, so cascade_and2_delay stays open with its measured value.

The delay measure of the study chain agrees with the cascade_and2 bench, a deck written apart: on the landed design the review's cascade_and2 run gave 332 ps at 20 fF, tt, and study_speed_landed gives 331.9 ps. The off-branch ratio divides by the tail device's current, which with m = 4 is the whole tail: 54.25 uA, equal to the sum of the currents of the lower pair and the pair to the tail, printed once from a copy of the landed deck at ff, 125 C.

### Mismatch

`signoff sim signoff/fothar.toml cascade_and2 --schematic --corner tt --samples 30` gives a least swing at the tenth gate of 0.440 V, against the 0.40 V row, and 0.566 V at most. The same run with the bias cell's full replica, on a copy of the schematic, gives 0.446 V. The tail (8 um2 of gate), the diode loads and the lower pair were sized by this run; the lean and small rows of the speed study show what lighter loads give.

### After extraction

`signoff run signoff/fothar.toml` runs the bias and cascade benches on the extracted AND2 and bias cell, with ss on the wcs resistor and ff on the bcs resistor. The AND2 is the drawn one with its receivers; the voltage-mode AND2's figures are in The drawn AND2 against the voltage-mode AND2.

| corner | temperature | tail (uA) | bias current (uA) | swing (V) | delay per stage (ps) | swing at the tenth (V) | kept (%) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 49.8 | 83.9 | 0.516 | 298 | 0.515 | 100.4 |
| tt | 125 | 51.4 | 81.5 | 0.504 | 315 | 0.499 | 100.0 |
| ss | -40 | 45.7 | 74.9 | 0.494 | 296 | 0.493 | 100.9 |
| ss | 125 | 47.6 | 74.2 | 0.509 | 328 | 0.504 | 100.1 |
| ff | -40 | 53.7 | 93.3 | 0.534 | 310 | 0.531 | 100.0 |
| ff | 125 | 54.3 | 89.1 | 0.505 | 315 | 0.498 | 99.8 |

The swing holds at every resistor corner and the tail at every process corner, each set by its own reference (Reference currents, above). With IREF alone the tail spanned 41.7 to 58.9 uA, the bias current 70.2 to 97.3 uA and the delay 283 to 361 ps, the swing being within 3 mV of these rows (commit 8ba57c1). The tail now sits higher at ss and lower at ff, so ss is faster and ff slower than before. The 30 mismatch samples give a least swing at the tenth gate of 0.425 V (Mismatch of the swing).

The load sweep below was run on the voltage-mode AND2.

`signoff sim signoff/fothar.toml cascade_and2 --corner tt,ss,ff --at cload=0,10,20 --samples 0` repeats the load sweep on the extracted cells, each corner at its own temperature.

| load per output (fF) | tt (ps) | ss (ps) | ff (ps) | landed tt (ps) | landed ss (ps) | landed ff (ps) |
|---|---|---|---|---|---|---|
| 0 | 132 | 153 | 120 | 171 | 196 | 159 |
| 10 | 218 | 253 | 196 | 270 | 310 | 251 |
| 20 | 305 | 355 | 273 | 370 | 425 | 343 |

The sweep was run with a fixed IREF of 10 uA, before the reference changed. The landed columns are the same command on the landed layout, checked out with this bench and the present corners. Extraction adds 20 to 30 ps per stage at 20 fF to the schematic figures, from 13.5 fF of wiring in the AND2. In that run the drawn cell missed 300 ps at ss, where the wcs resistor's swing of 0.575 V was 10% above the tt swing, and at tt by 5 to 11 ps. With the bandgap reference the ss swing is back at the tt value, but the tail is 15% lower, so ss still takes 326 to 350 ps (table above).

### Mismatch of the swing

The least swing at the tenth gate over the 30 mismatch samples fell from 0.471 to 0.422 V with the half replica and the bandgap reference (commits 9970fa9 and 6179a76, voltage-mode AND2). We ran `signoff sim signoff/fothar.toml cascade_and2 --corner tt --samples 30` on both commits and on this one, and split each sample's swing into the part that the first and the tenth gate share and the rest:

| run | least (V) | mean (V) | sigma at the tenth (mV) | sigma shared with the first gate (mV) | correlation |
|---|---|---|---|---|---|
| 9970fa9, full replica | 0.471 | 0.527 | 17.9 | 18.3 | 0.83 |
| 6179a76, half replica | 0.422 | 0.518 | 29.0 | 27.4 | 0.93 |
| this commit, current-mode AND2, ITAIL | 0.425 | 0.510 | 32.7 | 25.0 | 0.76 |

Most of the spread is common to every gate of the chain, so it comes from the one bias cell and not from the gates. study_mismatch_bias (`signoff sim signoff/fothar.toml study_mismatch_bias --schematic --corner tt --at temp=25 --samples 0`) moves each bias device's threshold by 1 mV and reads one AND2's swing at its receiver. With the kit's threshold sigma (3.9 mV for NMOS and 2.2 mV for PMOS over the root of m W L in um2) the largest shares of the swing's variance are:

| device | threshold sigma (mV) | swing per threshold (mV/mV) | swing sigma (mV) | share (%) |
|---|---|---|---|---|
| XQP, replica triode load, 0.5 / 0.13 | 8.63 | -2.10 | 18.2 | 41 |
| XN3, 20 uA sink | 3.08 | 3.94 | 12.1 | 19 |
| XRT, 20 uA sink | 2.18 | -4.01 | 8.7 | 10 |
| XQT, replica tail | 1.95 | 4.02 | 7.8 | 8 |
| XN3C, 20 uA sink cascode | 8.55 | 0.76 | 6.5 | 5 |

Over all 27 devices the threshold terms add up to 28.2 mV, against the 25.0 mV that the chain's samples share. The cause of the drop is the replica's triode load XQP: at half width it has the largest threshold sigma in the cell, and the swing follows its threshold 2.1 to 1. The full replica's XQP and XQT give 24.5 mV by the same sums; the rest of the change between the two commits lies within the sampling error of 30 samples (about 13% on each sigma) and the width, length and mobility mismatch that this sweep leaves out. The drawn cells keep the 0.40 V row, so we record the cause and leave the replica as it is: a wider replica load halves its share but costs supply current (Reference currents, above).

### Loop settling

`signoff sim signoff/fothar.toml study_bias_step --schematic --at gates=1,32` powers the bias cell up with one gate, or with the load of 32, and kicks a tail with 20 uA for 1 ns. On the bias cell with the full replica and a fixed IREF, VBN and VBP settled at every corner with no ringing left (below 1 uV peak to peak 1 us after the kick). The fan-out study below repeats the kick on the present cell.

### Fan-out

`signoff sim signoff/fothar.toml study_fanout --schematic --corner tt,ss,ff --at gates=1,32,128,512 --samples 0` feeds a row of N AND2 gates from one bias cell and reads the gate at the far end. VBN and VBP run the length of the row, N times 26.40 um, as Metal2 of the least width with the figures of the kit's technology LEF (0.103 ohm/sq, 18.1 aF/um2 and 44.7 aF/um per edge, so 0.515 ohm and 93 aF per um), in eight lumped segments. VDD and VSS are ideal. The gates of a segment are one AND2 whose VBN and VBP pin currents are copied by controlled sources, because an m on a cell instance does not work under signoff (D16 in the review). Each gate's B pair is driven by a tree, its A held at 1 by a tail and its outputs read by a receiver with 10 fF on each wire; these stand for the neighbours' own tails and receivers, which the row already counts, so they run from ideal copies of the near-end VBN and VBP. The far gate's tail node takes 20 uA for 1 ns at 20 ns; from 120 ns every gate switches B at 500 MHz for 8 periods. The tail while switching is the channel current of the far gate's tail device, because its VSS lead also carries the junction charge of each edge.

Each row gives the present cells (two references, current-mode AND2) and, after the slash, the voltage-mode AND2 with IREF alone (commit d808924):

| corner | gates | tail at rest (uA) | tail while switching, least and greatest (uA) | VBN ripple (mV) | VBN mean shift (mV) | VBN kick peak (mV) | VBN ring (%) | VBP ring (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 50.60 / 50.53 | 49.13, 50.93 / 48.42, 51.41 | 2.1 / 3.5 | -0.03 / 0.01 | -1.83 / -1.77 | 0 / 0 | 72 / 57 |
| tt | 32 | 50.60 / 50.52 | 48.39, 50.99 / 47.63, 51.83 | 3.8 / 6.1 | -0.52 / 0.22 | -0.23 / -0.17 | 0 / 0.01 | 7.8 / 5.2 |
| tt | 128 | 50.60 / 50.52 | 48.32, 50.92 / 47.68, 51.82 | 3.7 / 5.9 | -0.73 / 0.29 | -0.15 / -0.12 | 0 / 0 | 6.0 / 1.8 |
| tt | 512 | 50.57 / 50.50 | 48.29, 50.90 / 47.67, 51.80 | 3.7 / 5.9 | -0.80 / 0.31 | -0.05 / -0.05 | 0 / 0 | 6.5 / 0 |
| ss | 1 | 47.58 / 43.02 | 45.57, 47.93 / 41.42, 43.93 | 3.2 / 3.9 | -0.06 / 0.04 | -3.61 / -2.87 | 0 / 0 | 56 / 46 |
| ss | 32 | 47.58 / 43.02 | 44.82, 47.95 / 40.91, 44.32 | 5.5 / 6.7 | -0.83 / 0.44 | -0.41 / -0.23 | 0 / 0 | 6.9 / 5.6 |
| ss | 128 | 47.58 / 43.02 | 44.76, 47.95 / 40.95, 44.31 | 5.5 / 6.5 | -1.08 / 0.54 | -0.28 / -0.17 | 0 / 0 | 1.4 / 2.4 |
| ss | 512 | 47.56 / 43.01 | 44.73, 47.94 / 40.94, 44.32 | 5.5 / 6.5 | -1.14 / 0.57 | -0.11 / -0.08 | 0 / 0.02 | 5.5 / 0 |
| ff | 1 | 53.67 / 59.45 | 51.70, 54.13 / 56.86, 60.54 | 2.4 / 3.5 | -0.03 / 0.00 | -1.62 / -1.47 | 0 / 0 | 72 / 62 |
| ff | 32 | 53.67 / 59.45 | 50.63, 54.26 / 55.78, 61.05 | 4.4 / 5.9 | -0.67 / 0.15 | -0.22 / -0.15 | 0.02 / 0.04 | 9.4 / 6.0 |
| ff | 128 | 53.66 / 59.44 | 50.54, 54.00 / 55.83, 61.03 | 4.1 / 5.8 | -0.96 / 0.21 | -0.14 / -0.10 | 0 / 0 | 9.8 / 1.7 |
| ff | 512 | 53.62 / 59.40 | 50.48, 53.95 / 55.81, 60.99 | 4.1 / 5.8 | -1.05 / 0.23 | -0.05 / -0.04 | 0 / 0 | 8.1 / 0.03 |

The ring is the swing against the kick's rebound that follows the rebound, because the kick's two edges leave a dip and a rebound even on a plain RC net.

- VBN does not ring at any N. VBP rings with one gate and is damped from 32 gates on by the gates' own load; what remains at 32 to 512 gates is one undershoot after the kick that decays with VBN's time constant, VBP following VBN through the replica loop.
- Each edge pulls the far tail down by 1.5 to 3.2 uA and VBN with it. While the gates switch, VBN's mean now falls by 0.5 to 1.1 mV from 32 gates on, where it rose by 0.2 to 0.6 mV with the voltage-mode AND2; the far tail node's mean falls by about 10 mV while switching, a likely cause that we have not confirmed.
- With the constant ITAIL the tail at rest meets the bias_tail row at every corner, but at ss from 32 gates on it dips to 44.7 to 44.8 uA while the gates switch, under the row's 45 uA.
- The kick decays with 19.6 ns at 32 gates, tt. An AC run gives VBN a node resistance of 8.08 kohm, and 32 tail gates of 70.2 fF, 78.6 fF of wire and 49.7 fF in the bias cell make 2.375 pF, 19.2 ns with it. At 512 gates the same figures give about 0.3 us, the time the bias nets take to recover from a disturbance.
- The runs at 2048 gates, with LibreLane's Metal2 fit and over 500 periods were made on the voltage-mode AND2 with 13.44 um gates and have not been repeated; with the wider cell the row's wire resistance has doubled, so whether the wire limits the fan-out is open (signoff/pending).

The block flow places one bias cell per 512 gates at most.

## Low-impedance pair

The MCML report's answer to wire delay and to the skew of unequal true and complement wires is a cross-coupled pair (section 5.4, figures 11 and 12): two NMOS devices in series between the loads and the tree's drains, each gated by the opposite load node. The node between the pair and the tree then has a small-signal impedance of about (1 - gm R) / gm, and the report puts the wire there. We compared, on the schematics, the drawn AND2 with two placements of that pair, several widths, and a clamp that the first reading of the chosen design called for:

| design | devices at the wire (W / L, um) | what a wire between two gates joins |
|---|---|---|
| drawn | none | the loads of one gate to the next gate's tree (voltage mode) |
| in the cell, placement (a) | pair 2 / 0.13 between the gate's own loads and tree | as drawn |
| receiver, placement (b) | pair 2, 2.5 or 3 / 0.13, with the loads, at the receiving gate's inputs (the report's figure 25) | one gate's tree drains to the next gate's pair (current mode) |
| receiver with clamp (chosen) | pair 3 / 0.13 and a clamp 0.5 / 0.13 beside each pair device, gated at VDD | as placement (b) |
| clamp alone | clamp 3.5 / 0.13, no pair: a common-gate receiver | as placement (b) |

The tree, loads and tail are the drawn AND2's in every design. For the receiver designs the bias cell is a copy of fothar_mcml_bias_1 whose half-gate replica carries a device of half the pair and clamp width, gated at VDD, because the on branch's pair device is gated by the high load node. Every run had the bias cell of the time with IREF alone, so the tail follows rppd (Reference currents).

### Benches

benches/study_pair.inc holds the receiver (loads, pair and clamp), the tree, the gate with the pair inside, the bias copy and one chain stage for each placement. `place` selects the placement, `pair_w` and `clamp_w` the widths. In placement (b) a stage is a tree, its two wires and the next gate's receiver, so that every design is timed between the same voltage nodes: the differential voltages at successive gates' tree inputs.

| deck | what it prints |
|---|---|
| study_pair_drawn, study_pair_cell, study_pair_input (with study_pair_chain.inc) | ten gates through A (`through_a=1`) or B: delay per stage over stages 2 to 9, swing at the tenth (half its peak-to-peak differential), kept share, the off-branch ratio of gate 2, the voltage across each conducting device of gate 2 less its saturation voltage, and the sixth stage's rise and fall delay with `extra_true` and `extra_complement` fF more on its two wires |
| study_pair_sweep_drawn, _cell, _input (with study_pair_sweep.inc) | the first gate's differential input swept from -0.5 to 0.5 V in 500 ns and back, the input at which the output crosses zero each way, and their difference (hysteresis) |
| study_pair_fanout | placement (b) only: a net with two receivers (`fanout=1`), a fan-out cell of two or four outputs (`fanout=2`, `4`), a clock net to eight flip-flop clock inputs (`fanout=8`) |
| study_pair_and2 | the chosen AND2 written out (study_pair_and2.inc) with its ties, eleven in a chain through B, the tail's budget, and the slow sweep (`sweep=1`) |
| study_pair_levels, study_pair_forced | the chosen AND2's pins read and driven as a voltage-mode check would (What signoff can judge, below) |

Every figure below was printed by these commands, each with `--schematic --corner tt,ss,ff --at temp=-40,125` added. DESIGN is drawn, cell or input; the receiver designs add `--at pair_w=W --at clamp_w=C` to the input decks (2, 2.5 or 3 and 0; 3 and 0.5; 0 and 3.5).

| figures | command |
|---|---|
| load sweep, swing, off-branch ratio, headroom | `signoff sim signoff/fothar.toml study_pair_DESIGN --at cload=0,10,20,40,100 --at through_a=0,1 --samples 0` (the clamp alone through B only) |
| pair width beside the clamp | `signoff sim signoff/fothar.toml study_pair_input --at cload=20 --at through_a=0 --at pair_w=2,2.5,4 --at clamp_w=0.5 --samples 0` |
| skew | `signoff sim signoff/fothar.toml study_pair_DESIGN --at cload=10 --at extra_true=0,5,10 --at extra_complement=0,5,10 --samples 0` |
| 30-sample swing | `signoff sim signoff/fothar.toml study_pair_DESIGN --at cload=20 --at through_a=0 --samples 30` (through A, `--at through_a=1`, for the drawn gate, the 2.5 um pair alone and the chosen receiver), and `signoff sim signoff/fothar.toml study_pair_and2 --at sweep=0 --samples 30` |
| hysteresis | `signoff sim signoff/fothar.toml study_pair_sweep_DESIGN --at through_a=0,1 --samples 0`, with `--at pair_w=1,1.5,2,2.5,3,4` for the cell and input decks without clamp; `--at through_a=0 --samples 30` for mismatch, and `signoff sim signoff/fothar.toml study_pair_and2 --at sweep=1 --samples 30` |
| fan-out | `signoff sim signoff/fothar.toml study_pair_fanout --at fanout=1,2,4,8 --samples 0`, with `--at pair_w=2,2.5` and with `--at pair_w=3 --at clamp_w=0.5` |
| chosen AND2 | `signoff sim signoff/fothar.toml study_pair_and2 --at sweep=0,1` |
| pins | `signoff sim signoff/fothar.toml study_pair_levels` and `study_pair_forced` |

### Delay against wire load

Delay per stage in ps, through B / through A, with the load on each wire:

| corner | load (fF) | drawn | in the cell, 2 um | receiver, 2 um | receiver, 2.5 um | receiver, 3 um | receiver with clamp (chosen) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0 | 106 / 68 | 187 / 168 | 187 / 168 | 199 / 177 | 212 / 188 | 225 / 200 |
| tt, -40 C | 10 | 187 / 137 | 349 / 302 | 209 / 195 | 221 / 205 | 233 / 216 | 250 / 228 |
| tt, -40 C | 20 | 270 / 212 | 565 / 483 | 238 / 225 | 251 / 236 | 263 / 247 | 278 / 258 |
| tt, -40 C | 40 | 436 / 365 | 1056 / 924 | 288 / 277 | 303 / 290 | 317 / 303 | 335 / 316 |
| tt, -40 C | 100 | 932 / 822 | 2608 / 2393 | 410 / 400 | 428 / 418 | 447 / 435 | 484 / 466 |
| tt, 125 C | 0 | 113 / 74 | 215 / 190 | 215 / 190 | 225 / 198 | 237 / 209 | 242 / 216 |
| tt, 125 C | 10 | 197 / 146 | 395 / 340 | 223 / 209 | 234 / 219 | 247 / 230 | 270 / 248 |
| tt, 125 C | 20 | 281 / 221 | 600 / 518 | 250 / 239 | 264 / 252 | 277 / 264 | 302 / 282 |
| tt, 125 C | 40 | 450 / 373 | 1034 / 911 | 302 / 295 | 319 / 311 | 335 / 325 | 369 / 351 |
| tt, 125 C | 100 | 956 / 829 | 2353 / 2141 | 431 / 434 | 456 / 456 | 479 / 476 | 547 / 533 |
| ss, -40 C | 0 | 115 / 73 | 201 / 180 | 201 / 180 | 213 / 190 | 227 / 200 | 242 / 214 |
| ss, -40 C | 10 | 205 / 149 | 383 / 325 | 224 / 209 | 237 / 220 | 250 / 231 | 266 / 243 |
| ss, -40 C | 20 | 296 / 231 | 628 / 524 | 253 / 240 | 267 / 252 | 281 / 264 | 294 / 274 |
| ss, -40 C | 40 | 478 / 399 | 1177 / 1009 | 306 / 294 | 322 / 308 | 337 / 322 | 352 / 334 |
| ss, -40 C | 100 | 1024 / 902 | 2901 / 2609 | 430 / 420 | 450 / 439 | 470 / 458 | 505 / 486 |
| ss, 125 C | 0 | 127 / 82 | 234 / 211 | 234 / 211 | 245 / 219 | 258 / 230 | 270 / 240 |
| ss, 125 C | 10 | 223 / 164 | 426 / 373 | 254 / 237 | 267 / 248 | 280 / 260 | 300 / 275 |
| ss, 125 C | 20 | 320 / 250 | 660 / 572 | 287 / 272 | 301 / 285 | 316 / 298 | 335 / 311 |
| ss, 125 C | 40 | 515 / 426 | 1167 / 1026 | 348 / 335 | 364 / 350 | 381 / 365 | 407 / 385 |
| ss, 125 C | 100 | 1098 / 954 | 2723 / 2473 | 498 / 490 | 521 / 511 | 543 / 531 | 597 / 577 |
| ff, -40 C | 0 | 96 / 63 | 175 / 159 | 175 / 159 | 186 / 168 | 198 / 177 | 211 / 188 |
| ff, -40 C | 10 | 169 / 125 | 316 / 280 | 198 / 185 | 209 / 194 | 220 / 204 | 236 / 215 |
| ff, -40 C | 20 | 243 / 192 | 498 / 437 | 226 / 214 | 238 / 224 | 250 / 235 | 263 / 244 |
| ff, -40 C | 40 | 391 / 329 | 906 / 806 | 277 / 266 | 290 / 278 | 304 / 290 | 319 / 301 |
| ff, -40 C | 100 | 833 / 740 | 2182 / 2006 | 400 / 391 | 417 / 406 | 433 / 422 | 467 / 449 |
| ff, 125 C | 0 | 101 / 68 | 207 / 181 | 207 / 181 | 213 / 187 | 223 / 196 | 221 / 198 |
| ff, 125 C | 10 | 174 / 131 | 371 / 319 | 206 / 191 | 214 / 199 | 225 / 210 | 246 / 227 |
| ff, 125 C | 20 | 248 / 196 | 552 / 478 | 224 / 216 | 235 / 227 | 248 / 239 | 276 / 260 |
| ff, 125 C | 40 | 394 / 328 | 924 / 815 | 265 / 264 | 281 / 279 | 297 / 293 | 337 / 324 |
| ff, 125 C | 100 | 833 / 726 | 2050 / 1858 | 374 / 387 | 401 / 410 | 424 / 431 | 503 / 496 |

From no load to 100 fF the delay grows by 6.6 to 9.7 ps per fF as drawn, 16.8 to 27.0 with the pair in the cell, 1.7 to 3.0 with the pair alone at the receiver and 2.6 to 3.4 with the chosen receiver, over every corner, temperature and input. With no load the two placements without clamp are one circuit.

- In the cell the pair doubles the delay (F4b): it shields only the tree's drains, which carry no wire, and every edge waits for the tree's drain to fall a gate-source voltage below the low load node before the pair switches.
- At the receiver the wire hangs on the node that the pair holds, and the delay per fF falls to about a third of the drawn gate's. With light loads the receiver designs are slower than the drawn gate: the chosen one by 61 to 111 ps at 10 fF and by -1 to 63 ps at 20 fF. From 40 fF on it is faster at every corner, and at 100 fF it takes 49 to 68% of the drawn gate's delay.
- The clamp alone (3.5 um, as wide as the chosen pair and clamp together) takes 200 to 272 ps at 20 fF through B, 59 to 64 ps less than the chosen receiver, and grows by 3.1 to 4.5 ps per fF against 2.6 to 3.3. The cross-coupled pair lowers the growth with load by about a quarter, the effect the report claims for it, and makes up for its own delay only from about 100 fF (D24).
- The cascade_and2_delay row (250 ps at 20 fF, through B) is met by no design at every corner. The chosen receiver gives 263 to 335 ps, the drawn gate 243 to 320.

### Hysteresis

Largest hysteresis of A and B in mV from the slow sweep on nominal devices; the plan's bound is 100 mV of differential input:

| design | pair W (um) | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|---|
| drawn | - | 1 | 1 | 1 | 1 | 1 | 1 |
| in the cell | 1 | 83 | 137 | 1 | 7 | 338 | 265 |
| in the cell | 1.5 | 1 | 20 | 1 | 2 | 199 | 112 |
| in the cell | 2 | 1 | 3 | 1 | 2 | 119 | 41 |
| in the cell | 2.5 | 1 | 3 | 1 | 2 | 66 | 11 |
| in the cell | 3 | 1 | 2 | 1 | 2 | 29 | 5 |
| in the cell | 4 | 1 | 2 | 1 | 2 | 2 | 4 |
| receiver | 1 | 66 | 118 | 0 | 1 | 325 | 247 |
| receiver | 1.5 | -1 | 2 | 0 | 0 | 185 | 95 |
| receiver | 2 | 0 | 0 | 0 | 0 | 106 | 23 |
| receiver | 2.5 | 0 | 0 | 0 | 0 | 53 | 1 |
| receiver | 3 | 0 | 0 | 0 | 0 | 16 | 1 |
| receiver | 4 | 0 | 1 | 0 | 1 | 0 | 1 |
| receiver with clamp 0.5 um | 3 | 0 | 1 | 0 | 1 | 1 | 1 |

Figures of about 1 mV are the sweep's own lag. Near the switching point the receiver regenerates slowly, so the sweep reads a little high: at ff, -40 C with the 2.5 um pair and no clamp, the same deck with a ramp ten times slower gives 40 mV against 53 mV, and an ngspice DC sweep downwards (the same run deck with `dc` in place of the ramp) leaves its branch at -17.8 mV against -19.7 mV on the slow ramp. The figures are therefore upper bounds.

Without the clamp the pair is a large-signal switch (F4a). An idle wire sits a threshold below the low load node that gates its pair device, which is level with the tree's common source, so the tree cannot draw on that wire until its input has moved well past balance. A weaker pair needs more input, and nominal devices at ff, -40 C, where the tail is largest, need 2.5 um to stay within the bound. Under mismatch the margin goes, in both placements (30 samples through B; the samples over 100 mV, and the largest hysteresis in mV):

| design | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|
| drawn | 0, 2 | 0, 2 | 0, 1 | 0, 2 | 0, 3 | 0, 2 |
| in the cell, 2.5 um | 3, 269 | 2, 139 | 0, 41 | 0, 41 | 20, 429 | 5, 213 |
| receiver, 2.5 um | 8, 205 | 1, 121 | 0, 0 | 0, 10 | 18, 339 | 3, 198 |
| receiver with clamp (chosen) | 0, 0.6 | 0, 1.2 | 0, 0.5 | 0, 0.8 | 0, 0.9 | 0, 2.1 |
| chosen AND2 (study_pair_and2) | 0, 0.6 | 0, 1.7 | 0, 0.6 | 0, 0.9 | 0, 1.4 | 0, 2.1 |

The clamp holds an idle wire a threshold below VDD instead, so the tree always has drain voltage to start on, and the hysteresis of the chosen receiver stays within 2.1 mV in every sample at every corner. A pull-up bleed of 1 to 2 uA on each wire, tried on a one-off copy of the deck that is not kept, also cleared the nominal hysteresis but left up to 286 mV under mismatch, and a wider pair alone left 288 mV at 3 um; neither is kept.

### Swing, off-branch current and headroom

Swing at the tenth gate in V with 20 fF on each wire, through B / through A:

| corner | drawn | in the cell, 2 um | receiver, 2 um | receiver, 2.5 um | receiver, 3 um | receiver with clamp (chosen) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.510 / 0.510 | 0.507 / 0.507 | 0.552 / 0.552 | 0.546 / 0.548 | 0.540 / 0.543 | 0.508 / 0.508 |
| tt, 125 C | 0.498 / 0.498 | 0.498 / 0.498 | 0.553 / 0.549 | 0.544 / 0.543 | 0.537 / 0.537 | 0.495 / 0.496 |
| ss, -40 C | 0.489 / 0.491 | 0.480 / 0.480 | 0.523 / 0.525 | 0.516 / 0.519 | 0.509 / 0.513 | 0.487 / 0.486 |
| ss, 125 C | 0.500 / 0.500 | 0.501 / 0.501 | 0.546 / 0.545 | 0.540 / 0.540 | 0.534 / 0.535 | 0.497 / 0.498 |
| ff, -40 C | 0.525 / 0.525 | 0.525 / 0.525 | 0.575 / 0.575 | 0.570 / 0.571 | 0.565 / 0.567 | 0.525 / 0.525 |
| ff, 125 C | 0.498 / 0.499 | 0.498 / 0.500 | 0.557 / 0.553 | 0.548 / 0.546 | 0.540 / 0.539 | 0.495 / 0.497 |

Every design keeps 99.2% or more of the first gate's swing at nominal. At the receiver without clamp the peak-to-peak swing includes an overshoot of the receiver's output, because the pair device conducts more than the tail while it recharges the wire that the tree has just pulled down; the settled levels are those of the drawn gate (0.50 V at tt in the slow sweep). The clamp keeps an idle wire high, so the tree pulls it down by less and the overshoot is gone.

Least swing at the tenth gate in V over 30 mismatch samples, 20 fF on each wire, through B (the plan's bound is 0.40 V, which the specification judges at tt, 25 C):

| corner | drawn | in the cell, 2 um | receiver, 2 um | receiver, 2.5 um | receiver with clamp (chosen) | chosen AND2 (study_pair_and2) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.449 | 0.391 | 0.467 | 0.458 | 0.418 | 0.404 |
| tt, 125 C | 0.458 | 0.454 | 0.527 | 0.516 | 0.430 | 0.459 |
| ss, -40 C | 0.391 | 0.333 | 0.425 | 0.414 | 0.360 | 0.355 |
| ss, 125 C | 0.463 | 0.449 | 0.512 | 0.503 | 0.433 | 0.456 |
| ff, -40 C | 0.475 | 0.443 | 0.504 | 0.497 | 0.456 | 0.452 |
| ff, 125 C | 0.456 | 0.458 | 0.535 | 0.525 | 0.434 | 0.462 |

Through A the same run gives, for three of the designs (the pair in the cell and the 2 um pair were not run through A under mismatch):

| corner | drawn | receiver, 2.5 um | receiver with clamp (chosen) |
|---|---|---|---|
| tt, -40 C | 0.435 | 0.479 | 0.427 |
| tt, 125 C | 0.465 | 0.515 | 0.447 |
| ss, -40 C | 0.360 | 0.446 | 0.386 |
| ss, 125 C | 0.455 | 0.509 | 0.450 |
| ff, -40 C | 0.471 | 0.509 | 0.461 |
| ff, 125 C | 0.463 | 0.521 | 0.451 |

At ss, -40 C the drawn gate and the chosen designs miss 0.40 V: 0.391 V as drawn, 0.360 V with the chosen receiver and 0.355 V in the chosen AND2 with its ties on A through B, and 0.360 and 0.386 V through A. The specification judges the row at tt, 25 C, where the chosen AND2 keeps 0.447 V against 0.440 V as drawn (Mismatch); the miss at ss, -40 C stays open as review:mismatch_swing_cold. The pair alone reads higher because its overshoot enters the peak-to-peak swing.

Off-branch ratio (lower pair through B / upper pair through A) at 125 C, and the tail node on the on-state and at its lowest while the chain switches, at ss and 1.08 V:

| design | ratio, ss, 125 C (%) | ratio, ff, 125 C (%) | tail node, ss, -40 C, on-state / least (V) | tail node, ss, 125 C, on-state / least (V) | least tail while switching, ss (uA) |
|---|---|---|---|---|---|
| drawn | 0.11 / 0.02 | 0.45 / 0.10 | 0.274 / 0.226 | 0.313 / 0.269 | 41.1 |
| in the cell, 2 um | 0.13 / 0.03 | 0.57 / 0.13 | 0.232 / 0.120 | 0.265 / 0.158 | 36.4 |
| receiver, 2 um | 0.13 / 0.03 | 0.57 / 0.13 | 0.232 / 0.168 | 0.265 / 0.194 | 39.2 |
| receiver, 2.5 um | 0.11 / 0.02 | 0.45 / 0.10 | 0.241 / 0.176 | 0.276 / 0.204 | 39.7 |
| receiver, 3 um | 0.09 / 0.02 | 0.38 / 0.08 | 0.247 / 0.181 | 0.283 / 0.210 | 39.9 |
| receiver with clamp (chosen) | 0.20 / 0.04 | 0.83 / 0.18 | 0.249 / 0.215 | 0.285 / 0.251 | 40.9 |

The clamp raises the off-branch ratio. The lower pair's off device now sees the idle wire's level, a threshold below VDD, on its drain instead of a few tens of mV, and its drain-induced leakage doubles it (0.45% to 0.97% at ff, 125 C with the 2.5 um pair). A wider pair lowers it again (clamp 0.5 um, 20 fF):

| pair W (um) | delay per stage at 20 fF, through B (ps) | off-branch ratio, ff, 125 C (%) |
|---|---|---|
| 2 | 239 to 304 | 1.20 |
| 2.5 | 251 to 320 | 0.97 |
| 3 | 263 to 335 | 0.83 |
| 4 | 288 to 366 | 0.68 |

Each device's drain-source voltage less its saturation voltage, in mV, on the conducting path of gate 2 at the operating point, ss, 1.08 V (a negative figure is a device in triode, as the pairs, clamp and added device are meant to be):

| design | temperature | tail | lower pair | added device | pair | clamp | load |
|---|---|---|---|---|---|---|---|
| drawn | -40 C | 116 | -159 | 80 | - | - | 194 |
| drawn | 125 C | 65 | -194 | -31 | - | - | 154 |
| in the cell, 2 um | -40 C | 74 | -205 | -158 | 79 | - | 197 |
| in the cell, 2 um | 125 C | 16 | -242 | -194 | -33 | - | 159 |
| receiver, 2 um | -40 C | 74 | -205 | -158 | 79 | - | 197 |
| receiver, 2 um | 125 C | 16 | -242 | -194 | -33 | - | 159 |
| receiver, 2.5 um | -40 C | 83 | -197 | -141 | 69 | - | 196 |
| receiver, 2.5 um | 125 C | 27 | -233 | -176 | -45 | - | 157 |
| receiver, 3 um | -40 C | 89 | -191 | -127 | 61 | - | 196 |
| receiver, 3 um | 125 C | 34 | -226 | -163 | -55 | - | 157 |
| receiver with clamp (chosen) | -40 C | 91 | -189 | -122 | 60 | 73 | 194 |
| receiver with clamp (chosen) | 125 C | 37 | -223 | -157 | -58 | -49 | 155 |

With the chosen receiver the pair and clamp take 0.11 to 0.22 V of the stack, and at ss the on-state tail node falls from 0.274 to 0.249 V at -40 C and from 0.313 to 0.285 V at 125 C (F4d). The tail stays saturated on the on-state at both temperatures. While the chain switches at ss, 125 C the tail node falls to 0.251 V, level with the tail's 0.249 V saturation voltage at the operating point, and the tail to 41.6 uA against 42.1 uA as drawn; the pair alone at 2.5 um took it to 0.204 V and 39.7 uA. This comes on top of the present reference's 43 uA at ss and is part of the tail budget that the constant tail reference must cover.

### Skew of unequal wires

The sixth stage with 10 fF on its true wire and 20 fF on its complement (10/20), the other way round (20/10), and with equal wires, 10 fF on every other wire; rise / fall delay of that stage in ps, and the largest change of an unequal case from the equal wires of the same total (15/15):

| design | corner | 10/10 | 15/15 | 20/20 | 10/20 | 20/10 | largest change (ps) |
|---|---|---|---|---|---|---|---|
| drawn | tt, -40 C | 189 / 187 | 226 / 224 | 263 / 262 | 210 / 233 | 232 / 206 | 18 |
| drawn | tt, 125 C | 197 / 196 | 233 / 233 | 269 / 269 | 223 / 235 | 233 / 220 | 13 |
| drawn | ss, -40 C | 208 / 204 | 250 / 247 | 291 / 289 | 230 / 260 | 259 / 225 | 22 |
| drawn | ss, 125 C | 224 / 222 | 267 / 265 | 309 / 308 | 252 / 272 | 270 / 248 | 18 |
| drawn | ff, -40 C | 170 / 169 | 202 / 202 | 235 / 234 | 192 / 205 | 203 / 189 | 13 |
| drawn | ff, 125 C | 174 / 174 | 205 / 205 | 236 / 236 | 199 / 204 | 202 / 197 | 8 |
| in the cell, 2 um | tt, -40 C | 353 / 350 | 408 / 404 | 462 / 457 | 376 / 428 | 434 / 372 | 32 |
| in the cell, 2 um | tt, 125 C | 401 / 391 | 459 / 448 | 517 / 503 | 429 / 467 | 480 / 419 | 30 |
| in the cell, 2 um | ss, -40 C | 389 / 386 | 452 / 449 | 513 / 509 | 412 / 480 | 485 / 409 | 40 |
| in the cell, 2 um | ss, 125 C | 430 / 426 | 494 / 488 | 556 / 548 | 458 / 514 | 521 / 453 | 36 |
| in the cell, 2 um | ff, -40 C | 319 / 314 | 368 / 361 | 416 / 408 | 343 / 378 | 386 / 337 | 25 |
| in the cell, 2 um | ff, 125 C | 378 / 365 | 432 / 416 | 486 / 467 | 406 / 431 | 449 / 392 | 26 |
| receiver, 2.5 um | tt, -40 C | 221 / 221 | 236 / 237 | 252 / 253 | 234 / 237 | 236 / 234 | 3 |
| receiver, 2.5 um | tt, 125 C | 235 / 233 | 250 / 248 | 266 / 265 | 246 / 248 | 250 / 245 | 3 |
| receiver, 2.5 um | ss, -40 C | 236 / 237 | 253 / 254 | 269 / 270 | 250 / 254 | 253 / 250 | 3 |
| receiver, 2.5 um | ss, 125 C | 266 / 266 | 284 / 285 | 303 / 303 | 280 / 286 | 286 / 280 | 4 |
| receiver, 2.5 um | ff, -40 C | 209 / 209 | 224 / 225 | 239 / 240 | 222 / 224 | 223 / 222 | 3 |
| receiver, 2.5 um | ff, 125 C | 215 / 212 | 226 / 223 | 239 / 236 | 223 / 224 | 227 / 220 | 3 |
| receiver with clamp (chosen) | tt, -40 C | 249 / 250 | 265 / 266 | 280 / 281 | 266 / 262 | 261 / 267 | 4 |
| receiver with clamp (chosen) | tt, 125 C | 270 / 270 | 288 / 288 | 306 / 306 | 290 / 282 | 282 / 290 | 6 |
| receiver with clamp (chosen) | ss, -40 C | 266 / 266 | 282 / 283 | 298 / 299 | 283 / 280 | 279 / 283 | 3 |
| receiver with clamp (chosen) | ss, 125 C | 300 / 300 | 319 / 320 | 338 / 339 | 321 / 315 | 314 / 321 | 5 |
| receiver with clamp (chosen) | ff, -40 C | 235 / 236 | 250 / 251 | 265 / 266 | 252 / 247 | 246 / 253 | 5 |
| receiver with clamp (chosen) | ff, 125 C | 246 / 246 | 263 / 262 | 280 / 279 | 266 / 256 | 257 / 265 | 6 |

With equal wires the sixth stage's mean of rise and fall lies within 4.3 ps of the chain's mean delay at 10 fF in every run, so the stage measure agrees with the chain's. As drawn, 10 fF of imbalance moves an edge by up to 22 ps, and with the pair in the cell by up to 40 ps. At the receiver the unequal wires cost at most 6 ps against equal ones of the same total, with the pair alone or with the clamp: the delay follows the mean of the two wires, as the report argues.

### Fan-out at the receiver

In placement (b) a tail's current divides between the receivers on its net. Least swing of the sinks in V, delay from the driving tree's input to the sinks' receiver outputs in ps (both edges, every sink), 20 fF on each wire, chosen receiver:

| corner | two receivers: swing, one stage later (V) | fan-out of two: swing (V), delay (ps) | fan-out of four: swing (V), delay (ps) | clock to eight: swing (V), delay (ps) |
|---|---|---|---|---|
| tt, -40 C | 0.123, 0.163 | 0.518, 557 to 558 | 0.517, 616 to 617 | 0.518, 910 to 911 |
| tt, 125 C | 0.161, 0.260 | 0.505, 607 to 607 | 0.505, 669 to 669 | 0.505, 986 to 986 |
| ss, -40 C | 0.109, 0.126 | 0.502, 594 to 594 | 0.503, 657 to 658 | 0.505, 976 to 976 |
| ss, 125 C | 0.142, 0.217 | 0.510, 670 to 671 | 0.510, 738 to 738 | 0.510, 1088 to 1089 |
| ff, -40 C | 0.147, 0.285 | 0.532, 526 to 527 | 0.531, 582 to 584 | 0.531, 858 to 859 |
| ff, 125 C | 0.191, 0.298 | 0.505, 557 to 557 | 0.505, 615 to 616 | 0.505, 906 to 906 |

- Two receivers on one net keep 0.11 to 0.19 V and 0.13 to 0.30 V one stage later: the signal is lost, as F4c found. With the 2 um pair alone our figures are within 6% of that review's own runs (0.137 V at tt, 25 C against 0.1365 V here, and 0.149 and 0.206 V at ss and ff, 125 C against 0.145 and 0.195 V).
- A fan-out cell (one receiver, and one pair with its own 50 uA tail for each output) restores the full swing at two and at four outputs. From the driving tree to the sinks is two stages, 526 to 671 ps for two outputs and 582 to 738 ps for four.
- A clock net to eight flip-flop clock inputs (each a receiver on the clock pairs of two latches) from a fan-out cell of two feeding two of four keeps 0.50 V or more at every sink. It is three stages, 858 to 1089 ps, and its sinks lie within 1 ps of each other with equal wires on nominal devices. Under mismatch (30 samples at tt and ff, -40 C, `--corner tt,ff --at temp=-40 --at fanout=8 --at pair_w=3 --at clamp_w=0.5 --samples 30`) the sinks spread over 28 to 130 ps and the least sink swing falls to 0.35 V (P5).

### Choice

We place the pair at the receiving gate's inputs, 3 / 0.13 um, with a 0.5 / 0.13 um clamp gated at VDD beside each pair device, and keep the drawn loads, tree and tail:

- Of the designs that carry the report's pair, only this one works: the pair alone latches under mismatch in either placement (Hysteresis), and the pair in the cell doubles the delay and the growth with load and buys nothing, so placement (a) is rejected.
- Its delay and skew depend little on the wire: 2.6 to 3.4 ps per fF and at most 6 ps from 10 fF of imbalance, against 6.6 to 9.7 ps per fF and 22 ps as drawn. A routed block's wires are what the user's chips will have.
- The clamp doubles the off-branch current; a 3 um pair brings it back to 0.83% at ff, 125 C, against the 1% limit, where 2.5 um gives 0.97% and 2 um 1.20%. 3 um costs 12 to 15 ps per stage at 20 fF against 2.5 um.
- The cost is a net discipline: every MCML net has one sink and fan-out cells serve the rest, the clock included.

cascade_and2_delay stays open: the chosen gate takes 263 to 335 ps at 20 fF, slower than the drawn gate's 243 to 320 ps at that load and faster from 40 fF on. bias_tail stayed open until the constant tail reference (Reference currents).

### The chosen AND2

study_pair_and2.inc holds the AND2 as the layout now carries it: a receiver on A and one on B (each XP 1 / 0.13 triode loads on VBP, XD 2 / 0.2 diode loads, XX 3 / 0.13 pair devices from the load node to the pin and XK 0.5 / 0.13 clamps gated at VDD beside them), the drawn tree on the receivers' outputs, and the 4 x 2 / 1 tail. The bias replica is pair_bias with a 1.75 / 0.13 device. study_pair_and2 chains eleven of them through B, each with a tie on A, and times the ten gates between their B receivers' outputs:

| corner | delay per stage (ps) | swing at the tenth (V) | kept (%) | hysteresis (mV) | off-branch ratio (%) |
|---|---|---|---|---|---|
| tt, -40 C | 278 | 0.507 | 100.3 | 0.5 | 0.010 |
| tt, 125 C | 303 | 0.495 | 100.1 | 0.7 | 0.485 |
| ss, -40 C | 294 | 0.483 | 100.9 | 0.5 | 0.004 |
| ss, 125 C | 335 | 0.497 | 100.2 | 0.6 | 0.199 |
| ff, -40 C | 264 | 0.524 | 100.0 | 0.5 | 0.015 |
| ff, 125 C | 277 | 0.495 | 100.0 | 0.9 | 0.831 |

The swing rows hold at every corner and temperature on nominal devices, and the hysteresis stays within 1 mV. Over 30 mismatch samples its least swing at the tenth gate is 0.355 to 0.462 V over the corners (30-sample table above) and 0.447 V at tt, 25 C, and its hysteresis stays within 2.1 mV.

The tail's budget is measured on the operating point of gate 2, whose current runs from VDD through the third gate's B receiver, the wire and gate 2's added device and lower pair:

| corner | load (V) | pair and clamp (V) | added device (V) | lower pair (V) | tail (V) | tail less its saturation voltage (mV) | tail node while switching, least (V) | tail while switching, least (uA) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.507 | 0.174 | 0.088 | 0.054 | 0.377 | 214 | 0.340 | 48.9 |
| tt, 125 C | 0.497 | 0.129 | 0.095 | 0.061 | 0.418 | 162 | 0.381 | 49.2 |
| ss, -40 C | 0.481 | 0.216 | 0.084 | 0.050 | 0.249 | 91 | 0.216 | 40.9 |
| ss, 125 C | 0.499 | 0.146 | 0.092 | 0.058 | 0.285 | 37 | 0.251 | 41.6 |
| ff, -40 C | 0.524 | 0.136 | 0.090 | 0.057 | 0.512 | 344 | 0.468 | 58.0 |
| ff, 125 C | 0.498 | 0.111 | 0.096 | 0.065 | 0.551 | 288 | 0.511 | 57.4 |

The five voltages of each row add up to VDD within 1 mV. The saturation voltage is the model's; on this deck with the pair alone (commit 8e0c566) at ss, -40 C it was 0.158 V for the tail, against a gate overdrive of 0.155 V (0.494 V less a 0.338 V threshold, printed from the same operating point).

### Current-mode nets

With the pair at the receiver, every MCML logic cell owns a receiver for each of its input pairs, and its output pins are its tree's drains.

| pin | what it is | state |
|---|---|---|
| A, A_N (each input pair) | the source of one of the receiver's pair devices and clamps; the driving cell's tail current leaves the cell here | A is 1 while the current leaves through A_N |
| Y, Y_N (each output pair) | a drain of the tree; the cell's own tail current enters here | Y is 1 while the current enters through Y_N |
| VBN, VBP | bias, as now | |

- An output pair feeds exactly one input pair. A net of more sinks gets a fan-out cell, which the block generator writes into the netlist, the clock included. Two sinks on one net lose the signal (Fan-out at the receiver).
- An unused output pair goes to VDD on both pins, so its tail still flows. An input pair is never left open: a constant comes from fothar_mcml_tie_1, which in this placement is one tail on the wire that must carry the current.
- The wire that carries the current sits 0.61 to 0.71 V below VDD, and the idle wire, held by its clamp, 0.29 to 0.41 V below VDD (study_pair_levels over every corner, state and temperature). The wires therefore carry a voltage swing of 0.25 to 0.39 V as well as the current, and the carrying wire is always the lower.
- A cell's supply current is its own tails; the receivers' loads carry the driving cell's tail. Leakage and power stay booked with the cell that owns the tail, as now.
- Fan-out cells: fothar_mcml_fanout2_1 (drawn) and fothar_mcml_fanout4_1 (not yet), one receiver and one pair with its own 50 uA tail for each output pair (Y1, Y1_N to Y4, Y4_N).

The Liberty describes the pins as follows.

- Output pins carry `max_fanout : 1` and input pins `fanout_load : 1`, so that a timer flags any net of two sinks. max_capacitance is the table's largest net capacitance.
- Arcs are timed at receivers' load nodes, from the cell's own receiver through its output wire to the receiver it feeds, so each arc holds the wire's delay; the tables' load index is the output net's whole capacitance, wire and receiving pin, as a timer reads it (Characterisation).
- Input capacitance is what the wire sees at the pin, from an AC run. Leakage is VDD times the cell's own tails in each state.

The block flow writes fan-out cells where a net has more than one sink, ties unused outputs to VDD, routes each pair as two signal nets with no buffering or resizing, and places one bias cell per 512 gates at most (Fan-out).

### What signoff can judge

signoff's drawn checks (drc, lvs, pex, lef, abutment, original, routed) judge such cells as now. Its logic and arcs checks drive every input pin from an ideal source between the two `levels` and read the outputs as voltages between a highest 0 and a lowest 1, and a current-mode cell must reach such a stated swing at its pins. signoff's models checks need a drawn cell with Liberty, so we tried both halves on the chosen AND2's schematic with `signoff sim`:

- Reading (study_pair_levels: inputs drawn by tails as in a block, outputs into a receiver). The receiver behind the outputs tells every state right at every corner (0.48 to 0.52 V of differential output). At the output pins the carrying wire sits 0.609 V or more below VDD and the idle wire 0.410 V or less below it over every corner, state and temperature, so `levels` of VDD less 0.6 V (highest 0) and VDD less 0.42 V (lowest 1) separate the states, with about 10 mV to spare at each.
- Driving (study_pair_forced: each input wire forced to VDD less 0.69 V while it would carry the current and to VDD less 0.3 V while idle). The AND2 gives every state right at every corner. The forced pins carry 40 to 81 uA where a driving tail carries 42 to 60 uA, because a voltage source on a low-impedance pin sets its current, so these levels serve the logic check but not the timing of a real net.
- Without the clamp the idle wire floated within 7 to 72 mV of the carrying one, and which of them was higher changed with temperature; the same two decks at commit 8e0c566, on the 2.5 um pair alone, found no levels that told the states apart and wrong outputs from forced pins at ss and ff.

On the drawn AND2, XOR2 and fan-out cell (signoff/fothar.toml):

- logic passes at every corner with `legal`, these `levels`, `bias` open and a fixture of the bias cell, the reference and one receiver on each output pair. Each vector is held 50 ns (`step_ns`): a wire that has just gone idle rises through its clamp and crosses VDD less 0.42 V only about 10 ns after the switch (0.727 V at 2.3 ns, 0.784 V at 10 ns, 0.810 V at 30 ns and 0.819 V from 100 ns at tt, extracted AND2), and with the default step of about 2 ns the check read 0.62 to 0.88 V on such a wire.
- liberty passes: OpenSTA and Yosys read the files, and pins, areas, senses and tables agree with the other views.
- arcs cannot time these pins. It drives each input pin with an ideal ramp between the levels and times each output pin by its own voltage, so a forced input carries the 40 to 81 uA of the levels and an output that goes idle takes tens of ns to reach its level. Its items stay in signoff/pending with reasons that start with 'tool:', and tcl/chain.tcl stands in (Characterisation).
- The swap_and2_inputs fault (A and B traded in layout and schematic alike) is caught by tcl/chain.tcl: A and B differ by about 10% at 1 fF, though by under 1% at 40 fF.

### Off-branch current after extraction

offratio_and2 and offratio_xor2 are command benches (tcl/offratio.tcl): each takes the extracted cell from signoff, finds the lower pair's B device by its gate (QB) and its channel end on the tail node T, and the tail's fingers by VBN and T, moves their drains behind 0 V sources, and drives the cell with A at 1 and B at 0 from a real gate of its own kind fed by the bias cell, its outputs into a receiver. The off device's current over the tail's at 125 C:

| corner | AND2 (%) | XOR2 (%) |
|---|---|---|
| tt | 0.480 | 0.481 |
| ss | 0.232 | 0.232 |
| ff | 0.687 | 0.688 |

The schematic study's chosen AND2 gave 0.485% at tt, 0.199% at ss and 0.831% at ff (The chosen AND2), so extraction moves the ratio by -17% to +17%. tests/offratio.test checks the device finder on a hand-written netlist, with the devices in another order, with the device missing, with a garbled line and with fingers on two drains.

### The drawn AND2 against the voltage-mode AND2

Both AND2 layouts after extraction, each in its own chain bench, with IREF alone setting the tail: cascade_and2 on commit 8ba57c1 (the current-mode AND2, timed between B receivers) and cascade_and2 on branch study-and2-voltage-mode (commit d808924 with a load sweep, the skew stage and a slow sweep added, timed between outputs). Both run `signoff sim signoff/fothar.toml cascade_and2 --corner tt,ss,ff --at temp=-40,125 --samples 0` with `--at cload=0,10,20,40`, with `--at cload=10 --at extra_true=0,5,10 --at extra_complement=0,5,10`, and with `--at sweep=1`.

Delay per stage in ps at 0, 10, 20 and 40 fF per wire:

| corner | voltage-mode | current-mode |
|---|---|---|
| tt, -40 C | 129 / 213 / 297 / 466 | 251 / 271 / 299 / 359 |
| tt, 125 C | 135 / 221 / 307 / 478 | 269 / 292 / 324 / 393 |
| ss, -40 C | 141 / 234 / 326 / 513 | 273 / 290 / 318 / 379 |
| ss, 125 C | 154 / 252 / 350 / 548 | 302 / 327 / 361 / 435 |
| ff, -40 C | 115 / 190 / 266 / 416 | 231 / 255 / 283 / 342 |
| ff, 125 C | 119 / 194 / 268 / 417 | 242 / 264 / 294 / 357 |

- The receivers add 116 to 148 ps at 0 fF and cut the growth with load from 7.5 to 9.9 ps per fF to 2.7 to 3.3 ps per fF. The drawn gate is the faster one from 20 to 30 fF on, and at 40 fF it takes 74 to 86% of the voltage-mode delay.
- At 20 fF it costs -8 to +26 ps per stage, so cascade_and2_delay (250 ps) stays open.
- The swing at the tenth gate at 20 fF is 0.490 to 0.532 V and the kept share 99.8 to 100.8%, against 0.497 to 0.535 V and 99.9 to 101.8% for the voltage-mode gate.

Skew: the sixth stage's rise / fall delay in ps with 10 fF on every other wire, with 10/10, 15/15, 20/20, 10/20 and 20/10 fF on its true and complement wires, and the largest change of an unequal case from 15/15:

| design | corner | 10/10 | 15/15 | 20/20 | 10/20 | 20/10 | largest change (ps) |
|---|---|---|---|---|---|---|---|
| voltage-mode | tt, -40 C | 215 / 211 | 253 / 250 | 290 / 287 | 236 / 258 | 260 / 232 | 18 |
| voltage-mode | tt, 125 C | 222 / 220 | 258 / 256 | 295 / 293 | 248 / 257 | 259 / 245 | 11 |
| voltage-mode | ss, -40 C | 238 / 233 | 281 / 277 | 323 / 319 | 259 / 290 | 293 / 254 | 23 |
| voltage-mode | ss, 125 C | 254 / 250 | 297 / 293 | 339 / 336 | 281 / 299 | 302 / 276 | 17 |
| voltage-mode | ff, -40 C | 191 / 189 | 224 / 222 | 257 / 255 | 214 / 223 | 225 / 211 | 11 |
| voltage-mode | ff, 125 C | 194 / 193 | 225 / 224 | 256 / 255 | 220 / 221 | 222 / 218 | 6 |
| current-mode | tt, -40 C | 271 / 272 | 287 / 287 | 302 / 303 | 287 / 284 | 284 / 288 | 3 |
| current-mode | tt, 125 C | 292 / 292 | 310 / 310 | 328 / 328 | 312 / 304 | 305 / 312 | 5 |
| current-mode | ss, -40 C | 290 / 290 | 307 / 306 | 323 / 323 | 307 / 304 | 304 / 307 | 2 |
| current-mode | ss, 125 C | 326 / 327 | 345 / 346 | 365 / 365 | 346 / 342 | 342 / 347 | 4 |
| current-mode | ff, -40 C | 254 / 255 | 270 / 270 | 285 / 286 | 271 / 266 | 265 / 273 | 4 |
| current-mode | ff, 125 C | 264 / 264 | 281 / 281 | 298 / 298 | 284 / 274 | 275 / 284 | 6 |

10 fF of imbalance moves an edge of the drawn gate by at most 6 ps, against up to 23 ps for the voltage-mode gate, as the study found on the schematics.

Hysteresis in mV, the first gate's input swept from -0.5 to 0.5 V in 500 ns and back (`--at sweep=1`), read at the first gate's B receiver (current-mode) or its outputs (voltage-mode):

| corner | voltage-mode | current-mode |
|---|---|---|
| tt, -40 C | 1.03 | 0.62 |
| tt, 125 C | 1.49 | 1.00 |
| ss, -40 C | 1.00 | 0.58 |
| ss, 125 C | 1.39 | 0.86 |
| ff, -40 C | 1.22 | 0.74 |
| ff, 125 C | 1.76 | 1.36 |

Both are upper bounds that hold the lag of the 500 ns ramp (Hysteresis, above); the clamp keeps the drawn receiver from latching after extraction too.

## Layout

The single template is 3.78 um tall on CoreSite. VSS and VDD run on Metal1 0.44 um wide along the cell edges, with a p+ tie under VSS and an n-well tie under VDD across the full width, as in the kit's cells. fothar_fill_1 is the empty frame; it passed abutment beside sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1 before devices went in. A one-site p+ tie is below the least pSD area, so the fill cell has no substrate tie.

Every layout is drawn by a Magic Tcl script (mag/CELL.tcl) that places boxes through the procedures in tcl/draw.tcl, and the script's output, mag/CELL.mag, is committed.

| keep-out | value | reason |
|---|---|---|
| N+ diffusion above y = 1.44 um | 0.55 um from the side edges | kit cells carry N-well 0.24 um over their edge from y = 1.75 um |
| gate | 0.33 um from the tie strip | pSD.i and pSD.j |
| last PMOS diffusion | 0.13 um from the edge, its end reaching 0.12 um above and below the gates' strip | Magic grows pSD 0.30 um around a gate and 0.18 um around bare diffusion, so the implant stays level to the edge and merges with the neighbour's without a notch |

| cell | width (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| fothar_mcml_and2_1 | 26.40 | 99.8 | 28.2 |
| fothar_mcml_xor2_1 | 26.88 | 101.6 | 30.1 |
| fothar_mcml_fanout2_1 | 20.64 | 78.0 | 19.4 |
| fothar_mcml_bias_1 | 66.24 | 250.4 | 46.0 |
| fothar_mcml_dff_1 | 59.04 | 223.2 | 81.7 |
| fothar_tie_1 | 1.92 | 7.3 | 1.49 |
| fothar_fill_1 | 0.48 | 1.8 | 0.06 |
| sg13g2_and2_1 plus sg13g2_nand2_1 | | 16.3 | |
| sg13g2_tiehi plus sg13g2_tielo | | 14.5 | |

Areas and wiring are signoff's lvs and pex figures, from the clean-clone CI at 93fc110 and, for the flip-flop with its Metal5 landings, from `signoff run signoff/fothar.toml --only drc,lvs,pex,lef,abutment,original,routed` at 694849e. The voltage-mode AND2 was 13.44 um wide with 13.5 fF of wiring (50.8 um2); its two receivers double the cell. It misses its 30 um2 goal further: the tail (4 x 2 / 1) and the 2 um tree devices take the full row height, so the PMOS loads stand in columns of their own. Loads above the NMOS tree, as in the kit's cells, leave the tree 1.25 um of height, and pairs that narrow miss the off-branch limit (study_speed_narrow), so that floorplan waits for a tail refolded into 1.33 um fingers with a matching unit in the bias cell.

The AND2 runs, left to right, receiver of A, tree, receiver of B and tail. Each receiver is mirrored about its own centre line: the pair device is four 0.75 um fingers with the drains in the middle, the diode load two 1 um fingers, and the triode load and clamp are turned so that their current runs up the cell. QA and QA_N carry 4.90 and 4.80 fF of wiring and QB and QB_N 4.94 and 5.00 fF, each with about 2 fF between the two nodes of its pair. The pins are on Metal1 in the order A, A_N, Y_N, Y, B_N, B, each input pin on the inner source column of its own pair device.

The XOR2 is the AND2's layout with a tree of seven contacts in one strip (S2, Y_N, S1, Y, S2, T, S1 between gates QA, QA_N, QA, QA_N, QB_N and QB), one site wider; Y and Y_N each pass under both S1 and S2 and carry 0.52 fF of wiring each.

Each output pin of the AND2, the XOR2 and the fan-out cell is a 0.16 um Metal1 column, too narrow for a Via1 of its own, with Metal2 wiring of the cell on most of its length. Each therefore carries a Via1 under a Metal2 landing pad of at least Metal2's least area, placed where the cell's own Metal2 leaves room (D40), and the LEF offers each pin's top layer only (`lef write -toplayer`): Magic's abstract has no cut layers, so a router's Via1 on the Metal1 of a pin that also has Metal2 would land on the cell's own Via1 (D41). In the AND2 and XOR2 the tail's wire climbs from track 0.62 to track 1.04 over the receiver of B, so that the pads at the outer ends of B and B_N are free of Metal2 (D39). The AND2 and XOR2 scripts share their receivers, tail and pins through tcl/mcml.tcl.

The fan-out cell runs tails, output pairs and receiver, with the receiver's loads in one PMOS row above its pair devices. Its pair devices are three 1 um fingers each, so XXA and XXAN are mirror images rather than copies; QA and QA_N carry 3.01 and 2.90 fF of wiring to other nets and 1.83 fF between them.

The flip-flop runs, left to right, receiver of D, master, slave, output pair with its tail, and receiver of CLK, 123 sites in all. Each latch is mirrored about the middle of its pair row, which holds the tracking and hold devices as single 1.5 um fingers (sources, X, centre source, X_N, sources), with a turned triode load and a two-finger diode load in a well on either side. Its clock devices sit at the two ends of its tail strip, and each clock gate is taken by poly past the end of the strip to a contact where its Metal1 can come down. The two receivers are the AND2's, the one of CLK mirrored at the right edge, so the pins run D, D_N, Q_N, Q, CLK_N, CLK. Q and Q_N carry landing pads as the AND2's outputs do, between the Metal3 of QC and QC_N.

Every Metal2 track over a latch is taken by its own wiring and by the pairs that pass from one stage to the next, so QC, QC_N, VBP and VBN run on Metal3 (0.62, 1.46, 2.80 and 3.22 um) and drop to Metal2 where they land. VBN and VBP are pins on Metal5 landings over their tracks (Pin landings). With VBP on Metal2 beside M's exit, M carried 10.4 fF and M_N 8.3 fF, and with VBP on Metal3 next to QC_N, QC_N carried 15.6 fF against 9.0 fF for QC (design review, D43 and D44). The extracted nodes now carry:

| pair | true node (fF) | complement (fF) | between them (fF) |
|---|---|---|---|
| M, M_N | 8.54 | 8.10 | 3.69 |
| S, S_N | 7.02 | 7.09 | 3.02 |
| QD, QD_N | 6.50 | 5.89 | 2.78 |
| QC, QC_N | 8.95 | 9.72 | 3.36 |

These are the sums of the capacitors on each node in the netlist of `signoff extract signoff/fothar.toml fothar_mcml_dff_1` at 9d97689, and the width, area and wiring come from `signoff run signoff/fothar.toml --only drc,lvs,abutment,pex,lef,original` at the same commit, in which every item of the flip-flop passes.

The tie cell holds its NMOS devices on one strip (NL, VSS, LO) and its PMOS devices on another (HI, VDD, NH), and the two gate columns run from one strip up through the other, so XNL and XPH share the NL poly and XPL and XNH the NH poly. The poly contact of each diode node sits between the strips. HI and LO are Metal1 columns 0.29 um wide and 1.54 and 1.24 um long, so a Via1 lands anywhere along them. The PMOS strip runs out to 0.13 um from both edges, with ends 0.12 um taller than the strip on each side (design review, D42).

The bias cell is as wide as its parts: the 49 um rppd resistor is four series rows of 12.25 um, and the NMOS mirrors, replica and OTA pair take the full height. Magic writes rppd without the EXTBlock layer that marks it as a resistor, so `make` adds EXTBlock around each resistor's body and heads (klayout/extblock.py) and signoff judges the GDS that `make` writes.

The bias cell keeps the template's well outline. Every PMOS sits in the upper band with its diffusion ending 3.30 um up: the swing reference mirror (XP1 and XP3 on one strip, XP4 beside them) on an IREF poly bar, the tail reference mirror (XP5 and XP2, two strips of the same form 0.21 um apart) on an ITAIL bar of its own, and the replica loads and the VBP capacitor as strips on one VBP bar. The N-well reaches down to 1.39 um at the lowest, under the capacitor, so no part of it is more than 3 um tall and the kit derives no nBuLay in the cell. No nBuLay:block is drawn, and every layer stays within the kit's own overhang past the cell's box (N-well 0.24 um at the sides and 0.39 um above, pSD 0.18 um below and 0.05 um at the sides, where the kit's reaches 0.07 um). The ITAIL mirror added 5.28 um of width.

### Pin landings

A router reaches a pin through access points that it places on the pin's shapes, and OpenROAD checks each point of a pin against the points of the pins beside it in the cell, with the cell's OBS. So a pin is a landing, a pad or a short column that offers a few points, and a strap that carries a net along the cell is OBS. This is the rule for every cell; Magic's `lef write -toplayer` makes the top layer of each pin's net its pin and the rest OBS, so a landing is drawn on a layer above the strap.

The flip-flop's VBN and VBP run on Metal3 tracks 26.6 and 42.5 um long. They are now pins on Metal5 pads of 0.29 x 0.52 um, on a Via3 and Via4 stack at x = 34.56 um (VBN) and 29.76 um (VBP), on Metal4 tracks of the block; the Metal3 tracks and the Metal4 pads under the Metal5 go to OBS. The test deck tests/cases/block/registers4.v, four flip-flops on one bias cell, goes through block/flow.tcl with its router defaults at 20% utilisation, and its flip-flops land in N and FS rows (test block-registers). Times are OpenROAD's CPU time on one thread, from the flow's log at `-verbose 1`:

| VBN and VBP pins | pin access | detailed_route in all | violations |
|---|---|---|---|
| the Metal3 tracks (lef/fothar.lef at 2c18a0d) | 18 min 7 s | 18 min 14 s | 0 |
| Metal4 pads of 0.29 x 0.52 um over the tracks | 83 s | 87 s | 0 |
| Metal5 pads of 0.29 x 0.52 um (694849e) | 22 s | 26 s | 0 |

A landing also keeps clear of the block's power grid. Where a TopMetal1 strap crosses a rail, pdngen stacks vias from TopMetal1 to the Metal1 rail with a Metal5 landing 0.31 um either side of the rail, and Metal2 to Metal4 0.145 um either side (Metal3 0.10 um). The VBN pad first sat on its track, 3.22 um up, and reached 3.48 um: in the accumulator it touched such a stack and shorted VBN0 to VDD (design review, D64). VBN's Via3 now stays on the track and a Metal4 strap takes it down to a Via4 and the pad, centred 2.95 um up. tests/rails.test runs tcl/rails.tcl on the built LEF and fails where any cell's Metal2 to Metal5 comes within 0.21 um of a stack at either rail; at f11f348 the least distances are 0.26 um (the flip-flop's Metal5), 0.265 um (its Metal4) and 0.255 um (the bias cell's Metal2).

The Metal4 pads were not enough. On the four flip-flops without the bias cell and with the Metal4 pads, pin access took 1 s with only Q and Q_N connected, 11 s with D, CLK and Q, 10 s with VBN, VBP and Q, and 69 s with all of them; with Metal5 pads it took 12 s.

The other cells break the rule with their bias pins, and the adder's pin access took 73 s at 694849e, out of a route of 96 s (CPU, `make block`'s netlist through the same flow):

| cell | pin | shape on its top layer |
|---|---|---|
| fothar_mcml_and2_1, fothar_mcml_xor2_1 | VBP | two Metal2 straps over 12.1 um, 13 rectangles |
| | VBN | one Metal1 strap of 4.44 um |
| fothar_mcml_fanout2_1 | VBN | one Metal1 strap of 9.96 um |
| fothar_mcml_bias_1 | VBN, VBP | Metal1 over 6.96 um, Metal2 over 6.44 um |

Each is a row of signoff/pending until its cell is redrawn. The input pins of the receivers, Metal1 combs 2.95 um wide, are the same in every MCML cell and stay: with them alone the flip-flop's pin access took 11 s.

## Characterisation

tcl/characterise.tcl writes build/lib/CORNER.lib from ngspice runs on the netlists that `signoff extract` writes, and tcl/verilog.tcl writes build/verilog/fothar.v from the typical Liberty, each `specify` delay being the table's middle entry. `make` runs both; `make release-views` copies them to lib/ and verilog/. The characteriser reads the corners from the specification's `[[corner]]` tables and names each file and library after the corner's `lib` entry. Each deck runs in its own folder under build/characterise, one thread per ngspice run, as many at once as `nproc` gives.

The MCML cells are characterised as a block uses them, with current-mode pins:

- Each MCML cell is fed by the bias cell and the reference block of signoff's fixture, on their own supply (design review, R10).
- Each input pair is driven by a standard tree (the AND2's lower pair and tail) through a wire, the tree's gates ramping between VDD less 0.5 V and VDD in 250 ps. Each output pair feeds the B pair of an extracted AND2, with A held at 1, on the fixture's supply; that AND2 is the standard load.
- The timing point of a pin pair is the crossing of the load nodes of the receiver that it feeds: the cell's own receiver for an input pair (QA and QA_N, for example), and the standard load's B receiver for an output pair. An arc therefore runs from the cell's receiver through its tree and output wire to the next receiver, and arcs add up along a path. Thresholds are 50% for delay and 20% and 80% for slew of each differential waveform's own swing, from the level before the edge to the level at the end of the run.
- A receiver's load nodes settle in about 250 ps however fast its wire moves (250 to 255 ps at tt for gate ramps of 20 to 150 ps), so the input slew is set by the input wire: 1, 20, 40, 80 and 160 fF. Each table carries the input slews measured so as its own index_1, 250 to 920 ps at tt. Loads of 1, 5, 10, 20 and 40 fF sit on each output pin beside the standard load, and each table's load index is the net's capacitance: that load plus the Liberty capacitance of the standard load's pin that the output feeds, B from a true pin and B_N from a complement (5.76 and 6.05 fF at tt, so 6.76 to 45.76 fF from Y). One deck for each input pair, edge and wire runs the five loads.
- A_N and B_N carry arcs too, of the opposite sense to A and B, with the same figures, since both pins of a pair share one crossing. The output functions are written over both pins of each pair, such as "(A&!A_N)&(B&!B_N)" for Y. Output pins carry `max_fanout : 1` and signal input pins `fanout_load : 1`.
- Internal energy is written on each output pin: the supply energy of the edge beyond the supply power at the end of the run. No C VDD^2 is taken off, because the output wires are charged by the receiver that they feed and not from the cell's supply. A power tool counts each edge on both output pins (D20).
- Leakage is VDD times the current out of the cell's VSS pin in each legal state, that is its own tails. The bias cell's leakage is its whole supply power, the reference mirror included.
- Signal input capacitance is the small-signal value at the operating point, from an AC run at 1 MHz with each pin held by a current source (50 uA on the pin that carries its pair's current, none on the other), the mean over every state. VBN, VBP, IREF and ITAIL are fed through an AC source from a copy of the fixture's voltage.
- Every operating point starts at gmin stepping (`noopiter`), because direct Newton iteration never converges on a deck with the bias cell. From the state before, it once settled the bias cell at a second solution (design review, D52), so the characteriser fails when the fixture's VBN or VBP at any operating point of the pins deck lies more than 1 mV from the first.
- Where a pin has two side states that sensitise it (the XOR2's), each table keeps the delay, energy and input slew of the slower state and the greater output slew of the two. The two states' delays lie within 0.3% and their slews up to 4% apart, so a slew taken with the delay followed whichever state came out slower (design review, D55).
- Each edge runs from the operating point. An edge that follows another 6 ns later is faster than one from rest, by 6% at tt (292.6 against 310.0 ps through B at 20 fF) and by more at ff, because the wire that has just gone idle is still rising through its clamp, so the tables hold the slower case.
- Each run steps at most 20 ps. The supply charge of an edge is read from a 1 pF capacitor that integrates the VDD source's current in the deck, because the trapezoid of a `meas integ` over 20 ps steps misses up to 2.8% of an edge's energy where the integrator misses 0.33% (the characteriser's deck of the AND2's B fall at tt on a 1 fF wire, from the clean-clone run at b50ffa3, run again at 5 and 20 ps). Delays and slews of that deck moved by at most 0.26% from 5 to 20 ps. A 1 Tohm resistor holds that node at the operating point; without it every DC method fails and ngspice finds the operating point by a transient, which doubled its cost.

The flip-flop's clock-to-Q, setup, hold and pulse widths are characterised in the same run by tcl/flop.tcl (MCML flip-flop, Liberty).

The tie cell has no inputs and so no arcs. Its Liberty entry gives each output its constant as the function ("1" on HI, "0" on LO), the area from the LEF and the leakage, VDD times the supply current of an operating point on the extracted cell with both outputs open. The characteriser fails if either output lies more than 10% of VDD from its rail, as signoff's logic judges it. Its Verilog model assigns the constants and has no `specify` block: signoff's liberty check compares `specify` delays only for cells with inputs, so the model without one passes (`signoff run signoff/fothar.toml --only drawn,logic,liberty`).

tcl/chain.tcl compares the committed Liberty with a second simulation: the extracted cell, its input pair driven by a standard tree through a wire and each output pair feeding two extracted AND2 in a chain through B, each stage timed from the cell's receiver to the next one's. The input wire and the load are set apart. At each corner every grid wire runs once, each with the grid load shifted by the corner's place in the specification (tt: 1 and 1, 20 and 5, 40 and 10, 80 and 20, 160 and 40 fF; ss one load further, ff two), so that each corner's tables are read at every row and every column and the three corners read 15 of the 25 entries of a table. Two points lie between grid points on both axes, a 7 fF wire with a 30 fF load and a 30 fF wire with a 7 fF load, and the XOR2's B at ff also runs the two points at which a review of the tables found slews past 5% (26.6 and 28.6 fF, wire and load alike). Each run ends by the characteriser's rule and steps at 20 ps as it does, so that the levels that set the thresholds are read at the same time after the edge. A pin with two side states (the XOR2's) runs under both, and, as in the tables, the slower state gives the delay and the input slew and the greater of the two output slews is the slew. The chain interpolates each delay and output slew table at its own input slew and at the load plus the Liberty capacitance of the B pin that the output feeds, as a timer reads it, and fails where one differs by more than signoff's 5% or 2 ps. The flip-flop's clock-to-Q tables run in the same way from its clock receiver: two copies of the cell, clocked through their own trees and wires by one source, hold D at 1 and at 0 with each slave preset to the complement by `.ic`, so that one edge times Q's rise and fall, each Q feeding the chain. For the flip-flop's setup and hold it runs both edges of D at 10 and 80 fF data wires, between the table's 1, 20, 40 and 160 fF: a run by the characteriser's rule times the data receiver's slew and its delay from the gate edge, the table is read at that slew, and D is placed so that the receivers' crossings lie the table's constraint apart, with a second run that moves D by what the first missed (the data's delay moves by about 3 ps with the clock edge beside it). The cell must capture there, as the characteriser judges a capture, and be disturbed 30% short of it, as signoff's arcs judge a constraint. It stands in for signoff's arcs, which cannot time these pins (What signoff can judge). Its tests (tests/chain.test) check the interpolation by hand, the receiving pin's capacitance added to the load, each bound just inside and just past, an entry raised by 10% at a point, the worst error and the slower state in both orders, the points of each corner and the decks' wires, stops and side states, and missing or garbled tables and measures. `--corner` and `--cell` narrow it to some corners and cells, as the swap_and2_inputs fault uses it; its tests cover each option, a corner or cell that is not known and an option without its name.

The bias pins' capacitance and the bias cell's leakage are figures that signoff does not simulate again, and on the current-mode cells so are the delays, slews, energy and signal pin capacitance (What signoff can judge). The test hand-pins finds 2 and 3 fF on 2 and 3 fF pin capacitors in both states and 4 fF on a 4 fF bias pin capacitor by the AC methods, and 60 uW on a 50 uA tail, and the bias bench (`signoff sim signoff/fothar.toml bias --samples 0`, at each corner's own temperature) gives the same bias cell leakage as the Liberty files:

| corner | Liberty | bias bench, (supply_ua + iref_ua + itail_ua) x VDD |
|---|---|---|
| tt, 25 C | 123.24 uW | (82.576 + 10.121 + 10) uA x 1.2 V = 123.24 uW |
| ss, 125 C | 100.69 uW | (74.217 + 9.018 + 10) uA x 1.08 V = 100.69 uW |
| ff, -40 C | 151.33 uW | (93.295 + 11.346 + 10) uA x 1.32 V = 151.33 uW |

Both reference inputs are in the bias cell's leakage. The same bench's tail at tt, 25 C is 50.595 uA in both gates, 60.71 uW at 1.2 V, 1.7% under the AND2's Liberty leakage of 61.75 uW in every state. The pins deck ties the output pins to VDD, and with the high gate's output pins tied so the bench gave 1.7% more tail in the run before ITAIL (50.873 against 50.022 uA): the receivers of a block hold the tree's drains about 0.6 V lower, so the Liberty's leakage is 1.7% high. The fan-out cell's two tails give 126.81 uW.

### AND2 against the kit

Typical Liberty files at a net of 10 fF, each interpolated linearly in its own tables: ours in the first row, whose input slew is the 281 to 290 ps that a 1 fF wire gives at the cell's receiver, and the kit's sg13g2_and2_1 at the same input slew. Our arc runs from the cell's receiver to the next one's and so holds that receiver, where the kit's arc ends at its output pin:

| arc | fothar_mcml_and2_1 rise / fall (ps) | sg13g2_and2_1 rise / fall (ps) |
|---|---|---|
| A to Y | 243.9 / 247.1 | 169.4 / 156.2 |
| B to Y | 266.1 / 269.0 | 174.8 / 170.2 |
| static power | 61.75 uW | 138 pW |

B is 9% slower than A on either edge, so the later of two signals still belongs on A, though by less than in the voltage-mode AND2 (22 and 35%). The AND2's area is 99.8 um2 against the kit's 9.1.

## Supply spikes and power against the kit

The MCML report makes its case for the family with supply spikes about 20 times smaller than those of standard CMOS for a 2-input (N)AND, and with less power than CMOS above some frequency, 200 to 420 MHz for its (N)AND (the MCML report, sections 7.6 and 10). We measure both on our extracted AND2 against the kit's sg13g2_nand2_1, whose netlist signoff extracts from the kit's layout. The spikes of the flip-flop are measured the same way against sg13g2_dfrbpq_1, on the schematic until its layout is drawn (Flip-flop dividers).

The two benches share one circuit (benches/and2_chains.inc):

- Eleven fothar_mcml_and2_1 are chained through B, with a constant 1 on each A pair from one tail, and the chain is driven by a bare tree at the MCML levels as in cascade_and2. The eleventh gate only receives.
- Eleven sg13g2_nand2_1 are chained through B with A tied high, driven directly by the ideal source.
- Each wire between gates and each input wire carries 20 fF. Both chains follow one ideal square wave with 50 ps edges.
- Each chain has its own VDD source and the bias cell a third, so a chain's source carries that chain's gates alone. Note that the MCML source carries 23 tails: eleven gates, eleven constants and the driving tree.

spikes_and2 runs six periods at 100 MHz with a step limit of 2 ps and reads the peak-to-peak current of each source over the last four. `ratio` is the kit chain's over the MCML chain's. power_and2 reads the mean power of each source over whole periods after at least 20 ns of settling, from 10 MHz to 1 GHz, and the swing at the end of each chain. `crossover_ghz` is interpolated linearly between the two frequencies around the first one at which the kit chain's power rises past the MCML chain's, and is printed as a failed measure when the sweep holds no such point.

### Spikes

`signoff sim signoff/fothar.toml spikes_and2 --corner tt,ss,ff --samples 0` on commit 8519247, each corner at its own temperature:

| corner | MCML peak-to-peak (uA) | kit peak-to-peak (uA) | ratio | MCML mean (uA) | kit mean (uA) |
|---|---|---|---|---|---|
| tt, 25 C | 30.3 | 249.8 | 8.25 | 1186.0 | 33.1 |
| ss, 125 C | 26.3 | 157.2 | 5.98 | 1119.8 | 29.7 |
| ff, -40 C | 33.4 | 400.6 | 11.98 | 1256.5 | 36.7 |

- spikes_and2 (at least 5 at tt) is met, and so is spikes_and2_corners at every corner. The report's 20 (spikes_and2_report) is missed at every corner.
- The review expected the ratio to fall to about 4.4 at ss (design review, R7). The extracted chains keep 5.98 there, so the 50 uA tail stands.
- The MCML chain's current ripples by 2.3 to 2.7% of its mean, while the kit chain's peak-to-peak is 5 to 11 times its mean.
- With a step limit of 1 ps (`--corner tt --at step_ps=1`, same commit) the tt figures move by under 0.1% (ratio 8.24, 30.3 and 249.7 uA).

The mean currents are checked by hand:

- MCML chain: 23 tails at the bias bench's 50.6 uA (Characterisation) give 1164 uA at tt, 1.9% under the 1186 uA simulated. At ss and ff the simulated mean is 48.7 and 54.6 uA per tail, against bias_tail's 45.7 to 54.3 uA over the corners at -40 and 125 C.
- Kit chain: ten wires of 20 fF plus the B pin's Liberty capacitance (2.98, 2.79 and 3.20 fF), charged once per period, give C V^2 f of 27.6, 24.6 and 30.6 uA at 100 MHz. Adding the Liberty's internal energy of B to Y at each stage's own slew (135, 213 and 93 ps) gives 33.1, 29.5 and 36.8 uA against the 33.1, 29.7 and 36.7 uA simulated.

### Power

`signoff sim signoff/fothar.toml power_and2 --corner tt --samples 0` on commit 1649b41:

| frequency (MHz) | MCML chain (uW) | kit chain (uW) | MCML swing at the end (V) | kit swing at the end (V) |
|---|---|---|---|---|
| 10 | 1423.9 | 4.0 | 0.512 | 1.211 |
| 20 | 1423.8 | 8.0 | 0.512 | 1.213 |
| 50 | 1423.6 | 20.0 | 0.511 | 1.214 |
| 100 | 1423.2 | 39.9 | 0.510 | 1.214 |
| 200 | 1422.4 | 79.5 | 0.507 | 1.216 |
| 500 | 1419.8 | 198.3 | 0.493 | 1.217 |
| 1000 | 1418.4 | 392.5 | 0.246 | 1.211 |

- There is no crossing in the sweep, so the run prints `crossover_ghz = failed` and the stretch row power_and2_crossover (at most 0.42 GHz) is missed.
- The kit chain takes 0.40 uW per MHz, about 36 fJ per gate and period. It would reach the MCML chain's 1.42 mW near 3.6 GHz. Even one gate's own tail (62 uW at tt) is matched by one kit stage only near 1.7 GHz. In the report the CMOS gates ran at 2.5 V, where the energy per edge is about four times that at 1.2 V while a tail's power only doubles.
- The MCML chain stops switching between 500 MHz and 1 GHz: at 1 GHz the swing at the eleventh receiver is 0.25 V, under the 0.45 V of cascade_and2_swing. Its power at 1 GHz is that of a chain that no longer works.
- The MCML chain's power is the hand figure of the spikes run (1186 uA x 1.2 V = 1423 uW), and the kit chain's 39.9 uW at 100 MHz is the 33.1 uA of the hand calculation above.

### Flip-flop dividers

spikes_dff compares the two flip-flops as divide-by-two, each on its own supply and with 5 fF on each wire:

- fothar_mcml_dff_1 is wired as in divider_dff, Q on D_N and Q_N on D, clocked through a bare tree at the MCML levels and kicked at the start.
- sg13g2_dfrbpq_1 has Q fed back to D through sg13g2_inv_1 on the same supply, and RESET_B tied to that supply. The ideal source drives CLK directly.
- Both clocks follow one 500 MHz square wave with 50 ps edges. The kit flip-flop divides at 500 MHz at every corner, so no lower clock is needed.
- The bare tree has no supply of its own, but its tail is drawn through the CLK receiver from the MCML divider's source, as a driving gate's tail would be. The MCML source therefore carries four tails: the two latches', the output pair's (drawn through the D receiver, because Q drives D_N) and the clock tree's.

The deck runs 16 clock periods with a step limit of 2 ps and reads the last eight, four whole output periods. Each divider must cross zero once per clock period in that window, or `ratio` is not printed and the row fails.

`signoff sim signoff/fothar.toml spikes_dff --schematic --corner tt,ss,ff --samples 0` on commit 99364c8, each corner at its own temperature:

| corner | MCML peak-to-peak (uA) | kit peak-to-peak (uA) | ratio | MCML mean (uA) | kit mean (uA) |
|---|---|---|---|---|---|
| tt, 25 C | 19.2 | 264.4 | 13.73 | 203.7 | 23.5 |
| ss, 125 C | 17.4 | 159.2 | 9.13 | 192.1 | 20.9 |
| ff, -40 C | 20.9 | 429.4 | 20.54 | 215.7 | 26.5 |

- spikes_dff (at least 5 at tt) and spikes_dff_corners are met on the schematics, by a wider margin than the AND2 chain's. The MCML divider's current ripples by 9 to 10% of its mean, where the AND2 chain's ripples by 2.3 to 2.7%.
- With a step limit of 1 ps (`--corner tt --at step_ps=1`, same commit) the ratio is 13.73, from 19.25 and 264.35 uA.
- Under `--schematic` the kit cells are simulated from their schematics too. study_kit_divider holds the kit divider alone, and on the kit's extracted cells (`signoff sim signoff/fothar.toml study_kit_divider --corner tt,ss,ff --samples 0` on commit 9df5a71) it gives 258.6, 153.8 and 425.9 uA peak to peak, 0.8 to 3.4% under the schematic figures, and 26.9, 24.1 and 29.8 uA mean, 12 to 16% over them. Against the same MCML figures the ratio would be 13.4, 8.8 and 20.4.

The mean currents are checked by hand:

- MCML divider: the bias bench on the schematics gives 50.60, 47.58 and 53.67 uA per tail at tt, 25 C, ss, 125 C and ff, -40 C (`signoff sim signoff/fothar.toml bias --schematic --samples 0 --corner tt,ss,ff`, with `--at temp=25` for tt, on commit 99364c8). Four tails give 202.4, 190.3 and 214.7 uA, 0.5 to 1.0% under the simulated mean.
- Kit divider: Q carries 5 fF and the inverter's input (2.87 fF at tt), D carries 5 fF and the flip-flop's D pin (1.42 fF), and each is charged once per output period, which gives C V^2 f of 4.29, 3.79 and 4.81 uA at 250 MHz. The Liberty's internal energy per output period is read at a clock slew of 30 ps (20 to 80% of the 50 ps edge) and at the tables' own output slews. It covers both clock edges in each of the two states with D opposite to Q, the rise and fall of Q, the D pin and the inverter (3 fJ), and comes to 112.8, 91.8 and 140.7 fJ. In all this gives 27.8, 25.0 and 31.5 uA, 3.5 to 5.6% over the extracted kit divider and 18 to 20% over the schematic one. The Liberty was characterised with the cells' wiring, so it is the extracted run that checks it.

At 500 MHz the MCML divider takes 244 uW at tt against 32 uW for the kit divider on its extracted cells.

## Routed block

The block is a 4-bit MCML accumulator, fothar_accumulator4, written as structural Verilog by block/accumulator.tcl on the ripple-carry adder of block/adder.tcl, because differential logic cannot be synthesised from single-rail RTL. Each bit of the adder has two XOR2 (propagate and sum), an AND2 for generate, an AND2 for transfer, and an AND2 for the carry OR, which takes both pairs and gives its output with each pair swapped (!C = !G & !T). Every net of more than one sink goes through a fan-out cell, four for each bit of the adder (A, B, propagate and carry).

Each rising edge of CLK adds A and CI to the stored sum, or to zero while EN is 0, and stores the four sum bits and the carry in fothar_mcml_dff_1. The cell has no reset, so a user starts with EN at 0, and clocks the block only once VBN and VBP have settled after power-up or after a reference returns (Bias cell, Power-up). Each stored bit goes out as R0 to R3 and, through a fan-out cell and an AND2 with its bit of EN, back to the adder's B. The clock pair reaches the five registers through four fan-out cells, CLK to two, each of those to two and one of the four to two more, and EN reaches the four AND2 through three. These are routed as signal pairs like every other net: no clock tree is built. Two bias cells each feed two bits, 31 and 25 gates. The CMOS tie's HI and LO are brought out to the ports TIE_HI and TIE_LO until the DICE configuration register takes them.

| port | pins | kind |
|---|---|---|
| A0 to A3, CI, EN, CLK | each with its X_N | MCML input pairs |
| R0 to R3, RC | each with its X_N | MCML output pairs, the registers' |
| IREF0, ITAIL0, IREF1, ITAIL1 | | reference currents of the two bias cells |
| TIE_HI, TIE_LO | | CMOS constants |

block/flow.tcl runs OpenROAD on the kit's technology LEF and our LEF (CoreSite comes from the kit's cell LEF, but no kit cell is placed):

- a square core at 50% utilisation with 6 um to the die edge, and the kit flow's track pitches;
- a power grid of Metal1 rails along the rows and TopMetal1 straps 2.2 um wide every 30 um, with the block's VDD and VSS pins on TopMetal1;
- pins on Metal3 and Metal4, each pair's two pins side by side;
- global and detailed placement, fothar_fill_1 in every gap, and routing on Metal2 to Metal5 with the router's defaults. The script fails if the detailed router leaves any violation.

No buffering, resizing or clock tree runs, because a CMOS buffer on one wire of a pair would break it; the block's LVS against our netlist would show such an insertion. klayout/block_gds.py writes the GDS from the routed DEF, taking each cell from its own GDS.

| figure | value |
|---|---|
| cells | 59: 27 fan-out cells, 16 AND2, 8 XOR2, 5 flip-flops, 2 bias cells, 1 tie |
| fill cells | 3056 |
| cell area | 6139.9 um2 |
| core | 110.40 x 105.84 um, 11684.7 um2, 52.5% used |
| die | 122.82 x 122.82 um |
| route | 0 violations; pin access 2 min 32 s of CPU, the whole detailed route 253 s on 8 cores |
| routed check | the kit's DRC with no violation, LVS with 1179 devices matched (signoff's routed check in CI at f11f348) |

The figures are from `make block` at f11f348. tests/block.test simulates the adder's netlist on our Verilog models with their specify delays over all 512 cases of A, B and CI, and the accumulator's over 64 clocked additions, with EN at 0 for the first and every sixteenth, once with the specify delays and once without; the fault adder_or_unswapped (a carry OR whose output pair is not swapped) fails cases of both. It also clocks one flip-flop through three fan-out cells, with and without delays, D changing while the clock is high. Pin access took 73 s of CPU for the adder alone (Pin landings) and 152 s here. The AND2's, XOR2's, fan-out cell's and bias cell's bias pins are still straps (design review, D58), and four flip-flops with a bias cell take 22 s in the test deck; we have not measured how the 152 s split between the cells.

### Pair lengths

The router places the two wires of a pair independently (report section 5.3.2), so we measure them from the routed DEF with block/pairs.tcl (`make pairs`); the method and its check against OpenROAD's own reading of the ODB are in the note Pair lengths of the routed block. Of the 90 pairs of the accumulator, 71 differ by more than 1 um and 20 by more than 5 um, and the median difference is 2.45 um. The largest:

| pair | X (um) | X_N (um) | X - X_N (um) |
|---|---|---|---|
| R1 | 93.070 | 105.490 | -12.420 |
| G2 | 21.370 | 30.825 | -9.455 |
| T0 | 15.120 | 22.915 | -7.795 |
| S3 | 10.710 | 2.940 | +7.770 |
| F3 | 21.570 | 13.830 | +7.740 |
| C0_S | 33.095 | 25.550 | +7.545 |
| T1 | 18.070 | 10.915 | +7.155 |

The clock pairs, from the port to each register:

| pair | from, to | X (um) | X_N (um) | X - X_N (um) |
|---|---|---|---|---|
| CLK | port, first fan-out cell | 77.730 | 75.810 | +1.920 |
| K_A | first fan-out cell, second | 20.020 | 15.400 | +4.620 |
| K_B | first fan-out cell, third | 28.950 | 30.870 | -1.920 |
| K0 | second, register 0 | 40.960 | 38.030 | +2.930 |
| K1 | second, register 1 | 31.290 | 28.780 | +2.510 |
| K2 | third, register 2 | 19.780 | 17.620 | +2.160 |
| K3 | third, fourth fan-out cell | 18.630 | 20.430 | -1.800 |
| K30 | fourth, register 3 | 4.645 | 9.700 | -5.055 |
| K31 | fourth, carry register | 4.960 | 5.500 | -0.540 |

Of the 12 input and output ports, 6 have the true wire longer, where 13 of the adder's 14 had; R1, the longest difference, runs 12.4 um more on its complement. The clock wires to the registers differ by up to 5.1 um on one pair, and registers 3 and the carry's take their clock one fan-out cell later than the others; the delay difference that these lengths make, from extracted parasitics, is not computed yet. The figures are `make pairs` on the block of f11f348.

## CI and budgets

.ci/run builds every view (`make views`), fails when the build has changed a file of the repository, and runs `make check`: our tests, the chain check and `signoff run`. The review of the current-mode cells (F6) found the proof five times dearer per cell than the plan's estimate, so we cut its cost without judging less. Every check of signoff judges the same items as at b50ffa3 and passes the same number, and no row of the specification changed:

| check | items | passed |
|---|---|---|
| lock, rebuilt, faults | 2, 5, 1 | all |
| drc, abutment, lvs, pex, lef, original | 13, 7, 20, 13, 27, 12 | 7, 1, 14, 7, 21, 6 |
| routed | 15 | 8 |
| logic, liberty, arcs | 84, 115, 392 | 62, 94, 86 |
| spec, goals | 23, 6 | 15, 0 |

### Steps

Wall times of .ci/run on a clean clone with an empty HOME and nothing else on the machine's 8 cores. The b50ffa3 column is the review's run, in which another job held four cores for part of the time. Signoff runs its checks side by side, so their times do not add up. CPU-min is user and system time of the whole step.

| step | b50ffa3 | 1e62f78 | 542d61a | 694849e | f11f348 |
|---|---|---|---|---|---|
| `make views` | 7 min 21 s, 29 CPU-min | 7 min 38 s, 28 CPU-min | 6 min 16 s, 29 CPU-min (two jobs) | 6 min 30 s, 32.5 CPU-min | 15 min 26 s, 73.1 CPU-min |
| of which characterisation | 375 s, 216 decks | 348 s | 365 s | | 913 s, 264 decks |
| our tests | 7 min 15 s (build-clean repeated `make views`) | under 20 s | under 20 s | about 40 s, block-registers included | about 50 s |
| chain check | 30 s, 120 comparisons | about 40 s | about 40 s | 137 s, 428 comparisons | about 5 min, 512 comparisons and 24 constraints |
| `signoff run` | 29.5 min | about 11 min | about 9 min | about 14 min | about 19 min 15 s |
| of which spec | 1024 s | 640 s | 526 s | 713 s | 1014 s |
| of which arcs | 168 s | | | 284 s (at 2bcb879) | 506 s |
| of which faults | 410 s | 40 s | 40 s | 121 s | 142 s |
| .ci/run in all | 39 min 2 s, 180 CPU-min | 19 min 40 s, 96 CPU-min | 16 min 25 s, 85 CPU-min | 23 min 11 s, 118.6 CPU-min | 40 min 47 s, 203 CPU-min |

`make check` (our tests, the chain check and `signoff run`) took 10 min 9 s and 56 CPU-min at 542d61a and 16 min 40 s and 85 CPU-min at 694849e. Four runs of the code of 1e62f78 to b605836 took 19 min 7 s to 20 min 8 s and 93 to 96.5 CPU-min, so the 542d61a column is one run of a spread of about 5%.

On two cores (`taskset -c 0,1`) the characterisation at 1e62f78 takes 13 min 41 s and 24 CPU-min, and a whole `signoff run` at 07a1737, whose benches and checks are those of 1e62f78, takes 35 min 34 s and 66 CPU-min. With `make views`' other steps, our tests and the chain check, .ci/run takes about 57 min on two cores for the library of today.

Characterisation at 1e62f78 on two cores, as the sum of its ngspice runs:

| cell | decks per corner | tt | ss | ff |
|---|---|---|---|---|
| fothar_mcml_and2_1 | 20 | 130 s | 112 s | 141 s |
| fothar_mcml_xor2_1 | 40 | 288 s | 231 s | 271 s |
| fothar_mcml_fanout2_1 | 10 | 69 s | 91 s | 74 s |
| pins deck: pin capacitance, leakage, bias cell | 1 | 21 s | 18 s | 22 s |
| ties deck | 1 | under 1 s | 1 s | under 1 s |

One deck, the XOR2's A rise at tt on a 40 fF wire, takes 8.5 s at b50ffa3 and 5.6 s now, alone on one core. On 8 cores the characterisation gains less than its decks do (375 s at b50ffa3, 348 s now), because eight ngspice runs at once each run about half as fast as one alone on this machine.

### What changed

- The test build-clean built the views a second time on a clone. .ci/run now checks `git status --porcelain` after `make views` (design review, D47).
- .ci/run builds the views with two jobs, so that the block's route (about 1 min) runs beside the characterisation (542d61a).
- The fault swap_and2_inputs runs the chain check on the AND2 at tt alone (D48).
- The characteriser steps at 20 ps where it stepped at 10 ps, integrates the supply charge on a capacitor (D49) and starts each operating point at gmin stepping (D52).
- The chain check steps at 10 ps where it stepped at 5 ps. Its 120 figures moved by at most 0.09% between the two on the same build.
- The spec benches run shorter, with the same rows, corners, temperatures, samples and printed figures:

| bench | runs | CPU per run at b50ffa3 | now | change |
|---|---|---|---|---|
| cascade_and2 | 39 | 94 s | 22 s | steps of 40 ps for 5 ps; at 542d61a the second period for the third |
| cascade_xor2 | 36 | 100 s | 24 s | the same |
| power_and2 | 3 | 491 s | 278 s | windows of 20 ns for 40 ns, steps of at least 10 ps |
| spikes_and2 | 3 | 420 s | 120 s | one period after two of settling for four, steps of 4 ps for 2 ps |
| divider_dff | 9 | 45 s | 45 s | none |
| spikes_dff | 3 | 44 s | 25 s | two output periods after two of settling for four after four (after 1e62f78) |
| bias, offratio_and2, offratio_xor2, offratio_dff | 6, 33, 3, 3 | under 5 s | under 5 s | none |

CPU per run is one ngspice run alone on one core, at tt (the cascades at tt, -40 C), on the decks that signoff wrote in the clean-clone run at b50ffa3, as they were and with the change. We compared every figure that every run of the spec printed, at every corner, temperature and sample, between the clean-clone runs at b50ffa3 and 07a1737:

| bench | figures | largest change |
|---|---|---|
| cascade_and2 | 195 | 0.41% (skew_rise_ps at tt, -40 C); delay_ps 0.33% longer |
| cascade_xor2 | 180 | 0.39% (skew_rise_ps, sample 2) |
| spikes_and2 | 15 | 0.74% (ratio at ff); 0.36% at tt |
| power_and2 | 84 | 0.61% at tt; 1.41% at ss, on mcml_swing_v_1000mhz, a swing of 0.076 V where the chain no longer switches |
| spikes_dff, at tt, ss and ff on the decks of b50ffa3 with the shorter window | 21 | 0.056% (ratio at ss) |
| bias, divider_dff, offratio | 81 | none |

At 542d61a the cascades read their delays, skews and swings in the second period of the input, where they read them in the third, and stop a period earlier. Alone on one core, on the decks of the clean-clone run at b605836, cascade_and2 at tt, -40 C took 14.7 s before and 11.2 s after, and cascade_xor2 14.6 s and 10.5 s. Over all 75 cascade runs of that run (every corner, temperature and sample), rerun with the change, no figure moved by more than 0.035% (skew_rise_ps); delay_ps moved by at most 0.017%, swing_last_v by 0.004% and keep_pct by 0.016%.

Two further cuts were measured on the same decks and not taken, because they move figures by more than 1%:

| cut | CPU at tt | largest change |
|---|---|---|
| power_and2 settling for 10 ns where it settles for 20 ns | 300 s to 243 s, its seven frequencies run side by side | 0.20% at tt, 2.6% at ss and 11.6% at ff, all on mcml_swing_v_1000mhz (design review, D53) |
| spikes_and2 reading the second period for the third | 118 s to 78 s | kit_pp_ua 8.2% at tt, 11.6% at ss, 5.8% at ff (D54) |

The characteriser's delays and slews moved by at most 0.57% and its energies by at most 0.96% (Liberty files of b50ffa3 and 135fee7), but one XOR2 entry whose side states swapped (D50) and the fan-out cell's pins at tt (D52).

The pin landings and the wider chain check (design review, D46 and D55 to D58) added to the run of 694849e:

- the chain check runs 15 decks where it ran about 30, but each deck runs every point of its case at one corner with both side states of the XOR2, 428 comparisons in all: 137 s on 8 cores and 562 CPU-s where it took about 40 s and 3.7 CPU-min;
- block-registers routes four flip-flops and a bias cell, about 30 s of our tests;
- the fault swap_and2_inputs runs the wider chain check on the AND2 at tt, 121 s where it took 40 s.

The spec took 713 s at 694849e against 526 s at 542d61a with the same benches, runs and figures. The machine itself was slower in that run: the reference deck cascade_and2 at tt, -40 C took 11.2 s alone on one core before it and 12.6 to 14.8 s an hour later. So the run of 694849e exceeds the 20 minutes and 90 CPU-min that we set for 8 cores by 3 min 11 s and 29 CPU-min; about 10 CPU-min of it are the chain check and the fault, and the rest follows the machine.

The MCML flip-flop (issue 5) more than doubled the proof's cost at f11f348, with the same benches and rows of the specification and every earlier item judged as before:

- The characterisation runs 16 more decks per corner, and they take 44 more CPU-min on 8 cores: the flip-flop's searches run 30 to 34 transients each, and each transient starts from an operating point found by gmin stepping, about 1.7 s (MCML flip-flop, Liberty). At one corner under `taskset -c 0,1` the flip-flop's 16 decks take 250 s and 7.9 CPU-min, so on two cores its three corners come to about 24 CPU-min.
- The block is the accumulator, whose route takes 253 s where the adder's took about 96 s; it runs beside the characterisation.
- The chain check adds the flip-flop's clock-to-Q (three decks) and 12 constraint decks of 12 runs each, about 5 min on 8 cores where it took 137 s.
- signoff's arcs judge the flip-flop's setup, hold, delays, slews, energy and pin capacitance at three corners: 506 s where they took 284 s.

The run of f11f348 is 40 min 47 s and 203 CPU-min on 8 cores, against the 20 min and 90 CPU-min that issue 23 set, and on two cores it comes to at least 100 min.

### Projection for the finished library

Today's library is measured; the cells still to come are estimated from the cost of their kind. CPU minutes on two cores:

| part | cells | CPU-min | basis |
|---|---|---|---|
| today's library without the flip-flop's Liberty | 7 | 92 | measured: `make views` 27 (characterisation 24), our tests and the chain check 4, `signoff run` 66 at 07a1737, less 5 for the cascades' shorter runs at 542d61a (75 runs, 3.8 s each alone) |
| MCML flip-flop: Liberty, logic, arcs, chain check, the accumulator | 1 | about 60 | characterisation 24 CPU-min on two cores (measured at one corner, above); the rest from the run of f11f348 on 8 cores, arcs and logic about 20 and the chain check's new decks about 15, counted as on 8 cores |
| hardened MCML flip-flop: Liberty, divider_hdff, qcrit_mcml_hdff | 1 | 146 | the same Liberty at four times an AND2 deck; the divider at twice divider_dff; 8 nodes, 2 phases, 3 corners, 12 runs of 6 s |
| DICE latch and flip-flop: Liberty, qcrit, spacing, cut_dice_feedback | 2 | 53 | CMOS runs of about 1 s; the flip-flop's strike time at 10 points before each closing edge |
| qcrit_mcml_dff and qcrit_kit_dfrbpq | | 19 | 4 nodes, 2 phases, 3 corners, 12 runs of 3 s and of 1 s |
| MCML tie, four-output fan-out, tall fill and tap | 4 | 14 | the fan-out cell's characterisation and chain cases twice, drawn checks |
| block with registers and tall cells, abutment of 13 row cells | | 8 | twice the adder's route; abutment pairs growing with the square of the row cells |
| finished library | 14 | about 390 | |

That is about 195 min on two cores and 50 min on eight, where the bound is 60, so the finished library misses the two-core bound by about 135 min. Closing it needs about two thirds less, and we see these levers, none of which judges less:

- a qcrit search that brackets the critical charge in one run, with strikes of rising charge on a node that recovers between them, in place of a run per step (about 60 CPU-min);
- constraint searches that start from the neighbouring point's answer with a bracket of a few picoseconds, so that each takes 4 to 5 runs rather than 10 (about 40 CPU-min);
- MCML runs that end a fixed time after the edge rather than six time constants of the largest wire after it, which needs an edge energy read over a window of fixed length (about a third of every MCML deck, 40 CPU-min with the flip-flops);
- power_and2 with its supply charge integrated as the characteriser does, so that its kit chain can step at 20 ps (about 5 CPU-min);
- one operating point for each of the flip-flop's decks, reused by every transient of the deck: its 204 runs per corner each spend about 1.7 s on gmin stepping, 347 s of the 472 CPU-s that one corner takes (about 17 CPU-min for three corners, and as much again for the hardened flip-flop).

Even with all five the finished library needs about 105 min on two cores. The rest would have to come from the hardened flip-flop, whose Liberty and qcrit are 146 of the 390 CPU-min.

## Rules for cells not built yet

These rules come from the second review of the plan (design review, S1 to S4) and from the low-impedance pair study (D21 to D25, F4a to F4d, P1 to P7); each is a row of signoff/pending until its cell is built.

- DICE cells make their clock complement inside the cell with separate local inverters for the two write paths of each node pair, their drains spaced as a sensitive pair; the qcrit bench strikes every internal clock node with D opposite to the stored bit.
- The hardened MCML flip-flop's bench strikes VBN and VBP with 100 fC, with the fewest and the most gates on the bias cell; the bias nets get capacitance or drive until the stored bit survives.
- In the DICE flip-flop, node pairs joined through a conducting transmission gate (M0 with S2, M2 with S0, and likewise) are sensitive pairs for placement and for the spacing script, at 3 um.
- Setup and hold tables carry a clock-slew axis with at least the fastest and the slowest characterised slews.
- Every MCML logic cell, the XOR2 and the flip-flops included, carries a receiver (the loads, the 3 / 0.13 um low-impedance pair and the 0.5 / 0.13 um clamps) on each input pair, and its output pins are its tree's drains (Current-mode nets). The flip-flop's clock pair has one receiver driving the clock pairs of both latches.
- The fan-out cell of four outputs comes with the first block that has a net of more than two sinks, and the MCML tie becomes one tail on the wire that must carry the current.
