Pre-driver slice dead time: one ag_pdslice_2 in drive mode and its leg replica, DATA_IN falling then rising
.lib cornerMOSlv.lib mos_tt

* CONDITIONS
* vdd and data_slew come from the row and have no default here, so a row that leaves one out fails.
* data_slew is the 20 % to 80 % time of a linear DATA_IN ramp, as in the kit's Liberty tables, so each
* edge runs from rail to rail in data_slew/0.6. A data_slew of zero or less makes the edge infinite,
* so ngspice refuses the ramp instead of running a step.
.param edge='data_slew > 0 ? data_slew/0.6 : 1/0'
* hold is the time after each edge for the gates and the pad to settle. At slow_1p08V_125C GATE_N is
* within 3 % of VDD 1.9 ns after the fast falling edge starts, and the pad comes last. A pad that still
* moves when the next edge starts carries its current into that edge's crowbar integral.
.param fall_start=1n hold=3n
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

* TIME STEP
* No step ceiling. The ramp's corners are breakpoints, and with these tolerances every crossing came
* within 0.5 ps of a 1 ps ceiling at typ_1p20V_25C (doc/pdslice.md). TSTEP is a fiftieth of the run,
* so ngspice's default maximum step adds no ceiling of its own. Gear integration, because on steps
* this long the trapezoidal rule leaves the sense sources a current that alternates in sign from
* step to step (the replicas' gates sit on ideal copies of the slice's gates), and the crowbar
* measure rectifies it into femtocoulombs. The direct operating-point iteration failed in every run
* of these decks, so noopiter goes straight to gmin stepping. On the 2.5 ns edge the turn-off comes
* from an input stage that DATA_IN moves slowly, and its delay was 0.8 ps early at the default
* trtol. One slice is cheap, so trtol is 1 on both edges.
.option method=gear reltol=1e-4 chgtol=1e-17 trtol=1 noopiter
.tran {stop/50} {stop}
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
