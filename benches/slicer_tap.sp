slicer clock to tap, the direct dfe tap critical path

.param vid=5m period=1.25n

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

* bench clock, each side 0.7 to 1.1 V behind 50 ohm
vckp ckpsource 0 pulse(0.7 1.1 0.2n 50p 50p 575p {period})
vckn cknsource 0 pulse(1.1 0.7 0.2n 50p 50p 575p {period})
rckp ckpsource ckp 50
rckn cknsource ckn 50
xclock0 ckp ck0 vdd 0 clock_driver
xclock180 ckn ck180 vdd 0 clock_driver

vdd vdd 0 {vdd}
vzero zero 0 0
vone one 0 {vdd}

* slicer input: 5 mV alternating each cycle, changed late in evaluation, behind a summer-like 300 ohm
vdatap datap 0 pulse({vdd-0.4+vid/2} {vdd-0.4-vid/2} 0.9n 50p 50p 1.2n {2*period})
vdatan datan 0 pulse({vdd-0.4-vid/2} {vdd-0.4+vid/2} 0.9n 50p 50p 1.2n {2*period})
rdatap datap slicep 300
rdatan datan slicen 300
cwireslicep slicep 0 20f
cwireslicen slicen 0 20f

* data slicer under test and the error slicer beside it. The error slicer is held at
* trim code 0 because a nonzero code makes its kickback asymmetric, which at ff shifts
* the data slicer's threshold by more than the 5 mV applied here.
idata vddslicer biasdata 25u
ierror vdd biaserror 25u
vclockprobe ck0 ck0slicer 0
vslicer vddslicer 0 {vdd}
xslicer slicep slicen ck0slicer q qb biasdata zero zero zero zero zero zero zero vddslicer 0 slicer
xerror slicep slicen ck0 qerror qberror biaserror zero zero zero zero zero zero zero vdd 0 slicer

* tap load: the other half's summer at full positive code, the deserialiser on q with
* its clocks held (only its input load matters here), and 20 fF of wire on each net
xdeser q zero zero zero deserq0 deserq1 deserq2 deserq3 vdd 0 deser_1to4
cwireq q 0 20f
cwireqb qb 0 20f
vcommon common 0 1.22
rsump common sumip 400
rsumn common sumin 400
isummer vdd biassummer 25u
xsummer sumip sumin q qb sumop sumon biassummer one one one one one zero vdd 0 dfe_summer
cwiresump sumop 0 20f
cwiresumn sumon 0 20f

* the other half's slicers load the summer output and decide on ck180
iodd vdd biasodd 25u
ioddtwo vdd biasoddtwo 25u
xodd sumop sumon ck180 qodd qbodd biasodd zero zero zero zero zero zero zero vdd 0 slicer
xoddtwo sumop sumon ck180 qoddtwo qboddtwo biasoddtwo zero zero zero zero one zero zero vdd 0 slicer

.control
set num_threads=1
tran 2p 14.6n
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let tap = v(sumop) - v(sumon)

* clk_to_q_ps: clock 50 % at the slicer to the later of q and qb at 50 %
* clk_to_q_settled_ps: to the later of q and qb within 10 % of its rail
* clk_to_tap_ps: to the summer output's tap step reaching 90 % of its final value,
* the step taken from the clock edge to just before the next edge
let result = vector(8)
let index = 0
foreach edge 9 10
  meas tran t_edge when v(ck0)=$&half rise=$edge
  let t_start = t_edge
  let t_final = t_edge + 1.2n
  meas tran q_before find v(q) at=$&t_start
  meas tran tap_before find tap at=$&t_start
  meas tran tap_final find tap at=$&t_final
  if q_before > half
    meas tran t_q when v(q)=$&half fall=1 td=$&t_start
    meas tran t_qb when v(qb)=$&half rise=1 td=$&t_start
    meas tran t_q_settled when v(q)=$&low fall=1 td=$&t_start
    meas tran t_qb_settled when v(qb)=$&high rise=1 td=$&t_start
  else
    meas tran t_q when v(q)=$&half rise=1 td=$&t_start
    meas tran t_qb when v(qb)=$&half fall=1 td=$&t_start
    meas tran t_q_settled when v(q)=$&high rise=1 td=$&t_start
    meas tran t_qb_settled when v(qb)=$&low fall=1 td=$&t_start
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
  let index = index + 1
end

let clk_to_q_ps = (result[0] + result[1] + abs(result[0] - result[1])) / 2
let clk_to_q_settled_ps = (result[2] + result[3] + abs(result[2] - result[3])) / 2
let clk_to_tap_ps = (result[4] + result[5] + abs(result[4] - result[5])) / 2
let tap_step_mv = (result[6] + result[7] - abs(result[6] - result[7])) / 2
* clock pin charge over one rising edge, and the slicer's supply current
meas tran t_edge_start when v(ck0)=$&low rise=9
let t_edge_stop = t_edge_start + 300p
meas tran clock_charge integ i(vclockprobe) from=$&t_edge_start to=$&t_edge_stop
let slicer_clk_cin_ff = 1e15 * abs(clock_charge) / v(vdd)[0]
meas tran slicer_supply avg i(vslicer) from=9.7n to=12.2n
let slicer_supply_ua = -1e6 * slicer_supply
meas tran clock_rise trig v(ck0) val=$&low rise=9 targ v(ck0) val=$&high rise=9
let clk_rise_ps = 1e12 * clock_rise
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_settled_ps = $&clk_to_q_settled_ps"
echo "clk_to_tap_ps = $&clk_to_tap_ps"
echo "tap_step_mv = $&tap_step_mv"
echo "clk_rise_ps = $&clk_rise_ps"
echo "slicer_clk_cin_ff = $&slicer_clk_cin_ff"
echo "slicer_supply_ua = $&slicer_supply_ua"
.endc
.end
