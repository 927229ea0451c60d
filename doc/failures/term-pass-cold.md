# rx_term pass switch too weak at ss -40 C

With a 200/0.15 um pfet_01v8 pass switch, `signoff sim signoff/mesorx.toml vcm_settle --corner ss --at temp=-40` gave vcm_settle_us of 358 us. At release the pads were still 24 mV below their final 1.14 V, and the slow divider took over from there.

At ss and -40 C the pass device has a source of only 1.14 V against its grounded gate, and its on-resistance is 172 ohm. The nmos pass is off near the end, with 0.6 V of gate drive. The pass switch was changed to a 200/0.35 um pfet_01v8_lvt, 46 ohm in the same conditions, and the same run then settled in 59 us.

The lower threshold moves the pass turn-off to a higher charge_b, closer to the point where the divider nmos opens. At ff 125 C the divider nmos then opened while the lvt pass still conducted a little, and the pads moved 5.6 mV from their final value after release (`signoff sim signoff/mesorx.toml vcm_settle --corner ff --at temp=125`, figure vcm_release_mv). The inverter that drives the divider nmos was given a high threshold and a slow fall (2 um pmos, 0.42/2 um nmos), which keeps the divider closed until the pass is off and brought the figure to 4.0 mV.
