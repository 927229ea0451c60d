# rx_term charge release kicked the pads by 24 mV

The first charge path was a 2/3 vdd divider of 500 and 1000 ohm with a pmos switch to vdd and an nmos switch to vss, its tap tied straight to vcm, and a minimum inverter driving the pmos gate. The vcm_settle bench at tt (`signoff sim signoff/mesorx.toml vcm_settle --corner tt`) gave vcm_settle_us equal to the 80 us hold time. The pad common mode was within 1 mV of its final value before release, then jumped 24 mV for about 2 ns when charge fell.

The nmos switch opened about 1 ns before the pmos switch, whose gate was slowed by its own 1 pF. For that time only the upper half of the divider drove vcm, about 1 mA into the 50 ohm that the centre tap sees in common mode through the pads and the transmitter. A four times stronger inverter and a pmos switch with less gate area (pfet_01v8_hvt in place of a 0.3 um pfet_01v8) still left a 20 mV kick, because the two switches cannot be made to open together across corners.

The divider tap now reaches vcm through a pass switch (pmos and nmos) that opens before either divider switch. The pmos pass and the divider pmos share charge_b, and the pass turns off first because its source sits at 1.2 V. The divider nmos is driven through a second inverter with a high threshold and a slow fall, so it opens after the pass. The inverter that drives charge_b was made weak (0.5/1 um) so that the pass gate edge takes about 90 ns and couples well under 1 mV into vcm. The kick after the change is 0.4 mV at tt.
