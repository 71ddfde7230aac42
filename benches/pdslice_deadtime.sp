Pre-driver slice dead time: one ag_pdslice_2 in drive mode and its leg replica, DATA_IN falling then rising
.lib cornerMOSlv.lib mos_tt

* CONDITIONS
* vdd and data_slew come from the row and have no default here, so a row that leaves one out fails.
* data_slew is the 20 % to 80 % time of a linear DATA_IN ramp, as in the kit's Liberty tables, so each
* edge runs from rail to rail in data_slew/0.6. A data_slew of zero or less makes the edge infinite,
* so ngspice refuses the ramp instead of running a step.
.param edge='data_slew > 0 ? data_slew/0.6 : 1/0'
.param fall_start=1n hold=4n
.param rise_start='fall_start+edge+hold'
.param stop='rise_start+edge+hold'

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vglobal_en global_en vss {vdd}
Vodt_en odt_en vss 0
Vbit_cal_p bit_cal_p vss {vdd}
Vbit_cal_n bit_cal_n vss {vdd}
Vdata_in data_in vss PWL(0 {vdd} {fall_start} {vdd} {fall_start+edge} 0 {rise_start} 0 {rise_start+edge} {vdd})

* SLICE
Xslice gate_p gate_n data_in global_en odt_en bit_cal_p bit_cal_n vdd vss ag_pdslice_2
Cgate_p gate_p vss 40f
Cgate_n gate_n vss 16f

* LEG REPLICA
* The gates follow ideal copies of GATE_P and GATE_N, so the slice sees exactly the two capacitors
* above. At tt the replica's own gates would take about 39 fF and 17 fF, counted as half the gate
* charge of a full off-on cycle with the 1 pF pad swinging, divided by VDD. The 2.5 to 1 widths
* cannot meet 40 fF and 16 fF together, so the two errors are split. Fingers stay under 2 um.
.subckt pdslice_leg gate_p gate_n pad pull_up pull_down vdd vss
Ecopy_p copy_p vss gate_p vss 1
Ecopy_n copy_n vss gate_n vss 1
XMP pad copy_p pull_up vdd sg13_lv_pmos w=27.5u l=0.13u ng=14
XMN pad copy_n pull_down vss sg13_lv_nmos w=11u l=0.13u ng=6
.ends pdslice_leg

Vpull_up vdd pull_up 0
Vpull_down pull_down vss 0
Xleg gate_p gate_n pad pull_up pull_down vdd vss pdslice_leg
Cpad pad vss 1p

* MEASUREMENTS
* One slice, so its own gates are the least and the greatest enabled ones.
Bgate_p_least gate_p_least 0 V=v(gate_p)
Bgate_p_most gate_p_most 0 V=v(gate_p)
Bgate_n_least gate_n_least 0 V=v(gate_n)
Bgate_n_most gate_n_most 0 V=v(gate_n)
* A step ceiling of 1 ps on the fast edge, which keeps the interpolated crossings well inside
* 1 ps, and 10 ps on the 2.5 ns edge. Against 1 ps there, on four extracted slices at tt (codes
* 24), the dead times moved by less than 0.1 ps and the crowbar charge by 6 %, in a tenth of the
* time.
.param ceiling='min(10p, max(1p, data_slew/100))'
.tran 0.5p {stop} 0 {ceiling}
.include pdslice_measure.inc

* DELAYS
.meas tran gate_p_rise_at WHEN v(gate_p)='0.5*vdd' RISE=1 TD='fall_start'
.meas tran gate_n_rise_at WHEN v(gate_n)='0.5*vdd' RISE=1 TD='fall_start'
.meas tran gate_p_fall_at WHEN v(gate_p)='0.5*vdd' FALL=1 TD='rise_start'
.meas tran gate_n_fall_at WHEN v(gate_n)='0.5*vdd' FALL=1 TD='rise_start'
.meas tran delay_p_rise_ps param='(gate_p_rise_at-data_fall_at)*1e12'
.meas tran delay_n_rise_ps param='(gate_n_rise_at-data_fall_at)*1e12'
.meas tran delay_p_fall_ps param='(gate_p_fall_at-data_rise_at)*1e12'
.meas tran delay_n_fall_ps param='(gate_n_fall_at-data_rise_at)*1e12'

.end
