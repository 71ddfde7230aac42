Block study: a routed pre-driver block with its leg loads and leg replicas, OUT falling then rising
.lib cornerMOSlv.lib mos_tt

* CONDITIONS
* aglo study writes vdd, data_slew, codes, receive and the temperature below, with no default
* here, so a run that leaves one out fails. codes is CAL_PCODE*16 + CAL_NCODE and receive
* sets ODT_EN. data_slew is the 20 % to 80 % time of a linear OUT ramp, so each edge runs from rail
* to rail in data_slew/0.6. A data_slew of zero or less, or codes that is not a whole number from 0
* to 255, makes the edge infinite, so ngspice refuses the ramp instead of running a wrong set of legs.
${conditions}
.param codes_valid='codes >= 0 && codes <= 255 && codes == floor(codes)'
.param edge='(data_slew > 0 && codes_valid && (receive == 0 || receive == 1)) ? data_slew/0.6 : 1/0'
* hold is the time from the end of one edge to the start of the next, and the run ends hold after
* the second edge. aglo study sets it to cover the slowest turn-on (doc/block.md, Study).
.param fall_start=100p hold=${hold}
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

* SUPPLIES
* The block's own rails. The leg replicas and the inputs have sources of their own, and the leg
* loads return to ground, so Vvdd and Vvss carry the block's current alone.
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* INPUTS
Ven en 0 {vdd}
Vodt_en odt_en 0 {vdd*receive}
Vfet_in fet_in 0 0
Vcal_pcode0 cal_pcode0 0 {vdd*bit_p0}
Vcal_pcode1 cal_pcode1 0 {vdd*bit_p1}
Vcal_pcode2 cal_pcode2 0 {vdd*bit_p2}
Vcal_pcode3 cal_pcode3 0 {vdd*bit_p3}
Vcal_ncode0 cal_ncode0 0 {vdd*bit_n0}
Vcal_ncode1 cal_ncode1 0 {vdd*bit_n1}
Vcal_ncode2 cal_ncode2 0 {vdd*bit_n2}
Vcal_ncode3 cal_ncode3 0 {vdd*bit_n3}
Vout out 0 PWL(0 {vdd} {fall_start} {vdd} {fall_start+edge} 0 {rise_start} 0 {rise_start+edge} {vdd})
${sources}
* BLOCK
${netlists}
${block}

* LEG LOADS
Cpmos_out0 pmos_out0 0 40f
Cpmos_out1 pmos_out1 0 40f
Cpmos_out2 pmos_out2 0 40f
Cpmos_out3 pmos_out3 0 40f
Cnmos_out0 nmos_out0 0 16f
Cnmos_out1 nmos_out1 0 16f
Cnmos_out2 nmos_out2 0 16f
Cnmos_out3 nmos_out3 0 16f

* LEG REPLICAS
* The replica of pdslice_crossleg.sp. Its gates follow ideal copies of PMOS_OUT and NMOS_OUT, so each
* output sees exactly its load capacitor, and all four legs drive one pad.
.subckt block_leg gate_p gate_n pad leg_vdd leg_vss
Ecopy_p copy_p leg_vss gate_p 0 1
Ecopy_n copy_n leg_vss gate_n 0 1
XMP pad copy_p leg_vdd leg_vdd sg13_lv_pmos w=27.5u l=0.13u ng=14
XMN pad copy_n leg_vss leg_vss sg13_lv_nmos w=11u l=0.13u ng=6
.ends block_leg

Vleg_vdd leg_vdd 0 {vdd}
Vleg_vss leg_vss 0 0
Xleg0 pmos_out0 nmos_out0 pad leg_vdd leg_vss block_leg
Xleg1 pmos_out1 nmos_out1 pad leg_vdd leg_vss block_leg
Xleg2 pmos_out2 nmos_out2 pad leg_vdd leg_vss block_leg
Xleg3 pmos_out3 nmos_out3 pad leg_vdd leg_vss block_leg
Cpad pad 0 1p

* OPERATING POINT
* The interlock's loops leave Newton far from the operating point, and gmin stepping failed at codes
* 127. OUT starts high, so each enabled PMOS_OUT starts low and each disabled one high, and NMOS_OUT
* starts low, or high where termination holds its leg on.
.nodeset v(pmos_out0)={vdd*(1-bit_p0)} v(pmos_out1)={vdd*(1-bit_p1)} v(pmos_out2)={vdd*(1-bit_p2)}
+ v(pmos_out3)={vdd*(1-bit_p3)} v(nmos_out0)={vdd*receive*bit_n0} v(nmos_out1)={vdd*receive*bit_n1}
+ v(nmos_out2)={vdd*receive*bit_n2} v(nmos_out3)={vdd*receive*bit_n3}

* ANALYSIS
* The step ceiling is chosen by the runner per slew (doc/block.md, Study). KLU ran these decks about
* 15 % faster than the default sparse solver.
.option klu
.tran 0.5p {stop} 0 ${ceiling}
.control
set wr_vecnames
option numdgt=10
run
wrdata ${data} v(out) v(pmos_out0) v(pmos_out1) v(pmos_out2) v(pmos_out3) v(nmos_out0) v(nmos_out1) v(nmos_out2) v(nmos_out3) i(vvdd) i(vvss)
.endc
.end
