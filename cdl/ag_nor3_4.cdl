* ag_nor3_4, written by aglo from cells/ag_nor3_4.json; do not edit
.SUBCKT ag_nor3_4 Y A B C VDD VSS
*.PININFO Y:O A:I B:I C:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 Y C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN5 Y C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN6 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN7 Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN8 Y C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN9 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN10 Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN11 Y C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN12 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN13 Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN14 Y C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 Y C n0_0 VDD sg13_lv_pmos w=0.9u l=0.13u
MP1 n0_0 B n0_1 VDD sg13_lv_pmos w=0.9u l=0.13u
MP2 n0_1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MP3 Y C n1_0 VDD sg13_lv_pmos w=0.9u l=0.13u
MP4 n1_0 B n1_1 VDD sg13_lv_pmos w=0.9u l=0.13u
MP5 n1_1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MP6 Y C n2_0 VDD sg13_lv_pmos w=0.9u l=0.13u
MP7 n2_0 B n2_1 VDD sg13_lv_pmos w=0.9u l=0.13u
MP8 n2_1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MP9 Y C n3_0 VDD sg13_lv_pmos w=0.9u l=0.13u
MP10 n3_0 B n3_1 VDD sg13_lv_pmos w=0.9u l=0.13u
MP11 n3_1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MP12 Y C n4_0 VDD sg13_lv_pmos w=0.9u l=0.13u
MP13 n4_0 B n4_1 VDD sg13_lv_pmos w=0.9u l=0.13u
MP14 n4_1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ENDS
