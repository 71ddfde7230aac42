Pre-driver slices on one pad: four ag_pdslice_2 and their leg replicas, DATA_IN falling then rising
.lib cornerMOSlv.lib mos_tt

* CONDITIONS
* vdd, data_slew and codes come from the row and have no default here, so a row that leaves one out
* fails. codes is CAL_PCODE*16 + CAL_NCODE. data_slew is the 20 % to 80 % time of a linear DATA_IN
* ramp, as in the kit's Liberty tables, so each edge runs from rail to rail in data_slew/0.6.
* A data_slew of zero or less, or codes that is not a whole number from 0 to 255, makes the edge
* infinite, so ngspice refuses the ramp instead of running a step or a wrong set of legs.
.param codes_valid='codes >= 0 && codes <= 255 && codes == floor(codes)'
.param edge='(data_slew > 0 && codes_valid) ? data_slew/0.6 : 1/0'
* hold is the time after each edge for the gates and the pad to settle. At slow_1p08V_125C slice 0's
* GATE_N is within 3 % of VDD 2.0 ns after the fast falling edge starts, and the pad comes last. A pad
* that still moves when the next edge starts carries its current into that edge's crowbar integral
* (0.66 fC in place of 0.04 fC at slow_1p08V_125C, codes 129, with a 2.5 ns hold).
.param fall_start=1n hold=3n
.param rise_start='fall_start+edge+hold'
.param stop='rise_start+edge+hold'

* CALIBRATION BITS
.param pcode='floor(codes/16)'
.param ncode='codes-16*floor(codes/16)'
.param bit_p0='pcode-2*floor(pcode/2)'
.param bit_p1='floor(pcode/2)-2*floor(pcode/4)'
.param bit_p2='floor(pcode/4)-2*floor(pcode/8)'
.param bit_p3='floor(pcode/8)-2*floor(pcode/16)'
.param bit_n0='ncode-2*floor(ncode/2)'
.param bit_n1='floor(ncode/2)-2*floor(ncode/4)'
.param bit_n2='floor(ncode/4)-2*floor(ncode/8)'
.param bit_n3='floor(ncode/8)-2*floor(ncode/16)'

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vglobal_en global_en vss {vdd}
Vodt_en odt_en vss 0
Vbit_cal_p0 bit_cal_p0 vss {vdd*bit_p0}
Vbit_cal_p1 bit_cal_p1 vss {vdd*bit_p1}
Vbit_cal_p2 bit_cal_p2 vss {vdd*bit_p2}
Vbit_cal_p3 bit_cal_p3 vss {vdd*bit_p3}
Vbit_cal_n0 bit_cal_n0 vss {vdd*bit_n0}
Vbit_cal_n1 bit_cal_n1 vss {vdd*bit_n1}
Vbit_cal_n2 bit_cal_n2 vss {vdd*bit_n2}
Vbit_cal_n3 bit_cal_n3 vss {vdd*bit_n3}
Vdata_in data_in vss PWL(0 {vdd} {fall_start} {vdd} {fall_start+edge} 0 {rise_start} 0 {rise_start+edge} {vdd})

* SLICES
* Slice 0 carries the largest gate loads, the others the nominal ones.
Xslice0 gate_p0 gate_n0 data_in global_en odt_en bit_cal_p0 bit_cal_n0 vdd vss ag_pdslice_2
Xslice1 gate_p1 gate_n1 data_in global_en odt_en bit_cal_p1 bit_cal_n1 vdd vss ag_pdslice_2
Xslice2 gate_p2 gate_n2 data_in global_en odt_en bit_cal_p2 bit_cal_n2 vdd vss ag_pdslice_2
Xslice3 gate_p3 gate_n3 data_in global_en odt_en bit_cal_p3 bit_cal_n3 vdd vss ag_pdslice_2
Cgate_p0 gate_p0 vss 60f
Cgate_n0 gate_n0 vss 24f
Cgate_p1 gate_p1 vss 40f
Cgate_n1 gate_n1 vss 16f
Cgate_p2 gate_p2 vss 40f
Cgate_n2 gate_n2 vss 16f
Cgate_p3 gate_p3 vss 40f
Cgate_n3 gate_n3 vss 16f

* LEG REPLICAS
* The replica is the one in pdslice_deadtime.sp. Its gates follow ideal copies of GATE_P and GATE_N,
* so each slice sees exactly its two capacitors. All pull-ups share one sense source and all
* pull-downs another.
.subckt pdslice_leg gate_p gate_n pad pull_up pull_down vdd vss
Ecopy_p copy_p vss gate_p vss 1
Ecopy_n copy_n vss gate_n vss 1
XMP pad copy_p pull_up vdd sg13_lv_pmos w=27.5u l=0.13u ng=14
XMN pad copy_n pull_down vss sg13_lv_nmos w=11u l=0.13u ng=6
.ends pdslice_leg

Vpull_up vdd pull_up 0
Vpull_down pull_down vss 0
Xleg0 gate_p0 gate_n0 pad pull_up pull_down vdd vss pdslice_leg
Xleg1 gate_p1 gate_n1 pad pull_up pull_down vdd vss pdslice_leg
Xleg2 gate_p2 gate_n2 pad pull_up pull_down vdd vss pdslice_leg
Xleg3 gate_p3 gate_n3 pad pull_up pull_down vdd vss pdslice_leg
Cpad pad vss 1p

* MEASUREMENTS
* A side that its bit disables is held outside the rails, above VDD in a least and below VSS in a most,
* so it crosses no threshold and is never the gate picked. With no slice enabled on a side the
* crossings fail, and so do both dead times and that side's turn-on.
Bgate_p_least gate_p_least 0 V=min(min(bit_p0 ? v(gate_p0) : 2*vdd, bit_p1 ? v(gate_p1) : 2*vdd),
+ min(bit_p2 ? v(gate_p2) : 2*vdd, bit_p3 ? v(gate_p3) : 2*vdd))
Bgate_p_most gate_p_most 0 V=max(max(bit_p0 ? v(gate_p0) : -vdd, bit_p1 ? v(gate_p1) : -vdd),
+ max(bit_p2 ? v(gate_p2) : -vdd, bit_p3 ? v(gate_p3) : -vdd))
Bgate_n_least gate_n_least 0 V=min(min(bit_n0 ? v(gate_n0) : 2*vdd, bit_n1 ? v(gate_n1) : 2*vdd),
+ min(bit_n2 ? v(gate_n2) : 2*vdd, bit_n3 ? v(gate_n3) : 2*vdd))
Bgate_n_most gate_n_most 0 V=max(max(bit_n0 ? v(gate_n0) : -vdd, bit_n1 ? v(gate_n1) : -vdd),
+ max(bit_n2 ? v(gate_n2) : -vdd, bit_n3 ? v(gate_n3) : -vdd))

* TIME STEP
* No step ceiling. The ramp's corners are breakpoints, and with these tolerances every crossing came
* within 0.5 ps of a 1 ps ceiling at typ_1p20V_25C (doc/pdslice.md). TSTEP is a fiftieth of the run,
* so ngspice's default maximum step adds no ceiling of its own. Gear integration, because on steps
* this long the trapezoidal rule leaves the sense sources a current that alternates in sign from
* step to step (the replicas' gates sit on ideal copies of the slice's gates), and the crowbar
* measure rectifies it into femtocoulombs. The direct operating-point iteration failed in every run
* of these decks, so noopiter goes straight to gmin stepping.
.option method=gear reltol=1e-4 chgtol=1e-17 noopiter
.tran {stop/50} {stop}
.include pdslice_measure.inc

.end
