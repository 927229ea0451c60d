slicer trim dac step from ramped thresholds

.param vcm={vdd-0.37} span=400m cycles=100 period=1.25n lead=5n
.param sign=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* inverter with junction areas of a single-finger layout
.subckt bench_inverter a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* self-biased receiver and buffer chain, a stand-in for the clock buffer
.subckt clock_driver ck clk vdd vss
ccouple ck biased 1p
rfeedback first biased 20k
xreceiver biased first vdd vss bench_inverter wn=1 wp=2
x2 first second vdd vss bench_inverter wn=1 wp=2
x3 second third vdd vss bench_inverter wn=3 wp=6
x4 third clk vdd vss bench_inverter wn=10 wp=20
cwire clk vss 40f
.ends

* bench clock, 0.7 to 1.1 V behind 50 ohm
vclock clocksource 0 pulse(0.7 1.1 0.2n 50p 50p 575p {period})
rclock clocksource ckp 50
xclock ckp clk vdd 0 clock_driver

* input ramp up and back down, behind a summer-like 330 ohm
vinp sourcep 0 pwl(0 {vcm-span/4} {lead} {vcm-span/4} {lead+cycles*period} {vcm+span/4} {lead+2*cycles*period} {vcm-span/4})
vinn sourcen 0 pwl(0 {vcm+span/4} {lead} {vcm+span/4} {lead+cycles*period} {vcm-span/4} {lead+2*cycles*period} {vcm+span/4})
rinp sourcep inp 330
rinn sourcen inn 330

* estimated: the other slicer on the net and its wire
cinp inp 0 30f
cinn inn 0 30f

vdd vdd 0 {vdd}
iref vdd ibias 25u
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}
vtrim4 trim4 0 {b4*vdd}
vtrim5 trim5 0 {b5*vdd}
vtrim6 trim6 0 {sign*vdd}
xdut inp inn clk q qb ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 slicer

* estimated load: tap pair gates, deserialiser input and wire
cq q 0 30f
cqb qb 0 30f

.control
set num_threads=1
let t_lead = 5n
let t_cycle = 1.25n
let n_cycles = 100
let t_stop = t_lead + 2 * n_cycles * t_cycle + 1n
let t_turn = t_lead + n_cycles * t_cycle

* each threshold is the mean of the decision flips on the rising and falling ramps,
* which cancels the latch's small hysteresis
let threshold = vector(4)
let index = 0
foreach code 16 -16 32 -32
  if $code < 0
    alterparam sign = 1
  else
    alterparam sign = 0
  end
  if $code = 16 | $code = -16
    let v_span = 0.4
    alterparam span = 0.4
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
    alterparam b3 = 0
    alterparam b4 = 1
    alterparam b5 = 0
  else
    let v_span = 1.0
    alterparam span = 1.0
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
    alterparam b3 = 0
    alterparam b4 = 0
    alterparam b5 = 1
  end
  reset
  tran 5p $&t_stop
  let half = v(vdd)[0] / 2
  meas tran t_clock when v(clk)=$&half rise=2
  meas tran t_up when v(q)=$&half rise=1 td=$&t_lead
  meas tran t_down when v(q)=$&half fall=1 td=$&t_turn
  let edge_up = t_clock + floor((t_up - t_clock) / t_cycle) * t_cycle
  let edge_down = t_clock + floor((t_down - t_clock) / t_cycle) * t_cycle
  let v_up = -v_span / 2 + v_span * (edge_up - t_lead) / (n_cycles * t_cycle)
  let v_down = v_span / 2 - v_span * (edge_down - t_turn) / (n_cycles * t_cycle)
  let threshold[index] = (v_up + v_down) / 2
  let index = index + 1
end

let slicer_dac_step_mv = 1000 * (threshold[0] - threshold[1]) / 32
let slicer_trim_pos16_mv = 1000 * threshold[0]
let slicer_trim_neg16_mv = 1000 * threshold[1]
let slicer_trim_pos32_mv = 1000 * threshold[2]
let slicer_trim_neg32_mv = 1000 * threshold[3]
echo "slicer_dac_step_mv = $&slicer_dac_step_mv"
echo "slicer_trim_pos16_mv = $&slicer_trim_pos16_mv"
echo "slicer_trim_neg16_mv = $&slicer_trim_neg16_mv"
echo "slicer_trim_pos32_mv = $&slicer_trim_pos32_mv"
echo "slicer_trim_neg32_mv = $&slicer_trim_neg32_mv"
.endc
.end
