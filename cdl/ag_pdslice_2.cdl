* ag_pdslice_2, written by aglo from cells/ag_pdslice_2.json; do not edit
.SUBCKT ag_pdslice_2 GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD VSS
*.PININFO GATE_P:O GATE_N:O DATA_IN:I GLOBAL_EN:I ODT_EN:I BIT_CAL_P:I BIT_CAL_N:I VDD:B VSS:B
* odt
MN0 odt_b ODT_EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 odt_b ODT_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* run_b
MN1 run_b GLOBAL_EN run_b_N0 VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 run_b_N0 odt_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 run_b GLOBAL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MP2 run_b odt_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* run
MN3 run run_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 run run_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* p_enable_b
MN4 p_enable_b BIT_CAL_P p_enable_b_N1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 p_enable_b_N1 GLOBAL_EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 p_enable_b BIT_CAL_P VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MP5 p_enable_b GLOBAL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* p_enable
MN6 p_enable p_enable_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 p_enable p_enable_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* p_force_b
MN7 p_force_b BIT_CAL_P p_force_b_N2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN8 p_force_b_N2 ODT_EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 p_force_b BIT_CAL_P VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MP8 p_force_b ODT_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* p_force
MN9 p_force p_force_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP9 p_force p_force_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* n_enable_b
MN10 n_enable_b BIT_CAL_N n_enable_b_N3 VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 n_enable_b_N3 GLOBAL_EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 n_enable_b BIT_CAL_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MP11 n_enable_b GLOBAL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* n_force_b
MN12 n_force_b BIT_CAL_N n_force_b_N4 VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 n_force_b_N4 ODT_EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 n_force_b BIT_CAL_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MP13 n_force_b ODT_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* gate_p
MN14 GATE_P n_ok gate_p_N5 VSS sg13_lv_nmos w=0.666667u l=0.13u
MN15 gate_p_N5 DATA_IN gate_p_N6 VSS sg13_lv_nmos w=0.666667u l=0.13u
MN16 gate_p_N6 p_enable VSS VSS sg13_lv_nmos w=0.666667u l=0.13u
MN17 GATE_P n_ok gate_p_N7 VSS sg13_lv_nmos w=0.666667u l=0.13u
MN18 gate_p_N7 DATA_IN gate_p_N8 VSS sg13_lv_nmos w=0.666667u l=0.13u
MN19 gate_p_N8 p_enable VSS VSS sg13_lv_nmos w=0.666667u l=0.13u
MN20 GATE_P n_ok gate_p_N9 VSS sg13_lv_nmos w=0.666667u l=0.13u
MN21 gate_p_N9 DATA_IN gate_p_N10 VSS sg13_lv_nmos w=0.666667u l=0.13u
MN22 gate_p_N10 p_enable VSS VSS sg13_lv_nmos w=0.666667u l=0.13u
MN23 GATE_P p_force VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP14 GATE_P p_force gate_p_P0 VDD sg13_lv_pmos w=1u l=0.13u
MP15 gate_p_P0 DATA_IN VDD VDD sg13_lv_pmos w=1u l=0.13u
MP16 GATE_P p_force gate_p_P1 VDD sg13_lv_pmos w=1u l=0.13u
MP17 gate_p_P1 DATA_IN VDD VDD sg13_lv_pmos w=1u l=0.13u
MP18 GATE_P p_force gate_p_P2 VDD sg13_lv_pmos w=1u l=0.13u
MP19 gate_p_P2 DATA_IN VDD VDD sg13_lv_pmos w=1u l=0.13u
MP20 GATE_P p_force gate_p_P3 VDD sg13_lv_pmos w=0.6u l=0.13u
MP21 gate_p_P3 p_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MP22 GATE_P p_force gate_p_P4 VDD sg13_lv_pmos w=0.6u l=0.13u
MP23 gate_p_P4 n_ok VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* gate_n
MN24 GATE_N n_force_b gate_n_N11 VSS sg13_lv_nmos w=0.6u l=0.13u
MN25 gate_n_N11 DATA_IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MN26 GATE_N n_force_b gate_n_N12 VSS sg13_lv_nmos w=0.6u l=0.13u
MN27 gate_n_N12 DATA_IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MN28 GATE_N n_force_b gate_n_N13 VSS sg13_lv_nmos w=0.42u l=0.13u
MN29 gate_n_N13 n_enable_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN30 GATE_N n_force_b gate_n_N14 VSS sg13_lv_nmos w=0.42u l=0.13u
MN31 gate_n_N14 p_ok_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP24 GATE_N p_ok_b gate_n_P5 VDD sg13_lv_pmos w=0.8u l=0.13u
MP25 gate_n_P5 DATA_IN gate_n_P6 VDD sg13_lv_pmos w=0.8u l=0.13u
MP26 gate_n_P6 n_enable_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MP27 GATE_N p_ok_b gate_n_P7 VDD sg13_lv_pmos w=0.8u l=0.13u
MP28 gate_n_P7 DATA_IN gate_n_P8 VDD sg13_lv_pmos w=0.8u l=0.13u
MP29 gate_n_P8 n_enable_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MP30 GATE_N p_ok_b gate_n_P9 VDD sg13_lv_pmos w=0.8u l=0.13u
MP31 gate_n_P9 DATA_IN gate_n_P10 VDD sg13_lv_pmos w=0.8u l=0.13u
MP32 gate_n_P10 n_enable_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MP33 GATE_N n_force_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* p_sense
MN32 p_ok_b GATE_P p_sense_N15 VSS sg13_lv_nmos w=0.8u l=0.13u
MN33 p_sense_N15 p_replica VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MP34 p_ok_b GATE_P VDD VDD sg13_lv_pmos w=1u l=0.13u
MP35 p_ok_b p_replica VDD VDD sg13_lv_pmos w=1u l=0.13u
* n_sense
MN34 n_ok GATE_N VSS VSS sg13_lv_nmos w=1u l=0.13u
MN35 n_ok n_replica VSS VSS sg13_lv_nmos w=1u l=0.13u
MP36 n_ok GATE_N n_sense_P11 VDD sg13_lv_pmos w=0.8u l=0.13u
MP37 n_sense_P11 n_replica VDD VDD sg13_lv_pmos w=0.8u l=0.13u
* p_replica
MN36 p_replica run p_replica_N16 VSS sg13_lv_nmos w=0.5u l=0.13u
MN37 p_replica_N16 DATA_IN p_replica_N17 VSS sg13_lv_nmos w=0.5u l=0.13u
MN38 p_replica_N17 run VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN39 p_replica run_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP38 p_replica run_b p_replica_P12 VDD sg13_lv_pmos w=0.75u l=0.13u
MP39 p_replica_P12 DATA_IN VDD VDD sg13_lv_pmos w=0.75u l=0.13u
* n_replica
MN40 n_replica run n_replica_N18 VSS sg13_lv_nmos w=0.3u l=0.13u
MN41 n_replica_N18 DATA_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP40 n_replica run_b n_replica_P13 VDD sg13_lv_pmos w=0.6u l=0.13u
MP41 n_replica_P13 DATA_IN n_replica_P14 VDD sg13_lv_pmos w=0.6u l=0.13u
MP42 n_replica_P14 run_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MP43 n_replica run VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* p_load
MPCp_load VDD p_replica VDD VDD sg13_lv_pmos w=2.2u l=1u
* n_load
MNCn_load VSS n_replica VSS VSS sg13_lv_nmos w=1u l=0.6u
.ENDS
