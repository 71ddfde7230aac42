Score bench: ${title}

* CONDITIONS
* Typical corner at 1.20 V and 25 C. The input ramp is linear, with slew as its 20 % to 80 % time,
* the first slew index of the kit's typ Liberty. It rises at lead and falls after hold.
* Each output carries four drive-1 input loads per unit of drive. cin_inv_1 is the capacitance of pin A
* of sg13g2_inv_1 in the kit's sg13g2_stdcell_typ_1p20V_25C.lib (0.00286745 pF).
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 slew=18.6p ramp='slew/0.6' lead=200p hold=1.5n
.param drive=${drive} cin_inv_1=2.86745f load_Y='4*drive*cin_inv_1'
.param period='2*(lead+ramp+hold)' held=5p
* With trapezoidal integration the supply currents ring by about 100 nA from step to step long after
* an edge, which swamps the leakage. Gear integration damps it.
.option method=gear

* NETLISTS
${netlists}
${circuit}
* ANALYSIS
* held ends the run of held outputs, which needs only the operating point.
.tran 0.1p {${stop}} 0 0.5p
.control
set wr_vecnames
option numdgt=10
run
wrdata ${data} ${vectors}
.endc
.end
