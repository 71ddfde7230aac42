# Blocks

Every routed block is built by one OpenROAD flow, block/flow.tcl, with the design's own settings in block/DESIGN.tcl. `make DESIGN` runs it and then block/stream.py, which streams the GDS with KLayout and takes every cell's layout from its GDS (the kit's sg13g2_stdcell.gds and our build/gds), never from its LEF abstract. Everything a block writes stays under build/block/DESIGN/: the DEF, the ODB, the Verilog netlist, the GDS, the router's DRC report and flow.log.

## Flow

| step | what is done |
|---|---|
| floorplan | The core is the cells' area over the design's utilisation, in the design's number of rows. Its corner is five Metal2 tracks and one row from the die's origin, so every cell origin lands on the kit's tracks. |
| tracks | Metal1 to Metal5 at the pitches and offsets of the kit's tracks.info (0.48 um in x, 0.42 um in y), from the die's origin. |
| pre-placement | Listed instances are set side by side in named rows and fixed. |
| power grid | Metal1 followpins on the cells' rails, straps on Metal4 and Metal5, 1.2 um wide at a 10.08 um pitch, VDD and VSS as block pins on Metal5. |
| placement and pins | Global placement without the pins, pin placement on Metal2 (top and bottom) and Metal3 (sides), global placement again, detailed placement and mirroring. |
| routing | Signals on Metal2 and Metal3 only. The flow prints the router's violation count after each iteration and fails unless it ends at zero. |
| fill | sg13g2_fill_2 and sg13g2_fill_1 after routing, because gaps of one or two sites break NW.b and pSD.b. |
| output | DEF, ODB and Verilog. A missing or empty output fails the step, as does a cell that KLayout cannot find in a GDS. |

The core height is a whole number of 3.78 um rows and the core's corner a whole number of rows from the origin. OpenROAD snaps a core edge that is off the row grid, and a row can be lost; the flow fails when the floorplan does not hold the rows asked for. The kit platform's power grid script wants a core of 100 um or more, so the flow has its own.

Placement and routing use two threads and fixed settings, and the router's seed is 1. Two runs of `make library_block` gave byte-identical DEF and GDS.

## library_block

library_block is `signoff`'s routed block for signoff/ag.toml. Its netlist, tests/cases/library_block.v, is written by tests/cases/library_block.py with a fixed seed. It holds three of each of our row cells, two of ag_pdslice_2, six sg13g2_inv_1, six sg13g2_nand2_1, six sg13g2_nor2_1, four sg13g2_buf_1 and four sg13g2_dfrbpq_1 on one clock. Each output of a gate drives a net of its own, so a slice drives two. Each gate reads signals defined before it, so the logic has no loop, and the signals left unread feed the flip-flops and the eight outputs. tests/checks/test_library_block.py regenerates the netlist and compares, and checks that it has no combinational loop and no unread output.

Two copies of each of our cells are placed by block/library_block.tcl, one in a row facing north and one in the flipped row above it, beside another of our cells and beside kit gates at both ends. The third copy is placed by the placer. The two slices fill most of the bottom two rows: the one facing north sits between sg13g2_inv_1 and sg13g2_nand2_1, the flipped one between sg13g2_inv_1 and the third ag_nand3_4, so that a slice abuts one of our cells. The core is seven rows high at utilisation 0.65, so that a row is wide enough for a slice and three cells beside it. The same pytest module reads the routed DEF and fails unless every listed cell sits in both orientations and abuts a kit gate and one of our cells.

| figure | value |
|---|---|
| die | 75.36 um by 34.02 um |
| core | 70.56 um by 26.46 um, 7 rows |
| instances | 40 before fill, 231 with fill cells |
| cell area | 1212.02 um2, utilisation 0.649 |
| router violations | 26, 13, 8, 2, 2 and 0 after the six iterations |
| wall time | 35 s for `make library_block` |

The figures are the FLOW and DRT-0199 lines that `make library_block` prints, the instance count is `signoff run signoff/ag.toml --only routed`, and the wall time is `time make library_block` with the cells already drawn. The DEF and LVS figures of the routed check are in its report under build/signoff/ag.

The power grid's via stack from the Metal1 rail to a Metal4 strap has a Metal2 pad that reaches 0.145 um into the row, and a strap crosses each row every 5.04 um. The slice therefore keeps its Metal2 0.355 um from its top and bottom edges (doc/pdslice.md), since a slice drawn with stubs 0.275 um from its edges failed the routed check with four M2.b errors under the straps.

tests/checks/test_signal_layers.py runs block/signal_layers.py on the routed database and fails on any signal wire or via above Metal3, because the cells kind of `signoff` does not judge routing layers.
