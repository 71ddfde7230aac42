# library_block: every row cell of the library beside kit gates, for signoff's routed check
set netlist tests/cases/library_block.v
set row_cells {ag_nand3_4 ag_nor3_4 ag_a21oi_4 ag_o21ai_4 ag_pdslice_2}
set rows 7
set utilisation 0.65

# Two copies of each row cell in rows facing north and flipped, each beside another of ours and
# beside kit cells, so that every junction kind is routed; the third copy of the small cells is
# placed freely. The slices fill most of a row, so they take the bottom two; the flipped one
# abuts one of ours on its right.
set preplaced {
    {0 1 {sg13g2_inv_1 ag_pdslice_2 sg13g2_nand2_1}}
    {1 1 {sg13g2_inv_1 ag_pdslice_2 ag_nand3_4 sg13g2_nand2_1}}
    {2 8 {sg13g2_inv_1 ag_nand3_4 ag_nor3_4 sg13g2_nand2_1}}
    {3 8 {sg13g2_inv_1 ag_nand3_4 ag_nor3_4 sg13g2_nand2_1}}
    {5 6 {sg13g2_inv_1 ag_a21oi_4 ag_o21ai_4 sg13g2_nand2_1}}
    {6 6 {sg13g2_inv_1 ag_a21oi_4 ag_o21ai_4 sg13g2_nand2_1}}
}
