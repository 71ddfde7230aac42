Score bench of the slice: ${title}

* CONDITIONS
* Typical corner at 1.20 V and 25 C. The input ramp is linear, with slew as its 20 % to 80 % time,
* the fast DATA_IN edge of the specification table. It rises at lead and falls after hold, which
* leaves the kit-gate slice's turn-on (about 0.8 ns) time to settle.
* The loads are the leg loads of benches/pdslice_deadtime.sp. Its leg replica follows ideal copies of
* the gates and does not load them, so it is left out.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 slew=18.6p ramp='slew/0.6' lead=200p hold=2.5n
.param load_GATE_P=40f load_GATE_N=16f
.param period='2*(lead+ramp+hold)' held=5p
* With trapezoidal integration the supply currents ring by about 100 nA from step to step long after
* an edge, which swamps the leakage. Gear integration damps it.
.option method=gear

* NETLISTS
${netlists}
${circuit}
* ANALYSIS
* A step ceiling of 1 ps, as in the slice's own benches on the fast edge. held ends the run of held
* outputs, which needs only the operating point.
.tran 0.1p {${stop}} 0 1p
.control
set wr_vecnames
option numdgt=10
run
wrdata ${data} ${vectors}
.endc
.end
