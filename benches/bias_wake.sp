bias_gen start-up from a supply ramp and wake from pd
* Two copies of the cell share nothing but ground. xstart sees its supply ramp from 0 to
* vdd in 10 us with pd low. xwake runs from a steady supply with pd high until 30 us,
* when pd falls with a 100 ps edge.
* Each pin carries the input a block would present, estimated: 50 fF of wire, the
* diode-connected nfet_01v8 (W 4 um, L 1 um) and the gates of the block's mirror, 40 units
* for a CTLE or summer tail (1 mA) and 8 units for a slicer (0.2 mA), so the pins charge
* through the real gate capacitance when the outputs switch on.

* Use Gear integration and a tight reltol, because the trapezoidal default shows a false
* creep of about 1 % in the output currents after wake.
.option method=gear reltol=1e-5

.subckt block_input pin sink units=40
cwire pin 0 50f
xdiode pin pin 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=1
xmirror sink pin 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m={units}
.ends

* start-up
vramp supply_ramp 0 pwl(0 0 10u {vdd})
xstart 0 start_ctle1 start_ctle2 start_sume start_sumo start_de start_do start_ee start_eo supply_ramp 0 bias_gen
vstart_ctle1 start_ctle1 pin_start_ctle1 0
vstart_ctle2 start_ctle2 pin_start_ctle2 0
vstart_sume start_sume pin_start_sume 0
vstart_sumo start_sumo pin_start_sumo 0
vstart_de start_de pin_start_de 0
vstart_do start_do pin_start_do 0
vstart_ee start_ee pin_start_ee 0
vstart_eo start_eo pin_start_eo 0
xstart_ctle1 pin_start_ctle1 supply_ramp block_input units=40
xstart_ctle2 pin_start_ctle2 supply_ramp block_input units=40
xstart_sume pin_start_sume supply_ramp block_input units=40
xstart_sumo pin_start_sumo supply_ramp block_input units=40
xstart_de pin_start_de supply_ramp block_input units=8
xstart_do pin_start_do supply_ramp block_input units=8
xstart_ee pin_start_ee supply_ramp block_input units=8
xstart_eo pin_start_eo supply_ramp block_input units=8

* wake
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 30u {vdd} 30.0001u 0)
xwake pd wake_ctle1 wake_ctle2 wake_sume wake_sumo wake_de wake_do wake_ee wake_eo vdd 0 bias_gen
vwake_ctle1 wake_ctle1 pin_wake_ctle1 0
vwake_ctle2 wake_ctle2 pin_wake_ctle2 0
vwake_sume wake_sume pin_wake_sume 0
vwake_sumo wake_sumo pin_wake_sumo 0
vwake_de wake_de pin_wake_de 0
vwake_do wake_do pin_wake_do 0
vwake_ee wake_ee pin_wake_ee 0
vwake_eo wake_eo pin_wake_eo 0
vsink_ctle1 vdd sink_ctle1 0
vsink_eo vdd sink_eo 0
xwake_ctle1 pin_wake_ctle1 sink_ctle1 block_input units=40
xwake_ctle2 pin_wake_ctle2 vdd block_input units=40
xwake_sume pin_wake_sume vdd block_input units=40
xwake_sumo pin_wake_sumo vdd block_input units=40
xwake_de pin_wake_de vdd block_input units=8
xwake_do pin_wake_do vdd block_input units=8
xwake_ee pin_wake_ee vdd block_input units=8
xwake_eo pin_wake_eo sink_eo block_input units=8

.control
set num_threads=1
tran 1n 31u 0 5n

* start-up, slowest output to 90 % of its final current
let startup_s = 0
foreach out ctle1 ctle2 sume sumo de do ee eo
  let current = i(vstart_$out)
  meas tran start_final find current at=29.9u
  let threshold = 0.9*start_final
  meas tran start_time when current=$&threshold rise=1
  if start_time > startup_s
    let startup_s = start_time
  end
end
let startup_us = startup_s*1e6
let start_final_ua = start_final*1e6
let start_node_v = v(xstart.start)
meas tran start_node_end find start_node_v at=29.9u

* wake, slowest output into a 2 % band of its final current
let settle_s = 0
foreach out ctle1 ctle2 sume sumo de do ee eo
  let current = i(vwake_$out)
  meas tran wake_final find current at=30.9u
  let error = abs(current/wake_final - 1)
  meas tran wake_time when error=0.02 fall=last from=30u
  if wake_time > settle_s
    let settle_s = wake_time
  end
end
let wake_settle_ns = (settle_s - 30u)*1e9
let wake_final_ua = wake_final*1e6

* block tails, a 40-unit and an 8-unit mirror
let block_settle_s = 0
foreach out ctle1 eo
  let current = i(vsink_$out)
  meas tran block_final find current at=30.9u
  let error = abs(current/block_final - 1)
  meas tran block_time when error=0.02 fall=last from=30u
  if block_time > block_settle_s
    let block_settle_s = block_time
  end
end
let wake_block_ns = (block_settle_s - 30u)*1e9

print startup_us start_final_ua start_node_end wake_settle_ns wake_block_ns wake_final_ua
.endc
.end
