bias_gen operating point with block-like diode loads
* Each output feeds the diode-connected nfet_01v8 that a block would place on its
* ibias pin, L = 1 um and W from 4 to 64 um, so the pins spread over the 0.6 to 0.8 V
* that the blocks will present and the spread shows the outputs' finite resistance.

vdd vdd 0 {vdd}
vpd pd 0 0

xdut pd ctle1 ctle2 sume sumo de do ee eo vdd 0 bias_gen

* output current sensors
vctle1 ctle1 load_ctle1 0
vctle2 ctle2 load_ctle2 0
vsume sume load_sume 0
vsumo sumo load_sumo 0
vde de load_de 0
vdo do load_do 0
vee ee load_ee 0
veo eo load_eo 0

* block input diodes
xload_ctle1 load_ctle1 load_ctle1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=1
xload_ctle2 load_ctle2 load_ctle2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 m=1
xload_sume load_sume load_sume 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=1
xload_sumo load_sumo load_sumo 0 0 sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 m=1
xload_de load_de load_de 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 m=1
xload_do load_do load_do 0 0 sky130_fd_pr__nfet_01v8 W=24 L=1 nf=1 m=1
xload_ee load_ee load_ee 0 0 sky130_fd_pr__nfet_01v8 W=32 L=1 nf=1 m=1
xload_eo load_eo load_eo 0 0 sky130_fd_pr__nfet_01v8 W=64 L=1 nf=1 m=1

.control
set num_threads=1

* running
op
let out_ctle1_ua = i(vctle1)*1e6
let out_ctle2_ua = i(vctle2)*1e6
let out_sume_ua = i(vsume)*1e6
let out_sumo_ua = i(vsumo)*1e6
let out_de_ua = i(vde)*1e6
let out_do_ua = i(vdo)*1e6
let out_ee_ua = i(vee)*1e6
let out_eo_ua = i(veo)*1e6
compose outputs values $&out_ctle1_ua $&out_ctle2_ua $&out_sume_ua $&out_sumo_ua $&out_de_ua $&out_do_ua $&out_ee_ua $&out_eo_ua
let out_min_ua = vecmin(outputs)
let out_max_ua = vecmax(outputs)
let out_mean_ua = mean(outputs)
let out_spread_pct = 100*(out_max_ua - out_min_ua)/out_mean_ua
let supply_ua = -i(vdd)*1e6
let core_ua = supply_ua - 8*out_mean_ua
let supply_level = v(vdd)
print out_ctle1_ua out_ctle2_ua out_sume_ua out_sumo_ua out_de_ua out_do_ua out_ee_ua out_eo_ua
print out_min_ua out_max_ua out_mean_ua out_spread_pct
let pin_ctle1_v = v(ctle1)
let pin_eo_v = v(eo)
print pin_ctle1_v pin_eo_v
print supply_ua core_ua

* idle
alter vpd dc = $&supply_level
op
let idle_ua = -i(vdd)*1e6
let idle_out_na = (i(vctle1) + i(vctle2) + i(vsume) + i(vsumo) + i(vde) + i(vdo) + i(vee) + i(veo))*1e9
print idle_ua idle_out_na
.endc
.end
