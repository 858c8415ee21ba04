# Pair lengths of the routed block

Every MCML signal of the block is routed as two signal nets, X and X_N, and the router does not match their lengths. We measure each pair from the routed DEF to see how far its two wires differ. The study lists every net X for which a net X_N exists, ports included.

## Running the study

`make pairs` routes the block if needed and prints the table, which is the output of

    tclsh block/pairs.tcl build/block/fothar_accumulator4.def

Any routed DEF can be given instead. The table has one row for each pair, the largest absolute difference first, and ends with a line naming that pair.

| column | content |
|---|---|
| net | the true net X |
| X (um) | routed length of X |
| X_N (um) | routed length of X_N |
| X - X_N (um) | difference, positive when the true wire is the longer |

## How a length is counted

A length is the centre line of the net's regular wiring (ROUTED, FIXED, COVER and NOSHIELD), converted to microns with the DEF's UNITS DISTANCE MICRONS.

- Each wire segment adds the Manhattan distance between its two points. A star repeats the coordinate of the point before.
- The extension value of a point is read but adds nothing.
- Vias, patches (RECT) and virtual segments add nothing, and neither does a pin's own shape in the PINS section.

The script stops with an error and a nonzero exit status on a missing file, a DEF without UNITS or a NETS section, a wire segment it cannot read, a pair in which either net has no routing, and a DEF without any pair.

## Check against OpenROAD

tests/pairs.test compares the script with OpenROAD on build/block/fothar_accumulator4.def and .odb, so the block must be built before the tests. The test fails when either file is missing.

- The centre line of each wire, read from the ODB with OpenROAD's wire decoder, must equal the script's length exactly on both nets of every pair.
- OpenROAD's own measure (report_wire_length with -detailed_route) takes the long side less the short side of each shape. An end written with extension 0, as at a pin, therefore comes out half a wire width short, and a patch adds its long side less its short side. With those two terms added to the script's length, the measure must agree to the last digit OpenROAD prints.

The hand-written DEFs in tests/cases/pairs cover equal pairs, either wire the longer in both orders, a net without a partner, stars with a via and a patch at 2000 units a micron, and each failure above.
