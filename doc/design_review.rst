Design review
=============

The findings below are the project's own: the first plan's review (R1 to R12), the second review of the plan (S1 to S4), what the first cells showed while they were designed and drawn (D1 to D10), the review of the landed AND2's speed (D11 and D12), the review of the bias cell at the resistor corners, in its box and under load (D13 to D16), and what the first characterisation showed (D17 to D20). Each names the run or test that covers it, or the issue of the later cell that will.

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
     - cascade_and2 with 30 samples on the schematics (least 0.440 V) and cascade_and2_swing_mc after extraction in signoff run (least 0.422 V).
   * - R3
     - The DICE flip-flop's transparent slave captures a glitch of the master node that feeds it at the clock edge.
     - high
     - The slave's X0 and X2 (X1 and X3) are written from two different master nodes through separate transmission gates.
     - Not built yet: fothar_dice_dfq_1 and qcrit_dice_dfq with the strike swept before the closing edge (pending).
   * - R4
     - A least swing of 0.45 V breaks the 1% off-branch limit at ff, 125 C.
     - high
     - Least swing 0.48 V (bias_swing); a longer lower-pair channel was allowed but not needed: the drawn lower pair gives 0.58% at 0.45 V and 0.21% at 0.50 V at ff, 125 C.
     - study_offratio on the schematics at ss and ff, 125 C, swings 0.45, 0.475 and 0.5 V (design notes, Off-branch current); offratio_and2 after extraction is not built yet (pending).
   * - R5
     - Characterisation and qcrit run counts overrun the CI budget.
     - medium
     - Constraint tables of one axis, bisection inside one ngspice process, all loads of a slew in one deck, qcrit at the corners only.
     - The characteriser prints its deck count and wall time for each corner and in all; the budget table in the design notes (CI and budgets) holds the measured steps. Constraint tables come with the flip-flop.
   * - R6
     - 250 ps per stage at 20 fF has no margin at ss, -40 C.
     - high
     - The tail current is held at 45 to 55 uA by the bias cell (45.8 uA at ss, -40 C, 1.08 V). The delay is still missed at every corner (D4).
     - bias_tail in signoff run (45.8 uA at ss, -40 C); cascade_and2 on the schematics and after extraction (design notes, After extraction).
   * - R7
     - The spike ratio of 5 fails at ss, where the kit chain's current falls.
     - medium
     - The binding spike rows are judged at tt; the other corners are stretch rows.
     - Not built yet: spikes_and2 at every corner (pending).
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
     - Test build-clean (make on a clean clone leaves git status clean); rebuilt of lef/fothar.lef, lib/*.lib and verilog/fothar.v; the fault swap_and2_inputs, caught by arcs in signoff run.
   * - R12
     - The off-branch bench cannot probe an extracted device by name.
     - medium
     - offratio becomes a command bench that finds the device by its nets.
     - Not built yet: offratio_and2 (pending). The schematic study uses device names, which only --schematic allows.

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
