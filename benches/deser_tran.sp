deser_1to4 transient, PRBS7 timed as the slicers drive it, clocked by clk_buf

.param period=1.25n
* The launch delays put the driven nets about 100 and 400 ps after ck0 at tt, the slicer's
* clock to q at ff and at ss, and every corner runs both so setup and hold each meet their worst.
.param early=15p late=315p

* supplies, the deserialisers alone on vdes
vclk vddc 0 {vdd}
vdes vddd 0 {vdd}
vload vddl 0 {vdd}

* bench clock, 800 MHz, 0.7 to 1.1 V a side behind 50 ohm
vckp ckp_src 0 pulse(0.7 1.1 0.2n 50p 50p 575p {period})
vckn ckn_src 0 pulse(1.1 0.7 0.2n 50p 50p 575p {period})
rckp ckp_src ckp 50
rckn ckn_src ckn 50
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

xclk ckp ckn pd rst ck0 ck180 ckshift ck400 clk_word vddc 0 clk_buf

* slicers as the clock load, inputs held
vsump sump 0 1.37
vsumn sumn 0 1.35
ibde vddl ibde 25u
ibee vddl ibee 25u
ibdo vddl ibdo 25u
ibeo vddl ibeo 25u
xde sump sumn ck0 de_q de_qb ibde 0 0 0 0 0 0 0 vddl 0 slicer
xee sump sumn ck0 ee_q ee_qb ibee 0 0 0 0 0 0 0 vddl 0 slicer
xdo sump sumn ck180 do_q do_qb ibdo 0 0 0 0 0 0 0 vddl 0 slicer
xeo sump sumn ck180 eo_q eo_qb ibeo 0 0 0 0 0 0 0 vddl 0 slicer

* PRBS7 two bits a ck0 cycle, the even bit in r1 and the odd one in r0
aclock [ck0 ck180] [ck0_d ck180_d] clock_adc
.model clock_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ar0 n0 ck0_d null null r0 r0_b seed_flop
ar1 n1 ck0_d null null r1 r1_b prbs_flop
ar2 r0 ck0_d null null r2 r2_b prbs_flop
ar3 r1 ck0_d null null r3 r3_b prbs_flop
ar4 r2 ck0_d null null r4 r4_b prbs_flop
ar5 r3 ck0_d null null r5 r5_b prbs_flop
ar6 r4 ck0_d null null r6 r6_b prbs_flop
ax0 [r4 r5] n0 prbs_xor
ax1 [r5 r6] n1 prbs_xor
.model prbs_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model seed_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model prbs_xor d_xor(rise_delay=1p fall_delay=1p)

* slicer-like launch
* The odd launch takes r2 on ck180 because the register has moved on by then, so each
* launched pair is r1 then r0 as they stood before the same ck0 edge.
alee r1 ck0_d null null even_early_l even_early_n early_flop
aloe r2 ck180_d null null odd_early_l odd_early_n early_flop
alel r1 ck0_d null null even_late_l even_late_n late_flop
alol r2 ck180_d null null odd_late_l odd_late_n late_flop
.model early_flop d_dff(clk_delay={early} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model late_flop d_dff(clk_delay={late} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
adrive [even_early_n odd_early_n even_late_n odd_late_n] [ee_in oe_in el_in ol_in] drive_dac
.model drive_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

* CMOS drivers like the slicer's latch output
vdrv vdrv 0 {vdd}
.subckt driver a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
xdee ee_in d_even_early vdrv 0 driver
xdoe oe_in d_odd_early vdrv 0 driver
xdel el_in d_even_late vdrv 0 driver
xdol ol_in d_odd_late vdrv 0 driver
* estimated tap pair load and wire on each slicer output
cdee d_even_early 0 20f
cdoe d_odd_early 0 20f
cdel d_even_late 0 20f
cdol d_odd_late 0 20f

* deserialisers, even data captured on ck180 and odd data on ck0
xeven_early d_even_early ck180 ckshift clk_word ee0 ee1 ee2 ee3 vddd 0 deser_1to4
xodd_early d_odd_early ck0 ckshift clk_word oe0 oe1 oe2 oe3 vddd 0 deser_1to4
xeven_late d_even_late ck180 ckshift clk_word el0 el1 el2 el3 vddd 0 deser_1to4
xodd_late d_odd_late ck0 ckshift clk_word ol0 ol1 ol2 ol3 vddd 0 deser_1to4

* estimated wire and a standard-cell flop input on every output
cee0 ee0 0 25f
cee1 ee1 0 25f
cee2 ee2 0 25f
cee3 ee3 0 25f
coe0 oe0 0 25f
coe1 oe1 0 25f
coe2 oe2 0 25f
coe3 oe3 0 25f
cel0 el0 0 25f
cel1 el1 0 25f
cel2 el2 0 25f
cel3 el3 0 25f
col0 ol0 0 25f
col1 ol1 0 25f
col2 ol2 0 25f
col3 ol3 0 25f

* estimated wire on the clocks and the gearbox clock tree on clk_word
cwck0 ck0 0 50f
cwck180 ck180 0 50f
cwckshift ckshift 0 50f
cwck400 ck400 0 20f
cwword clk_word 0 50f
cgearbox clk_word 0 30f

.control
set num_threads=1
tran 25p 120n

let vh = mean(v(vddd))/2
let period = 1.25n
let tbegin = 30n
let tend = 112n

* slicer-like clock to data, measured on the driven nets
set launched = ( d_even_early d_even_late )
let clock_to_data = vector(2)
let i = 1
while i le 2
  set net = $launched[$&i]
  let tnext = tbegin
  let found = 0
  while found eq 0
    meas tran tck when v(ck0)=$&vh rise=1 td=$&tnext > /dev/null
    meas tran tdata when v($net)=$&vh cross=1 td=$&tck > /dev/null
    let tnext = tck + 0.1n
    if tdata - tck lt 1n
      let found = 1
    end
  end
  let clock_to_data[i - 1] = (tdata - tck)*1e12
  let i = i + 1
end
let clock_to_data_early_ps = clock_to_data[0]
let clock_to_data_late_ps = clock_to_data[1]
echo "clock_to_data_early_ps = $&clock_to_data_early_ps"
echo "clock_to_data_late_ps = $&clock_to_data_late_ps"

* setup and hold at each capture, data against the clock pin that captures it
let setup_capture_ps = 1e6
let hold_capture_ps = 1e6
let setup_transfer_ps = 1e6
let hold_transfer_ps = 1e6
let setup_load_ps = 1e6
let hold_load_ps = 1e6
let word_delay_min_ps = 1e6
let word_delay_max_ps = 0
set instances = ( even_early odd_early even_late odd_late )
set clocks = ( ck180 ck0 ck180 ck0 )
set outputs = ( ee oe el ol )
let i = 1
while i le 4
  set inst = $instances[$&i]
  set clock = $clocks[$&i]
  set out = $outputs[$&i]
  let i = i + 1

  * first stage, data pin against ck
  set node = d_$inst
  let tnext = tbegin
  while tnext lt tend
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
  set node = x{$inst}.captured
  let tnext = tbegin
  while tnext lt tend
    meas tran tc when v(ckshift)=$&vh rise=1 td=$&tnext > /dev/null
    let tnext = tc + 0.1n
    let twin = tc - period
    meas tran low min v($node) from=$&twin to=$&tc > /dev/null
    meas tran high max v($node) from=$&twin to=$&tc > /dev/null
    if (low lt vh) and (high gt vh)
      meas tran tb when v($node)=$&vh cross=1 td=$&twin > /dev/null
      let margin = (tc - tb)*1e12
      if margin lt setup_transfer_ps
        let setup_transfer_ps = margin
      end
    end
    let twin = tc + period
    meas tran low min v($node) from=$&tc to=$&twin > /dev/null
    meas tran high max v($node) from=$&tc to=$&twin > /dev/null
    if (low lt vh) and (high gt vh)
      meas tran ta when v($node)=$&vh cross=1 td=$&tc > /dev/null
      let margin = (ta - tc)*1e12
      if margin lt hold_transfer_ps
        let hold_transfer_ps = margin
      end
    end
  end

  * word register, shift register against the falling edge of clk_word
  let tnext = tbegin
  while tnext lt tend
    meas tran tc when v(clk_word)=$&vh fall=1 td=$&tnext > /dev/null
    let tnext = tc + 0.1n
    foreach stage 0 1 2 3
      set node = x{$inst}.shift$stage
      let twin = tc - period
      meas tran low min v($node) from=$&twin to=$&tc > /dev/null
      meas tran high max v($node) from=$&twin to=$&tc > /dev/null
      if (low lt vh) and (high gt vh)
        meas tran tb when v($node)=$&vh cross=1 td=$&twin > /dev/null
        let margin = (tc - tb)*1e12
        if margin lt setup_load_ps
          let setup_load_ps = margin
        end
      end
      let twin = tc + period
      meas tran low min v($node) from=$&tc to=$&twin > /dev/null
      meas tran high max v($node) from=$&tc to=$&twin > /dev/null
      if (low lt vh) and (high gt vh)
        meas tran ta when v($node)=$&vh cross=1 td=$&tc > /dev/null
        let margin = (ta - tc)*1e12
        if margin lt hold_load_ps
          let hold_load_ps = margin
        end
      end
      set node = $out$stage
      let twin = tc + 2.5n
      meas tran low min v($node) from=$&tc to=$&twin > /dev/null
      meas tran high max v($node) from=$&tc to=$&twin > /dev/null
      if (low lt vh) and (high gt vh)
        meas tran tq when v($node)=$&vh cross=1 td=$&tc > /dev/null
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
end
echo "setup_capture_ps = $&setup_capture_ps"
echo "hold_capture_ps = $&hold_capture_ps"
echo "setup_transfer_ps = $&setup_transfer_ps"
echo "hold_transfer_ps = $&hold_transfer_ps"
echo "setup_load_ps = $&setup_load_ps"
echo "hold_load_ps = $&hold_load_ps"
echo "word_delay_min_ps = $&word_delay_min_ps"
echo "word_delay_max_ps = $&word_delay_max_ps"

* words as the gearbox takes them, on the rising edge of clk_word, checked
* against the PRBS7 recurrence with dout[0] the oldest bit
let errors = 0
let bits = 0
foreach group e l
  let history = vector(7)*0
  let count = 0
  let tnext = tbegin
  while tnext lt tend
    meas tran tw when v(clk_word)=$&vh rise=1 td=$&tnext > /dev/null
    let tnext = tw + 0.1n
    foreach stage 0 1 2 3
      foreach half e o
        meas tran level find v($half$group$stage) at=$&tw > /dev/null
        let bit = level gt vh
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
  end
end
echo "errors = $&errors"
echo "bits = $&bits"

* supply currents over the checked words
meas tran ides avg i(vdes) from=$&tbegin to=$&tend > /dev/null
meas tran iclk avg i(vclk) from=$&tbegin to=$&tend > /dev/null
let deser_current_ma = -ides*1e3
let clk_buf_current_ma = -iclk*1e3
echo "deser_current_ma = $&deser_current_ma"
echo "clk_buf_current_ma = $&clk_buf_current_ma"
.endc
.end
