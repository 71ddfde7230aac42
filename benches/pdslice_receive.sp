Pre-driver slice in receive mode: ODT_EN high, DATA_IN toggling, peak supply current
.lib cornerMOSlv.lib mos_tt

* CONDITIONS
* Termination holds both gates on and the replicas are gated, so DATA_IN edges should draw
* little more than leakage. Four edges of 100 ps at 2 ns intervals.
.param edge=100p period=2n stop='5*period'

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vglobal_en global_en vss {vdd}
Vodt_en odt_en vss {vdd}
Vbit_cal_p bit_cal_p vss {vdd}
Vbit_cal_n bit_cal_n vss {vdd}
Vdata_in data_in vss PULSE(0 {vdd} {period} {edge} {edge} {period-edge} {2*period})

* SLICE
* The supply reaches the slice through a 0 V source, whose current is positive into the slice.
Vslice_vdd vdd slice_vdd 0
Xslice gate_p gate_n data_in global_en odt_en bit_cal_p bit_cal_n slice_vdd vss ag_pdslice_2
Cgate_p gate_p vss 40f
Cgate_n gate_n vss 16f

* MEASUREMENTS
.tran 1p {stop}
.meas tran receive_peak_ua MAX par('1e6*i(Vslice_vdd)') FROM={period/2} TO={stop}
.meas tran receive_mean_ua AVG par('1e6*i(Vslice_vdd)') FROM={period/2} TO={stop}
.end
