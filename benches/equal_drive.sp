Equal-drive bench: ${cell} against ${copies} x ${reference}, ${pin} ${edge}, ${state}

* CONDITIONS
* Typical corner, 1.20 V, 25 C. The input ramp is linear and runs from 0 % to 100 % of vdd in 60 ps
* (ramp), starting at t = start. Every figure is taken between start and start+window; the driver
* checks that Y sits at its rail at both ends.
.lib ${models} mos_tt
.temp 25
.param vdd=1.2 ramp=60p cload=80f start=200p window=2n
.option seed=1

.include ${netlist}
.include ${reference_netlist}

* OURS
Vdd_ours vdd_ours 0 'vdd'
Vss_ours vss_ours 0 0
Vin_ours in_ours 0 PWL(0 '${from}' 'start' '${from}' 'start+ramp' '${to}')
${statics_ours}
${instances_ours}
* The load returns to ground, not to the cell's VSS, so its charge is seen on the rail sources.
Cload_ours y_ours 0 'cload'

* REFERENCE
Vdd_reference vdd_reference 0 'vdd'
Vss_reference vss_reference 0 0
Vin_reference in_reference 0 PWL(0 '${from}' 'start' '${from}' 'start+ramp' '${to}')
${statics_reference}
${instances_reference}
Cload_reference y_reference 0 'cload'

* MEASUREMENTS
* Raw source currents; the driver turns each into a positive figure by its rail's sign rule.
.tran 0.5p 2.3n 0 0.5p
.meas tran supply FIND v(vdd_ours) AT=0
.meas tran delay_ours TRIG v(in_ours) VAL='vdd/2' ${in_edge}=1 TARG v(y_ours) VAL='vdd/2' ${out_edge}=1
.meas tran vdd_least_ours MIN i(Vdd_ours) FROM='start' TO='start+window'
.meas tran vss_most_ours MAX i(Vss_ours) FROM='start' TO='start+window'
.meas tran input_integral_ours INTEG i(Vin_ours) FROM='start' TO='start+window'
.meas tran y_start_ours FIND v(y_ours) AT='start'
.meas tran y_end_ours FIND v(y_ours) AT='start+window'
.meas tran delay_reference TRIG v(in_reference) VAL='vdd/2' ${in_edge}=1 TARG v(y_reference) VAL='vdd/2' ${out_edge}=1
.meas tran vdd_least_reference MIN i(Vdd_reference) FROM='start' TO='start+window'
.meas tran vss_most_reference MAX i(Vss_reference) FROM='start' TO='start+window'
.meas tran input_integral_reference INTEG i(Vin_reference) FROM='start' TO='start+window'
.meas tran y_start_reference FIND v(y_reference) AT='start'
.meas tran y_end_reference FIND v(y_reference) AT='start+window'

.end
