# Characterisation

`aglo characterise CELL... --root . [--corner NAME,...] [--jobs N]` writes build/views/lib/ag_CORNER.lib for each corner of signoff/ag.toml (and the files it includes). `make characterise` runs it for the four logic cells and then writes the Verilog view again with `aglo verilog --lib`, whose specify block holds each path's delays from the typical Liberty at the middle slew and load. `make check` runs it, `make views` copies the Liberty into lib/, and signoff/ag.toml points each corner at it. The slice ag_pdslice_2 is not characterised yet.

## Method

- Netlists are those of `signoff extract signoff/ag.toml CELL` (build/extracted/CELL.spice), with the kit's `cornerMOSlv.lib` section of the corner's process, its temperature and VDD.
- The header follows the kit's Liberty: units, 50 % delay thresholds, 20 to 80 % slews, and the corner's nominal voltage, temperature and operating conditions. The 7 × 7 templates take the kit's slew index and its load index times the cell's drive.
- Each arc is an output and an input with every state of the other inputs in which the output follows it, unate as the function says. The input is a straight ramp whose 0 to 100 % time is the slew over 0.6. It rises, then falls, so one run gives both output edges.
- An arc with more than one side state has each state screened at the least slew and load and at the greatest. The state with the greater sum of the two delays, each over its arc's largest, is the slowest; it is chosen for each output direction. Only that state is run over the grid, one run per slew with the seven loads on seven copies of the cell, each with its own supplies and input ammeter. Timing groups have no `when`, because signoff then compares with the slowest side state.
- Pin capacitance is the charge into the pin over the swing, at the middle slew and load. Leakage is VDD times the drawn current in every input state, and the cell leakage is their mean. Internal power is the energy drawn from VDD in each output edge's window, less the leakage and, for the rise, the load's CV². Each window's leakage is the current on the last sample where the input lies on its rail.
- A missing or garbled netlist, an ngspice error and a measurement that cannot be taken stop the run with the name of the run.

## Counts and time

Each corner takes 12 screening runs (six side states of the B1 arcs of ag_a21oi_4 and ag_o21ai_4), 84 grid runs (12 arcs at 7 slews) and 4 leakage runs, 100 simulations in all. Each output edge may take 1 ns plus 16 ns per greatest kit load and drive to settle, which nor3's three-high pull-up needs at the slow corner (with 6 ns it did not reach 80 % there).

| run | simulations | wall time |
|---|---|---|
| typ_1p20V_25C, `taskset -c 0,1 aglo characterise ag_nand3_4 ag_nor3_4 ag_a21oi_4 ag_o21ai_4 --root . --jobs 2` | 100 | 347 s |
| all three corners, `aglo characterise ag_nand3_4 ag_nor3_4 ag_a21oi_4 ag_o21ai_4 --root . --jobs 7` | 300 | 604 s |

Scaled from the two-core run, three corners take about 17 min on two cores for four cells, against the plan's 15 min for all eleven cells, so the figure stands in signoff/pending.

## Checks

| check | result |
|---|---|
| `test_characterise`: missing and garbled netlists, an ngspice error, an unmeasurable run | pass |
| `test_characterise`: ag_nand3_4, A, slew 18.6 ps, load 93.6 fF, against benches/score.sp with that load | 178.6 ps against 179.1 ps falling, 90.4 ps against 90.9 ps rising |
| `test_liberty`: the specify delays read from a Liberty, against the kit's sg13g2_nand2_1 and made-up tables | pass |
| `signoff run signoff/ag.toml --only liberty,arcs,logic,rebuilt` on the Liberty of the three-corner run above | liberty 76 and arcs 250 items pass for the four logic cells at the three corners, logic 31 of 31; the slice's items stand open in signoff/pending |
