hand_calc: an ideal ramp charges an ideal capacitor from VDD and discharges it into VSS

* The input's 50 % crossing leads OUT's by lag, and OUT ramps over ramp, so
* peak current = load*supply/ramp on each rail, charge = load*supply and energy = load*supply^2/2.
* OUT starts to move 40 ps before the input crosses 50 %, so a window opened there would miss
* 40 % of the charge.
.param supply=1.2 load=100f slew=100p ramp=100p lag=10p rise=1n fall=3n

* SUPPLIES
Vvdd vdd 0 {supply}
Vvss vss 0 0

* INPUT AND OUTPUT RAMPS
Vin in 0 PWL(0 0 {rise} 0 {rise+slew} {supply} {fall} {supply} {fall+slew} 0)
Vdrive drive 0 PWL(0 0 {rise+slew/2+lag-ramp/2} 0 {rise+slew/2+lag+ramp/2} {supply}
+ {fall+slew/2+lag-ramp/2} {supply} {fall+slew/2+lag+ramp/2} 0)

* LOAD
* OUT follows drive: the charging current comes out of VDD, the discharging current goes into VSS.
Bcharge vdd out I={load}*max(ddt(v(drive)), 0)
Bdischarge out vss I={load}*max(-ddt(v(drive)), 0)
Cload out 0 {load}
* A DC path for the operating point, drawing 1.2 pA from neither rail
Rkeep out 0 1T

.control
set wr_vecnames
option numdgt=10
tran 1p 5n 0 1p
wrdata hand_calc.data v(in) v(out) i(vvdd) i(vvss)
.endc
.end
