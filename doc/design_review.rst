Design review
=============

The findings below are the project's own: the first plan's review (R1 to R12), the second review of the plan (S1 to S4), what the first cells showed while they were designed and drawn (D1 to D10), the review of the landed AND2's speed (D11 and D12), the review of the bias cell at the resistor corners, in its box and under load (D13 to D16), what the first characterisation showed (D17 to D20), the study of the report's low-impedance pair (D21 to D25, F4a to F4d, and P1 to P7 from one reading of the chosen design), the drawn AND2 with its receivers and the fan-out cell (D26 to D33), the bias cell's second reference (F5 and D34 to D37), the XOR2 (D38), the first routed block (D39 to D41), the CMOS tie cell (D42), the drawn MCML flip-flop (D43 to D46), the cost of the proof (F6 and D47 to D54) and the review of the flip-flop's pin access and of the chain check's reach (D55 to D58). Each names the run or test that covers it, or the issue of the later cell that will.

Severity: high means a binding row or a cell's function fails without the fix; medium means a margin or a figure of the datasheet; low means a corner case of a row or of a neighbour.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A hardened MCML flip-flop built as one loop of two copies flips at 20 to 30 fC, against the 100 fC row.
     - high
     - Each copy's hold steering must depend on two independent nodes; no third stack level at 1.08 V; 100 fC on the schematic before layout.
     - Not built yet: fothar_mcml_hdff_1 and its qcrit bench (pending).
   * - R2
     - The swing after ten gates cannot stay at 95% in 30 of 30 mismatch samples at the area goal, because the PMOS triode load is near saturation.
     - high
     - keep_pct is judged at nominal and the mismatch row bounds swing_last_v at 0.40 V. We also found the load itself to be the main lever (D1) and added a diode load; tail, load and lower pair were sized by the 30-sample run.
     - cascade_and2 with 30 samples on the schematics (least 0.440 V); after extraction, signoff run in the clean-clone CI at 93fc110: cascade_and2_swing_mc least 0.425 V and cascade_xor2_swing_mc least 0.441 V in 30 samples, keep_pct 99.8% at least at every corner and temperature.
   * - R3
     - The DICE flip-flop's transparent slave captures a glitch of the master node that feeds it at the clock edge.
     - high
     - The slave's X0 and X2 (X1 and X3) are written from two different master nodes through separate transmission gates.
     - Not built yet: fothar_dice_dfq_1 and qcrit_dice_dfq with the strike swept before the closing edge (pending).
   * - R4
     - A least swing of 0.45 V breaks the 1% off-branch limit at ff, 125 C.
     - high
     - Least swing 0.48 V (bias_swing); a longer lower-pair channel was allowed but not needed: the drawn lower pair gives 0.58% at 0.45 V and 0.21% at 0.50 V at ff, 125 C.
     - study_offratio on the schematics at ss and ff, 125 C, swings 0.45, 0.475 and 0.5 V (design notes, Off-branch current), on the voltage-mode AND2; offratio_and2 and offratio_xor2 in signoff run after extraction, driven by a real gate fed by the bias cell: 0.687% and 0.688% at ff, 125 C in the clean-clone CI at 93fc110; offratio_dff on the extracted flip-flop (`signoff sim`, tree of 067f508): 0.670% at ff, 125 C.
   * - R5
     - Characterisation and qcrit run counts overrun the CI budget.
     - medium
     - Constraint tables of one axis, bisection inside one ngspice process, all loads of a slew in one deck, qcrit at the corners only.
     - The characteriser prints its deck count and wall time for each corner and in all; the budget table in the design notes (CI and budgets) holds the measured steps. Constraint tables come with the flip-flop.
   * - R6
     - 250 ps per stage at 20 fF has no margin at ss, -40 C.
     - high
     - The tail current is held at 45 to 55 uA by the bias cell (45.8 uA at ss, -40 C, 1.08 V). The delay is still missed at every corner (D4).
     - bias_tail in signoff run (45.7 to 54.3 uA in the clean-clone CI at 93fc110); cascade_and2 on the schematics and after extraction (design notes, After extraction): 298 ps at ss, -40 C and 298 to 332 ps over the corners in the same CI, still open against 250 ps.
   * - R7
     - The spike ratio of 5 fails at ss, where the kit chain's current falls.
     - medium
     - The binding spike rows are judged at tt; the other corners are stretch rows.
     - spikes_and2 after extraction at tt, ss and ff: ratios of 8.25, 5.98 and 11.98, so it holds at ss and the 50 uA tail stands (design notes, Supply spikes and power against the kit).
   * - R8
     - Tall-template rings at the cell edge fail DRC beside single-height cells.
     - high
     - For the single template we drew the empty frame first (fothar_fill_1) and passed abutment beside the kit's cells before devices went in; the tall frame follows with its cells.
     - abutment of fothar_fill_1 and fothar_mcml_and2_1 with sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1; the tall frame is not built yet.
   * - R9
     - Ring overhead leaves little device height in the tall template.
     - medium
     - Area goals are restated from the measured empty frame.
     - Not built yet: the tall frame.
   * - R10
     - MCML energy and leakage booked with the bias cell's current.
     - high
     - The fixture's bias cell and IREF have their own supply (configuration of fothar_mcml_and2_1), and the bias bench does the same.
     - The bias bench (tail_ua is the gate's own supply current); the leakage and energy items of arcs in signoff run for fothar_mcml_and2_1; the characteriser's pins deck gives each state's leakage as 1.2 V times the bias bench's 50.514 uA tail at tt, 25 C.
   * - R11
     - Built views written into committed paths make rebuilt compare a file with itself.
     - high
     - Every view is built under build/ and copied only by make release-views. The fault swap_and2_inputs remakes only the AND2's GDS and extraction.
     - The step of .ci/run that fails when `make views` leaves git status unclean (D47); rebuilt of lef/fothar.lef, lib/*.lib and verilog/fothar.v; the fault swap_and2_inputs, caught by tcl/chain.tcl in signoff's faults.
   * - R12
     - The off-branch bench cannot probe an extracted device by name.
     - medium
     - offratio becomes a command bench that finds the device by its nets.
     - tcl/offratio.tcl, the command bench of offratio_and2 and offratio_xor2 in signoff run (clean-clone CI at 93fc110) and of offratio_dff, and tests/offratio.test (a shuffled device order, a missing device, a garbled line, fingers on two drains, and for the flip-flop renumbered fingers, a missing clock device and the larger latch in both orders).

Second review of the plan
-------------------------

These cases were found by reading the plan. The parts are not built yet, so each is a rule of its cell in the design notes and a row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - rule
     - covered by
   * - S1
     - A strike on the DICE cell's internally made clock complement opens both write paths of a same-level pair while the latch stores, so one strike rewrites it; the qcrit bench strikes storage nodes only.
     - high
     - Separate local clock inverters for the two write paths of each pair, their drains spaced as a sensitive pair; the qcrit bench strikes every internal clock node with D opposite to the stored bit.
     - Not built yet (pending row review:S1).
   * - S2
     - A strike on the shared VBN erases both copies of the hardened MCML flip-flop, and every flip-flop on that bias cell.
     - high
     - The hdff bench strikes VBN and VBP at 100 fC with the fewest and the most gates on the bias cell; bias nets get capacitance or drive until the bit survives.
     - Not built yet (pending row review:S2).
   * - S3
     - The spacing check misses pairs formed through conducting transmission gates between the DICE master and slave.
     - high
     - Pairs joined through a conducting transmission gate (M0 with S2, M2 with S0, and likewise) are sensitive pairs for placement and for the spacing script, at 3 um.
     - Not built yet (pending row review:S3).
   * - S4
     - Setup and hold measured at the middle clock slew only miss a hold violation at a slow clock edge.
     - high
     - Constraint tables get a clock-slew axis holding at least the fastest and slowest characterised slews.
     - Not built yet (pending row review:S4).

First cells
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - In an earlier schematic with plain triode loads, not kept, the swing after ten gates fell well below 0.40 V in the worst of 30 samples: the load that drops 0.5 V is nearly saturated, so a small current or threshold error moves the swing several times over.
     - high
     - A diode-connected PMOS beside each triode load, as in a symmetric load, and a replica bias whose amplifier reaches VBP near 0 V (symmetrical OTA).
     - cascade_and2 with 30 samples on the schematics.
   * - D2
     - A simple tail mirror made the tails and the swing follow VDD (swing 0.469 to 0.546 V), because the tail sees T and the diode sees VBN.
     - high
     - VREF is made by a cascoded copy of the reference mirror through the resistor, so the swing no longer follows the tail current; the tail ratio carries a trim to centre 45 to 55 uA (3% since D14).
     - bias on the schematics: tail 45.8 to 54.1 uA, swing 0.510 to 0.530 V.
   * - D3
     - A regulated tail mirror (an amplifier holding a fifth-size replica stack at the output level) oscillated, and caps of up to 1 pF on VBN did not settle it.
     - medium
     - Not used; the simple tail mirror stays (D2).
     - Schematic transients during the study; no committed bench, because the circuit is not in the library.
   * - D4
     - The AND2 chain takes 335 to 350 ps per stage through B with 20 fF on each output on the schematics, and 370 to 388 ps after extraction, against 250 ps. The delay is nearly constant over corners because the swing and current are; it is set by R = 0.5 V / 50 uA and about 25 fF of self-load.
     - high
     - The reason given was wrong; see D11.
     - cascade_and2 on the schematics and after extraction.
   * - D5
     - The AND2 was 56.2 um2 against the 30 um2 goal, 3.4 times the kit's and2_1 plus nand2_1 (16.3 um2): the tail is 8 um2 of gate (R2) and five 2 um pair devices, and the PMOS loads need their own well.
     - medium
     - Without the cross-coupled pair (D11) it is 50.8 um2. The rest stays open in signoff/pending (D12).
     - goals (area_um2 from lvs).
   * - D6
     - The kit's sg13g2_fill_1 has 0.22 um2 of pSD and fails pSD.k alone; a fill cell of ours without a substrate tie made it fail in a row (abutment laid sg13g2_fill_1 between two fothar_fill_1), and a nwell that started higher than the kit's left an NW.b notch in one site.
     - medium
     - fothar_fill_1 carries a full-width tie and a well from y = 1.75 um, as the kit's fill does; its lone tie is below pSD.k like the kit's, and signoff judges a cell without gates between two gate cells, where the ties merge.
     - drc and abutment of fothar_fill_1 (57 junctions in 11 rows).
   * - D7
     - Kit cells carry pSD 0.07 um over their edge; a PMOS diffusion of ours 0.3 um from the edge left a pSD.b notch against them and against itself.
     - medium
     - The last PMOS diffusion sits 0.13 um from the edge and its end is squared, so its pSD reaches over the edge with no step.
     - abutment of fothar_mcml_and2_1.
   * - D8
     - With one gate on the bias cell, the load replica loop rang (VBP 0.25 V peak to peak).
     - high
     - 0.1 pF from VBP to VDD inside the bias cell.
     - study_bias_step on the schematics at every corner with 1 and 32 gates: below 1 uV peak to peak after settling; study_fanout for the present cell (D15).
   * - D9
     - Magic writes rppd without EXTBlock, so the bias cell's resistor was no device and its LVS failed.
     - high
     - make adds EXTBlock around each resistor's body and heads to the GDS it writes, and signoff judges that GDS.
     - lvs of fothar_mcml_bias_1 (27 devices match).
   * - D10
     - The bias cell's wide PMOS wells make the kit derive nBuLay, which failed NBL.b against rows above and below; the nBuLay:block drawn over the cell reaches 1.03 um into the row above, and two bias cells 0.96 to 1.44 um apart still fail NBLB.b.
     - low
     - Superseded by D14: the cell was redrawn with no nBuLay derived and no nBuLay:block.
     - abutment of fothar_mcml_bias_1.
   * - D11
     - The missed cascade_and2_delay row was put down to the locked tail current and swing. The load sweep says otherwise: 137, 234 and 332 ps per stage at 0, 10 and 20 fF (tt, schematic), a slope of 0.94 times 0.52 V / 50 uA, so the gate's own 14 fF of load and its RC response were the levers. The minimum cross-coupled pair alone cost 16% of the delay at 20 fF.
     - high
     - Speed study of eight designs (design notes, Speed study). The cross-coupled pair is taken out of the AND2 and of the bias cell's replica: 278, 326 and 250 ps at 20 fF (tt, ss, ff, schematic), least mismatch swing unchanged at 0.422 V, off-branch ratio at ff, 125 C up from 0.38% to 0.71%. Lighter loads fail the 30-sample row and a peaking load gains 1%, so no design of the study reaches 250 ps; the row stays open with its measured value.
     - benches/study_speed_*.spice with the commands in the design notes, Speed study; cascade_and2 load sweep after extraction.
   * - D12
     - Loads above the NMOS tree, the floorplan that the XOR2 and flip-flop are to reuse, leave the tree 1.25 um of height. With 1.25 um pairs the off-branch ratio at ff, 125 C is 2.2%, against 1%, because a narrow lower pair steers less completely at the ff corner's 0.446 V swing.
     - high
     - Not drawn: the AND2 keeps 2 um pairs beside the full-height tail and its loads in a column of their own. The floorplan needs the 4 x 2/1 tail refolded into 1.33 um fingers under the loads, with the bias cell's unit redrawn to match; open in signoff/pending as review:and2_floorplan.
     - study_speed_narrow at ss and ff, 125 C.
   * - D13
     - Every run used the typical rppd. With a fixed IREF, the 20 uA through the cell's rppd drops 10% more or less with the sheet resistance, and after extraction the swing was 0.466 V at ff, 125 C and 0.575 V at ss, 125 C, against the 0.48 to 0.55 V row.
     - high
     - IREF is the chip's bandgap voltage over an rppd resistor, so IREF times the cell's rppd does not move with the corner; the bias and cascade benches and signoff's fixture make IREF that way. The swing is 0.492 to 0.535 V after extraction. The tail now follows the sheet resistance, 42.3 to 59.4 uA, and bias_tail stays open with those values. The replica is half a gate, or the cell draws 127 uA at ff, -40 C against 120 uA; the resistor is 49 um to recentre the swing. The 30-sample least swing after extraction fell from 0.471 to 0.422 V, against 0.40 V; on the schematics the half replica costs 6 mV of it (0.446 to 0.440 V).
     - bias and cascade_and2 rows in signoff run, ss on the wcs and ff on the bcs resistor; the lock check of the copied limits file.
   * - D14
     - The bias cell's N-well spanned nearly the full row height, so the kit derived nBuLay under it. The nBuLay:block drawn against that reached 1.03 um into the row above and 0.24 um past the sides, and two bias cells 0.96 to 1.44 um apart failed NBLB.b.
     - medium
     - Redrawn with the template's well outline: every PMOS in the upper band, the reference mirror and the capacitor as fingers on poly bars below them, the N-well at most 2.78 um tall. No nBuLay is derived in the cell and none is drawn, so the NBLB rules have nothing to judge, and every layer stays within the kit's overhang. The cell is 3.4 um wider.
     - drc, lvs, lef and abutment of fothar_mcml_bias_1 in signoff run. A one-off probe, not kept, also ran the kit's KLayout deck on two bias cells 0, 0.48, 0.96 and 1.44 um apart with sg13g2_fill_1 between and a row of kit cells above: no violation.
   * - D15
     - Nothing said how many gates one bias cell can feed; study_bias_step stopped at 32 gates on ideal wires.
     - medium
     - study_fanout feeds rows of 1 to 512 AND2 gates through Metal2 of the least width, kicks the far tail and switches every gate at 500 MHz. VBN settles without ringing at every N, and switching moves the far tail by the same 2 to 3.7 uA from 32 gates on. At tt the far tail stays in 45 to 55 uA up to 512 gates; at ss and ff it misses that row at rest (D13), so the fan-out is not what limits. The block flow places one bias cell per 512 gates at most.
     - study_fanout on the schematics at tt, ss and ff with 1, 32, 128 and 512 gates, with 2048 gates, with LibreLane's Metal2 fit and with 500 periods of switching (design notes, Fan-out). Its one-gate tail at rest equals the bias bench's at every corner, and its kick decay at 32 gates (18.5 ns) matches an AC run (19.3 ns).
   * - D16
     - Under signoff's ngspice set-up for the kit, an m on a cell instance replaces the m of the kit devices inside it: an AND2 instance with m = 1 on fixed bias drew 29.5 uA against 110.8 uA without m, because its 4-finger tail became one finger. A deck that scales gates with m would read a quarter of the tail.
     - medium
     - No deck puts m on a cell instance. A lumped group of gates is one instance whose pin currents are copied by controlled sources, as in study_fanout. The characteriser and the block's benches must do the same.
     - A throwaway deck, not kept, with m and without; the one-gate row of study_fanout, whose tail at rest equals the bias bench's.
   * - D17
     - The AND2's output levels in signoff/fothar.toml were VDD less 0.5 V and VDD. An MCML high sits a few mV under VDD (1.19993 V at tt), so every high output failed the logic check against a lowest 1 of VDD, and at ss the 0.492 V swing misses a highest 0 of VDD less 0.5 V.
     - high
     - The output levels are VDD less 0.45 V and VDD less 0.05 V, 10% of the swing inside each end. Inputs are still driven between VDD less 0.5 V and VDD.
     - logic of fothar_mcml_and2_1 in signoff run, tt and ss, Liberty and Verilog.
   * - D18
     - The bias cell's LEF gave VBN and VBP as inputs, so its Liberty, which makes them outputs, disagreed with the LEF on both pins.
     - medium
     - The layout script labels VBN and VBP as output ports; the LEF was rebuilt.
     - liberty pins items of fothar_mcml_bias_1 in signoff run; rebuilt of lef/fothar.lef.
   * - D19
     - Output slews measured against the configured output levels came out 23 to 30% short of signoff's, which takes each run's own swing; with the other output at the least load, delays differed from signoff's equal-load runs by up to 9.5% and slews by 7%.
     - high
     - The characteriser takes thresholds as shares of each run's own output swing and loads both outputs of a pair alike, as a differential pair does when it drives one input pair (design notes, Characterisation).
     - delay and slew items of arcs in signoff run at tt, ss and ff: every item of fothar_mcml_and2_1 passes, the light-load ones among them.
   * - D20
     - A power tool sums the internal energy of both output pins, and each MCML edge moves both, so it counts an edge's energy twice. signoff's energy item of each output pin takes the whole supply energy of a rising and a falling edge (-3.162 fJ for Y and for Y_N from B at 20 ps and 1 fF, tt), so each pin must carry all of it.
     - low
     - The energy is written on both output pins, as signoff defines it. It is negative, a few fJ to 60 fJ, and the tails' static power (60.6 uW per gate at tt) outweighs it at any rate a block runs; the datasheet must say so.
     - energy items of arcs in signoff run; review:datasheet_energy in signoff/pending until the datasheet exists.

Low-impedance pair
------------------

F4a to F4d carry the numbers of the findings they answer in the review of the speed study, the bias references and the characteriser. P1 to P7 are what one reader who had no part in the study found in the chosen design before the clamp was added (pair 2.5 um alone, commit 8e0c566), with decks of its own on the schematics that are not kept; we reran with our decks the cases that the clamp changes. Every run named here is a command of the design notes, Low-impedance pair, on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D21
     - The AND2 had no cross-coupled low-impedance pair, and signoff/pending did not say so. The pair that the first AND2 carried ran from the outputs to the tail, a positive-feedback pair, not the report's pair between the loads and the tree's drains (section 5.4, figures 11 and 12); the speed study took it for the report's pair and removed it (D11).
     - high
     - The report's pair was studied in both placements and chosen at the receiving gate's inputs, 3 / 0.13 um with a 0.5 / 0.13 um clamp. The design notes name the removed pair for what it was. The drawn AND2 carries the pair at its inputs since the repair that drew it (D26), and review:and2_cross_pair is closed.
     - study_pair_drawn, study_pair_cell, study_pair_input and study_pair_and2 at every corner and at -40 and 125 C.
   * - F4a
     - A weak pair latches instead of switching, because the device that must turn on is gated by the low load node. On nominal devices at ff, -40 C the hysteresis is 325 mV at 1 um, 185 mV at 1.5 um, 106 mV at 2 um and 53 mV at 2.5 um at the receiver, against the 100 mV bound, and 338, 199, 119 and 66 mV in the cell.
     - high
     - Sized by the slow sweep at every corner and temperature, not by gm R. Under mismatch no width holds the bound (P2), so the chosen receiver adds the clamp, which keeps every sample within 2.1 mV.
     - study_pair_sweep_cell and study_pair_sweep_input with pair widths 1 to 4 um, nominal and 30 samples; study_pair_and2 with sweep=1.
   * - F4b
     - In the cell the pair doubles the delay and more than doubles its growth with load: 498 to 660 ps per stage through B at 20 fF against 243 to 320 ps as drawn, 16.8 to 27.0 ps per fF against 6.6 to 9.7, and up to 40 ps of skew from 10 fF of imbalance.
     - high
     - Placement (a) is rejected. The chosen receiver gives 263 to 335 ps at 20 fF, 2.6 to 3.4 ps per fF and at most 6 ps of skew; cascade_and2_delay stays open, because no design meets 250 ps at every corner.
     - study_pair_cell and study_pair_input load sweeps (0 to 100 fF) and skew cases.
   * - F4c
     - At the receiver a net is current-mode, and a tail divides between the receivers on its net: two receivers keep 0.11 to 0.19 V, and 0.13 to 0.30 V one stage later, with the chosen receiver.
     - high
     - Fan-out of one on every MCML output (Liberty max_fanout 1), fan-out cells of two and four outputs with one tail each, and a block generator that writes them on every net of more sinks, the clock included. The fan-out cells keep 0.50 V or more, and a clock net to eight flip-flops keeps 0.50 V or more at every sink.
     - study_pair_fanout with fanout=1, 2, 4 and 8. fothar_mcml_fanout2_1 is drawn, characterised and checked by tcl/chain.tcl; not built yet: the four-output cell (review:fanout_cells) and the block.
   * - F4d
     - The pair takes part of the stack. With the pair alone (2.5 um) the tail node at ss, 125 C falls to 0.204 V while the chain switches, under the tail's 0.249 V saturation voltage, and the tail to 39.7 uA. With the chosen receiver the pair and clamp take 0.11 to 0.22 V, the on-state tail node at ss falls from 0.274 to 0.249 V at -40 C and from 0.313 to 0.285 V at 125 C, and while switching at ss, 125 C it reaches 0.251 V and the tail 41.6 uA, against 42.1 uA as drawn.
     - high
     - The tail's budget is stated with the pair and clamp counted (design notes, The chosen AND2). bias_tail must be measured on a gate that carries them, once the constant tail reference is in; the tail's saturation voltage at ss, 125 C leaves no margin mid-edge (P1).
     - study_pair_and2 at ss, 1.08 V, -40 and 125 C (tail budget and least tail while switching). Open: bias_tail (signoff/pending).
   * - D22
     - Without the clamp the voltage at a current-mode pin does not tell its state: the idle wire floats within 7 to 72 mV of the carrying wire and which is higher changes with temperature, and pins forced to fixed levels carry 2 to 118 uA and give wrong outputs at ss and ff. signoff's logic and arcs checks drive and read pins as voltages.
     - high
     - The clamp holds the idle wire 0.29 to 0.41 V below VDD and the carrying wire sits 0.61 to 0.71 V below it, so levels of VDD less 0.6 and 0.42 V read the outputs, and inputs forced to VDD less 0.69 and 0.3 V give every state right. On the drawn cells signoff's logic passes with these levels and vectors held 50 ns (D28), and its arcs cannot time the pins (D27).
     - study_pair_levels and study_pair_forced at every corner and at -40 and 125 C, with the clamp and, at commit 8e0c566, without it; signoff run's logic on the drawn cells.
   * - D23
     - The clamp holds the idle wire high, so the lower pair's off device has a threshold's worth of drain voltage instead of tens of mV, and its drain-induced leakage doubles the off-branch ratio: 0.97% at ff, 125 C with a 2.5 um pair and 1.20% with 2 um, against the 1% limit.
     - high
     - A 3 um pair gives 0.83% and 4 um 0.68%. A longer lower pair or a longer clamp, tried on a copy of the decks, made it worse (2.6% with a 0.18 um lower pair). offratio_and2 after extraction must show the margin.
     - study_pair_input with clamp_w=0.5 and pair widths 2 to 4 um at ff, 125 C. Open: offratio_and2 (signoff/pending).
   * - D24
     - The cross-coupled pair is slow for its size: a clamp alone as wide as the chosen pair and clamp together (3.5 um, a common-gate receiver) takes 59 to 64 ps less per stage at 20 fF. The pair lowers the growth with load from 3.1 to 4.5 to 2.6 to 3.3 ps per fF and makes up for its own delay only from about 100 fF.
     - medium
     - None in this study: the brief asks for the cross-coupled pair, and a study may size it but not drop it. Its cost stands in cascade_and2_delay.
     - study_pair_input with pair_w=0 and clamp_w=3.5 against pair_w=3 and clamp_w=0.5, through B, 0 to 100 fF.
   * - D25
     - Under mismatch at ss, -40 C the swing at the tenth gate falls under the plan's 0.40 V: 0.391 V as drawn, 0.360 V with the chosen receiver and 0.355 V in the chosen AND2 with its ties. The specification judges the row at tt, 25 C only, where the chosen AND2 keeps 0.447 V.
     - medium
     - Not fixed here. The loads and the tail were sized for mismatch at tt; at ss, -40 C the tail runs at 41 uA on the present reference. Open as review:mismatch_swing_cold until the constant tail reference and the redrawn AND2 are measured there.
     - study_pair_drawn, study_pair_input and study_pair_and2 with 30 samples at every corner and at -40 and 125 C.
   * - P1
     - The tail leaves saturation mid-edge at ss, 125 C: with the pair alone at 2.5 um its margin is -45 mV mid-edge, and with a constant tail reference (emulated) 5 mV on the on-state and -64 mV mid-edge; 300 ohm of wire takes the on-state margin to zero.
     - high
     - With the chosen receiver the mid-edge tail node at ss, 125 C sits at its saturation voltage (0.251 against 0.249 V). The budget at 125 C, mid-edge and with the wire's IR drop counted belongs to the constant tail reference: a wider tail or a lower drop across the pair and clamp.
     - The reader's headroom deck at ss, -40 and 125 C, tail reference as now and constant, wire of 0 and 300 ohm (not kept); study_pair_and2 at ss.
   * - P2
     - Under mismatch the pair alone latches: at ff, -40 C 18 of 30 samples exceed 100 mV of hysteresis (worst 339 mV) at the receiver and 20 of 30 in the cell (worst 429 mV); at tt, -40 C 8 of 30 (worst 205 mV). A 3 um pair left 288 mV, and a pull-up bleed of 1 to 2 uA per wire, tried on a copy of the deck, 286 and 232 mV.
     - high
     - The clamp: every sample within 2.1 mV at every corner and temperature, with the chosen AND2 deck's samples within 2.1 mV.
     - study_pair_sweep_input and study_pair_sweep_cell with 30 samples; study_pair_and2 with sweep=1 and 30 samples.
   * - P3
     - The reader read 0.563 V of swing at the first receiver at ff, -40 C, over the 0.55 V of bias_swing.
     - low
     - That figure is half the peak-to-peak of a transient, with the pair alone's overshoot in it; bias_swing is a DC figure, and the receiver's DC swing at ff, -40 C is 0.524 V. The clamp removes the overshoot: the chosen receiver's swing at the tenth gate is 0.486 to 0.525 V.
     - study_pair_sweep_input (settled levels) and the load sweep of the chosen receiver.
   * - P4
     - The delay still depends on the wire: 2.3 to 2.8 ps per fF at ss with the pair alone, 28 ps more from 1.5 kohm of wire, and a true wire 80 fF longer than its complement adds 38 to 108 ps and splits rise from fall by up to 43 ps.
     - medium
     - The Liberty's load axis reaches 100 fF, and the block flow keeps the two wires of a pair within a stated length of each other or times each net on its longer wire.
     - The reader's headroom deck with 80 fF of imbalance and 300 and 1500 ohm of wire (not kept); our skew cases cover 10 fF of imbalance only, and no deck of ours has wire resistance.
   * - P5
     - A clock net to eight flip-flops behind fan-out cells has 28 to 121 ps of skew under mismatch (tt and ff, -40 C), against under 1 ps on nominal devices.
     - medium
     - The clock uncertainty and the datasheet carry the mismatch skew of the clock tree. With the clamp the same samples spread the sinks over 28 to 130 ps, and the least sink swing falls to 0.35 V at tt, -40 C; the clock tree's fan-out cells need sizing for mismatch before the flip-flop's block uses them.
     - study_pair_fanout with fanout=8 and 30 samples at tt and ff, -40 C, with the pair alone (the reader) and with the clamp (ours). Open: review:fanout_cells.
   * - P6
     - A net with two receivers fails (F4c), and nothing in the block flow would catch one: it passes DRC and LVS.
     - medium
     - max_fanout 1 on MCML outputs in Liberty, and the block's timing run checks max_fanout.
     - Not built yet: the block (fothar:routed:run).
   * - P7
     - An open input pair leaves its receiver balanced and passes the balanced level on; an input pair tied with a CMOS low on A_N works but draws 163 to 405 uA through the pin.
     - low
     - fothar_mcml_tie_1 is a tail on the wire that must carry the current, and the block generator drives every MCML input pair, never from fothar_tie_1.
     - The reader's pins deck at every corner (not kept); not built yet: the tie cell and the block.

The reader's hunts that found nothing: power-up with supply ramps of 10 ns and 1 us and the reference arriving with the supply or 2 us later (every receiver valid, VBN and VBP settled), input pulses of 30 to 100 ps (absorbed by the first receiver), 3 ns with both wires of a pair carrying current (recovers), an unused output pair, and the fan-out cells at nominal. These ran on the pair alone, before the clamp; they have not been rerun with it.

Drawn AND2 with receivers and the fan-out cell
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D26
     - With its receivers drawn, the AND2 takes 283 to 361 ps per stage at 20 fF after extraction with IREF alone setting the tail (commit 8ba57c1), against 266 to 350 ps for the voltage-mode AND2 of commit d808924, and doubles its area to 99.8 um2. With the constant tail reference it takes 296 to 328 ps.
     - medium
     - None: the receivers are the report's pair as the study chose it. The delay grows 2.7 to 3.3 ps per fF against 7.5 to 9.9, so the drawn gate is the faster one from 20 to 30 fF on and takes 74 to 86% of the voltage-mode delay at 40 fF. cascade_and2_delay and the area goal stay open with these figures.
     - cascade_and2 with cload=0, 10, 20 and 40 at every corner and at -40 and 125 C, on commit 8ba57c1 and on branch study-and2-voltage-mode.
   * - D27
     - signoff's arcs force each current-mode input pin to the levels and time each output pin by its own voltage, so its ngspice figures are not a block's: a forced pin carries 40 to 81 uA, an output that goes idle takes tens of ns to reach its level, and charge over swing at a forced pin reads 174 to 212 fF where the pin's capacitance is 4.7 to 5.7 fF.
     - high
     - Its items stay open with reasons that start with 'tool:'. tcl/chain.tcl stands in: every delay and slew table of the AND2 and the XOR2 (A and B to Y) and of the fan-out cell (A to Y1) against chains of the extracted cells, at each corner at every row and column of the tables and between grid points (D57), within signoff's 5% or 2 ps.
     - tcl/chain.tcl and tests/chain.test; the swap_and2_inputs fault, caught by tcl/chain.tcl.
   * - D28
     - signoff's logic failed the drawn cells: with its default step of about 2 ns a wire that has just gone idle reads 0.62 to 0.88 V, under the lowest 1 of VDD less 0.42 V, because it rises through its clamp for tens of ns (0.727 V at 2.3 ns and 0.784 V at 10 ns at tt).
     - medium
     - Each vector is held 50 ns (`step_ns`); the levels stay as the study set them. The slow idle wire does not affect a receiver, which reads the current.
     - signoff run's logic at every corner; a transient of the extracted AND2 in the logic fixture up to 1 us (not kept).
   * - D29
     - A characterisation into a bare receiver gave tables 10 to 24% faster than a chain of the extracted AND2, because a receiver in a cell also drives its tree's gates, and an AND2's tree devices see their drains move.
     - high
     - The standard load on each output pair is an extracted AND2's B pair, A held at 1. The tables then lie within 1.3% of the chains.
     - tcl/chain.tcl at every corner; the first runs of the characteriser against it (not kept).
   * - D30
     - A receiver's load nodes settle in about 250 ps however fast its wire moves (250 to 255 ps at tt for gate ramps of 20 to 150 ps on a 1 fF wire), so tables indexed by the driving ramp's slew had input slews that did not grow with the index.
     - medium
     - The input slew is set by the input wire (1 to 160 fF), and each table carries its measured slews as its own index_1; the characteriser fails when they do not grow.
     - tests/characterise.test (input-slews cases); every characterisation.
   * - D31
     - An edge that follows another 6 ns later is faster than one from rest, by 6% at tt (292.6 against 310.0 ps through B at 20 fF), because the wire that has just gone idle is still rising through its clamp, so a cell's delay depends on how long its net has been idle.
     - low
     - The tables hold the slower case: each characterised and each chain edge starts from the operating point.
     - The chain deck with its two edges in either order (not kept).
   * - D32
     - The A and B arcs of the drawn AND2 differ by about 10% at 1 fF and by under 1% at 40 fF, so a timing check catches swapped inputs only at light loads.
     - low
     - tcl/chain.tcl runs a 1 fF wire as well as 20 fF.
     - The swap_and2_inputs fault in signoff run.
   * - D33
     - The internal energy of the current-mode cells is compared with nothing: signoff's arcs cannot time these pins (D27), and tcl/chain.tcl compares delays and slews only.
     - medium
     - None yet. Open as review:mcml_energy.
     - Not covered.

Second reference of the bias cell
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F5
     - One reference current cannot hold both the swing and the tail over the resistor corners: IREF follows rppd so that the swing holds, and the tails, a fixed multiple of it, spanned 41.7 to 58.9 uA after extraction against 45 to 55 uA.
     - high
     - A second reference input, ITAIL, a constant 10 uA, feeds the VBN mirror (XP5 and XP2, trimmed to 1.325); IREF keeps the swing. The tail spans 45.7 to 54.3 uA and the swing 0.494 to 0.534 V over every corner at -40 and 125 C after extraction. bias_tail and the bias cell's logic stand-in are met.
     - The bias bench in signoff run at every corner and at -40 and 125 C; the trim on the schematics at 1.29 to 1.33.
   * - D34
     - The least swing at the tenth gate over 30 mismatch samples fell from 0.471 to 0.422 V with the half replica, and the half replica explained 6 mV of it on the schematics.
     - medium
     - Traced: the spread is common to the chain (its first and tenth gates correlate 0.76 to 0.93) and comes from the bias cell, whose largest term is the replica's triode load XQP at 0.5 / 0.13 um (41% of the variance, 2.1 mV of swing per mV of its 8.6 mV threshold sigma), then the 20 uA sink (XN3, XRT) and the replica tail XQT. Halving the replica raised XQP's and XQT's sigma by the root of 2. Not fixed: the drawn cells keep the 0.40 V row (0.425 V), and a wider replica costs supply current.
     - cascade_and2 with 30 samples at tt on commits 9970fa9, 6179a76 and this one; study_mismatch_bias on the schematics.
   * - D35
     - With ITAIL missing the gates draw no current; with IREF missing VBP falls to 5 to 17 mV, every load is fully on, and the gates carry their tails with 0.07 V of swing or less. Neither case gives logic levels.
     - medium
     - Both are the bias block's to prevent; the datasheet states both inputs and what the gates do without each (review:datasheet_iref). With both present, in either order 1 us apart, the cells settle to the DC operating point with no ringing.
     - The bias bench with powerup=1 to 4 at every corner and at -40 and 125 C.
   * - D36
     - With the present cells a row of 32 to 512 gates at ss pulls the far tail to 44.7 to 44.8 uA while every gate switches at 500 MHz, under bias_tail's 45 uA, which is judged at rest (47.6 uA there).
     - low
     - Not fixed: the row is judged at rest. Open as review:tail_switching_ss.
     - study_fanout at ss with gates=32, 128 and 512.
   * - D37
     - The fan-out study's runs at 2048 gates, with a five times more resistive Metal2 and over 500 periods were made on the 13.44 um voltage-mode AND2; the current-mode cell is 26.40 um wide, so the row's wire resistance doubles.
     - low
     - Not repeated yet. Open as review:fanout_wire.
     - Not covered.

XOR2
----

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D38
     - The XOR2 with the AND2's receivers and tail takes 305 to 338 ps per stage through B at 20 fF after extraction, against the 300 ps of cascade_xor2_delay; its swing rows hold (0.492 V and 99.8% at least, 0.441 V in 30 mismatch samples).
     - medium
     - None yet: the receivers set most of the delay, as in the AND2 (D26). cascade_xor2_delay stays open with its value.
     - cascade_xor2 in signoff run at every corner and at -40 and 125 C; tcl/chain.tcl for its A and B arcs.


Routed block
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D39
     - OpenROAD's detailed router found no access point on B_N of two AND2 and two XOR2 instances (DRT-0073). The tail's Metal2 wire ran on track 0.62 over the whole receiver of B, above every part of the B and B_N pins wide enough for a Via1.
     - high
     - The tail's wire climbs to track 1.04 over the receiver of B, leaving the pads at the outer ends of B and B_N free of Metal2.
     - make block (detailed route with no violation) and routed in signoff run; drc, lvs and abutment of both cells.
   * - D40
     - With B fixed, the router found no access point on the XOR2's Y_N in two instances, and with other track patterns on Y of the XOR2 and AND2 and on Y1 of the fan-out cell. Each output pin is a 0.16 um Metal1 column under the cell's Metal2 tracks, so a Via1 fitted only where a track happened to fall in a gap.
     - high
     - Each output pin carries its own Via1 under a Metal2 landing pad of Metal2's least area, placed in a gap of the cell's Metal2.
     - make block and routed in signoff run.
   * - D41
     - The routed GDS failed the kit's DRC at 31 places (V1.a and M2.c1), all on the fan-out cell's A pin: the router put a Via1 on the Metal1 of a pin that also has Metal2, on top of the cell's own Via1, because Magic's LEF has no cut layers.
     - high
     - The LEF offers each pin's top layer only (Magic's `lef write -toplayer`), and the lower layers of the pin go to OBS.
     - routed in signoff run: the kit's DRC of the block's GDS with no violation, and its LVS.

Tie cell
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D42
     - The first tie layout squared the ends of its PMOS strip 0.13 um from the edges but only to the strip's own height. Magic grows pSD 0.30 um around a gate and 0.18 um around bare diffusion, so the implant at each edge stood 0.12 um short of that over the gates, and abutment found 78 pSD.b notches beside the tie itself, the XOR2 and the bias cell.
     - high
     - The ends reach 0.12 um above and below the strip (2.28 to 3.42 um for a strip from 2.40 to 3.30 um), so the implant spans 2.10 to 3.60 um across the cell. The keep-out table of the design notes now gives the height too.
     - abutment in signoff run: no violation on 150 junctions in 16 rows.

MCML flip-flop
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D43
     - The first drawn flip-flop ran VBP on Metal2 beside the exit of M over the whole master. M carried 10.4 fF and M_N 8.3 fF after extraction, and S 8.9 fF against 7.3 fF for S_N.
     - medium
     - VBP runs on Metal3 and drops to each triode contact, so the exits of M and M_N see the same neighbours. The pairs now carry 8.54 and 8.10 fF, and 7.02 and 7.09 fF.
     - pex in signoff run, and the node sums of the extracted netlist in the design notes (Layout).
   * - D44
     - With VBP on Metal3 at 1.88 um, 0.42 um from QC_N along the whole cell, QC_N carried 15.6 fF (7.6 fF of it to VBP) against 9.0 fF for QC.
     - medium
     - VBP moved to 2.80 um on Metal3, away from both clock wires. QC and QC_N now carry 8.95 and 9.72 fF.
     - pex in signoff run.
   * - D45
     - After extraction the divider's highest clock is 1.41 to 1.75 GHz at every corner at -40 and 125 C, against 2.06 to 2.50 GHz on the schematic, so the stretch row divider_dff_fmax (2 GHz) is missed. The swing holds (0.507 V at least).
     - medium
     - None yet. The cell adds 81.6 fF of wiring; a shorter floorplan, with the clock receiver between the latches, waits for a way to take M and M_N across a receiver.
     - divider_dff in signoff sim, on the extracted cell.
   * - D46
     - The flip-flop cannot be routed yet. In a block of one fothar_mcml_dff_1 and a bias cell, OpenROAD's detailed router spent about 6 min on pin access and then ended at "Init gr pin query" with exit status 0, no route and no ODB; the adder took 1 min 24 s in all. An accumulator of five flip-flops (branch acc, with its netlist generator, model and a 64-addition testbench) had not left pin access after 15 min.
     - high
     - VBN and VBP were pins over their whole Metal3 tracks, 26.6 and 42.5 um, and OpenROAD checked every access point of one against every point of its neighbours. They are now Metal5 landings and the tracks are OBS (D56). The block keeps the adder until the accumulator's register, and routed stays open for the flip-flop.
     - Test block-registers of tests/block.test; signoff/pending fothar:routed:uses/fothar_mcml_dff_1.

Cost of the proof
-----------------

F6 carries the number of the finding it answers in the review of the current-mode cells, the two references and the first routed block. The runs named here are in the design notes (CI and budgets).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F6
     - A clean clone of b50ffa3 took 39 min and 180 CPU-min on 8 cores for six cells, about five times the plan's estimate per cell, so the finished library would not fit 60 min on 2 cores.
     - high
     - D47 to D49 below, the views built with two jobs, and shorter bench runs with the same rows, corners, samples and grid points: cascades at 40 ps steps over the second period of the input, spikes_and2 over one period at 4 ps steps, spikes_dff over two output periods after two of settling, power_and2 over 20 ns windows with steps of at least 10 ps, the chain check at 10 ps steps. Every figure of every spec run moved by at most 0.74%, but one of power_and2 at ss (1.41% on a swing of 0.076 V, where the chain no longer switches at 1 GHz), and reading the cascades in the second period moved theirs by at most 0.035% more. Every check judges the same number of items, and passes the same number, as at b50ffa3.
     - The clean-clone runs of .ci/run at b50ffa3 and at 542d61a (16 min 25 s, 85 CPU-min), with each check's item count from report.json.
   * - D47
     - The test build-clean repeated `make views` on a clone (7.2 min) only to find a view that the build writes into a committed path, where rebuilt would compare the file with itself (R11).
     - medium
     - The test is gone. .ci/run fails right after `make views` when `git status --porcelain` prints anything, and names the files.
     - Every clean-clone run of .ci/run.
   * - D48
     - The fault swap_and2_inputs ran the whole chain check twice, on the clean copy and on the faulted one (120 comparisons each), 410 to 493 s.
     - medium
     - tcl/chain.tcl takes --corner and --cell, and the fault runs the AND2's 16 comparisons at tt, every one of which the swap misses by more than 5%.
     - signoff faults in the clean-clone run; tests runs-* of tests/chain.test.
   * - D49
     - At 20 ps steps the characteriser's `meas integ` of the supply current misses up to 2.8% of an edge's energy, because the trapezoid spans the current peaks.
     - medium
     - The supply charge is integrated on a capacitor in the deck, within 0.33% of a 5 ps run. The capacitor node first had no DC path, every DC method failed and ngspice found each operating point by a transient at twice the cost; a 1 Tohm resistor fixes it.
     - Tests energy-hand (10.635 fJ by hand) and energy-operating-point of tests/characterise.test.
   * - D50
     - The XOR2's fall energy from A at tt, 20 fF wire and 1 fF load, moved by 9.6% when the characteriser went from 10 to 20 ps steps, while every delay moved by at most 0.57%.
     - low
     - None. The two side states of A give delays within 0.3% of each other and energies 9.6% apart, and the table keeps the energy of the slower one, as it keeps its delay and slew.
     - Comparison of the Liberty files of b50ffa3 and 135fee7 in the design notes (Characterisation).
   * - D51
     - Under the swapped AND2 the chain check printed output slews of -1.3 to -18.6 ps, thresholds crossed out of order, as differences from the table rather than as failed measures.
     - low
     - None needed: such a figure always differs from a positive table by more than 5%, so the comparison fails. A test holds that.
     - Test check-garbled-slew of tests/chain.test.
   * - D52
     - In the pins deck each operating point started by direct Newton iteration from the one before. In the fan-out cell's second state at tt it settled the fixture's bias cell at a second solution, VBP 0.458 V against 0.416 V, so the Liberty gave A_N 7.26 fF where A has 5.93 fF (10.8 fF in that state against 8.1 fF) and VBP 3.14 fF against 3.55 fF. No check compared it.
     - medium
     - Every operating point starts at gmin stepping (noopiter), which finds the cold-start solution, and the characteriser fails when the fixture's VBN or VBP at any operating point of the pins deck is more than 1 mV from the first. The deck as it was fails that check at its tenth operating point. The committed Liberty now gives 5.93 and 5.91 fF.
     - Tests hand-pins-bias, bias-steady-within, bias-steady-past, bias-steady-first, bias-steady-missing and operating-points of tests/characterise.test; the check itself in every characterisation.
   * - D53
     - power_and2's swing of the MCML chain at 1 GHz is not steady after 20 ns of settling: with 10 ns it read 11.6% higher at ff (0.343 V against 0.308 V) and 2.6% at ss, where at tt it moved by 0.20%. At ss and ff the chain at 1 GHz no longer switches fully and its swing decays over tens of ns.
     - low
     - None yet. The figure is printed beside the power and judged by no row; power_and2_crossover, a stretch row, reads the power, which moved by at most 0.20%. The bench keeps 20 ns of settling.
     - The runs of power_and2 at each frequency on the decks of the clean-clone run at b605836, in the design notes (CI and budgets).
   * - D54
     - spikes_and2 reads the kit chain's peak-to-peak supply current in one period at 4 ps steps. The same run read in the second period instead of the third gave 8.2% more at tt, 11.6% at ss and 5.8% at ff, while the MCML chain's moved by 0.4%: the kit chain's current peaks are narrower than a few steps, so each period samples them differently.
     - low
     - None yet. spikes_and2 at tt reads 8.27 against a bound of at least 5, and the stretch row at ss 6.01, so an 8 to 12% spread does not change a verdict today. The bench keeps the third period.
     - The same runs, in the design notes (CI and budgets).

Pin access and the chain check's reach
--------------------------------------

D55 to D58 answer the review of main at b50ffa3, which measured the flip-flop's pin access and drew tables for the chain check to miss. The runs are in the design notes (Pin landings, Characterisation, CI and budgets).

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D55
     - The chain check timed the XOR2 with its other pair at 1 only, while each table kept the delay and the slew of the slower of the two side states. At ff the XOR2's B to Y fall_transition of the slower state (A at 0) lay 3.9% and 4.4% above the chain's at the grid points 20 and 40 fF; between them the interpolation added about 1%, and at the review's point of 28.6 fF, wire and load alike, the table was 5.03% above the chain.
     - medium
     - The characteriser keeps the greater slew of the two states with the slower state's delay, energy and input slew, and the chain runs both states and compares the same way. The XOR2's slews in the committed Liberty rose by up to 4.0%; no other entry moved.
     - Tests slowest-slew-later, slowest-slew-earlier of tests/characterise.test and check-states, check-states-reversed, deck-states, runs-probes of tests/chain.test; the chain check in every CI run.
   * - D56
     - With the flip-flop's VBN and VBP as Metal4 pads of 0.29 x 0.52 um over their tracks, pin access of four flip-flops and a bias cell still took 83 s of CPU. Pins of the input receivers alone cost 11 s, the bias pads alone 10 s, both together 69 s.
     - high
     - Metal5 pads of the same size on a Via3 and Via4 stack, the Metal4 under them in OBS: 22 s, 0 violations. The rule, a pin is a landing and a strap is OBS, is in the design notes for every cell.
     - Test block-registers of tests/block.test, which routes the test deck by the flow and fails on any violation.
   * - D57
     - The chain check timed one wire for input and load alike, 1 and 20 fF, and so read each table near rows 0 and 1 and columns 0 and 3 only: an entry raised by 10% in row 0, column 3 moved its figure by 0.5%, and eight tables each with one entry raised by 10% all passed.
     - high
     - The input wire and the load are apart. Each corner reads every row and every column of each table at the grid points, shifted so that the three corners read 15 of a table's 25 entries, and two points lie between grid points on both axes. An entry at a point that a corner reads, raised by 10%, fails the check.
     - Tests points-rows-0 to points-rows-2, points-entries, points-between, check-raised, check-load of tests/chain.test.
   * - D58
     - The AND2's, XOR2's, fan-out cell's and bias cell's bias pins are straps of 4.4 to 12.6 um, not landings; the adder's pin access takes 73 s of CPU on one thread.
     - low
     - None yet: each cell is redrawn with landings for its bias pins, and its Liberty characterised again.
     - signoff/pending plan:pin_landings_and2, plan:pin_landings_xor2, plan:pin_landings_fanout2, plan:pin_landings_bias.


The flip-flop's Liberty and the accumulator
-------------------------------------------

D59 to D66 were found while characterising fothar_mcml_dff_1 and building the accumulator (issue 5). The runs are in the design notes (MCML flip-flop, Liberty).

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D59
     - At a plain operating point the closed latch of the flip-flop sits at its balance point (S less S_N at 0.25 mV with the clock low at tt), and `.nodeset` does not move it, because the operating point starts at gmin stepping. A run from that point stores whatever the first edge's numerical noise gives.
     - high
     - Each characterisation run holds the closed latch at the complement of the level under test by `.ic`, which ngspice keeps during the operating point and releases at the start of the transient; the open latch follows the data or the other latch. With the preset the runs are 4 to 6 ns long where a preset by two clock edges made them 10 to 26 ns.
     - Tests flop-deck of tests/chain.test; every clock-to-Q run checks the direction of its output edge (characterise::edge).
   * - D60
     - A clock pulse whose gate turns back at 97% of its swing never takes the clock receiver across zero (its peak is -19 mV), yet the slave flips, slowly: S crosses zero 1.2 ns and Q 1.5 ns after the pulse begins (the deck of the high pulse at tt, run once with a flat top of -10.9 ps). A pulse search judged on the stored level alone found no least pulse above zero width at the timing point.
     - medium
     - Pulse searches judge a capture as setup and hold do, by Q crossing half its swing within 10% more than its clock-to-Q with an ample pulse, counted from the gate edge that opens the slave, and a pulse counts only where the clock receiver crosses zero both ways: at ss the low pulse whose flat top is 4.7 ps shorter than the least one still captured within that time without a crossing. The least high pulse is 152 ps and the least low pulse 103 ps at the clock receiver at tt, 123 and 49 ps at ss.
     - Test flop-pulse-shape of tests/characterise.test; the search fails when its crossing is not found (flop-answer-unmeasured).
   * - D61
     - Up to 40 fF the clock receiver sets the clock slew, since its load nodes drive four clock-pair gates: 1 and 20 fF give 408.4 and 407.3 ps at tt, so the slews do not grow and cannot index a table.
     - low
     - The clock-to-Q tables have four rows, for the 1, 40, 80 and 160 fF wires.
     - Tests flop-clock-slews-level and flop-clock-slews-falling of tests/characterise.test.
   * - D62
     - The Verilog model clocked on `posedge CLK` and checked CLK against CLK_N: when a fan-out cell's model updates CLK before CLK_N in the same time step, the pair reads 1 and 1 at the edge and the register stores x.
     - medium
     - The model clocks on the rise of CLK & ~CLK_N, the Liberty's clocked_on, so that an edge counts once both pins have moved.
     - Test block-accumulator of tests/block.test, whose clock reaches the registers through fan-out cells.
   * - D63
     - The specification's setup and hold tables have one axis of three data slews at the middle clock slew, as issue 5 asks for cost, where the second review of the plan asks for a clock-slew axis with at least the fastest and the slowest slews (S-rules, clock_slew_axis).
     - low
     - None yet: each constraint deck runs at the 40 fF clock wire. A second clock wire doubles the four constraint decks, about 4 CPU-min for the three corners.
     - signoff/pending review:clock_slew_axis.
   * - D64
     - The flip-flop's VBN pad (D56) reached 3.48 um up the cell, 0.30 um from the rail. Where a TopMetal1 strap of the block's power grid crosses a rail, pdngen stacks vias down to Metal1 with a Metal5 landing 0.31 um either side of the rail and Metal4 0.145 um either side. In the accumulator register0 sat under a strap: its VBN pad touched that Metal5 and shorted VBN0 to VDD, and its Metal4 lay 0.155 um from the stack's. The router reported no violation, and block-registers, which counts only the router's violations, passed; signoff's routed check found it by LVS (570 nets against 571) and DRC (M4.b, M5.a).
     - high
     - VBN's Via3 stays on its Metal3 track and a Metal4 strap takes it down to a Via4 under a pad centred 2.95 um up, so every Metal4 and Metal5 shape of the cell keeps 0.21 um from the stacks in N and FS rows. tcl/rails.tcl measures that distance for every cell of the built LEF, on Metal2 to Metal5.
     - tests/rails.test: cases just inside and just past on both rails, the least gap in both orders, a missing and a garbled LEF, and the built library; the LEF of 694849e gives the dff's Metal5 at -0.010 um and its Metal4 at 0.155 um.
   * - D65
     - The chain check's constraint cases place D so that the receivers' crossings lie the table's constraint apart at data wires between the grid's. With the data axis at 1, 40 and 160 fF the cell failed at the table's hold on a 20 fF wire at tt (-75.1 ps for D's fall, -77.0 ps for its rise): the hold rises faster than the straight line between 1 and 40 fF.
     - medium
     - The data axis has four wires, 1, 20, 40 and 160 fF, and the chain check runs at 10 and 80 fF.
     - The chain check in every CI run; tests constraint-* of tests/chain.test.
   * - D66
     - Between the grid's data wires the flip-flop fails at its hold table's value in 8 of the chain check's 12 hold cases: on the 10 fF wire at every corner, D's fall and rise (tables -80.1 and -82.8 ps at tt, -63.3 and -60.9 ps at ss, -113.5 and -117.2 ps at ff), and on the 80 fF wire at ff (-95.0 and -94.1 ps). The data receiver's slew falls from 1 to 10 fF (299.8 to 293.4 ps for D's rise at tt) before the wire sets it, so the 10 fF point lies below the table's first slew, where the table runs on along its steep first segment; at ff the hold also bends between 40 and 160 fF. Setup passes in all 12 cases.
     - medium
     - None yet: a hold table that holds at every slew needs its first point below the receiver's least slew and a point between 40 and 160 fF, or a margin on each entry. The cases stay in the chain check as listed misses.
     - The chain check's constraint cases in every CI run; signoff/pending plan:chain_hold_dff.
   * - D67
     - Without delays an MCML model passes each pair through x for a delta per edge; the flip-flop's clock CLK & ~CLK_N took a falling 0 to x as a rise.
     - high
     - Clock high only while CLK is 1 and CLK_N 0.
     - block-accumulator-zero-delay, block-clock-fanout-zero (tests/block.test).
   * - D68
     - The load index was the wire alone while every entry held the standard load's B pin; a timer, adding that pin, read arcs 6 to 11% slow.
     - high
     - Index is the wire plus that pin's Liberty capacitance.
     - Chain check; committed-net-index (tests/chain.test).
