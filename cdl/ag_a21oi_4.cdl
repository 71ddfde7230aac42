* ag_a21oi_4, written by aglo draw from cells/ag_a21oi_4.json; do not edit
.SUBCKT ag_a21oi_4 Y A1 A2 B1 VDD VSS
*.PININFO Y:O A1:I A2:I B1:I VDD:B VSS:B
MP0 n A1 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP1 n A2 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP2 Y B1 n VDD sg13_lv_pmos w=1.03u l=0.13u
MP3 n A1 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP4 n A2 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP5 Y B1 n VDD sg13_lv_pmos w=1.03u l=0.13u
MP6 n A1 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP7 n A2 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP8 Y B1 n VDD sg13_lv_pmos w=1.03u l=0.13u
MP9 n A1 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP10 n A2 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP11 Y B1 n VDD sg13_lv_pmos w=1.03u l=0.13u
MP12 n A1 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP13 n A2 VDD VDD sg13_lv_pmos w=1.03u l=0.13u
MP14 Y B1 n VDD sg13_lv_pmos w=1.03u l=0.13u
MN0 Y A1 n0_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN1 n0_0 A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 Y B1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 Y A1 n1_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 n1_0 A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN5 Y B1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN6 Y A1 n2_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN7 n2_0 A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN8 Y B1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN9 Y A1 n3_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN10 n3_0 A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN11 Y B1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN12 Y A1 n4_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN13 n4_0 A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN14 Y B1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
