# Row template

Every AGLO cell sits in the kit's 3.78 um rows beside sg13g2_stdcell cells. The numbers below were measured from the kit's GDS (libs.ref/sg13g2_stdcell/gds) and hold for 63 of its 78 logic cells. We draw exactly these, and tests/checks/test_template.py reads this table when it places sg13g2_inv_1 against each side of each of our cells.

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

W is the cell width, a whole number of CoreSite sites of 0.48 um. All values are in um. Metal1.pin covers each rail, with the labels VSS and VDD on Metal1.text. The substrate tap lies inside pSD and the NWell tap has none, so each cell is tapped under its own rails and no tap cell is needed.

## Device rows

Devices are sg13_lv_nmos and sg13_lv_pmos at the minimum gate length of the kit's rules (`Gat_a`, 0.13 um). Under the kit's rules the widest NMOS finger is 0.96 um (y from 0.48 to 1.44) and the widest PMOS finger is 1.24 um (y from 2.06 to 3.30). The NMOS top edge is bound by the NWell spacing to N+ diffusion (`NW_d`) and the PMOS top edge by the pSD enclosure of a PFET gate (`pSD_i`).

Gate contacts sit in rows between the NMOS and PMOS rows, each 0.14 um (`Cnt_e`) from the diffusion, and the generators place as many rows as a cell's routing needs. Two rows between the devices and one under the NMOS row leave 1.82 um for one NMOS and one PMOS finger together. Three rows between the devices, 0.21 um tall so that a Via1 lands on them, leave 1.55 um. tests/checks/test_pins.py requires such a landing, centred on a Metal2 track, on every signal pin.

## Pins

Signal pins are Metal1 shapes on Metal1.pin with a label on Metal1.text. The LEF pin of a net holds all of that net's Metal1, as in the kit's LEF. Each signal pin covers at least two Metal2 track positions (0.48 um apart in x) and one Metal1 track (0.42 um apart in y), with the tracks at the cell origin. Metal2 is not used inside cells.

## Cell sizes

doc/cells.md gives each cell's width and area beside its nearest kit cell.
