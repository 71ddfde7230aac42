hand_dead_time: ideal GATE_P and GATE_N ramps a known dead time apart in each edge

* IN rises at rise and the gates move down, GATE_N first. GATE_N falls below 20 % of VDD
* dead_down before GATE_P falls below 80 %. IN falls at fall and the gates move up, GATE_P
* first. GATE_P rises above 80 % dead_up before GATE_N rises above 20 %, and the negative
* dead_up overlaps the two. Every gate crosses rail to rail in ramp, so it reaches 20 % of its
* swing 0.2*ramp after it starts and 80 % after 0.8*ramp, and the later gate of each edge
* starts 0.6*ramp plus the dead time after the earlier one.
.param supply=1.2 slew=100p ramp=100p rise=1n fall=3n dead_down=37p dead_up=-12p

* SUPPLIES
Vvdd vdd 0 {supply}
Vvss vss 0 0

* INPUT
Vin in 0 PWL(0 0 {rise} 0 {rise+slew} {supply} {fall} {supply} {fall+slew} 0)

* GATES
Vgate_n gate_n 0 PWL(0 {supply} {rise+slew/2} {supply} {rise+slew/2+ramp} 0
+ {fall+slew/2+0.6*ramp+dead_up} 0 {fall+slew/2+1.6*ramp+dead_up} {supply})
Vgate_p gate_p 0 PWL(0 {supply} {rise+slew/2+0.6*ramp+dead_down} {supply}
+ {rise+slew/2+1.6*ramp+dead_down} 0 {fall+slew/2} 0 {fall+slew/2+ramp} {supply})

.control
set wr_vecnames
option numdgt=10
tran 1p 5n 0 1p
wrdata hand_dead_time.data v(in) v(gate_p) v(gate_n) i(vvdd) i(vvss)
.endc
.end
