# Summer tails in triode at ss 125 C on the real bias

With stage 2 and the summers on `bias_gen`, `signoff sim signoff/mesorx.toml levels --corner ss` (long runs of 355 mV at the pads, code 0) put the stage 2 output at 0.967 V and the summer sources at 0.162 V, so the summer tails sat 58 mV below saturation. The same bench put the stage 2 output at 1.360 V and the summer output at 1.574 V at ff -40 C.

Both stages set their output level as vdd minus a tail current from the constant-gm bias times a `res_high_po` load. That current rises 5 % at ss 125 C and the loads rise about 19 %, while vdd falls 90 mV, and every change moves the level the same way. The benches of the first cut fed the summer from an ideal 1.22 V, so none showed it.

Stage 2 and the summer now hold their own output level with a common-mode loop. Two 40 kohm resistors sense the output level, a divider compares it with the Vgs of the cell's ibias diode, which the constant-gm current holds within about 25 mV over corners, and an error amplifier sets the tail gates, so the drop across the loads follows both vdd and the load resistor. The same bench now gives the stage 2 output 1.17 to 1.28 V, the summer output 1.33 to 1.42 V and the summer tails 117 to 276 mV of margin at tt, ss and ff at -40 and 125 C, and at ff 125 C with 1.71 V. The rows ctle_common_mode, summer_common_mode and summer_tail_headroom hold these figures.
