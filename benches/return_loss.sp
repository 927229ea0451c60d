differential return loss at the pads, 10 MHz to 800 MHz
vsup vdd 0 {vdd}

* differential port, 100 ohm
vportp portp 0 dc 0 ac 0.5
vportn portn 0 dc 0 ac 0.5 180
rportp portp blockp 50
rportn portn blockn 50
* Block the port's DC with 1 uF so that the pads keep their own common mode. Its reactance is under 0.02 ohm in the band.
cblockp blockp padp 1u
cblockn blockn padn 1u

* pad, clamp and termination
xesd padp padn vdd 0 rx_esd
* pad metal estimate, the same 100 fF a side as the lane level
cpadp padp 0 100f
cpadn padn 0 100f
xterm padp padn vcm 0 vdd 0 rx_term

* wire to the ctle, estimate
cwirep padp 0 20f
cwiren padn 0 20f

* Load each pad with 30 fF, an estimated ctle stage 1 input pair, until its schematic can be instantiated here.
cctlep padp 0 30f
cctlen padn 0 30f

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
