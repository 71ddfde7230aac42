# AGLO

AGLO is a small library of static CMOS cells for the pre-driver of a segmented, calibrated pad driver on IHP SG13G2, with the C++ program `aglo` that draws them. The cells sit in the kit's 3.78 um rows beside sg13g2_stdcell cells and cover drives that the kit lacks. They are meant for I/O pre-drivers placed next to a receiver front end, where peak supply current counts as much as delay.

Today the library holds the four central logic cells ag_nand3_4, ag_nor3_4, ag_a21oi_4 and ag_o21ai_4, and the pre-driver slice ag_pdslice_2 (doc/pdslice.md). The logic cells are listed with their sizes in doc/cells.md, and all five are routed beside kit gates in library_block. The specification's block driver_logic_segmented, four slices and the receiver inverter, is routed too, beside a copy built from kit gates (doc/block.md). signoff/pending lists every cell, view, block and figure of the plan that is not built or not met yet.

## Commands

| command | what it does |
|---|---|
| `make` | builds `aglo`, draws every cell listed in signoff/ag.toml (build/gds/CELL.gds, build/views/{cdl,lef,svg}/CELL.*) and writes build/views/verilog/ag_cells.v |
| `make check` | the test command: builds, runs the unit tests (ctest), draws, characterises, routes the blocks, extracts the two driver blocks and runs the block study, runs the pytest checks with the unit case that needs drawn cells (ctest label `drawn`), `signoff run signoff/ag.toml`, `signoff run signoff/dls.toml` and the routed check of signoff/dls_kit.toml, then prints each step's time, `du -sh build`, the pending list and `git status --porcelain`, which must be empty |
| `make characterise` | runs `aglo characterise` on every cell at the three corners of signoff/ag.toml (build/views/lib/ag_CORNER.lib, and dls_CORNER.lib with the slice alone for signoff/dls.toml) and writes the Verilog view again with their specify delays (doc/characterise.md) |
| `make views` | characterises and runs the block study, then copies build/views/lef, cdl, verilog and lib into the committed lef/, cdl/, verilog/ and lib/, and build/reports/block.md into reports/, before a commit |
| `make score` | runs `aglo score`, the score bench of the five central cells beside their kit references at equal drive, and copies reports/score.md |
| `make library_block` | places and routes library_block, every row cell beside kit gates, with block/flow.tcl and streams its GDS (build/block/library_block/); `make driver_logic_segmented` and `make driver_logic_segmented_kit` do the same for the specification's block and its kit-gate copy, and `make blocks` builds all three, which `make checks` needs first |
| `make block-extract` | extracts the routed driver_logic_segmented and its kit copy with Magic (devices and wiring capacitance) into build/block/NAME/NAME.spice and matches each against its netlist with netgen (block/extract.sh, doc/block.md); it reads the GDS of `make blocks` |
| `make block-study` | runs `aglo study`, which simulates both extracted blocks on benches/block.sp at the three corners, the cross-leg codes, both slews and in receive mode, checks the skew reduction on delayed copies, and writes build/reports/block.md (doc/block.md) |
| `make dls-netlist` | runs `aglo netlist`, which writes the two blocks' Verilog and pnr_params from the specification's JSON netlist in tests/fixtures to build/netlist/ |
| `make slice-schematic` | writes ag_pdslice_2's schematic and model to build/slice/ for `signoff sim signoff/slice_schematic.toml BENCH --schematic`, which runs the slice's benches on its schematic beside the extracted runs of signoff/ag.toml (doc/pdslice.md) |
| `make equal-drive` | runs benches/equal_drive.py, which sets ag_a21oi_4 and ag_o21ai_4 beside their kit references at equal drive on extracted netlists, and copies its table to reports/equal_drive.md |

`aglo draw CELL` reads cells/CELL.json and, where the sizing loop has written one, cells/CELL.sizing.json. `aglo draw CELL --dump FILE` also writes the intended shapes as JSON for the readback check. `aglo netlist BLOCK` maps tests/fixtures/BLOCK.json onto our cells and the kit's inverter, and `--slice CELL --module NAME` writes the same netlist on another slice cell. `aglo compare-liberty COMMITTED NEW` compares two Liberty files entry by entry and ends with `LIBERTY MATCH` when every entry of NEW is within 1 % of COMMITTED, or 0.5 ps for delays and transitions (doc/characterise.md). The kit is read from `$PDK_ROOT/ihp-sg13g2` and nothing of it is typed into the code.

The row template is given in doc/template.md. Its row height and site are the kit's CoreSite, read from sg13g2_stdcell.lef, and every layer, Metal1.text for the pin labels among them, is read by name from sg13g2.lyp. The rail, tap, NWell and pSD numbers are our own choices, taken from the kit's logic cells and held in `Template` in src/layout/layout.hpp. Those numbers were measured in rows 3.78 um high, so `aglo` refuses a CoreSite of another height.

## Tools the project needs

- `signoff`, the installed sign-off command. It judges the built views (DRC, abutment, LVS, extraction, LEF, originality, the models and the specification rows) and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on signoff/pending.
- The IHP SG13G2 kit under `$PDK_ROOT`, with the KLayout and Magic set-up that `signoff` uses, OpenROAD, whose `pin_access` the pin access check runs, and ngspice 45, which the equal-drive bench and its tests run with the kit's models. OpenROAD also places and routes the blocks.
- gcc 12 and CMake, with Boost 1.83 (Boost.Polygon, Boost.JSON header-only, Boost.Test) and ccache from Debian's packages.
- Python 3 with klayout 0.30.12, gdstk 1.0.2 and pytest 9.2.0, which the Makefile installs into build/venv.

Every package named in the plan is served at the version above, so none was replaced.

## Layout of the tree

| folder | contents |
|---|---|
| src/geometry, src/kit, src/gds | shape sets on Boost.Polygon in 1 nm units, readers of the kit's files, the GDSII writer |
| src/layout, src/cells, src/views, src/block | the row template and layout vocabulary, the cell generators, the CDL, LEF, SVG, dump and Verilog writers with a Liberty reader, the block netlist reader |
| src/simulation, src/measure, src/score, src/characterise, src/study | the ngspice runner and waveform reader, the measurements (doc/measure.md), the score bench, the Liberty characteriser and comparison and the block study |
| cells | one JSON description per cell |
| lef, cdl, verilog, lib | committed views, generated by `make views` |
| signoff | sign-off configuration, the locked limits and the pending list |
| block | the OpenROAD flow for every block, each block's settings and the KLayout script that streams its GDS (doc/block.md) |
| benches | ngspice decks and their drivers, each deck with its title line |
| reports | short committed reports, each naming the command that wrote it |
| tests/unit, tests/checks | Boost.Test unit tests (among them the slice's leaf plans and wiring) and pytest checks (readback, template, pins, router pin access, slice truth table, the equal-drive bench on ideal elements, library_block's netlist and placement, signal layers) |
| tests/cases | inputs we wrote, such as the slice's truth table, the generators of bad GDS and the template survey |
| tests/fixtures | files from elsewhere, each copied unchanged by the command its README gives |
| tests/faults | patches that plant the plan's faults in a copy of the project |
| doc | the row template, the cells, the blocks, the pre-driver slice and the design review findings |
