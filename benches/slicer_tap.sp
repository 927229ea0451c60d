slicer clock to tap on the lane, the direct dfe tap critical path

.include spice/ctle.spice
.include spice/rx_lane.spice

* centre and swing: the pad differential that puts the even summer output at zero and at 5 mV,
* set from short transients before the measured one
.param period=1.25n centre=0 swing=0.02

* bench transmitter, DC-coupled at the termination's common mode, alternating each clock period
* late in the even slicers' evaluation, so that the even data slicer decides +-5 mV
vpadp rxp_open 0 pulse({2*vdd/3+centre/2+swing/2} {2*vdd/3+centre/2-swing/2} 1.0n 50p 50p {period-50p} {2*period})
vpadn rxn_open 0 pulse({2*vdd/3-centre/2-swing/2} {2*vdd/3-centre/2+swing/2} 1.0n 50p 50p {period-50p} {2*period})
rpadp rxp_open rxp 50
rpadn rxn_open rxn 50

* bench clock, 800 MHz through 50 ohm
vckp ckp_open 0 pulse(0.7 1.1 0.3n 50p 50p 575p {period})
vckn ckn_open 0 pulse(1.1 0.7 0.3n 50p 50p 575p {period})
rckp ckp_open ckp 50
rckn ckn_open ckn 50

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* boost code 0, tap +31 so that the odd summer carries the even data slicer's decision at full
* weight, the even slicers and the odd error slicer at trim code 0. The odd data slicer sits at
* +63, whose threshold lies above every input it sees here, so the even summer's own tap holds
* still and the difference of the two summer outputs is the tap alone.
xlane rxp rxn ckp ckn low low low
+ low low low low low low low low low low
+ high high high high high low
+ low low low low low low low
+ high high high high high high low
+ low low low low low low low
+ low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
+ clk_word vdda vddd vddc 0 rx_lane

* gearbox inputs
cgear0 dout0 0 10f
cgear1 dout1 0 10f
cgear2 dout2 0 10f
cgear3 dout3 0 10f
cgear4 dout4 0 10f
cgear5 dout5 0 10f
cgear6 dout6 0 10f
cgear7 dout7 0 10f
cgeare0 eout0 0 10f
cgeare1 eout1 0 10f
cgeare2 eout2 0 10f
cgeare3 eout3 0 10f
cgeare4 eout4 0 10f
cgeare5 eout5 0 10f
cgeare6 eout6 0 10f
cgeare7 eout7 0 10f
cgearclk clk_word 0 30f

.options klu

.control
set num_threads=1

* pad differential for 0 and 5 mV at the even summer output, from short transients at DC pad
* levels and a secant step; the odd data slicer's tap into the even summer is then in place
save v(vdda) v(xlane.ck0) v(xlane.sume_p) v(xlane.sume_n)
alterparam centre = 0.05
alterparam swing = 0
reset
tran 10p 4.5n
let half = v(vdda)[0] / 2
let input = v(xlane.sume_p) - v(xlane.sume_n)
meas tran t_sample when v(xlane.ck0)=$&half rise=3
let t_input = t_sample - 30p
meas tran high_out find input at=$&t_input
set high_out = "$&high_out"
alterparam centre = -0.05
reset
tran 10p 4.5n
let half = v(vdda)[0] / 2
let input = v(xlane.sume_p) - v(xlane.sume_n)
meas tran t_sample when v(xlane.ck0)=$&half rise=3
let t_input = t_sample - 30p
meas tran low_out find input at=$&t_input
let gain = ($high_out - low_out) / 0.1
let centre_pad = -0.05 - low_out / gain
set gain = "$&gain"
set centre_pad = "$&centre_pad"
alterparam centre = $&centre_pad
reset
tran 10p 4.5n
let half = v(vdda)[0] / 2
let input = v(xlane.sume_p) - v(xlane.sume_n)
meas tran t_sample when v(xlane.ck0)=$&half rise=3
let t_input = t_sample - 30p
meas tran near_out find input at=$&t_input
let centre_pad = $centre_pad - near_out / $gain
let swing_pad = 5m / $gain
alterparam centre = $&centre_pad
alterparam swing = $&swing_pad
reset

save v(vdda) v(xlane.ck0) v(xlane.de_q) v(xlane.de_qb) v(xlane.sume_p) v(xlane.sume_n) v(xlane.sumo_p) v(xlane.sumo_n)
tran 5p 15n
let half = v(vdda)[0] / 2
let high = 0.9 * v(vdda)[0]
let low = 0.1 * v(vdda)[0]
let input = v(xlane.sume_p) - v(xlane.sume_n)
let tap = v(xlane.sumo_p) - v(xlane.sumo_n) - input

* clk_to_q_ps: clock 50 % at the slicer to the later of q and qb at 50 %
* clk_to_q_settled_ps: to the later of q and qb within 10 % of its rail
* clk_to_tap_ps: to the tap step reaching 90 % of its final value, the step taken from the
* clock edge to just before the next edge
* input_mv: the smaller input that the slicer decided, just before its edge
let result = vector(10)
let index = 0
foreach edge 9 10
  meas tran t_edge when v(xlane.ck0)=$&half rise=$edge
  let t_start = t_edge
  let t_final = t_edge + 1.2n
  let t_input = t_edge - 30p
  meas tran q_before find v(xlane.de_q) at=$&t_start
  meas tran tap_before find tap at=$&t_start
  meas tran tap_final find tap at=$&t_final
  meas tran input_before find input at=$&t_input
  if q_before > half
    meas tran t_q when v(xlane.de_q)=$&half fall=1 td=$&t_start
    meas tran t_qb when v(xlane.de_qb)=$&half rise=1 td=$&t_start
    meas tran t_q_settled when v(xlane.de_q)=$&low fall=1 td=$&t_start
    meas tran t_qb_settled when v(xlane.de_qb)=$&high rise=1 td=$&t_start
  else
    meas tran t_q when v(xlane.de_q)=$&half rise=1 td=$&t_start
    meas tran t_qb when v(xlane.de_qb)=$&half fall=1 td=$&t_start
    meas tran t_q_settled when v(xlane.de_q)=$&high rise=1 td=$&t_start
    meas tran t_qb_settled when v(xlane.de_qb)=$&low fall=1 td=$&t_start
  end
  let tap_level = tap_before + 0.9 * (tap_final - tap_before)
  if tap_final > tap_before
    meas tran t_tap when tap=$&tap_level rise=1 td=$&t_start
  else
    meas tran t_tap when tap=$&tap_level fall=1 td=$&t_start
  end
  let later = (t_q + t_qb + abs(t_q - t_qb)) / 2
  let later_settled = (t_q_settled + t_qb_settled + abs(t_q_settled - t_qb_settled)) / 2
  let result[index] = 1e12 * (later - t_edge)
  let result[index + 2] = 1e12 * (later_settled - t_edge)
  let result[index + 4] = 1e12 * (t_tap - t_edge)
  let result[index + 6] = 1000 * abs(tap_final - tap_before)
  let result[index + 8] = 1000 * abs(input_before)
  let index = index + 1
end

let clk_to_q_ps = (result[0] + result[1] + abs(result[0] - result[1])) / 2
let clk_to_q_settled_ps = (result[2] + result[3] + abs(result[2] - result[3])) / 2
let clk_to_tap_ps = (result[4] + result[5] + abs(result[4] - result[5])) / 2
let tap_step_mv = (result[6] + result[7] - abs(result[6] - result[7])) / 2
let input_mv = (result[8] + result[9] - abs(result[8] - result[9])) / 2
meas tran clock_rise trig v(xlane.ck0) val=$&low rise=9 targ v(xlane.ck0) val=$&high rise=9
let clk_rise_ps = 1e12 * clock_rise
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_settled_ps = $&clk_to_q_settled_ps"
echo "clk_to_tap_ps = $&clk_to_tap_ps"
echo "tap_step_mv = $&tap_step_mv"
echo "input_mv = $&input_mv"
echo "clk_rise_ps = $&clk_rise_ps"
.endc
.end
