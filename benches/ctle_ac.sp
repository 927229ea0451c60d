ctle ac response against the boost code, from the pads on bias_gen

.include spice/ctle.spice
.include benches/rx_path.spice

vsupply vdd 0 {vdd}
vclock clk 0 {vdd}
vlow low 0 0

* pad source, 50 ohm a side at the termination's own level
vpadp sourcep 0 dc {2*vdd/3} ac 1
vpadn sourcen 0 dc {2*vdd/3} ac -1
rpadp sourcep padp 50
rpadn sourcen padn 50

* bank controls, set for each code in the loop
vrs0 rs0 0 0
vrs1 rs1 0 0
vrs2 rs2 0 0
vrs3 rs3 0 0
vcs0 cs0 0 0
vcs1 cs1 0 0
vrd0 rd0 0 0
vrd1 rd1 0 0
vpeak0 peak0 0 0
vpeak1 peak1 0 0

* the ctle loaded by both summers with the tap off, each tap driven by the other half's data
* slicer, and the summers loaded by their slicers
xpath padp padn ctlep ctlen sume_p sume_n sumo_p sumo_n clk
+ rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 low low low low low low
+ do_q do_qb de_q de_qb de_q de_qb do_q do_qb vdd vdd vdd 0 rx_path

.control
set num_threads=1
* KLU gave the default solver's figures at tt, ss and ff in about half of its time
option klu

* spice/ctle_codes.csv is the source of this table and the lane reads it; a test checks that these rows agree
compose rstable values 0 0 0 1 1 1 2 4 6 8 10 13 15 15 15 15
compose cstable values 0 0 0 1 1 0 1 1 1 1 1 1 1 2 3 3
compose rdtable values 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0
compose peaktable values 0 1 2 0 1 1 2 2 2 2 2 2 2 1 0 1

* keep the loop vectors in the const plot, because every ac analysis makes a new current plot
let boost = vector(16)
let k = 0
op
let supplyvector = v(vdd)
set supply = "$&supplyvector"

* boost is |H(800 MHz)| over |H(1 MHz)|, from the pads to the ctle outputs, differential
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  setplot const
  let rs = rstable[k]
  let cs = cstable[k]
  let rd = rdtable[k]
  let peak = peaktable[k]
  alter vrs0 dc = $supply*(rs - 2*floor(rs/2))
  alter vrs1 dc = $supply*(floor(rs/2) - 2*floor(rs/4))
  alter vrs2 dc = $supply*(floor(rs/4) - 2*floor(rs/8))
  alter vrs3 dc = $supply*floor(rs/8)
  alter vcs0 dc = $supply*(cs - 2*floor(cs/2))
  alter vcs1 dc = $supply*floor(cs/2)
  alter vrd0 dc = $supply*(rd - 2*floor(rd/2))
  alter vrd1 dc = $supply*floor(rd/2)
  alter vpeak0 dc = $supply*(peak - 2*floor(peak/2))
  alter vpeak1 dc = $supply*floor(peak/2)
* three points, because ngspice returns a single point for lin 2
  ac lin 3 1e6 8e8
  let response = db((v(ctlep) - v(ctlen))/(v(padp) - v(padn)))
  let dcgain = response[0]
  let codeboost = response[2] - response[0]
  set dcgaintext = "$&dcgain"
  set boosttext = "$&codeboost"
  echo "dc_gain_db_c$code = $dcgaintext"
  echo "boost_db_c$code = $boosttext"
* the whole band to the even summer and the pad impedance, for mesorx.cursors
  ac dec 25 1e6 20e9
  wrdata cursors_c{$code}.txt v(sume_p,sume_n)/v(padp,padn) v(padp,padn)/(v(sourcep,padp)/50)
  setplot const
  let boost[k] = $boosttext
  let k = k + 1
end

setplot const
let steps = boost[1,15] - boost[0,14]
let low = boost[0]
let high = boost[15]
let largest = vecmax(steps)
let smallest = vecmin(steps)
echo "boost_low_db = $&low"
echo "boost_high_db = $&high"
echo "boost_step_db = $&largest"
echo "boost_rise_db = $&smallest"
.endc
.end
