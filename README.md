# Fothar

Fothar is a standard-cell library for the IHP SG13G2 kit, for detector read-out chips. It has two families on the kit's CoreSite rows: differential MOS current-mode logic (MCML) cells, whose steered tail currents keep the supply current flat next to sensitive front-ends, and upset-hardened DICE latches and flip-flops on a two-row template with guard rings. The design notes are in doc/design.md and the review findings in doc/design_review.rst.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view under build/: GDS and LEF from mag/, the extracted netlists from `signoff extract`, Liberty at each corner from our characteriser, Verilog from the typical Liberty, and the routed block |
| `make block` | builds the routed block alone: the accumulator's netlist from block/accumulator.tcl on the adder of block/adder.tcl, placement and routing by block/flow.tcl in OpenROAD, and the merged GDS under build/block/ |
| `make check` | runs our tests (`tclsh tests/all.tcl`) and our chain check of the committed Liberty against the extracted cells (`tclsh tcl/chain.tcl`), then `signoff run signoff/fothar.toml`; fails when any fails |
| `make pairs` | routes the block if needed and prints the length of both wires of every pair and their difference (`tclsh block/pairs.tcl build/block/fothar_accumulator4.def`); the study is described in doc/pairs.md |

`make layouts` redraws the committed layouts mag/CELL.mag from their scripts mag/CELL.tcl, and `make release-views` copies built views to their committed places (lef/, lib/ and verilog/). Neither runs as part of `make` or `make check`.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | layout, GDS and LEF |
| netgen | LVS, inside `signoff` |
| ngspice | benches and characterisation (tcl/characterise.tcl) |
| OpenSTA | Liberty checks; the `sta` that ships with OpenROAD serves here |
| OpenROAD | the routed block (block/flow.tcl) |
| Icarus Verilog | the block's gate-level test on our Verilog models |
| KLayout | the kit's DRC deck, inside `signoff`; klayout/extblock.py adds the EXTBlock layer that Magic leaves off rppd resistors; klayout/block_gds.py merges the block's GDS from its DEF and the cells' GDS |
| `signoff` | the sign-off |

The sign-off is `signoff run signoff/fothar.toml`. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not built or not met yet; no release is cut while it holds a row. The flow's own `make lvs` is not used, because it fails as installed; LVS is signoff's.

The kit is found at $PDK_ROOT/ihp-sg13g2.
