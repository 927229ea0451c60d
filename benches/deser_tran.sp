deser_1to4 transient on the lane, PRBS7 from the pads through the slicers, clocked by clk_buf

.include spice/ctle.spice
.include spice/rx_lane.spice

.param period=1.25n ui=625p

* supplies, the deserialisers and slicers on vddd
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlow low 0 0

* bench clock, 800 MHz, 0.7 to 1.1 V a side behind 50 ohm
vckp ckp_src 0 pulse(0.7 1.1 0.2n 50p 50p 575p {period})
vckn ckn_src 0 pulse(1.1 0.7 0.2n 50p 50p 575p {period})
rckp ckp_src ckp 50
rckn ckn_src ckn 50
* Start the lane awake, as the lane bench does, because at the crossed corners the summers' level
* loops need more than the 30 ns before the first checked word to settle after pd. lane_wake
* times the wake.
vpd pd 0 0
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* bench transmitter: PRBS7 at 1.6 Gb/s from a register clocked by a bench bit clock, 200 mV a
* side into 50 ohm with 50 ps edges, DC-coupled at the termination's common mode. The bits
* change 0.1 ns before each bench clock edge, which puts them about half a UI from the slicers'
* sampling instants after clk_buf and the CTLE.
vbit bit_src 0 pulse(0 {vdd} {0.2n+ui-0.1n} 20p 20p {ui/2-20p} {ui})
abit [bit_src] [bit_clock] bit_adc
.model bit_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ar1 n1 bit_clock null null r1 r1_b seed_flop
ar2 r1 bit_clock null null r2 r2_b prbs_flop
ar3 r2 bit_clock null null r3 r3_b prbs_flop
ar4 r3 bit_clock null null r4 r4_b prbs_flop
ar5 r4 bit_clock null null r5 r5_b prbs_flop
ar6 r5 bit_clock null null r6 r6_b prbs_flop
ar7 r6 bit_clock null null r7 r7_b prbs_flop
ax1 [r6 r7] n1 prbs_xor
.model prbs_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model seed_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model prbs_xor d_xor(rise_delay=1p fall_delay=1p)
atx [r1 r1_b] [txp txn] tx_dac
.model tx_dac dac_bridge(out_low={2*vdd/3-0.2} out_high={2*vdd/3+0.2} out_undef={2*vdd/3} t_rise=50p t_fall=50p)
rtxp txp rxp 50
rtxn txn rxn 50

* boost code 0, tap off, trim code 0: the slicers, summers and CTLE on bias_gen as in the lane
xlane rxp rxn ckp ckn pd rst low
+ low low low low low low low low low low
+ low low low low low low
+ low low low low low low low
+ low low low low low low low
+ low low low low low low low
+ low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
+ clk_word vdda vddd vddc 0 rx_lane

* gearbox inputs and its clock tree on clk_word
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
save v(xlane.ck0) v(xlane.ck180) v(xlane.ckshift) v(clk_word) v(xlane.de_q) v(xlane.do_q) v(xlane.ee_q) v(xlane.eo_q)
save v(xlane.xdesde.captured) v(xlane.xdesdo.captured) v(xlane.xdesee.captured) v(xlane.xdeseo.captured) v(xlane.xdesde.shift0) v(xlane.xdesde.shift1) v(xlane.xdesde.shift2) v(xlane.xdesde.shift3)
save v(xlane.xdesdo.shift0) v(xlane.xdesdo.shift1) v(xlane.xdesdo.shift2) v(xlane.xdesdo.shift3) v(xlane.xdesee.shift0) v(xlane.xdesee.shift1) v(xlane.xdesee.shift2) v(xlane.xdesee.shift3)
save v(xlane.xdeseo.shift0) v(xlane.xdeseo.shift1) v(xlane.xdeseo.shift2) v(xlane.xdeseo.shift3) v(dout0) v(dout1) v(dout2) v(dout3)
save v(dout4) v(dout5) v(dout6) v(dout7) v(eout0) v(eout1) v(eout2) v(eout3)
save v(eout4) v(eout5) v(eout6) v(eout7) v(vddd) i(vddd) i(vddc)
tran 25p 75n

let vh = mean(v(vddd))/2
let period = 1.25n
let tbegin = 30n
let tend = 67n

* slicer clock to data, the even and odd data slicers' outputs against their own clocks
* A failed measure keeps its old value, so every walk over the edges stops after a fixed count.
set launched = ( xlane.de_q xlane.do_q )
set launching = ( xlane.ck0 xlane.ck180 )
let clock_to_data = vector(2)
let i = 1
while i le 2
  set net = $launched[$&i]
  set clock = $launching[$&i]
  let tnext = tbegin
  let found = 0
  let edges = 0
  while (found eq 0) and (edges lt 16)
    let edges = edges + 1
    meas tran tck when v($clock)=$&vh rise=1 td=$&tnext > /dev/null
    meas tran tdata when v($net)=$&vh cross=1 td=$&tck > /dev/null
    let tnext = tck + 0.1n
    if tdata - tck lt 1n
      let found = 1
    end
  end
  let clock_to_data[i - 1] = (tdata - tck)*1e12
  let i = i + 1
end
let clock_to_data_even_ps = clock_to_data[0]
let clock_to_data_odd_ps = clock_to_data[1]
echo "clock_to_data_even_ps = $&clock_to_data_even_ps"
echo "clock_to_data_odd_ps = $&clock_to_data_odd_ps"

* setup and hold at each capture, data against the clock pin that captures it
let setup_capture_ps = 1e6
let hold_capture_ps = 1e6
let setup_transfer_ps = 1e6
let hold_transfer_ps = 1e6
let setup_load_ps = 1e6
let hold_load_ps = 1e6
set instances = ( xdesde xdesdo xdesee xdeseo )
set inputs = ( de_q do_q ee_q eo_q )
set clocks = ( ck180 ck0 ck180 ck0 )
let i = 1
while i le 4
  set inst = $instances[$&i]
  set clock = xlane.$clocks[$&i]
  set node = xlane.$inputs[$&i]
  let i = i + 1

  * first stage, data pin against ck
  let tnext = tbegin
  let edges = 0
  while (tnext lt tend) and (edges lt 64)
    let edges = edges + 1
    meas tran tc when v($clock)=$&vh rise=1 td=$&tnext > /dev/null
    let tnext = tc + 0.1n
    let twin = tc - period
    meas tran low min v($node) from=$&twin to=$&tc > /dev/null
    meas tran high max v($node) from=$&twin to=$&tc > /dev/null
    if (low lt vh) and (high gt vh)
      meas tran tb when v($node)=$&vh cross=1 td=$&twin > /dev/null
      let margin = (tc - tb)*1e12
      if margin lt setup_capture_ps
        let setup_capture_ps = margin
      end
    end
    let twin = tc + period
    meas tran low min v($node) from=$&tc to=$&twin > /dev/null
    meas tran high max v($node) from=$&tc to=$&twin > /dev/null
    if (low lt vh) and (high gt vh)
      meas tran ta when v($node)=$&vh cross=1 td=$&tc > /dev/null
      let margin = (ta - tc)*1e12
      if margin lt hold_capture_ps
        let hold_capture_ps = margin
      end
    end
  end

  * second stage, captured bit against ckshift
  set captured = xlane.{$inst}.captured
  let tnext = tbegin
  let edges = 0
  while (tnext lt tend) and (edges lt 64)
    let edges = edges + 1
    meas tran tc when v(xlane.ckshift)=$&vh rise=1 td=$&tnext > /dev/null
    let tnext = tc + 0.1n
    let twin = tc - period
    meas tran low min v($captured) from=$&twin to=$&tc > /dev/null
    meas tran high max v($captured) from=$&twin to=$&tc > /dev/null
    if (low lt vh) and (high gt vh)
      meas tran tb when v($captured)=$&vh cross=1 td=$&twin > /dev/null
      let margin = (tc - tb)*1e12
      if margin lt setup_transfer_ps
        let setup_transfer_ps = margin
      end
    end
    let twin = tc + period
    meas tran low min v($captured) from=$&tc to=$&twin > /dev/null
    meas tran high max v($captured) from=$&tc to=$&twin > /dev/null
    if (low lt vh) and (high gt vh)
      meas tran ta when v($captured)=$&vh cross=1 td=$&tc > /dev/null
      let margin = (ta - tc)*1e12
      if margin lt hold_transfer_ps
        let hold_transfer_ps = margin
      end
    end
  end

  * word register, shift register against the falling edge of clk_word
  let tnext = tbegin
  let edges = 0
  while (tnext lt tend) and (edges lt 64)
    let edges = edges + 1
    meas tran tc when v(clk_word)=$&vh fall=1 td=$&tnext > /dev/null
    let tnext = tc + 0.1n
    foreach stage 0 1 2 3
      set shifted = xlane.{$inst}.shift$stage
      let twin = tc - period
      meas tran low min v($shifted) from=$&twin to=$&tc > /dev/null
      meas tran high max v($shifted) from=$&twin to=$&tc > /dev/null
      if (low lt vh) and (high gt vh)
        meas tran tb when v($shifted)=$&vh cross=1 td=$&twin > /dev/null
        let margin = (tc - tb)*1e12
        if margin lt setup_load_ps
          let setup_load_ps = margin
        end
      end
      let twin = tc + period
      meas tran low min v($shifted) from=$&tc to=$&twin > /dev/null
      meas tran high max v($shifted) from=$&tc to=$&twin > /dev/null
      if (low lt vh) and (high gt vh)
        meas tran ta when v($shifted)=$&vh cross=1 td=$&tc > /dev/null
        let margin = (ta - tc)*1e12
        if margin lt hold_load_ps
          let hold_load_ps = margin
        end
      end
    end
  end
end
echo "setup_capture_ps = $&setup_capture_ps"
echo "hold_capture_ps = $&hold_capture_ps"
echo "setup_transfer_ps = $&setup_transfer_ps"
echo "hold_transfer_ps = $&hold_transfer_ps"
echo "setup_load_ps = $&setup_load_ps"
echo "hold_load_ps = $&hold_load_ps"

* word outputs, from the falling edge of clk_word
let word_delay_min_ps = 1e6
let word_delay_max_ps = 0
let tnext = tbegin
let edges = 0
while (tnext lt tend) and (edges lt 64)
  let edges = edges + 1
  meas tran tc when v(clk_word)=$&vh fall=1 td=$&tnext > /dev/null
  let tnext = tc + 0.1n
  foreach out dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
    let twin = tc + 2.5n
    meas tran low min v($out) from=$&tc to=$&twin > /dev/null
    meas tran high max v($out) from=$&tc to=$&twin > /dev/null
    if (low lt vh) and (high gt vh)
      meas tran tq when v($out)=$&vh cross=1 td=$&tc > /dev/null
      let delay = (tq - tc)*1e12
      if delay lt word_delay_min_ps
        let word_delay_min_ps = delay
      end
      if delay gt word_delay_max_ps
        let word_delay_max_ps = delay
      end
    end
  end
end
echo "word_delay_min_ps = $&word_delay_min_ps"
echo "word_delay_max_ps = $&word_delay_max_ps"

* words as the gearbox takes them, on the rising edge of clk_word, checked against the PRBS7
* recurrence with dout[0] the oldest bit; eout from the error slicers at code 0 must agree
let errors = 0
let bits = 0
let error_bit_mismatches = 0
let history = vector(7)*0
let count = 0
let tnext = tbegin
let edges = 0
while (tnext lt tend) and (edges lt 64)
  let edges = edges + 1
  meas tran tw when v(clk_word)=$&vh rise=1 td=$&tnext > /dev/null
  let tnext = tw + 0.1n
  foreach index 0 1 2 3 4 5 6 7
    meas tran level find v(dout$index) at=$&tw > /dev/null
    meas tran elevel find v(eout$index) at=$&tw > /dev/null
    let bit = level gt vh
    if (elevel gt vh) ne bit
      let error_bit_mismatches = error_bit_mismatches + 1
    end
    if count ge 7
      let bits = bits + 1
      let expected = abs(history[5] - history[6])
      if bit ne expected
        let errors = errors + 1
      end
    end
    let history[6] = history[5]
    let history[5] = history[4]
    let history[4] = history[3]
    let history[3] = history[2]
    let history[2] = history[1]
    let history[1] = history[0]
    let history[0] = bit
    let count = count + 1
    if (count ge 7) and (vecmax(history) eq 0)
      let errors = errors + 1
    end
  end
end
echo "errors = $&errors"
echo "bits = $&bits"
echo "error_bit_mismatches = $&error_bit_mismatches"

* supply currents over the checked words, the slicers and deserialisers together on vddd
meas tran ides avg i(vddd) from=$&tbegin to=$&tend > /dev/null
meas tran iclk avg i(vddc) from=$&tbegin to=$&tend > /dev/null
let latch_current_ma = -ides*1e3
let clk_buf_current_ma = -iclk*1e3
echo "latch_current_ma = $&latch_current_ma"
echo "clk_buf_current_ma = $&clk_buf_current_ma"
.endc
.end
