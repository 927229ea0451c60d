clk_buf transient on the lane, four slicers and four deserialisers as its load

.include spice/ctle.spice
.include spice/rx_lane.spice

.param period=1.25n

* supplies, the clock buffer alone on vddc
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlow low 0 0

* bench clock, 800 MHz, 0.7 to 1.1 V a side behind 50 ohm
vckp ckp_src 0 pulse(0.7 1.1 0.2n 50p 50p 575p {period})
vckn ckn_src 0 pulse(1.1 0.7 0.2n 50p 50p 575p {period})
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* power-down until 1 ns, reset until 2 ns
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* bench transmitter in electrical idle, DC-coupled at the termination's common mode
vpadp rxp_open 0 {2*vdd/3}
vpadn rxn_open 0 {2*vdd/3}
rpadp rxp_open rxp 50
rpadn rxn_open rxn 50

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

.control
set num_threads=1
* KLU gave the default solver's figures at tt, ss and ff in about half of its time
option klu
save v(ckp) v(ckn) v(xlane.ck0) v(xlane.ck180) v(xlane.ckshift) v(xlane.ck400) v(clk_word) v(vddc) i(vddc)
tran 25p 45n

let vh = mean(v(vddc))/2
let period = 1.25n
let release = 2.025n
let t0 = 30n

* delay from the bench clock to each output
meas tran tckp when v(ckp)=$&vh rise=1 td=$&t0 > /dev/null
meas tran tckn when v(ckn)=$&vh rise=1 td=$&t0 > /dev/null
meas tran t0rise when v(xlane.ck0)=$&vh rise=1 td=$&tckp > /dev/null
meas tran t180fall when v(xlane.ck180)=$&vh fall=1 td=$&tckp > /dev/null
meas tran t0fall when v(xlane.ck0)=$&vh fall=1 td=$&tckn > /dev/null
meas tran t180rise when v(xlane.ck180)=$&vh rise=1 td=$&tckn > /dev/null
meas tran tshiftrise when v(xlane.ckshift)=$&vh rise=1 td=$&tckn > /dev/null
meas tran t400 when v(xlane.ck400)=$&vh cross=1 td=$&tckp > /dev/null
meas tran twordrise when v(clk_word)=$&vh rise=1 td=$&t0 > /dev/null
let tstart = twordrise - 1.25n
meas tran tlaunchrise when v(ckp)=$&vh rise=1 td=$&tstart > /dev/null
meas tran twordfall when v(clk_word)=$&vh fall=1 td=$&t0 > /dev/null
let tstart = twordfall - 1.25n
meas tran tlaunchfall when v(ckp)=$&vh rise=1 td=$&tstart > /dev/null
let ck0_delay_ps = (t0rise - tckp)*1e12
let ck180_delay_ps = (t180rise - tckn)*1e12
let ckshift_delay_ps = (tshiftrise - tckn)*1e12
let ck400_delay_ps = (t400 - tckp)*1e12
let clk_word_rise_delay_ps = (twordrise - tlaunchrise)*1e12
let clk_word_fall_delay_ps = (twordfall - tlaunchfall)*1e12
echo "ck0_delay_ps = $&ck0_delay_ps"
echo "ck180_delay_ps = $&ck180_delay_ps"
echo "ckshift_delay_ps = $&ckshift_delay_ps"
echo "ck400_delay_ps = $&ck400_delay_ps"
echo "clk_word_rise_delay_ps = $&clk_word_rise_delay_ps"
echo "clk_word_fall_delay_ps = $&clk_word_fall_delay_ps"

* duty cycle and skew of the two slicer phases
meas tran t0fallnext when v(xlane.ck0)=$&vh fall=1 td=$&t0rise > /dev/null
meas tran t180fallnext when v(xlane.ck180)=$&vh fall=1 td=$&t180rise > /dev/null
meas tran t180risenext when v(xlane.ck180)=$&vh rise=1 td=$&t0rise > /dev/null
let ck0_duty_error_ps = (t0fallnext - t0rise)*1e12 - 625
let ck180_duty_error_ps = (t180fallnext - t180rise)*1e12 - 625
let skew_rise_ps = (t180fall - t0rise)*1e12
let skew_fall_ps = (t180rise - t0fall)*1e12
let phase_error_ps = (t180risenext - t0rise)*1e12 - 625
echo "ck0_duty_error_ps = $&ck0_duty_error_ps"
echo "ck180_duty_error_ps = $&ck180_duty_error_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "phase_error_ps = $&phase_error_ps"

* edges, 20 to 80 percent
let vlo = 0.4*vh
let vhi = 1.6*vh
meas tran ta when v(xlane.ck0)=$&vlo rise=1 td=$&t0 > /dev/null
meas tran tb when v(xlane.ck0)=$&vhi rise=1 td=$&ta > /dev/null
let ck0_rise = tb - ta
meas tran ta when v(xlane.ck0)=$&vhi fall=1 td=$&t0 > /dev/null
meas tran tb when v(xlane.ck0)=$&vlo fall=1 td=$&ta > /dev/null
let ck0_fall = tb - ta
meas tran ta when v(xlane.ck180)=$&vlo rise=1 td=$&t0 > /dev/null
meas tran tb when v(xlane.ck180)=$&vhi rise=1 td=$&ta > /dev/null
let ck180_rise = tb - ta
meas tran ta when v(xlane.ck180)=$&vhi fall=1 td=$&t0 > /dev/null
meas tran tb when v(xlane.ck180)=$&vlo fall=1 td=$&ta > /dev/null
let ck180_fall = tb - ta
meas tran ta when v(clk_word)=$&vlo rise=1 td=$&t0 > /dev/null
meas tran tb when v(clk_word)=$&vhi rise=1 td=$&ta > /dev/null
let word_rise = tb - ta
meas tran ta when v(clk_word)=$&vhi fall=1 td=$&t0 > /dev/null
meas tran tb when v(clk_word)=$&vlo fall=1 td=$&ta > /dev/null
let word_fall = tb - ta
let ck0_rise_ps = ck0_rise*1e12
let ck0_fall_ps = ck0_fall*1e12
let ck180_rise_ps = ck180_rise*1e12
let ck180_fall_ps = ck180_fall*1e12
let clk_word_rise_ps = word_rise*1e12
let clk_word_fall_ps = word_fall*1e12
echo "ck0_rise_ps = $&ck0_rise_ps"
echo "ck0_fall_ps = $&ck0_fall_ps"
echo "ck180_rise_ps = $&ck180_rise_ps"
echo "ck180_fall_ps = $&ck180_fall_ps"
echo "clk_word_rise_ps = $&clk_word_rise_ps"
echo "clk_word_fall_ps = $&clk_word_fall_ps"

* supply current over eight cycles
meas tran iclk avg i(vddc) from=30n to=40n > /dev/null
let supply_current_ma = -iclk*1e3
echo "supply_current_ma = $&supply_current_ma"

* release, then every clk_word pulse to the end
* A failed measure keeps its old value, so the walk stops after a fixed count of pulses.
meas tran tfirst when v(clk_word)=$&vh rise=1 > /dev/null
let release_cycles = (tfirst - release)/period
echo "release_cycles = $&release_cycles"
let narrowest_high_ps = 1e6
let narrowest_low_ps = 1e6
let trise = tfirst
let pulses = 0
while (trise lt 40n) and (pulses lt 16)
  let pulses = pulses + 1
  meas tran tfall when v(clk_word)=$&vh fall=1 td=$&trise > /dev/null
  meas tran tnext when v(clk_word)=$&vh rise=1 td=$&tfall > /dev/null
  let high_ps = (tfall - trise)*1e12
  let low_ps = (tnext - tfall)*1e12
  if high_ps lt narrowest_high_ps
    let narrowest_high_ps = high_ps
  end
  if low_ps lt narrowest_low_ps
    let narrowest_low_ps = low_ps
  end
  let trise = tnext
end
echo "narrowest_high_ps = $&narrowest_high_ps"
echo "narrowest_low_ps = $&narrowest_low_ps"

* idle, the operating point at time zero has pd asserted and the clock stopped
op
let idle_current_ua = -i(vddc)*1e6
echo "idle_current_ua = $&idle_current_ua"
.endc
.end
