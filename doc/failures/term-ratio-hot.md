# rx_term charge path ratio missed by 5.5 mV at ff 125 C

With a 200 um pfet_01v8_hvt switch to vdd and a 20 um nfet_01v8 switch to vss, sized so that the nmos on-resistance is twice the pmos one at tt, `signoff sim signoff/mesorx.toml vcm_settle --corner ff --at temp=125` gave vcm_settle_us equal to the 80 us hold time. The charge path held the pads 5.5 mV above the divider's 1.26 V, and the release added a further 5 mV for about a nanosecond.

The release kick went away with the weak charge_b driver described for the release kick, and the run then gave 43 us. The ratio error remained. The nmos on-resistance rises from 39 ohm at tt to 58 ohm at ff 125 C while the hvt pmos moves only from 19 to 21 ohm, so the 2/3 ratio of the charge path drifts. Both switches were doubled in width (400 um pmos, 40 um nmos), which brought the error before release down to 2.2 mV at ff 125 C.
