vcm settle after power-up, with and without the fast-charge path
.param ramp=10u hold=80u

* supply ramp
vsupfast vddfast 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsupslow vddslow 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* charge high from power-up for hold, then low
vcharge charge 0 dc 0 pwl(0 0 {ramp} {vdd} {hold} {vdd} {hold+1n} 0)

* bench transmitters in electrical idle, channel as wiring
* The transmitter idles at 0 V on both sides, so the discharged coupling capacitors start the pads at 0 V.
vtxfast txfast 0 0
rtxpfast txfast txpfast 50
rtxnfast txfast txnfast 50
cacpfast txpfast padpfast 10n
cacnfast txnfast padnfast 10n
vtxslow txslow 0 0
rtxpslow txslow txpslow 50
rtxnslow txslow txnslow 50
cacpslow txpslow padpslow 10n
cacnslow txnslow padnslow 10n

* receiver with the charge path
xesdfast padpfast padnfast vddfast 0 rx_esd
* pad metal estimate, the same 100 fF a side as the lane level
cpadpfast padpfast 0 100f
cpadnfast padnfast 0 100f
xtermfast padpfast padnfast vcmfast charge vddfast 0 rx_term

* receiver with charge held low
xesdslow padpslow padnslow vddslow 0 rx_esd
cpadpslow padpslow 0 100f
cpadnslow padnslow 0 100f
xtermslow padpslow padnslow vcmslow 0 vddslow 0 rx_term

.control
set num_threads=1

* final level with the capacitors charged
op
let vcm_final = (v(padpslow) + v(padnslow)) / 2
let divider_ua = -i(vsupslow) * 1e6
echo "vcm_final = $&vcm_final"
echo "divider_ua = $&divider_ua"
set final = $&vcm_final

* uic starts every capacitor discharged
tran 100n 3m uic
let cmfast = (v(padpfast) + v(padnfast)) / 2
let cmslow = (v(padpslow) + v(padnslow)) / 2
let lastfast = vecmax(time * (abs(cmfast - $final) gt 0.01))
let lastslow = vecmax(time * (abs(cmslow - $final) gt 0.01))
let vcm_settle_us = lastfast * 1e6
let vcm_settle_slow_us = lastslow * 1e6
let runend = vecmax(time) - 1u

* A common mode still out of the window at the end of the run prints no figure, so the check fails.
if lastfast < runend
  echo "vcm_settle_us = $&vcm_settle_us"
else
  echo "common mode with charge not settled within the run"
end
if lastslow < runend
  echo "vcm_settle_slow_us = $&vcm_settle_slow_us"
else
  echo "common mode without charge not settled within the run"
end

let released = (time gt 20u) * (v(charge) lt 0.1)
let vcm_release_mv = vecmax(abs(cmfast - $final) * released) * 1e3
echo "vcm_release_mv = $&vcm_release_mv"
meas tran vcm_slow_100us find cmslow at=100u
let charge_current = (i(vsupslow) - i(vsupfast)) * 1e3
meas tran charge_ma find charge_current at=70u
.endc
.end
