* ag_nand3_4, written by aglo from cells/ag_nand3_4.json; do not edit
.SUBCKT ag_nand3_4 Y A B C VDD VSS
*.PININFO Y:O A:I B:I C:I VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP2 Y C VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP3 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP4 Y B VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP5 Y C VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP6 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP7 Y B VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP8 Y C VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP9 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP10 Y B VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP11 Y C VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MN0 Y A n0_0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n0_0 B n0_1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n0_1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y A n1_0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n1_0 B n1_1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 n1_1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN6 Y A n2_0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN7 n2_0 B n2_1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN8 n2_1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN9 Y A n3_0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN10 n3_0 B n3_1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN11 n3_1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
