# Cells

Each cell is drawn by `aglo draw` from its description in cells/, in the row template of doc/template.md, and signed off by `signoff run signoff/ag.toml`. Drive 4 means four times the device width of the kit's drive-1 cell of the same function in each path.

| cell | function | drive | fingers per input | NMOS finger (um) | PMOS finger (um) | width (um) | area (um2) |
|---|---|---|---|---|---|---|---|
| ag_nand3_4 | Y = !(A&B&C) | 4 | 4 | 0.74 | 1.08 | 7.68 | 29.03 |
| ag_nor3_4 | Y = !(A\|B\|C) | 4 | 5 | 0.64 | 0.90 | 8.64 | 32.66 |
| ag_a21oi_4 | Y = !(A1&A2 \| B1) | 4 | 5 (B1: 10) | 0.64 | 0.90 | 11.04 | 41.73 |
| ag_o21ai_4 | Y = !((A1\|A2)&B1) | 4 | 5 (B1: 10) | 0.64 | 0.90 | 11.04 | 41.73 |

## Beside the kit

| cell | nearest kit cell | its width (um) | its area (um2) | our NMOS / its NMOS | our PMOS / its PMOS | our area / its area |
|---|---|---|---|---|---|---|
| ag_nand3_4 | sg13g2_nand3_1 | 2.40 | 9.07 | 4.0 | 3.9 | 3.2 |
| ag_nor3_4 | sg13g2_nor3_2 | 4.32 | 16.33 | 2.2 | 2.0 | 2.0 |
| ag_a21oi_4 | sg13g2_a21oi_2 | 3.84 | 14.52 | 2.2 | 2.0 | 2.9 |
| ag_o21ai_4 | sg13g2_o21ai_1 | 2.40 | 9.07 | 4.3 | 4.0 | 4.6 |

Our widths are the SIZE lines of lef/CELL.lef and our areas the figures `CELL.area_um2` of `signoff run signoff/ag.toml --only lvs`. The kit's widths are the SIZE lines of its cells in `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`, and its device widths are from the kit's CDL in the same folder. Device-width ratios are per input, summed over fingers.

## Why the cells are drawn as they are

All four cells draw their series network as mirrored branches, so that only the diffusions at the branch ends carry contacts and the internal nodes need no metal. Metal1 is the only routing layer inside a cell, so the inputs and the output must reach every finger without crossing.

ag_nand3_4 takes its inputs on two gate rows between the devices and on one row under the NMOS row. The output crosses the gate rows at the cell's edges and once in the middle, where the near input passes under it on a poly strap and the middle input on a link inside the NMOS row. The PMOS finger is 1.08 um, 0.04 um short of four times the kit's 1.12 um, because the row under the NMOS row leaves 1.82 um for the two fingers together.

ag_nor3_4 has its series branches in the PMOS row, where no row fits above them, so each input has a gate row of its own between the devices and the output joins its two buses by one column at the left edge. Three gate rows leave 1.55 um for one NMOS and one PMOS finger, so the cell uses five fingers per input (0.64 um and 0.90 um) instead of four. That makes it 18 sites wide, the 8.6 um that the plan expected.

ag_a21oi_4 and ag_o21ai_4 are duals. Drawn as in the kit, each has a node shared between parallel fingers, which needs a third contact band in its device row. In the NMOS row of ag_o21ai_4 three bands need 0.98 um against the template's widest NMOS finger of 0.96 um. In the PMOS row of ag_a21oi_4 they fit (a first version used a 1.03 um PMOS finger), but they left gate rows only 0.16 um tall, on which a Via1 cannot land, and the router found no access point on A1 and A2 (see doc/design_review.rst, finding R5).

Both cells therefore split the network that would hold the shared node. ag_a21oi_4's pull-up is (B1 over A1) beside (B1 over A2), and ag_o21ai_4's pull-down is (A1 over B1) beside (A2 over B1). The function is the same and no node is shared, so two contact bands suffice, the gate rows are 0.21 um tall and the fingers are 0.64 um and 0.90 um as in ag_nor3_4. Units of four gates, (B1, A, A, B1) and its mirror, leave every chain node without a contact.

The split doubles B1's fingers in both rows. B1 therefore has twice the input capacitance of A1 and A2, its path through the unsplit network is twice drive 4, and each cell is 11.04 um wide against the plan's 7.7 um. The device-width ratios in the table are for A1 and A2.
