bias_gen output compliance
* ib_ctle1 is swept by a bench source while the other seven outputs feed block-like
* diode loads (nfet_01v8, W 8 um, L 1 um). compliance_v is the highest pin voltage at which
* the output stays within 1 % of its current at 0.5 V.

vdd vdd 0 {vdd}
vpin pin 0 0.5
xdut 0 pin ctle2 sume sumo de do ee eo vdd 0 bias_gen
xload_ctle2 ctle2 ctle2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=1
xload_sume sume sume 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=1
xload_sumo sumo sumo 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=1
xload_de de de 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=1
xload_do do do 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=1
xload_ee ee ee 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=1
xload_eo eo eo 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=1

.control
set num_threads=1
op
let supply_level = v(vdd)
dc vpin 0 $&supply_level 0.005
let current = i(vpin)
meas dc out_0v find current at=0
meas dc out_05v find current at=0.5
meas dc out_08v find current at=0.8
let threshold = 0.99*out_05v
meas dc compliance_v when current=$&threshold fall=1
let out_0v_ua = out_0v*1e6
let out_05v_ua = out_05v*1e6
let out_08v_ua = out_08v*1e6
let change_pct = 100*(out_08v/out_05v - 1)
let rout_mohm = 0.3/(out_05v - out_08v)/1e6
print out_0v_ua out_05v_ua out_08v_ua change_pct rout_mohm compliance_v
.endc
.end
