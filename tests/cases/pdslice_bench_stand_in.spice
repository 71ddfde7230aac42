.subckt ag_pdslice_2 GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD VSS
* INPUT LEVELS
* Smooth steps at half the supply keep the logic continuous for the solver.
Bdata data VSS V=0.5*(1+tanh(20*(v(DATA_IN,VSS)/v(VDD,VSS)-0.5)))
Benable enable VSS V=0.5*(1+tanh(20*(v(GLOBAL_EN,VSS)/v(VDD,VSS)-0.5)))
Btermination termination VSS V=0.5*(1+tanh(20*(v(ODT_EN,VSS)/v(VDD,VSS)-0.5)))
Bbit_p bit_p VSS V=0.5*(1+tanh(20*(v(BIT_CAL_P,VSS)/v(VDD,VSS)-0.5)))
Bbit_n bit_n VSS V=0.5*(1+tanh(20*(v(BIT_CAL_N,VSS)/v(VDD,VSS)-0.5)))

* LOGIC
Bdrive_p drive_p VSS V=v(bit_p)*(v(termination)+(1-v(termination))*v(enable)*v(data))
Bdrive_n drive_n VSS V=v(bit_n)*(v(termination)+(1-v(termination))*v(enable)*(1-v(data)))

* INTERLOCK
* Outside termination a side turns on only once the other gate is within 10 % of its off rail.
Ballow_p allow_p VSS V=v(termination)+(1-v(termination))*0.5*(1+tanh(40*(0.1-v(GATE_N,VSS)/v(VDD,VSS))))
Ballow_n allow_n VSS V=v(termination)+(1-v(termination))*0.5*(1+tanh(40*(v(GATE_P,VSS)/v(VDD,VSS)-0.9)))

* OUTPUTS
* 1 kOhm into 40 fF and 2.5 kOhm into 16 fF give both gates a 40 ps time constant at nominal load.
Btarget_p target_p VSS V=v(VDD,VSS)*(1-v(drive_p)*v(allow_p))
Btarget_n target_n VSS V=v(VDD,VSS)*v(drive_n)*v(allow_n)
Rout_p target_p GATE_P 1k
Rout_n target_n GATE_N 2.5k
.ends ag_pdslice_2
