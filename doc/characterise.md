# Characterisation

`aglo characterise CELL... --root . [--corner NAME,...] [--jobs N]` writes build/views/lib/ag_CORNER.lib for each corner of signoff/ag.toml (and the files it includes), and build/views/lib/dls_CORNER.lib with the same tables for the cells of signoff/dls.toml (the slice alone) once all of them are characterised: `signoff` wants every cell of a Liberty file to be one of the configuration's. `make characterise` runs it for every cell of signoff/ag.toml and then writes the Verilog view again with `aglo verilog --lib`, whose specify block holds each path's delays from the typical Liberty at the middle slew and load. `make check` runs it, `make views` copies the Liberty files into lib/, and signoff/ag.toml and signoff/dls.toml point each corner at them.

## Method

- Netlists are those of `signoff extract signoff/ag.toml CELL` (build/extracted/CELL.spice), with the kit's `cornerMOSlv.lib` section of the corner's process, its temperature and VDD.
- The header follows the kit's Liberty: units, 50 % delay thresholds, 20 to 80 % slews, and the corner's nominal voltage, temperature and operating conditions. The 7 × 7 templates take the kit's slew index and its load index times the cell's drive.
- Each arc is an output and an input with every state of the other inputs in which the output follows it, unate as the function says. The input is a straight ramp whose 0 to 100 % time is the slew over 0.6. It rises, then falls, so one run gives both output edges.
- An arc with more than one side state has each state screened at the four corners of the grid, in one run at the least slew and one at the greatest, each with the least and the greatest load on two copies. The states run over the grid are the fewest that include, at each of those points and for the delay and the transition of both output edges, one within 1 % or 1 ps (whichever is larger) of the greatest. A grid run is one run per slew with the seven loads on seven copies of the cell, each with its own supplies and input ammeter, and gives both edges. Each entry takes the greatest delay of those states at its own slew and load, with that state's energy, and the greatest transition, which may come from another state. An entry can therefore lie up to 1 % or 1 ps below the slowest state at a corner of the grid, and a state that is the slowest only inside the grid is not run. Timing groups have no `when`, because signoff then compares with the slowest side state. Each table therefore holds the slowest side state and overstates the faster ones, so min-delay (hold) analysis with these files is optimistic.
- Pin capacitance is the charge into the pin over the swing, at the middle slew and load, the greatest over the states run. The edge's window covers 98 % of a rising swing and 99 % of a falling one, so the charge is scaled to the whole swing. Leakage is VDD times the drawn current in every input state, and the cell leakage is their mean. Internal power is the energy drawn from VDD in each output edge's window, less the leakage and, for the rise, the load's CV². Each window's leakage is the current on the last sample where the input lies on its rail.
- The time step follows ngspice's truncation error estimate at a tenth of its default relative tolerance and a hundredth of its charge tolerance (`reltol=1e-4 chgtol=1e-16`, Gear integration), with no step ceiling. The ramp's corners are breakpoints, so the steps are short while the copies switch and long once they have settled, and a long settling window costs little.
- The charges come from integrators in the deck: each copy's VDD current and input current drive a current-controlled source into 1 pF, so the node reads the charge in pC. ngspice integrates them with the circuit, so they stay exact over long steps. A trapezoid over the sampled currents does not: on ag_nor3_4's arc from C at 1263 ps and 1.2 pF it lost 0.008 pJ of the 1.756 pJ drawn, which is a third of the 0.028 pJ of internal energy left after the load's CV².
- A missing or garbled netlist, an ngspice error and a measurement that cannot be taken stop the run with the name of the run.

## The slice

ag_pdslice_2's outputs are coupled by the interlock. GATE_P's fall waits for GATE_N's fall and GATE_N's rise for GATE_P's rise, so the delay of one output depends on the load of the other, which no Liberty index can carry. The slice is characterised as follows:

- Each table is indexed, as Liberty defines it, by the total capacitance on its own pin. The index runs in the kit's proportions up to the nominal leg load (`nominal_load_ff` in cells/ag_pdslice_2.json), which is its middle point, and then in three equal steps to the greatest leg load (`max_load_ff`). max_capacitance is the greatest load, which the replica wait is sized to cover (AGLO architecture, Pre-driver slice). The Verilog specify delays, taken at the middle load, therefore lie at the nominal leg load.
- During each arc the other output carries its greatest load, so each table holds the slowest case over the leg loads that the slice covers. The header of each Liberty file states this.
- Internal power leaves out the charging energy of the capacitors outside the cell: the index load's CV² on the output's rise, and the charge into the held load when the other output rises in the same window, because a timing tool counts that energy on the other net.
- The side states come from the functions alone, so an arc to GATE_P takes both values of BIT_CAL_N, and one to GATE_N both values of BIT_CAL_P. Each arc has 2, 6 or 10 side states, 40 in all, each screened in two runs at the four corners of the grid.

| output | nominal leg load | greatest leg load (max_capacitance) | load index | held during the other output's arcs |
|---|---|---|---|---|
| GATE_P | 40 fF | 60 fF | 0.617, 14.44, 24.07, 40, 46.67, 53.33, 60 fF | 60 fF |
| GATE_N | 16 fF | 24 fF | 0.247, 5.78, 9.63, 16, 18.67, 21.33, 24 fF | 24 fF |

`signoff` cannot re-simulate this circuit. Its arcs check puts the checked table's load on both outputs, and a `fixture` is one set of SPICE lines for every run of a cell, so no fixture can hold the other output at a fixed load. signoff/ag.toml and signoff/dls.toml give the slice no fixture (tests/checks/test_fixture.py), so the measured output sees exactly the index load and only the other output's load differs. The bench below stands in for `signoff` on the slice's DATA_IN arcs, and `brief:tool:slice_arcs_circuit` in signoff/pending keeps the item open.

### The tables as a timing tool reads them

benches/slice_liberty.py runs as the bench `slice_liberty` of signoff/ag.toml at every corner. OpenSTA reads ag_CORNER.lib and dls_CORNER.lib, drives DATA_IN at 18.6, 400 and 2507.4 ps (400 ps lies between index points) and puts leg loads of 40 and 16, 50 and 20, and 60 and 24 fF on GATE_P and GATE_N. It reports each DATA_IN arc's delay and transition (`report_dcalc`) and each output's max_capacitance. ngspice runs the extracted slice with the same loads in every calibration state that lets an output follow DATA_IN, and each entry is held to the greatest delay and the greatest transition over those states. Row `slice_liberty_error` bounds the worst error over the allowance of 5 % or 2 ps, and two rows hold max_capacitance to 60 and 24 fF in both files. tests/checks/test_slice_liberty.py tests the bench with made-up ngspice and OpenSTA output and reads the committed typical Liberty through OpenSTA.

`signoff sim signoff/ag.toml slice_liberty --corner CORNER --samples 0` on the Liberty in lib/ gave, for the 36 entries of each file at each corner (both files alike):

| corner | worst entry, over its allowance | most optimistic entry | max_capacitance, GATE_P and GATE_N |
|---|---|---|---|
| typ_1p20V_25C | 0.54: GATE_P cell_fall, 18.6 ps, legs 40 and 16 fF, table 755.9 ps, ngspice 736.0 ps | GATE_P cell_rise, 400 ps, legs 60 and 24 fF, 322.1 against 325.6 ps | 60 and 24 fF |
| slow_1p08V_125C | 0.45: GATE_P cell_fall, 18.6 ps, legs 40 and 16 fF, 1237.2 against 1210.2 ps | GATE_N cell_rise, 18.6 ps, legs 40 and 16 fF, 1290.9 against 1299.4 ps | 60 and 24 fF |
| fast_1p32V_m40C | 0.55: GATE_P cell_fall, 18.6 ps, legs 40 and 16 fF, 496.2 against 483.0 ps | GATE_P fall_transition, 2507.4 ps, legs 40 and 16 fF, 206.3 against 209.8 ps | 60 and 24 fF |

The worst entries are the pull-up turn-on at the nominal legs, where the table holds GATE_N at 24 fF and is slow by 13 to 27 ps. The slow corner's most optimistic entry is 8.5 ps (0.7 %) below ngspice, and the slice_enable bench below finds the slow delays 0.4 to 0.6 % low as well. The cause was not looked into.

`signoff run signoff/ag.toml --only liberty,arcs,logic,rebuilt` on the Liberty in lib/ passed liberty 92, arcs 378, logic 37 and rebuilt 17 items, and `signoff run signoff/dls.toml --only liberty,arcs,logic` passed liberty 28, arcs 128 and logic 13. The slice's arcs items pass on `signoff`'s own circuit, the checked table's load on both outputs (at slow, DATA_IN to GATE_P falling at 60 fF: table 1348 ps, ngspice 1267 to 1541 ps over the side states). They judge a circuit other than the one characterised.

### The enable arc in both calibration states

GATE_N follows GLOBAL_EN in two side states, BIT_CAL_P low and high. The high state has the longer delay and the low state the longer fall transition, so the two figures of one entry come from different states. benches/slice_enable.py runs as the bench `slice_enable` of signoff/ag.toml at every corner. It holds DATA_IN and ODT_EN low and BIT_CAL_N high, drives GLOBAL_EN at 329.4 ps (an index point inside the screened corners) and puts 60 fF on GATE_P and 0.247, 16 and 24 fF on GATE_N. ngspice runs both states, and OpenSTA's reading of both files is compared with the greatest delay and the greatest transition. Row `slice_enable_error` bounds the worst error over the allowance of 5 % or 2 ps. tests/checks/test_slice_enable.py tests the bench.

`signoff sim signoff/ag.toml slice_enable --corner CORNER --samples 0` on the Liberty in lib/ gave:

| corner | worst entry, over its allowance | GATE_N fall_transition at 16 fF (BIT_CAL_P low) | GATE_N cell_fall at 16 fF (BIT_CAL_P high) |
|---|---|---|---|
| typ_1p20V_25C | 0.04: fall_transition at 0.247 fF, table 388.8 ps, ngspice 389.5 ps | 451.9 against 452.2 ps | 674.8 against 675.5 ps |
| slow_1p08V_125C | 0.11: cell_fall at 24 fF, 1122.9 against 1129.1 ps | 741.4 against 740.7 ps | 1050.2 against 1054.9 ps |
| fast_1p32V_m40C | 0.03: fall_transition at 0.247 fF, 266.3 against 266.7 ps | 309.9 against 310.2 ps | 467.7 against 468.2 ps |

## Side states of the split cells

benches/side_states.py runs as the benches `side_states_a21oi` and `side_states_o21ai` of signoff/ag.toml at every corner. OpenSTA reads the B1 to Y tables of ag_a21oi_4 and ag_o21ai_4 at slews of 18.6 and 2507.4 ps and loads of 4 and 259.2 fF (the least and the middle of the index), and ngspice runs the extracted cell in each of the three states of A1 and A2 in which Y follows B1. Each entry is held to the greatest delay and the greatest transition over the states, within 5 % or 2 ps. On the Liberty in lib/ (`signoff sim signoff/ag.toml side_states_a21oi --corner CORNER --samples 0`, and the same for o21ai) the worst entries are 0.06, 0.10 and 0.08 of the allowance for ag_a21oi_4 at typ, slow and fast, and 0.11, 0.09 and 0.15 for ag_o21ai_4. ag_a21oi_4's cell_fall at 2507.4 ps and 4 fF, whose slowest state is A1 = A2 = 0, reads 285.9 ps in the table against 285.7 ps in ngspice at typ. tests/checks/test_side_states.py tests the bench.

## Counts and time

For the four logic cells each corner takes 12 screening runs (six side states of the B1 arcs of ag_a21oi_4 and ag_o21ai_4, two runs each), 98 grid runs and 4 leakage runs. The B1 arcs run two states each over the grid, the other arcs one. The slice adds 80 screening runs (40 side states), one leakage run of 32 copies, and 105, 98 and 119 grid runs at typ, slow and fast, 15, 14 and 17 of its arc and state pairs at seven slews. Each output edge may take 1 ns plus 16 ns per greatest kit load and drive to settle, which nor3's three-high pull-up needs at the slow corner. With no step ceiling the settled part of a window costs a few steps, so the window stays that long. A run whose measurement fails runs again with the settling time doubled, at most twice. The leakage runs start first and the grid runs of the largest netlists next, so that the pool of runs ends on short ones.

| run | simulations | wall time |
|---|---|---|
| before: five cells at three corners, 5 ps step ceiling, `taskset -c 0,1 ... --jobs 2`, summed from the runs of the previous version of this page | 802 | about 53 min |
| now: `taskset -c 0,1 build/cmake/aglo characterise ag_nand3_4 ag_nor3_4 ag_a21oi_4 ag_o21ai_4 ag_pdslice_2 --root . --jobs 2 --extracted build/extracted`, typ_1p20V_25C, at 83e9f21 | 265 | 716 s |
| the same run, slow_1p08V_125C and fast_1p32V_m40C | 272 (13 run again) and 265 | 818 s and 675 s, 2209 s (37 min) for the three corners |
| with the slice's total-load index: `taskset -c 0-5 make characterise JOBS=6`, typ, slow and fast | 272 (2 run again), 272 (17 run again) and 258 | 369 s, 362 s and 310 s, 1044 s for the three corners on six cores |
| with the slowest state at each corner of the grid, within 1 % or 1 ps: `taskset -c 2-7 make characterise JOBS=6`, typ, slow and fast, beside a clean-clone CI run on the other two cores | 286, 286 (11 run again) and 293 | 342 s, 311 s and 413 s, 1068 s for the three corners on six cores |
| the same version (15f9a0c) run again in a clone, `taskset -c 2-7 make characterise JOBS=6`, short benches on the other two cores | 286, 286 (11 run again) and 293 | 405 s, 357 s and 393 s, 1155 s for the three corners, 6811 s of CPU |
| with the fewest states near the greatest delay and transition of both edges: the same command on this version, the other two cores idle | 300, 293 (11 run again) and 314 | 413 s, 391 s and 436 s, 1240 s for the three corners, 7324 s of CPU |

A grid run of the logic cells now takes 3 to 5 s, against about 13 s with the 5 ps ceiling. The slice gains less. One of its grid runs evaluates seven slices of 94 transistors each, and at the accuracy below ngspice still needs 400 to 600 time points with about three iterations each, at about 10 ms per iteration, nearly all of it in the PSP model. Its grid runs take about three quarters of each corner. So the five cells stay above the 10 minutes on two cores that the CI budget allows, and brief:study:characterise gives the time and the means left.

## Against the Liberty before it

`aglo compare-liberty lib/ag_CORNER.lib build/views/lib/ag_CORNER.lib` compares the new Liberty with the one that the 5 ps ceiling wrote. Of the 6,000 entries of each corner these lie outside 1 % (or 0.5 ps for times):

| kind | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | largest difference, new minus before |
|---|---|---|---|---|
| cell_rise, cell_fall | 6 | 0 | 7 | -4.5 ps (-2.0 %), typ, ag_a21oi_4 from B1, cell_fall, 2507 ps, least load |
| rise_transition, fall_transition | 53 | 24 | 140 | -13.3 ps (-8.0 %), fast, ag_pdslice_2 GATE_P from GLOBAL_EN, fall_transition, 2507 ps, least load |
| rise_power, fall_power | 377 | 378 | 303 | -15 % of 0.067 pJ, typ, ag_pdslice_2 GATE_N from BIT_CAL_N, rise_power; fall_power entries of a few fJ, some of them negative before |
| capacitance | 35 | 35 | 34 | -11.9 %, typ, ag_pdslice_2 BIT_CAL_N; +1.5 to +2.0 % on every other pin |
| leakage | 0 | 0 | 0 | 0.001 % |

The dls_CORNER.lib files hold the slice's entries of the same tables. Most time entries outside the limits lie at the two slowest slews, where the earlier decks set their ceiling to a fiftieth of the slew (25 and 50 ps): 45 of 59 at typ and 98 of 147 at fast lie at 2.5 ns. There the new entries are the nearer ones in every case we reran (below). The others, 14 at typ, 22 at slow and 49 at fast, are delays and transitions at the faster slews, most of them at the least load, which moved by 0.5 to 4.4 ps and 1.0 to 6.3 % (the 6.3 % is 0.6 ps of a 9.7 ps transition). In the two of them that we reran the earlier entry is the nearer. On ag_nand3_4 from A at 329 ps and the least load, a run with a 0.5 ps ceiling gives a falling transition of 85.43 ps, the new steps 86.70 ps and the 5 ps ceiling 85.73 ps. On ag_pdslice_2's GATE_N from BIT_CAL_N at 329 ps and the greatest load, a 1 ps ceiling gives a rising transition of 417.40 ps, the new steps 421.74 ps and the 5 ps ceiling 417.38 ps. So the new steps leave transitions up to about 1 % long, inside the 5 % or 2 ps to which `signoff` holds the tables. A tighter trtol would cut that at some cost in time, and was not tried on the whole library. Every energy outside the limits is an internal energy left after the load's CV², where the trapezoid over the samples lost or gained a part of the total. The capacitance moved by the whole-swing scaling on every pin, and on the slice's static pins also by the trapezoid. We reran the worst entry of each kind from the same deck with a 1 or 2 ps step ceiling and the same tolerances and integrators, and took the figures with the same definitions (a script outside the repository that was not kept). The new entries agree with those runs and the earlier ones do not:

| entry, at typ_1p20V_25C unless named | before | now | 1 or 2 ps ceiling |
|---|---|---|---|
| ag_a21oi_4 from B1, cell_fall, 2507 ps, least load | 222.94 ps | 218.40 ps | 218.43 ps |
| ag_pdslice_2 GATE_P from GLOBAL_EN, fall_transition, 2507 ps, least load | 225.91 ps | 217.46 ps | 216.35 ps |
| ag_pdslice_2 GATE_N from GLOBAL_EN, rise_transition, 2507 ps, fourth load | 298.05 ps | 291.89 ps | 291.27 ps |
| ag_pdslice_2 GATE_N from BIT_CAL_N, rise_power, 2507 ps, greatest load | 0.0669 pJ | 0.0570 pJ | 0.0569 pJ |
| ag_pdslice_2 BIT_CAL_N, rise_capacitance | 5.470 fF | 4.816 fF | 4.816 fF |
| ag_nor3_4 from B, fall_power, 18.6 ps, least load | -0.103 fJ | 0.049 fJ | 0.034 fJ |
| ag_nand3_4 from B, cell_rise, 2507 ps, least load, fast_1p32V_m40C | 74.33 ps | 75.76 ps | 76.34 ps |

The last entry is an energy of a few hundredths of a fJ, where no step length gives 1 %. The tables have changed since that comparison (The slice, and the side states under Method), so lib/ no longer holds the files compared here.

## Comparing Liberty files

`aglo compare-liberty COMMITTED NEW` compares two Liberty files entry by entry. We use it to check that another way of characterising reproduces the committed lib/ag_CORNER.lib and lib/dls_CORNER.lib. It reads every table of every timing and internal_power group, keyed by cell, pin, related pin and table name, with the `when` and a timing type other than combinational where they are given. It also reads each pin's capacitance, rise_capacitance and fall_capacitance and each cell's cell_leakage_power and leakage_power values. The kinds reported are the table names (cell_rise, rise_power and so on), capacitance and leakage.

An entry of cell_rise, cell_fall, rise_transition or fall_transition passes when the new value is within 1 % of the committed one or within 0.5 ps in the library's time_unit, whichever is larger. Every other entry passes within 1 %, so a committed 0 must stay 0. The index_1 and index_2 of each table, its own or else its template's, must agree within a relative 1e-9, and the time, capacitive load, leakage power, voltage and current units must be the same in both files. A cell, pin, arc, table or value found in only one of the files fails and is named at its highest missing level.

The command prints one line per kind with the number of entries compared and the largest difference, new minus committed, in the file's unit and in percent, with its cell, pin, arc, row and column (counted from 1). The largest is the one of greatest absolute relative difference, then of greatest absolute difference, then the first location in name order, so it does not depend on the order of the entries in either file. A FAIL line follows for each failing entry, and the last line is `LIBERTY MATCH` (exit 0) or `LIBERTY DIFFER` (exit 1). A missing or unreadable file stops the command with exit 2 and the file named. So does a garbled one (unbalanced braces, a word or a non-finite number in a values row, a row or a table of the wrong length for its index, an undefined template or no time_unit) and a committed file with nothing to compare.

## Checks

| check | result |
|---|---|
| `test_characterise`: missing and garbled netlists, an ngspice error, an unmeasurable run | pass |
| `test_characterise` (ctest label `drawn`, run by `make checks` after `make draw`): ag_nand3_4, A, slew 18.6 ps, load 93.6 fF, against benches/score.sp with that load, on netlists the case extracts itself | 178.6 ps against 179.1 ps falling, 90.4 ps against 90.9 ps rising. Until this change the case read build/score/extracted and passed with a message when it was missing, which it was in every CI run (`make score` is not in `make check`), so CI never compared the two; it now extracts its own and fails when it cannot |
| `test_liberty`: the specify delays read from a Liberty, against the kit's sg13g2_nand2_1 and made-up tables | pass |
| `signoff run signoff/ag.toml --only liberty,arcs,logic,rebuilt` on the Liberty of the five-cell run above | liberty 92, arcs 378, logic 37 and rebuilt 17 items pass, the slice's among them at the three corners; the only failures were the two pending rows for the slice, now removed |
| `signoff run signoff/dls.toml --only liberty,arcs,logic` on dls_CORNER.lib of the same run | liberty 28, arcs 128 and logic 13 items pass; the only failures were the two pending rows, now removed |
| `test_characterise`: the load index with the nominal load as its middle point, a nominal load at, just past and just short of the greatest and of no size, the other output held at its greatest load on every copy, the Liberty header and templates, the block configuration's cell list (missing, garbled, empty) | pass |
| `test_characterise` `energy_leaves_out_the_held_output`: ideal switches, Y = !A with 100 fF and Z = A held at 30 fF, slew 329.4 ps | Y's fall energy 0 within 0.1 % of Z's CV² and its rise energy 100 fF × VDD² within 0.1 %; without the held load's charge taken off, the fall energy reads 43.2 fJ (Z's 30 fF × 1.2² V²) and the case fails |
| `test_characterise`: an output settling 1.9 ns after its input runs once more, one at 3.5 ns twice, one at 6.8 ns fails; one that never moves fails after the two reruns | pass |
| `test_characterise`: two outputs of one input in one side state run in parallel in folders of their own (the slice's GATE_P and GATE_N from DATA_IN shared one in the runs above; each run wrote and read only its own output's columns, so no figure could mix, and no run failed) | pass |
| `test_liberty`: the slice's specify paths, one for each input its output's function names, and a missing one refused | pass |
| `test_compare_liberty`: an entry just past and just inside 1 % for each kind and 0.5 ps for a delay, the largest of two differences of either sign with either one first in the file, a table, value, arc, pin and cell missing from either file, different indices and units, garbled and missing files | pass |
| `aglo compare-liberty lib/ag_typ_1p20V_25C.lib lib/ag_typ_1p20V_25C.lib` (ctest `aglo_compare_liberty_same_file`) | LIBERTY MATCH, with a largest difference of 0 for every kind (980 entries of each of the six table kinds, 51 capacitance and 69 leakage values) |
| tests/checks/test_fixture.py: no fixture in signoff/ag.toml, signoff/dls.toml and signoff/slice_schematic.toml, with must-fail configurations (a fixture in [[cell]], an empty one, one in [library]) and missing and garbled files | pass |
| `test_characterise`: a state that is the slowest at one corner of the grid only is kept with either state first, one within 1 % or 1 ps of a kept state there is not run and one just past either margin is, in both orders, equal figures keep the first state, missing and unequal screened points and a figure that is not a number are refused | pass |
| `test_characterise`: a state whose rise or fall transition is the greatest by just past 1 % is kept although its delay is not, in both orders, and one just inside is not; a state kept for one edge's delay covers the other edge within the margin, with either edge and either state first; one state near the greatest at two points is kept rather than the two greatest | pass |
| tests/checks/test_slice_enable.py: each copy tied to its state and loads, GATE_N measured as following GLOBAL_EN, the greatest delay and transition kept from different states in either order, an output that has not settled, missing and garbled measures and OpenSTA reports, the worst entry first with either edge worse, both committed typical files read through OpenSTA, a run outside signoff and a missing Liberty | pass |
| tests/checks/test_side_states.py: the states in which Y follows B1, each copy tied to its state and load, the greatest delay and transition kept with either state first, an output that has not settled, a missing measure, missing and garbled OpenSTA reports, the worst entry first with either edge worse, the committed typical Liberty read through OpenSTA, a run outside signoff and a missing Liberty | pass |
| tests/checks/test_slice_liberty.py: the allowance just inside and just past 5 % and 2 ps, the greatest delay and transition kept with either side state first, the worst entry first with either output worse, missing, repeated, failed and non-finite measures, an output that has not settled, missing arcs and limits in OpenSTA's report, a report naming the wrong pin, the committed typical Liberty read through OpenSTA, a run outside signoff and a missing Liberty | pass |

At typ the slice's arcs items read, for example, DATA_IN to GATE_P falling 1145 ps in the table against 1140 to 1144 ps in `signoff`'s ngspice runs (slew 1263 ps, 2.6 fF added), and GATE_N's energy from GLOBAL_EN 221.1 fJ against 218.6 fJ (build/signoff/ag/report.json).
