# Blocks

Every routed block is built by one OpenROAD flow, block/flow.tcl, with the design's own settings in block/DESIGN.tcl. `make DESIGN` runs it and then block/stream.py, which streams the GDS with KLayout and takes every cell's layout from its GDS (the kit's sg13g2_stdcell.gds and our build/gds), never from its LEF abstract. Everything a block writes stays under build/block/DESIGN/: the DEF, the ODB, the Verilog netlist, the GDS, the router's DRC report and flow.log.

## Flow

| step | what is done |
|---|---|
| floorplan | The core is the cells' area over the design's utilisation, or a width in sites, in the design's number of rows. Its corner is five Metal2 tracks (or the design's count) and one row from the die's origin, so every cell origin lands on the kit's tracks; a margin in Metal3 tracks moves the die's lower edge up to meet it. |
| tracks | Metal1 to Metal5 at the pitches and offsets of the kit's tracks.info (0.48 um in x, 0.42 um in y), from the die's origin. |
| pre-placement | Listed instances are set side by side in named rows and fixed. |
| power grid | Metal1 followpins on the cells' rails, straps on Metal4 and Metal5, 1.2 um wide at a 10.08 um pitch, VDD and VSS as block pins on Metal5. |
| placement and pins | Global placement without the pins, pin placement on Metal2 (top and bottom) and Metal3 (sides), global placement again, detailed placement and mirroring. A block whose instances are all pre-placed skips the placer. |
| routing | Signals on Metal2 and Metal3 only. The flow prints the router's violation count after each iteration and fails unless it ends at zero. |
| fill | sg13g2_fill_2 and sg13g2_fill_1 after placement and before routing, because gaps of one or two sites break NW.b and pSD.b. |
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
| instances | 40 before fill, 224 with fill cells |
| cell area | 1212.02 um2, utilisation 0.649 |
| router violations | 26, 13, 8, 2, 2 and 0 after the six iterations |
| wall time | 35 s for `make library_block` |

The figures are the FLOW and DRT-0199 lines that `make library_block` prints, the instance count is `signoff run signoff/ag.toml --only routed`, and the wall time is `time make library_block` with the cells already drawn. The DEF and LVS figures of the routed check are in its report under build/signoff/ag.

The power grid's via stack from the Metal1 rail to a Metal4 strap has a Metal2 pad that reaches 0.145 um into the row, and a strap crosses each row every 5.04 um. The slice therefore keeps its Metal2 0.355 um from its top and bottom edges (doc/pdslice.md), since a slice drawn with stubs 0.275 um from its edges failed the routed check with four M2.b errors under the straps.

tests/checks/test_signal_layers.py runs block/signal_layers.py on the routed database and fails on any signal wire or via above Metal3, because the cells kind of `signoff` does not judge routing layers.

## driver_logic_segmented

driver_logic_segmented is the specification's block. `make dls-netlist` runs `aglo netlist`, which reads the specification's JSON netlist (tests/fixtures/driver_logic_segmented.json, unchanged) and writes build/netlist/driver_logic_segmented.v and its pnr_params as Tcl. Each predriver_slice becomes an ag_pdslice_2, and M_RX_P with M_RX_N become one sg13g2_inv_1 from FET_IN to IN. block/driver_logic_segmented.tcl reads the parameters as follows.

| parameter | value | read as |
|---|---|---|
| num_rows | 4 | four rows, LEG_k in row k, rows 1 and 3 flipped by the floorplan, so rails are shared |
| y_corridor_tracks | 4 | the first four sites (Metal2 tracks) of every row carry no logic, and OUT rises in them |
| io_buffer_tracks | 2 | the die's edges stand two Metal2 tracks (0.96 um) left and right of the core and two Metal3 tracks (0.84 um) above and below it, with the pins on those edges |
| rail_h | 1.2 | the width in um of the Metal4 and Metal5 supply straps |
| max_signal_metal | 3 | signals on Metal2 and Metal3 only |
| pin_sides | per pin | each pin constrained to its side; pins on the top and bottom edges also keep 0.5 um clear of every strap, because the straps' via stacks fill the outer rails under them and two tracks leave no way round |

All five instances are pre-placed, the slices after the corridor and the inverter after the slice of row 2, so the placer has nothing to move. OUT is drawn by the flow as a special wire before the power grid, which keeps its via stacks off it. It rises on the middle track of the corridor from its pin on the bottom edge to the VSS rail between rows 1 and 2, crosses on Metal3 along that rail to the column where every slice lands DATA_IN (each slice keeps that landing clear of its own Metal2 over the whole row, doc/pdslice.md), and runs down and up that column on Metal2 with a Via1 at each landing. Row 0 and row 3, and row 1 and row 2, therefore see equal wire from the feed. The rest of the corridor is closed to other nets on Metal2. The wire is taken out for the placement check, which counts a slice under a special wire of its own metals as blocked, and drawn again before routing.

| figure | value |
|---|---|
| die | 63.84 um by 16.80 um |
| core | 61.92 um by 15.12 um, 4 rows of 129 sites |
| cell area | 869.10 um2, utilisation 0.928 |
| OUT corridor | trunk at x = 1.92 um, fed at y = 11.34 um, DATA_IN column at x = 9.12 um |
| router violations | 33, 31, 21, 21, 3, 2, 2 and 0 after the eight iterations |
| instances | 24 with fill cells |

The figures are the FLOW and DRT-0199 lines of one `make blocks` run, which built all three blocks in 70 s of wall time. `signoff run signoff/dls.toml` runs every check on ag_pdslice_2 and the routed check on this block. Its DRC and LVS passed. Its liberty and arcs checks read the slice-only dls_CORNER.lib that `aglo characterise` writes beside ag_CORNER.lib (doc/characterise.md).

tests/checks/test_dls_floorplan.py reads the routed DEF and checks each parameter against the fixture's pnr_params: the rows and their slices, each pin on its side and within the margin, the DATA_IN landings in one column with the feed at equal wire from rows 0 and 3 and from rows 1 and 2, OUT's trunk in the corridor with no other net's Metal2 there, and every pin inside the die. Edited copies of the DEF that break each of these, and garbled ones, must fail it. tests/checks/test_signal_layers.py runs the Metal3 check on all three blocks.

The block is 63.84 um wide where the plan expected 16 to 18 um, because the slice is 57.12 um wide (doc/pdslice.md).

## driver_logic_segmented_kit

The kit-gate copy is the same netlist with each slice a kit_pdslice (below), written by `aglo netlist` with `--slice kit_pdslice --module driver_logic_segmented_kit`. It takes the same pnr_params except the corridor. Its slices are 76 kit gates that the placer places, so no one column holds the gates that read DATA_IN, and OUT is routed like any other net. The core is sized at utilisation 0.7.

| figure | value |
|---|---|
| die | 77.28 um by 16.80 um |
| core | 75.36 um by 15.12 um, 4 rows |
| cell area | 796.52 um2, utilisation 0.699 |
| router violations | 3 and 0 after the two iterations |
| instances | 180 with fill cells |

signoff/dls_kit.toml runs `signoff`'s routed check on it, whose DRC and LVS items passed. The check's third item wants the block to use a row cell of ours, which the copy holds none of by design, so that item stands in signoff/pending with a reason starting with "tool:".

## Kit-gate slice

block/kit_slice.v holds kit_pdslice, the slice of driver_logic_segmented_kit. It has the ports of ag_pdslice_2 without the supplies, as the kit's Verilog has none, and it is built from sg13g2_stdcell gates stage by stage. Every stage whose function the kit has is one kit gate. The two drivers have no kit gate, so each becomes an AND-OR-invert or OR-AND-invert with DATA_IN on an input of its own and the rest of the turn-on condition merged ahead of it. Each leg therefore still turns off from DATA_IN through two devices in series, and only the turn-on waits for the extra gate.

| stage (cells/ag_pdslice_2.json) | kit gate | instance |
|---|---|---|
| odt, run_b, run | sg13g2_inv_1, sg13g2_nand2_1, sg13g2_inv_1 | odt_inv, run_b_nand, run_inv |
| p_enable_b, p_enable | sg13g2_nand2_1, sg13g2_inv_1 | p_enable_b_nand, p_enable_inv |
| p_force_b, p_force | sg13g2_nand2_1, sg13g2_inv_1 | p_force_b_nand, p_force_inv |
| n_enable_b, n_force_b | sg13g2_nand2_1 each | n_enable_b_nand, n_force_b_nand |
| gate_p | sg13g2_and2_1 (p_allow = p_enable & n_ok) into sg13g2_a21oi_2 (A1 = DATA_IN, A2 = p_allow, B1 = p_force) | p_allow_and, gate_p_aoi |
| gate_n | sg13g2_or2_1 (n_allow_b = n_enable_b \| p_ok_b) into sg13g2_o21ai_1 (A1 = DATA_IN, A2 = n_allow_b, B1 = n_force_b) | n_allow_b_or, gate_n_oai |
| p_sense, n_sense | sg13g2_nand2_1, sg13g2_nor2_1 | p_sense_nand, n_sense_nor |
| p_replica, n_replica | sg13g2_nor2_1, sg13g2_nand2_1 | p_replica_nor, n_replica_nand |
| p_load, n_load | sg13g2_inv_16 each, output left open | p_load_inv, n_load_inv |

The a21oi_2 has 2.24 um in each PMOS of GATE_P's turn-off stack, against 3.0 um in ours. The kit has o21ai only at drive 1, whose 0.74 um NMOS stack turns GATE_N off within 20 ps of ours at typ. Both replicas keep DATA_IN at the rail end of their stack, as in the driver they copy. nor2_1 and nand2_1 are the kit's smallest gates of these functions, so the replicas are half of GATE_P's pull-up and all of GATE_N's pull-down rather than a quarter, and each load is one sg13g2_inv_16 input (43.5 fF in the typ Liberty). With 60 fF on GATE_P and 24 fF on GATE_N (typ, 18.6 ps edge), p_replica crossed half the supply 294 ps after DATA_IN against 220 ps for GATE_P, and n_replica 201 ps against 155 ps for GATE_N. An inv_8 and an inv_4 (33.7 fF) on n_replica left it only 7 ps behind GATE_N, so that pair was not kept.

The netlist has 19 kit cells with 197.77 um2 of cell area from the SIZE lines of the kit's LEF, of which the two inv_16 take 68.95 um2. Merging p_enable_b and p_enable, and p_force_b and p_force, into sg13g2_and2_1 would save two cells and 7.26 um2 with the same transistors, but the stages are kept one to one so that the copy can be read against the description.

tests/checks/test_kit_slice.py compiles the netlist with the kit's Verilog models (sg13g2_stdcell.v and sg13g2_udp.v) in iverilog. The models have no delays. Warnings on the kit's own files (unsupported ifnone paths in the specify blocks and one implicit wire) are ignored, and any warning or error on the netlist fails the check. The bench applies each of the 32 input vectors after 10 ns at all inputs low and compares both outputs with the slice's Liberty functions, so an X or Z output fails. It then checks the interlock in drive mode for the four pairs of calibration bits. For each DATA_IN edge it holds the other side's gate, or that side's replica, at "on" with a force, and requires that the turning-on gate stays off until the force is released and then turns on where its bit is set. The check also requires that every instance is a cell of the kit's LEF and that the module has no assign, always or initial. Copies with ODT_EN tied low in the two force gates, with n_ok tied high, and with B1 of the GATE_P driver on an undriven wire must fail it, as must a missing netlist, one cut in half and one with a syntax error. All six tests passed.

The dead times were simulated at typ only. benches/pdslice_deadtime.sp ran with vdd = 1.2, the kit's sg13g2_stdcell.spice and a subcircuit ag_pdslice_2 that wires the kit cells as in block/kit_slice.v, in ngspice-45 with the kit's .spiceinit and one thread (`OMP_NUM_THREADS=1 ngspice -b run.sp`, 13 s for each slew). That wrapper was written for this run and is not in the repository. Loads are 40 fF and 16 fF, and delays run from DATA_IN at 50 % to the gate at 50 %.

| DATA_IN slew (ps) | dead time pull-up / pull-down (ps) | DATA_IN falling to GATE_P off / GATE_N on (ps) | DATA_IN rising to GATE_N off / GATE_P on (ps) | crowbar (fC) |
|---|---|---|---|---|
| 18.6 | 441 / 362 | 163 / 811 | 122 / 617 | 0.016 |
| 2507 | 585 / 591 | 568 / 1498 | 519 / 1395 | 0.019 |

Against our schematic at typ (doc/pdslice.md), the turn-off delays are within 20 ps on the fast edge and within 46 ps on the slow one. The turn-ons come 148 to 285 ps later and the dead times are 136 to 251 ps longer. Each turn-on passes through the extra AND or OR, and how the delay splits between that gate and the larger replica loads was not measured. The ss and ff corners, the mismatch rows and the cross-leg bench were not run on it.

## Extraction

`make block-extract` extracts driver_logic_segmented and driver_logic_segmented_kit from their routed GDS and matches each against its routed netlist. It reads the GDS that `make blocks` wrote, does not route again, and fails when one is missing. For one block that is already routed, `bash block/extract.sh DESIGN` runs the same two steps: Magic with block/extract.tcl (`BLOCK=DESIGN magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc block/extract.tcl`), then block/extract_match.py. Either step fails on a missing or empty input or output, and the log is build/block/DESIGN/extract.log.

### Netlist

build/block/DESIGN/DESIGN.spice is hierarchical and holds the devices and the wiring capacitance to substrate and between nets, without resistance, because Magic's resistance extraction can crash on the kit's antenna diodes and on cells without MOS devices. MOS devices are X calls of sg13_lv_nmos and sg13_lv_pmos, so a deck needs the kit's models (`.lib cornerMOSlv.lib mos_tt`). Capacitors under 1 aF are left out. Both blocks have the same ports in the same order, taken from build/netlist/DESIGN.v with each bus from its low index.

| position | ports |
|---|---|
| 1 to 4 | OUT, EN, ODT_EN, FET_IN |
| 5 to 8 | CAL_PCODE[0] to CAL_PCODE[3] |
| 9 to 12 | CAL_NCODE[0] to CAL_NCODE[3] |
| 13 | IN |
| 14 to 17 | PMOS_OUT[0] to PMOS_OUT[3] |
| 18 to 21 | NMOS_OUT[0] to NMOS_OUT[3] |
| 22, 23 | VDD, VSS |

Instances keep their DEF names, with "/" written as "_" because Magic keeps "/" for its hierarchy. Each slice of driver_logic_segmented is an instance XLEG_k_PREDRV of the subcircuit ag_pdslice_2, and the receiver inverter is XM_RX. In the kit copy every kit gate is an instance, such as XLEG_2_PREDRV_gate_p_aoi. Inner nodes of a cell that couple to wiring above it become ports of its subcircuit, so a slice's X line lists 49 nets. Its first nine follow our CDL (GATE_P, GATE_N, DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N, VDD, VSS), and the third is OUT, so a copy of the netlist feeds one slice its own DATA_IN by changing that net. In the kit copy the gates of leg k that read OUT are gate_p_aoi and gate_n_oai (A1), p_replica_nor (A) and n_replica_nand (B). Magic orders each kit cell's ports its own way (sg13g2_a21oi_2 starts Y A2 A1 VSS B1), so a pin is found from the cell's .subckt line in the same file. The file defines its own sg13g2_* and ag_pdslice_2 subcircuits, and those port orders differ from the kit's sg13g2_stdcell.spice, so a deck must not include both.

The kit's fill cells each hold a floating piece of poly. ngspice cannot solve a node that only capacitors reach, so extract.tcl erases that poly in sg13g2_fill_1 and sg13g2_fill_2 before extracting, and the match step fails on any node that reaches no device. Magic writes part of its hierarchical correction as negative capacitors. The match step adds up every node's capacitance over the flattened netlist and fails if any total is negative. None is.

### Match

netgen compares the extracted netlist with the routed Verilog, the kit's CDL and build/views/cdl/ag_pdslice_2.cdl, using the kit's setup file with `ignore class c` added for Magic's capacitors. OpenROAD writes the Verilog without supply pins, so every instance is given VDD and VSS. Instances of cells whose CDL holds no device are left out of the reference, which drops only sg13g2_fill_1 and sg13g2_fill_2 here, because Magic writes no instance for a cell without devices. The blocks hold no tap or decap cells, and a cell with devices is never left out. The CDL's M lines are read as X calls, because the kit's setup describes its MOS devices as four-pin subcircuits, as Magic writes them. The step passes only when netgen's report ends with "Circuits match uniquely." and its JSON gives the top cell equal devices, nets and pins on both sides. It writes build/block/DESIGN/extract/match.json with the sha256 of the netlist, the GDS and the Verilog, and netgen's reports beside it.

| figure | driver_logic_segmented | driver_logic_segmented_kit |
|---|---|---|
| MOS devices | 185 sg13_lv_nmos, 193 sg13_lv_pmos | 277 sg13_lv_nmos, 277 sg13_lv_pmos |
| top cell in netgen | 4 ag_pdslice_2, 1 sg13g2_inv_1, 211 nets | 77 kit gates, 159 nets |
| capacitors | 2104, 524.8 fF in all | 2077, 277.3 fF in all |
| negative capacitors | 188, -11.0 fF, of which -9.7 fF between VDD and VSS | 61, -30.7 fF, of which -20.7 fF between VDD and VSS |
| fill cells left out of the reference | 19 | 103 |
| wall time, Magic / match | 3.4 to 3.9 s / 0.4 to 0.5 s | 11.4 to 11.8 s / 0.5 to 0.6 s |

The counts are those of the MATCH lines of `make -o driver_logic_segmented -o driver_logic_segmented_kit block-extract` (the blocks already routed), whose two runs took 16.3 s each in all on a machine loaded by other jobs (load average 9 on 8 cores). Capacitances are summed over the flattened netlist, so each slice's own capacitors count four times.

tests/checks/test_block_extract.py reads the result of `make block-extract` and fails when it is missing or older than the block's GDS, Verilog or netlist. It checks the ports and their order, that each XLEG_k_PREDRV carries PMOS_OUT[k], NMOS_OUT[k] and OUT, and that each kit leg's gate_p_aoi and gate_n_oai drive that leg's outputs from OUT. It runs the match step on a copy of each routed Verilog with two pins of one instance swapped (BIT_CAL_P with BIT_CAL_N of LEG_0_PREDRV, A1 with B1 of the kit copy's LEG_0_PREDRV/gate_p_aoi), which must fail, and on an unchanged copy, which must pass. A missing or empty netlist, a kit root that does not exist, garbled netgen reports, netlists with a floating node, an unknown model or a node whose capacitance is -0.001 fF in all, and routed netlists with an unknown cell or pin, must fail as well. Last, it runs ngspice at tt on both netlists for 3.5 ns with 40 fF on each PMOS_OUT and 16 fF on each NMOS_OUT, every calibration bit set and OUT rising at 0.5 ns and falling at 2.05 ns, and requires every PMOS_OUT and NMOS_OUT to fall and then rise. The whole file took 16 s.

## Study

`aglo study` sets the extracted driver_logic_segmented beside the extracted kit copy and writes build/reports/block.md, which `make views` copies to reports/block.md. It reads build/block/DESIGN/DESIGN.spice as `make block-extract` leaves it, takes the ports from the top .subckt line, and refuses a netlist that lacks one of the bench's nodes or has a port the bench does not know.

### Bench

benches/block.sp loads each PMOS_OUT with 40 fF and each NMOS_OUT with 16 fF to ground. Each leg's replica of benches/pdslice_crossleg.sp follows ideal copies of its two gates onto one shared pad node, so the outputs see their capacitors alone. The replicas and the inputs have sources of their own and the loads return to ground, so the block's Vvdd and Vvss carry the block's current alone. EN is high and FET_IN low. OUT falls and then rises on a linear ramp whose 20 % to 80 % time is the slew. The runner writes vdd, the slew, codes (CAL_PCODE*16 + CAL_NCODE), receive (ODT_EN) and the temperature into the deck and replaces mos_tt with the corner's process.

A .nodeset puts each gate at its level before OUT's first edge, because the interlock's loops left gmin stepping without a solution at codes 127. The deck runs with KLU, which was about 15 % faster than the default solver on these netlists.

### Configurations

| item | values |
|---|---|
| corners | the three [[corner]] tables of signoff/ag.toml: typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C |
| codes | 255, 127, 247, 126, 24 and 129, read from the cross-leg rows in signoff/ag.limits.toml (255 is all bits set) |
| OUT slew | 18.6 ps and 2.5074 ns, from the same rows |
| receive mode | ODT_EN high, codes 255, OUT toggling with the 18.6 ps slew |
| skew copies | our block at typ_1p20V_25C, codes 255, 18.6 ps, with 25 ps added in leg 0 and then in leg 3 |

Each block runs once per corner, code and slew, and once in receive mode per corner, and every run covers both OUT edges. With the two skew copies that makes 80 ngspice runs. `--corner`, `--codes` and `--slews` run a subset, and the report's first line then shows the options.

### Figures

Every figure is taken for each OUT edge with src/measure (doc/measure.md). Only enabled legs take part, and a disabled gate that crosses 50 % of VDD fails the run.

| figure | definition |
|---|---|
| delay | OUT's 50 % crossing to each enabled gate's last 50 % crossing in the edge's window |
| skew | latest minus earliest of those delays among the enabled PMOS_OUT, and among the enabled NMOS_OUT, where two or more are enabled |
| dead time in a leg | `dead_time` of the leg's own PMOS_OUT and NMOS_OUT, where both bits are set |
| dead time between legs | the least `dead_time` over every enabled PMOS_OUT and NMOS_OUT of different slices, with the pair that gave it |
| peak VDD and VSS current | the greatest current drawn from Vvdd or returned into Vvss over the edge's window |
| receive mode | peak VDD and VSS current only, with every gate held |

A run also fails when a gate moves the way OUT moves, does not cross, or is not within 5 % of VDD of its rail when the next edge starts. The report compares the two blocks figure by figure. Ours is worse where its figure is greater, except for dead time, which is worse when shorter because less margin is left against the 5 ps limit and mismatch between slices (review finding DR14). Values are compared as printed, to 0.1 ps and 1 uA. The figures have no pass mark. The report lists each figure on which ours is worse at some corner as a row for signoff/pending, with the pair in which ours is furthest behind.

### Hold time and step ceiling

The hold is the time from the end of one OUT edge to the start of the next, and the run ends one hold after the second edge. We ran codes 255 with a long hold and took the time at which the last gate came within 5 % of its rail, after the edge had ended. Our NMOS_OUT[0] with OUT falling was the last in every case.

| corner | after an 18.6 ps edge | hold | after a 2.5 ns edge | hold |
|---|---|---|---|---|
| slow_1p08V_125C | 2.11 ns | 2.5 ns | 0.81 ns | 1.2 ns |
| typ_1p20V_25C | 1.36 ns | 1.75 ns | before the edge ends | 0.5 ns |
| fast_1p32V_m40C | 0.88 ns | 1.25 ns | before the edge ends | 0.5 ns |

Receive mode moves no gate and holds 1 ns. A hold of 2 ns after the fast edge at the slow corner failed the settling check on both blocks.

The step ceiling was chosen on our extracted block at typ, codes 255, against a run at 1 ps (fast edge) or 2 ps (2.5 ns edge). The table gives the largest change over every delay, dead time and peak current of the run, and ngspice's processor time for one run, with the holds of 2 ns and 1 ns used then, on a machine loaded by other jobs.

| OUT slew | ceiling | delay | dead time | peak current | processor time |
|---|---|---|---|---|---|
| 18.6 ps | 1 ps | reference | reference | reference | 39.3 s |
| 18.6 ps | 2.5 ps | 0.03 ps | 0.01 ps | 0.49 % | 18.3 s |
| 18.6 ps | 5 ps | 0.15 ps | 0.04 ps | 0.78 % | 9.9 s |
| 18.6 ps | 10 ps (used) | 0.65 ps | 0.20 ps | 0.51 % | 6.0 s |
| 2.5 ns | 2 ps | reference | reference | reference | 52.3 s |
| 2.5 ns | 10 ps | 0.03 ps | 0.08 ps | 0.03 % | 13.8 s |
| 2.5 ns | 25 ps (used) | 0.20 ps | 0.53 ps | 0.27 % | 7.3 s |
| 2.5 ns | 50 ps | 0.82 ps | 2.00 ps | 0.61 % | 4.3 s |

On the fast edge, a 20 ps ceiling with a tighter truncation error tolerance (trtol 0.5 or 1) took 250 to 260 steps against about 440 at 10 ps, but moved delays by up to 1.3 ps and peak currents by up to 2.9 %. Breakpoints forced every 5 ps over 400 ps after each edge, with a 20 ps ceiling, took more steps than a 5 ps ceiling.

### Skew check

The skew figure is checked against a known answer on our extracted netlist. A copy of it feeds the slice of one leg (found by its GATE_P net, PMOS_OUT[k]) from a port of its own, LEG_DATA_IN, which the bench drives with OUT's ramp 25 ps later. The copy runs once with the delay in leg 0 and once in leg 3, so the latest arrival is first in one list and last in the other. For each OUT edge and each kind of gate, the measured skew must equal the skew of the unmodified run's delays with 25 ps added to that leg, within 1 ps. `aglo study` fails when any of the eight misses, after writing the report. In the run behind reports/block.md the largest error was 0.64 ps (leg 3, NMOS_OUT, OUT falling). The slices couple through the extracted wiring, so a shifted leg also moves its neighbours by a fraction of a picosecond.

### Kit copy as the reference

The kit copy's figures serve as the reference only if each of its dead times, in a leg and between legs, is at least 5 ps at every corner and configuration. The report says so, or lists the dead times below the limit and marks the kit figures as unfit. Every kit dead time was at least 330 ps in the run behind reports/block.md, so no change to block/kit_slice.v was needed.

### Results

These are from `aglo study --root . --jobs 2`, which wrote build/reports/block.md. At typ_1p20V_25C, the worst values over every configuration were as follows.

| figure | ours | kit copy | ours / kit |
|---|---|---|---|
| peak VDD current (codes 255, 18.6 ps, OUT falling) | 4849 uA | 3431 uA | 1.41 |
| peak VSS current (codes 255, 18.6 ps, OUT rising) | 4353 uA | 2718 uA | 1.60 |
| peak VDD current in receive mode | 3361 uA | 2068 uA | 1.63 |
| peak VSS current in receive mode | 3018 uA | 1417 uA | 2.13 |
| skew among PMOS_OUT | 29.5 ps | 50.8 ps | 0.58 |
| skew among NMOS_OUT | 42.8 ps | 23.2 ps | 1.84 |
| least dead time between legs | 388.6 ps | 485.7 ps | 0.80 |
| die area | 1072.5 um2 | 1298.3 um2 | 0.83 |

At codes 255 on the fast edge, leg 0 is the slowest of our four slices on both gates and both edges at every corner, and leg 2 the fastest, although rows 0 and 3 see equal wire from OUT's feed. Our GATE_N turns off later than the kit copy's (188.4 ps against 139.9 ps for leg 0 at typ), and turns on earlier. Our least dead time, 226.8 ps between legs at fast_1p32V_m40C, stays far above the 5 ps limit. The die is DIEAREA of the routed DEF and the cell area is the flow's FLOW floorplan line.

### Time

The plan gives the three block flows and the study 6 minutes on two cores. The flows take 1 to 1.5 minutes and the extraction about 16 s. With `taskset -c 0,1` and `--jobs 2`, the 80 runs took 195 s (383 s of processor time) while the machine's other jobs held a load average of about 2 on its 8 cores, 249 s while that load fell from 9 to under 1, and 247 s (485 s of processor time) in the run behind reports/block.md at a load under 2. The same runs vary by a quarter on this machine. With one hold for every corner (2.5 ns and 1.2 ns), they took 307 s at a load of about 9. The flows, the extraction and the study therefore take 4.6 to 5.9 minutes together on an unloaded machine, within the budget with little to spare, and more than 6 minutes on a loaded one.

### Tests

tests/unit/test_study.cpp (ctest `study`) reads netlists in Magic's form, reroutes a slice in copies for leg 0 and leg 3, reads the cross-leg rows, fills the deck, and measures synthetic waveforms with unequal legs in both orders. It refuses missing and garbled netlists and configuration rows, a disabled gate that moves, a gate that does not cross, one that stops 7 % short of its rail (6 % passes), and a missing or cut waveform file. It checks the printed-value comparison on both sides of 0.05 ps and in both orders, the kit copy's dead time at exactly 5 ps and at 4.9 ps, and the skew check at 0.99 ps and 1.01 ps off. It then runs the whole study on ideal blocks (behavioural inverters through a resistor per leg) through ngspice, including both skew copies, and requires an ngspice error, a block whose gates never move and a missing netlist to fail. The command-line cases aglo_study_* refuse a missing netlist and a code outside the cross-leg rows.

tests/checks/test_block_study.py reads build/reports/block.md. It requires every section, every corner of signoff/ag.toml with every configuration and both OUT edges, and the kit copy's status. It recomputes each skew check row from the printed arrivals, requires the delayed leg to be the latest so that the greatest value moves in both orders, and fails when a row is missing, off by 1.5 ps, marked FAIL or garbled. It fails when a figure that the report lists as worse than the kit copy has no brief:block: row in signoff/pending.
