# Row template

Every AGLO cell sits in the kit's rows beside sg13g2_stdcell cells. The row height and the site are the kit's CoreSite, which aglo reads from libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef. The rails, taps, NWell and pSD bands below are our own choices, taken from the kit's GDS (libs.ref/sg13g2_stdcell/gds), and we draw exactly these.

| item | layer | x from | x to | y from | y to |
|---|---|---|---|---|---|
| boundary | prBoundary.boundary | 0 | W | 0 | 3.78 |
| VSS rail | Metal1.drawing | 0 | W | -0.22 | 0.22 |
| VDD rail | Metal1.drawing | 0 | W | 3.56 | 4.00 |
| substrate tap | Activ.drawing | 0 | W | -0.15 | 0.15 |
| NWell tap | Activ.drawing | 0 | W | 3.63 | 3.93 |
| NWell | NWell.drawing | -0.24 | W+0.24 | 1.75 | 4.17 |
| pSD over the PMOS row | pSD.drawing | -0.07 | W+0.07 | 1.76 | 3.60 |
| pSD over the substrate tap | pSD.drawing | -0.07 | W+0.07 | -0.18 | 0.18 |

W is the cell width, a whole number of CoreSite widths, and the boundary is as tall as the CoreSite. All values are in um. Metal1.pin covers each rail, with the labels VSS and VDD on Metal1.text. The substrate tap lies inside pSD and the NWell tap has none, so each cell is tapped under its own rails and no tap cell is needed.

tests/checks/test_template.py reads this table and the CoreSite. For each of our built cells it compares every edge of every item with the table, and it places sg13g2_inv_1 against each side of the cell, also mirrored. A band's y edges are taken where its layer covers the band's whole x range, so Metal1 wiring that joins a rail cannot hide a moved rail edge. The NWell and pSD bands must be the only NWell and pSD in a cell. The must-fail cases move each number of this table, and each edge of each item in a built cell (written by tests/cases/template_edge.py), up and down, and the check must fail on every one.

## Kit cells that share the template

We count as logic cells the 78 macros of sg13g2_stdcell.lef that are not of class CORE SPACER, which leaves out sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_decap_4 and sg13g2_decap_8. The antenna cell sg13g2_antennanp, the tie cells and sg13g2_sighold are counted. Run on this table, `build/venv/bin/python tests/cases/template_survey.py` counts 50 of the kit's 78 logic cells that match it in every band, with the x and y edges as listed and no other NWell or pSD, and 67 that have every band at the table's y edges from x = 0 to W. It prints each cell's differences.

The 17 cells between the two counts differ in an overhang past the boundary (sg13g2_buf_1 and sg13g2_inv_16 have pSD 0.065 um past it, sg13g2_nor2b_1 and sg13g2_nor2b_2 have NWell 0.27 um past it) or carry NWell or pSD beside the bands (for example sg13g2_mux4_1 below the PMOS row). The other 11 are flip-flops, latches and clock gates whose NWell or PMOS pSD starts higher over part of the cell: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2, sg13g2_dlhrq_1, sg13g2_dllr_1, sg13g2_lgcp_1, sg13g2_sdfrbp_1, sg13g2_sdfrbp_2, sg13g2_sdfrbpq_1 and sg13g2_sdfrbpq_2. Abutment is checked against sg13g2_inv_1 only, not against the cells of either group.

## Device rows

Devices are sg13_lv_nmos and sg13_lv_pmos at the minimum gate length of the kit's rules (`Gat_a`, 0.13 um). Under the kit's rules the widest NMOS finger is 0.96 um (y from 0.48 to 1.44) and the widest PMOS finger is 1.24 um (y from 2.06 to 3.30). The NMOS top edge is bound by the NWell spacing to N+ diffusion (`NW_d`) and the PMOS top edge by the pSD enclosure of a PFET gate (`pSD_i`).

Gate contacts sit in rows between the NMOS and PMOS rows, each 0.14 um (`Cnt_e`) from the diffusion, and the generators place as many rows as a cell's routing needs. Two rows between the devices and one under the NMOS row leave 1.82 um for one NMOS and one PMOS finger together. Three rows between the devices, 0.21 um tall so that a Via1 lands on them, leave 1.55 um. tests/checks/test_pins.py requires such a landing, centred on a Metal2 track, on every signal pin.

## Pins

Signal pins are Metal1 shapes on Metal1.pin with a label on Metal1.text. The LEF pin of a net holds all of that net's Metal1, as in the kit's LEF. Each signal pin covers at least two Metal2 track positions (0.48 um apart in x) and one Metal1 track (0.42 um apart in y), with the tracks at the cell origin. Metal2 is not used inside the gates. ag_pdslice_2 joins its leaves on Metal2 and Metal3 (doc/pdslice.md), keeps one landing per port clear of its own Metal2, and lists its Metal2 and Metal3 in its LEF.

## Cell sizes

doc/cells.md gives each cell's width and area beside its kit reference at equal drive.
