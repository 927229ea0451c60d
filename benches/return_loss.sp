differential return loss at the pads, 10 MHz to 800 MHz, stage 1 on bias_gen as the load

.include spice/ctle.spice
.include benches/rx_path.spice

vsup vdd 0 {vdd}
vclock clk 0 {vdd}
vlow low 0 0

* differential port, 100 ohm
vportp portp 0 dc 0 ac 0.5
vportn portn 0 dc 0 ac 0.5 180
rportp portp blockp 50
rportn portn blockn 50
* Block the port's DC with 1 uF so that the pads keep their own common mode. Its reactance is under 0.02 ohm in the band.
cblockp blockp padp 1u
cblockn blockn padn 1u

* pads, clamps and termination loaded by the ctle at code 0 with the whole path behind it on
* bias_gen; the input capacitance moves by under 2 fF over the codes
xpath padp padn ctlep ctlen sume_p sume_n sumo_p sumo_n clk
+ low low low low low low low low low low low low low low low low
+ do_q do_qb de_q de_qb de_q de_qb do_q do_qb vdd vdd vdd 0 rx_path

.control
set num_threads=1
ac dec 200 10meg 800meg
let reflection = 2 * (v(padp) - v(padn)) - 1
let loss = -db(reflection)
let rl_db = vecmin(loss)
echo "rl_db = $&rl_db"
let current = (v(portp) - v(blockp)) / 50
let admittance = current / v(padp)
let cin = imag(admittance) / (2 * pi * frequency) * 1e15
let rin = 1 / real(admittance)
let last = length(frequency) - 1
let cin_pad_ff = cin[last]
let rterm_ohm = rin[0]
echo "cin_pad_ff = $&cin_pad_ff"
echo "rterm_ohm = $&rterm_ohm"
.endc
.end
