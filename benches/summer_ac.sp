dfe summer gain, bandwidth, common mode and tap steps with both slicers of its half as load

.param vcm_in=1.22 sign=0 b0=0 b1=0 b2=0 b3=0 b4=0 acin=1 acout=0

* ctle stage 2 output, estimated at 400 ohm a side, and its wire
vcommon common 0 {vcm_in}
vinp sourcep common dc 0 ac {acin/2}
einn sourcen common sourcep common -1
rinp sourcep inp 400
rinn sourcen inn 400
cwireinp inp 0 20f
cwireinn inn 0 20f

* summer on its own supply so that its current can be read
vdd vdd 0 {vdd}
vsummer vddsummer 0 {vdd}
iref vddsummer ibias 25u
vtapp tapp 0 {vdd}
vtapn tapn 0 0
vtap0 tap0 0 {b0*vdd}
vtap1 tap1 0 {b1*vdd}
vtap2 tap2 0 {b2*vdd}
vtap3 tap3 0 {b3*vdd}
vtap4 tap4 0 {b4*vdd}
vtap5 tap5 0 {sign*vdd}
xdut inp inn tapp tapn outp outn ibias tap0 tap1 tap2 tap3 tap4 tap5 vddsummer 0 dfe_summer

* load: data and error slicers of this half, held in evaluation, and the output wire.
* The error slicer sits at trim code +16 so that its latch settles to a defined state.
cwirep outp 0 20f
cwiren outn 0 20f
iprobe outn outp dc 0 ac {acout}
vclock clk 0 {vdd}
idata vdd biasdata 25u
ierror vdd biaserror 25u
vzero zero 0 0
vone one 0 {vdd}
xdata outp outn clk qdata qbdata biasdata zero zero zero zero zero zero zero vdd 0 slicer
xerror outp outn clk qerror qberror biaserror zero zero zero zero one zero zero vdd 0 slicer

.control
set num_threads=1
let figures = vector(14)

* operating point and supply current
op
let figures[0] = (v(outp) + v(outn)) / 2
let figures[1] = -1000 * i(vsummer)
let figures[2] = (v(inp) + v(inn)) / 2
let figures[3] = v(outp) - v(outn)

* small-signal gain from the summer pins, bandwidth and input capacitance
ac dec 40 1meg 40g
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_low find gain_db at=1meg
let gain_corner = gain_low - 3
meas ac bandwidth when gain_db=gain_corner
let susceptance = imag((v(sourcep) - v(inp)) / 400 / v(inp))
meas ac susceptance_clock find susceptance at=800meg
let figures[4] = 10 ^ (gain_low / 20)
let figures[5] = bandwidth / 1e9
let figures[6] = 1e15 * susceptance_clock / (2 * pi * 800e6) - 20

* output time constant from the differential output impedance, inputs quiet
alterparam acin = 0
alterparam acout = 1
reset
ac dec 40 1meg 40g
let impedance_db = db(v(outp) - v(outn))
meas ac impedance_low find impedance_db at=1meg
let impedance_corner = impedance_low - 3
meas ac output_corner when impedance_db=impedance_corner
let figures[7] = 1e12 / (2 * pi * output_corner)
let figures[8] = 10 ^ (impedance_low / 20) / 2
alterparam acin = 1
alterparam acout = 0

* tap steps against code 0 of the same sign, tapp high
alterparam b0 = 1
reset
op
let figures[9] = 1000 * (v(outp) - v(outn) - figures[3])
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
reset
op
let figures[10] = 1000 * (v(outp) - v(outn) - figures[3])
let figures[13] = 1000 * ((v(outp) + v(outn)) / 2 - figures[0])
alterparam sign = 1
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
reset
op
let base_negative = v(outp) - v(outn)
alterparam b0 = 1
reset
op
let figures[11] = 1000 * (v(outp) - v(outn) - op4.base_negative)
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
reset
op
let figures[12] = 1000 * (v(outp) - v(outn) - op4.base_negative)

* linearity: input that gives 250 mV out, against the small-signal line
alterparam sign = 0
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
reset
dc vinp -0.2 0.2 0.002
let outdiff = v(outp) - v(outn) - figures[3]
let indiff = v(inp) - v(inn)
meas dc large_in find indiff when outdiff=0.25
let summer_compression_db = db(large_in * figures[4] / 0.25)

let summer_out_cm_v = figures[0]
let summer_supply_ma = figures[1]
let summer_in_cm_v = figures[2]
let summer_gain = figures[4]
let summer_bw_ghz = figures[5]
let summer_cin_ff = figures[6]
let summer_tau_ps = figures[7]
let summer_load_ohm = figures[8]
let summer_tap_lsb_pos_mv = figures[9]
let summer_tap_fs_pos_mv = figures[10]
let summer_tap_lsb_neg_mv = figures[11]
let summer_tap_fs_neg_mv = figures[12]
let summer_tap_cm_shift_mv = figures[13]
echo "summer_gain = $&summer_gain"
echo "summer_bw_ghz = $&summer_bw_ghz"
echo "summer_tau_ps = $&summer_tau_ps"
echo "summer_load_ohm = $&summer_load_ohm"
echo "summer_out_cm_v = $&summer_out_cm_v"
echo "summer_in_cm_v = $&summer_in_cm_v"
echo "summer_cin_ff = $&summer_cin_ff"
echo "summer_supply_ma = $&summer_supply_ma"
echo "summer_compression_db = $&summer_compression_db"
echo "summer_tap_lsb_pos_mv = $&summer_tap_lsb_pos_mv"
echo "summer_tap_lsb_neg_mv = $&summer_tap_lsb_neg_mv"
echo "summer_tap_fs_pos_mv = $&summer_tap_fs_pos_mv"
echo "summer_tap_fs_neg_mv = $&summer_tap_fs_neg_mv"
echo "summer_tap_cm_shift_mv = $&summer_tap_cm_shift_mv"
.endc
.end
