# Cells

Each cell is drawn by `aglo draw` from its description in cells/, in the row template of doc/template.md, and signed off by `signoff run signoff/ag.toml`. Drive 4 means the on-current of four of the kit's drive-1 cells of the same function in each path.

| cell | function | drive | fingers per input | NMOS finger (um) | PMOS finger (um) | width (um) | area (um2) |
|---|---|---|---|---|---|---|---|
| ag_nand3_4 | Y = !(A&B&C) | 4 | 4 | 0.74 | 1.08 | 7.68 | 29.03 |
| ag_nor3_4 | Y = !(A\|B\|C) | 4 | 5 | 0.64 | 0.90 | 8.64 | 32.66 |
| ag_a21oi_4 | Y = !(A1&A2 \| B1) | 4 | 5 (B1: 10) | 0.64 (B1: 0.30) | 0.90 | 11.04 | 41.73 |
| ag_o21ai_4 | Y = !((A1\|A2)&B1) | 4 | 5 (B1: 10) | 0.52 (B1: 0.64) | 0.70 (B1: 0.37) | 11.04 | 41.73 |

## Beside the kit at equal drive

Each cell is compared with kit cells of the same function in parallel to the same total drive, its `kit_reference` in cells/NAME.json, which also records the kit cell's gate length.

| cell | kit reference | its gate length (um) | its width (um) | its area (um2) | our area / its area | our NMOS / its NMOS | our PMOS / its PMOS |
|---|---|---|---|---|---|---|---|
| ag_nand3_4 | 4 × sg13g2_nand3_1 | 0.13 | 9.60 | 36.29 | 0.80 | 1.00 | 0.96 |
| ag_nor3_4 | 2 × sg13g2_nor3_2 | 0.13 | 8.64 | 32.66 | 1.00 | 1.08 | 1.00 |
| ag_a21oi_4 | 2 × sg13g2_a21oi_2 | 0.13 | 7.68 | 29.04 | 1.44 | 1.08 (B1: 1.01) | 1.00 (B1: 2.01) |
| ag_o21ai_4 | 4 × sg13g2_o21ai_1 | 0.15 | 9.60 | 36.29 | 1.15 | 0.88 (B1: 2.16) | 0.78 (B1: 0.83) |

Our widths are the SIZE lines of lef/CELL.lef and our areas the figures `CELL.area_um2` of `signoff run signoff/ag.toml --only lvs`. The kit's widths are the SIZE lines of its cells in `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef` times the number in parallel, and its device widths are from the kit's CDL in the same folder. Device-width ratios are per input, summed over fingers, for A (or A1 and A2) with B1's in parentheses.

Equal drive means equal on-current at the typical corner. sg13g2_o21ai_1 is drawn at L = 0.15 um, where a device gives about 18 % less current per um than ours at 0.13 um, so ag_o21ai_4 is drawn narrower than four of them: 0.52 um NMOS and 0.70 um PMOS for A1 and A2, and 3.70 um of B1 PMOS against their 4.48 um.

## Why the cells are drawn as they are

All four cells draw their series network as mirrored branches, so that only the diffusions at the branch ends carry contacts and the internal nodes need no metal. Metal1 is the only routing layer inside a cell, so the inputs and the output must reach every finger without crossing.

ag_nand3_4 takes its inputs on two gate rows between the devices and on one row under the NMOS row. The output crosses the gate rows at the cell's edges and once in the middle, where the near input passes under it on a poly strap and the middle input on a link inside the NMOS row. The PMOS finger is 1.08 um, 0.04 um short of four times the kit's 1.12 um, because the row under the NMOS row leaves 1.82 um for the two fingers together.

ag_nor3_4 has its series branches in the PMOS row, where no row fits above them, so each input has a gate row of its own between the devices and the output joins its two buses by one column at the left edge. Three gate rows leave 1.55 um for one NMOS and one PMOS finger, so the cell uses five fingers per input (0.64 um and 0.90 um) instead of four. That makes it 18 sites wide, the 8.6 um that the plan expected.

ag_a21oi_4 and ag_o21ai_4 are duals. Drawn as in the kit, each has a node shared between parallel fingers, which needs a third contact band in its device row. In the NMOS row of ag_o21ai_4 three bands need 0.98 um against the template's widest NMOS finger of 0.96 um. In the PMOS row of ag_a21oi_4 they fit (a first version used a 1.03 um PMOS finger), but they left gate rows only 0.16 um tall, on which a Via1 cannot land, and the router found no access point on A1 and A2 (see doc/design_review.rst, finding R5).

Both cells therefore split the network that would hold the shared node. ag_a21oi_4's pull-up is (B1 over A1) beside (B1 over A2), and ag_o21ai_4's pull-down is (A1 over B1) beside (A2 over B1). The function is the same and no node is shared, so two contact bands suffice, the gate rows are 0.21 um tall and the fingers are 0.64 um and 0.90 um as in ag_nor3_4. Units of four gates, (B1, A, A, B1) and its mirror, leave every chain node without a contact.

The split repeats B1 in every chain of the split network, ten fingers where the kit has the drive-4 equivalent of five. B1's fingers in the other network, where B1 alone joins Y to the rail, carry drive 4 and no more: they are drawn half as wide as the row (0.30 um NMOS in ag_a21oi_4, 0.37 um PMOS in ag_o21ai_4) under a notch in the diffusion on the gap side. The notch stands 0.07 um (`Gat_d`) clear of the gate on each side, and the contacts beside a narrow finger move to the rail side of the row, at least 0.07 um (`Cnt_c`) below the notch in the NMOS row and above it in the PMOS row, so the narrowest finger that draws is 0.30 um. B1's widths are sizing parameters of their own, `b1_shunt_um` for those fingers and `b1_series_um` for the chained ones. Each cell is 11.04 um wide against the plan's 7.7 um.

## B1 against the kit reference

`make equal-drive` (benches/equal_drive.py with benches/equal_drive.sp) drives each pin of both split cells and their kit references through every sensitising state, at the typical corner (tt, 1.20 V, 25 C), with a 60 ps linear input ramp from 0 % to 100 % of VDD and 80 fF on Y. Both netlists come from `signoff extract`. The whole table is reports/equal_drive.md, written by that command on the cells as committed here. The peak below is the one on the rail that drives Y's edge; on the other rail both sides draw 12 to 50 uA, at ratios up to 2.64.

| cell | B1 edge | other inputs | peak current ours (mA) | reference (mA) | ratio | delay ratio | B1 input capacitance ours / reference (fF) |
|---|---|---|---|---|---|---|---|
| ag_a21oi_4 | rise | any | VSS 1.18 | 1.16 | 1.02 | 1.11 to 1.13 | 24.6 to 24.8 / 12.3 |
| ag_a21oi_4 | fall | A1 = A2 = 0 | VDD 0.898 | 0.613 | 1.47 | 0.79 | 24.8 / 12.3 |
| ag_a21oi_4 | fall | one of A1 and A2 at 0 | VDD 0.488 | 0.455 | 1.07 | 1.10 to 1.11 | 24.9 / 12.3 |
| ag_o21ai_4 | fall | any | VDD 0.815 to 0.817 | 0.810 | 1.01 | 1.08 to 1.10 | 23.8 to 24.1 / 14.6 |
| ag_o21ai_4 | rise | one of A1 and A2 at 1 | VSS 0.612 | 0.616 | 0.99 | 1.07 to 1.18 | 24.1 / 14.6 |
| ag_o21ai_4 | rise | A1 = A2 = 1 | VSS 1.15 | 0.812 | 1.42 | 0.80 | 24.1 / 14.6 |

Before the shunt fingers were narrowed, the same command gave 2.42 mA against 1.16 mA on ag_a21oi_4's B1 rising and 1.89 mA against 0.81 mA on ag_o21ai_4's B1 falling. Those arcs now match the reference within 2 %. On A1 and A2 the driving-rail peaks are 0.77 to 1.06 times the reference's and the delays 1.01 to 1.13 times.

Two arcs remain 42 % and 47 % noisier, and both stand in signoff/pending. They are the states in which both A inputs turn on all ten B1 chains, which is twice the drive of the kit's shared node with both A devices on. The one-A states have half as many chains, so narrowing the chains cannot match both: with `b1_series_um` at 0.50 um, ag_a21oi_4's B1 falling with A1 = A2 = 0 drew 1.08 times the reference's peak, but its one-A arcs became 1.44 times slower (the same bench on a trial description that was not committed). B1's input capacitance is 1.6 to 2.0 times the reference's for the same reason. The plan's remedy is to draw both cells with the shared node on a wider row pitch.

## Score

`make score` runs `aglo score` on the five central cells. It draws each cell, extracts it and its reference with `signoff extract`, and simulates both in one deck at tt (benches/score.sp, and benches/score_slice.sp for the slice against kit_pdslice). reports/score.md holds every figure of both sides with the ratio ours over the reference, the on-current in each held state, and the figures where ours is worse. The run took 61 s with four ngspice runs at once and 109 s with two on two cores, so it is not part of `make check`. There, test_score checks the bench against the hand calculation of a cell built from ideal switches and capacitors.
