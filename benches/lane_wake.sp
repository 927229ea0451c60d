mesorx analog lane waking from idle
.include ../spice/ctle.spice
.include ../spice/rx_lane.spice

* idle until 10 ns, then pd falls and the bench clock restarts
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vrst rst 0 0
vcharge charge 0 0
vckp ckp_open 0 pulse(0.7 1.1 10n 50p 50p 575p 1.25n)
vckn ckn_open 0 pulse(1.1 0.7 10n 50p 50p 575p 1.25n)
rckp ckp_open ckp 50
rckn ckn_open ckn 50

* a steady +50 mV at the pads from 50 ohm a side, so every data decision must be a one
vrxp rxp_open 0 {2 * vdd / 3 + 0.05}
vrxn rxn_open 0 {2 * vdd / 3 - 0.05}
rrxp rxp_open rxp 50
rrxn rxn_open rxn 50

* boost code 8 of spice/ctle_codes.csv, rs 6, cs 1, rd 0 and peak 2, with the tap and trims at 0
vhigh high 0 {vdd}
vlow low 0 0
xlane rxp rxn ckp ckn pd rst charge
+ low high high low high low low low low high
+ low low low low low low
+ low low low low low low low
+ low low low low low low low
+ low low low low low low low
+ low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
+ clk_word vdda vddd vddc 0 rx_lane

* gearbox inputs, a dfxtp_1 D pin and its route on each output, 16 clock pins on clk_word
cgear_dout0 dout0 0 10f
cgear_dout1 dout1 0 10f
cgear_dout2 dout2 0 10f
cgear_dout3 dout3 0 10f
cgear_dout4 dout4 0 10f
cgear_dout5 dout5 0 10f
cgear_dout6 dout6 0 10f
cgear_dout7 dout7 0 10f
cgear_eout0 eout0 0 10f
cgear_eout1 eout1 0 10f
cgear_eout2 eout2 0 10f
cgear_eout3 eout3 0 10f
cgear_eout4 eout4 0 10f
cgear_eout5 eout5 0 10f
cgear_eout6 eout6 0 10f
cgear_eout7 eout7 0 10f
cgear_clk_word clk_word 0 30f

.tran 5p 300n 0 10p
.control
set num_threads=1
run
meas tran clock_edge when v(clk_word)=0.9 rise=1 from=10.1n
meas tran slicer_settle when v(xlane.de_q)=0.9 cross=last
let wake_clock_ns = (clock_edge - 10.1e-9) * 1e9
let wake_slicer_ns = (slicer_settle - 10.1e-9) * 1e9
print wake_clock_ns wake_slicer_ns

* settle on averages over each bench-clock cycle, since slicer kickback ripples the outputs by more than 5 mV within a cycle
linearize v(xlane.ctlep) v(xlane.sume_p)
let step = time[1] - time[0]
let points = floor(1.25e-9 / step + 0.5)
let start = floor(10e-9 / step + 0.5)
let count = floor((length(time) - start) / points)
let last_cycle = start + (count - 1) * points
let ctle_final = mean(v(xlane.ctlep)[last_cycle, last_cycle + points - 1])
let summer_final = mean(v(xlane.sume_p)[last_cycle, last_cycle + points - 1])
let ctle_settle = 10.1e-9
let summer_settle = 10.1e-9
let k = 0
while k < count - 1
  let first = start + k * points
  let ctle_cycle = mean(v(xlane.ctlep)[first, first + points - 1])
  let summer_cycle = mean(v(xlane.sume_p)[first, first + points - 1])
  if abs(ctle_cycle - ctle_final) > 0.005
    let ctle_settle = time[first + points - 1]
  end
  if abs(summer_cycle - summer_final) > 0.005
    let summer_settle = time[first + points - 1]
  end
  let k = k + 1
end

let wake_ctle_ns = (ctle_settle - 10.1e-9) * 1e9
let wake_summer_ns = (summer_settle - 10.1e-9) * 1e9

* a settling time within the last 50 ns is not decided by this run, so it is not printed
let undecided = time[last_cycle] - 50e-9
if ctle_settle < undecided
  print wake_ctle_ns
else
  echo "ctle not settled within the run"
end
if summer_settle < undecided
  print wake_summer_ns
else
  echo "summer not settled within the run"
end
.endc
.end
