* ag_o21ai_4, written by aglo from cells/ag_o21ai_4.json; do not edit
.SUBCKT ag_o21ai_4 Y A1 A2 B1 VDD VSS
*.PININFO Y:O A1:I A2:I B1:I VDD:B VSS:B
MN0 p0_0 A1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN1 Y B1 p0_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 p0_1 A2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN3 Y B1 p0_1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 p1_0 A1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN5 Y B1 p1_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN6 p1_1 A2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN7 Y B1 p1_1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN8 p2_0 A1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN9 Y B1 p2_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN10 p2_1 A2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN11 Y B1 p2_1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN12 p3_0 A1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN13 Y B1 p3_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN14 p3_1 A2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN15 Y B1 p3_1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN16 p4_0 A1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN17 Y B1 p4_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN18 p4_1 A2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN19 Y B1 p4_1 VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 Y A1 n0_0 VDD sg13_lv_pmos w=0.7u l=0.13u
MP1 n0_0 A2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
MP2 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP3 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP4 Y A1 n1_0 VDD sg13_lv_pmos w=0.7u l=0.13u
MP5 n1_0 A2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
MP6 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP7 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP8 Y A1 n2_0 VDD sg13_lv_pmos w=0.7u l=0.13u
MP9 n2_0 A2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
MP10 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP11 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP12 Y A1 n3_0 VDD sg13_lv_pmos w=0.7u l=0.13u
MP13 n3_0 A2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
MP14 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP15 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP16 Y A1 n4_0 VDD sg13_lv_pmos w=0.7u l=0.13u
MP17 n4_0 A2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
MP18 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
MP19 Y B1 VDD VDD sg13_lv_pmos w=0.37u l=0.13u
.ENDS
