mesorx analog lane in idle, clock stopped
.include ../spice/ctle.spice
.include ../spice/rx_lane.spice

* pd asserted, bench clock stopped high, transmitter in electrical idle
* the pads see only the termination, as the coupling capacitors block the idle transmitter
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vpd pd 0 {vdd}
vrst rst 0 0
vcharge charge 0 0
vckp ckp_open 0 1.1
vckn ckn_open 0 0.7
rckp ckp_open ckp 50
rckn ckn_open ckn 50

* held codes, mid-range so that no switch bank is all on or all off
vhigh high 0 {vdd}
vlow low 0 0

xlane rxp rxn ckp ckn pd rst charge
+ low low low high high low low high high low
+ low high low high low low
+ low low low low low low low
+ low low low low low low low
+ low low low high high high high
+ low low low high high high high
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
+ clk_word vdda vddd vddc 0 rx_lane

* Start the idle controls of the ctle and summers at their pd levels, and the deserialiser flops
* at one state (master low, slave input high). The operating point then converges directly and
* settles every stopped latch to one side. Through gmin stepping, or from a symmetric start, it
* leaves latches balanced at mid-rail, where they draw current that a settled latch would not.
.nodeset v(xlane.xctle.xstage2.idle)={vdd} v(xlane.xsume.idle)={vdd} v(xlane.xsumo.idle)={vdd}
.nodeset v(xlane.xctle.xstage2.tailgate)=0 v(xlane.xsume.tailgate)=0 v(xlane.xsumo.tailgate)=0
.nodeset v(xlane.xdesde.capture_m1)=0 v(xlane.xdesde.capture_s1)={vdd} v(xlane.xdesde.shift0_m1)=0 v(xlane.xdesde.shift0_s1)={vdd} v(xlane.xdesde.shift1_m1)=0 v(xlane.xdesde.shift1_s1)={vdd}
.nodeset v(xlane.xdesde.shift2_m1)=0 v(xlane.xdesde.shift2_s1)={vdd} v(xlane.xdesde.shift3_m1)=0 v(xlane.xdesde.shift3_s1)={vdd} v(xlane.xdesde.word0_m1)=0 v(xlane.xdesde.word0_s1)={vdd}
.nodeset v(xlane.xdesde.word1_m1)=0 v(xlane.xdesde.word1_s1)={vdd} v(xlane.xdesde.word2_m1)=0 v(xlane.xdesde.word2_s1)={vdd} v(xlane.xdesde.word3_m1)=0 v(xlane.xdesde.word3_s1)={vdd}
.nodeset v(xlane.xdesdo.capture_m1)=0 v(xlane.xdesdo.capture_s1)={vdd} v(xlane.xdesdo.shift0_m1)=0 v(xlane.xdesdo.shift0_s1)={vdd} v(xlane.xdesdo.shift1_m1)=0 v(xlane.xdesdo.shift1_s1)={vdd}
.nodeset v(xlane.xdesdo.shift2_m1)=0 v(xlane.xdesdo.shift2_s1)={vdd} v(xlane.xdesdo.shift3_m1)=0 v(xlane.xdesdo.shift3_s1)={vdd} v(xlane.xdesdo.word0_m1)=0 v(xlane.xdesdo.word0_s1)={vdd}
.nodeset v(xlane.xdesdo.word1_m1)=0 v(xlane.xdesdo.word1_s1)={vdd} v(xlane.xdesdo.word2_m1)=0 v(xlane.xdesdo.word2_s1)={vdd} v(xlane.xdesdo.word3_m1)=0 v(xlane.xdesdo.word3_s1)={vdd}
.nodeset v(xlane.xdesee.capture_m1)=0 v(xlane.xdesee.capture_s1)={vdd} v(xlane.xdesee.shift0_m1)=0 v(xlane.xdesee.shift0_s1)={vdd} v(xlane.xdesee.shift1_m1)=0 v(xlane.xdesee.shift1_s1)={vdd}
.nodeset v(xlane.xdesee.shift2_m1)=0 v(xlane.xdesee.shift2_s1)={vdd} v(xlane.xdesee.shift3_m1)=0 v(xlane.xdesee.shift3_s1)={vdd} v(xlane.xdesee.word0_m1)=0 v(xlane.xdesee.word0_s1)={vdd}
.nodeset v(xlane.xdesee.word1_m1)=0 v(xlane.xdesee.word1_s1)={vdd} v(xlane.xdesee.word2_m1)=0 v(xlane.xdesee.word2_s1)={vdd} v(xlane.xdesee.word3_m1)=0 v(xlane.xdesee.word3_s1)={vdd}
.nodeset v(xlane.xdeseo.capture_m1)=0 v(xlane.xdeseo.capture_s1)={vdd} v(xlane.xdeseo.shift0_m1)=0 v(xlane.xdeseo.shift0_s1)={vdd} v(xlane.xdeseo.shift1_m1)=0 v(xlane.xdeseo.shift1_s1)={vdd}
.nodeset v(xlane.xdeseo.shift2_m1)=0 v(xlane.xdeseo.shift2_s1)={vdd} v(xlane.xdeseo.shift3_m1)=0 v(xlane.xdeseo.shift3_s1)={vdd} v(xlane.xdeseo.word0_m1)=0 v(xlane.xdeseo.word0_s1)={vdd}
.nodeset v(xlane.xdeseo.word1_m1)=0 v(xlane.xdeseo.word1_s1)={vdd} v(xlane.xdeseo.word2_m1)=0 v(xlane.xdeseo.word2_s1)={vdd} v(xlane.xdeseo.word3_m1)=0 v(xlane.xdeseo.word3_s1)={vdd}

.control
set num_threads=1
op
let analog_mw = -1000 * v(vdda) * i(vdda)
let latch_mw = -1000 * v(vddd) * i(vddd)
let clock_mw = -1000 * v(vddc) * i(vddc)
let power_mw = analog_mw + latch_mw + clock_mw
print power_mw analog_mw latch_mw clock_mw
.endc
.end
