dfe summer gain, bandwidth, level and tap steps, driven by ctle stage 2 on bias_gen

.include spice/ctle.spice
.include benches/rx_path.spice

* summers on their own supply so that their current can be read
vsupply vdd 0 {vdd}
vsummer vddsum 0 {vdd}
vslicer vddslice 0 {vdd}
vclock clk 0 {vdd}
vlow low 0 0
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vtap4 tap4 0 0
vtap5 tap5 0 0

* pad source, 50 ohm a side at the termination's own level, the n side mirrors the p side
vcommon common 0 {2*vdd/3}
vpadp sourcep common dc 0 ac 1
epadn sourcen common sourcep common -1
rpadp sourcep padp 50
rpadn sourcen padn 50

* tap driver of the even summer, held at a previous decision of one (tapp high), in place of
* the odd data slicer's output stage, whose size it has
.subckt tap_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xtapp low tapp vddslice 0 tap_inverter
xtapn vslicehigh tapn vddslice 0 tap_inverter
vslicehigh vslicehigh 0 {vdd}
cwiretapp tapp 0 20f
cwiretapn tapn 0 20f

* ctle at code 0, the even summer is measured and the odd one driven by its data slicer
xpath padp padn ctlep ctlen sume_p sume_n sumo_p sumo_n clk
+ low low low low low low low low low low tap0 tap1 tap2 tap3 tap4 tap5
+ tapp tapn de_q de_qb de_q de_qb do_q do_qb vdd vddsum vddslice 0 rx_path

* test current into the even summer's outputs
iprobe sume_n sume_p dc 0 ac 0

.control
set num_threads=1
let figures = vector(15)
let points = vector(4)

* operating point and supply current of one summer
op
let figures[0] = (v(sume_p) + v(sume_n)) / 2
let figures[1] = -500 * i(vsummer)
let figures[2] = (v(ctlep) + v(ctlen)) / 2
let figures[3] = v(sume_p) - v(sume_n)
let supplyvector = v(vdd)
set supply = "$&supplyvector"

* small-signal gain from the summer pins, bandwidth and input capacitance of one pin
ac dec 40 1meg 40g
let gain_db = db((v(sume_p) - v(sume_n)) / (v(ctlep) - v(ctlen)))
meas ac gain_low find gain_db at=1meg
let gain_corner = gain_low - 3
meas ac bandwidth when gain_db=gain_corner
let susceptance = imag(i(v.xpath.vsumep) / v(ctlep))
meas ac susceptance_clock find susceptance at=800meg
let path_db = db((v(sume_p) - v(sume_n)) / 2)
meas ac path_low find path_db at=1meg
let figures[14] = 0.25 / 10 ^ (path_low / 20) / 2
let figures[4] = 10 ^ (gain_low / 20)
let figures[5] = bandwidth / 1e9
let figures[6] = 1e15 * susceptance_clock / (2 * pi * 800e6)

* output time constant from the differential output impedance, inputs quiet
alter vpadp ac = 0
alter iprobe ac = 1
ac dec 40 1meg 40g
let impedance_db = db(v(sume_p) - v(sume_n))
meas ac impedance_low find impedance_db at=1meg
let impedance_corner = impedance_low - 3
meas ac output_corner when impedance_db=impedance_corner
let figures[7] = 1e12 / (2 * pi * output_corner)
let figures[8] = 10 ^ (impedance_low / 20) / 2

* tap steps against code 0 of the same sign, tapp high
alter vtap0 dc = $supply
op
let figures[9] = 1000 * (v(sume_p) - v(sume_n) - figures[3])
alter vtap1 dc = $supply
alter vtap2 dc = $supply
alter vtap3 dc = $supply
alter vtap4 dc = $supply
op
let figures[10] = 1000 * (v(sume_p) - v(sume_n) - figures[3])
let figures[13] = 1000 * ((v(sume_p) + v(sume_n)) / 2 - figures[0])
alter vtap5 dc = $supply
alter vtap0 dc = 0
alter vtap1 dc = 0
alter vtap2 dc = 0
alter vtap3 dc = 0
alter vtap4 dc = 0
op
let points[0] = v(sume_p) - v(sume_n)
alter vtap0 dc = $supply
op
let figures[11] = 1000 * (v(sume_p) - v(sume_n) - points[0])
alter vtap1 dc = $supply
alter vtap2 dc = $supply
alter vtap3 dc = $supply
alter vtap4 dc = $supply
op
let figures[12] = 1000 * (v(sume_p) - v(sume_n) - points[0])

* linearity: summer input that gives 250 mV out, against the small-signal line. Two operating
* points with the pads driven through the ctle bracket it, placed from the small-signal gain of
* the whole path, and it is interpolated between them. A dc sweep needs about 60 iterations a
* point here and costs a minute.
alter vtap0 dc = 0
alter vtap1 dc = 0
alter vtap2 dc = 0
alter vtap3 dc = 0
alter vtap4 dc = 0
alter vtap5 dc = 0
let drive = 0.9 * figures[14]
alter vpadp dc = $&drive
op
let figures[14] = 1.25 * figures[14]
let points[0] = v(sume_p) - v(sume_n) - figures[3]
let points[1] = v(ctlep) - v(ctlen)
let drive = figures[14]
alter vpadp dc = $&drive
op
let points[2] = v(sume_p) - v(sume_n) - figures[3]
let points[3] = v(ctlep) - v(ctlen)
let large_in = points[1] + (0.25 - points[0]) * (points[3] - points[1]) / (points[2] - points[0])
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
