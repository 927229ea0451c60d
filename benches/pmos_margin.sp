pmos vds - vdsat as the levels benches read it, on one saturated and one triode device

* the levels benches take every margin as vds - vdsat, which holds for a PMOS only because
* ngspice reports its vds and vdsat as positive numbers; these two devices pin that sign
vsupply vdd 0 {vdd}

* saturated: 0.7 V of source-drain voltage at 1.1 V of source-gate voltage
vsaturatedgate saturatedgate 0 {vdd - 1.1}
vsaturateddrain saturateddrain 0 {vdd - 0.7}
xsaturated saturateddrain saturatedgate vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2

* triode: 50 mV of source-drain voltage with the gate at vss
vtriodedrain triodedrain 0 {vdd - 0.05}
xtriode triodedrain 0 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2

.control
set num_threads=1
op
let saturated_vds_v = @m.xsaturated.msky130_fd_pr__pfet_01v8[vds]
let saturated_vdsat_v = @m.xsaturated.msky130_fd_pr__pfet_01v8[vdsat]
let saturated_margin_mv = 1000 * (saturated_vds_v - saturated_vdsat_v)
let triode_vds_v = @m.xtriode.msky130_fd_pr__pfet_01v8[vds]
let triode_vdsat_v = @m.xtriode.msky130_fd_pr__pfet_01v8[vdsat]
let triode_margin_mv = 1000 * (triode_vds_v - triode_vdsat_v)
echo "saturated_vds_v = $&saturated_vds_v"
echo "saturated_vdsat_v = $&saturated_vdsat_v"
echo "saturated_margin_mv = $&saturated_margin_mv"
echo "triode_vds_v = $&triode_vds_v"
echo "triode_vdsat_v = $&triode_vdsat_v"
echo "triode_margin_mv = $&triode_margin_mv"
.endc
.end
