# CTLE output levels at the slow and fast corners

`signoff sim signoff/mesorx.toml ctle_tran --corner ss --at temp=125` (and the same at ss -40 C, ff -40 C and ff 125 C) prints the output levels of both stages at the operating point. The stage 2 output, which the summers take, sits at 1.006 V at ss 125 C, 1.073 V at ss -40 C, 1.367 V at ff -40 C and 1.318 V at ff 125 C, against 1.15 to 1.3 V. The stage 1 output sits at 1.076 V at ss -40 C and 1.420 V at ff 125 C, also outside 1.15 to 1.3 V. At tt both are inside (1.245 V and 1.192 V).

The stage 2 level is vdd minus the tail current times the load resistor. The benches feed each stage a fixed 25 uA, so the 90 mV of supply change and the corner spread of res_high_po reach the output unreduced. The stage 1 level is vdd minus the load's source-gate voltage plus the follower's gate-source voltage, which follows the supply one for one and the difference between the PMOS and NMOS thresholds over temperature.

This first cut was left as it is. Two fixes are open: deriving the stage 2 tail current from a replica of the load resistor so that the drop tracks vdd, and trimming the stage 1 level with the follower current. Both need the real bias_gen current over corners, which the benches do not use yet.

The stage 2 level is now held by a common-mode loop in the cell (see the note on the summer tails in triode), and `signoff sim signoff/mesorx.toml levels --corner CORNER --at temp=-40,125` on bias_gen gives 1.17 to 1.28 V at tt, ss and ff. The stage 1 level still follows the supply one for one. On bias_gen it sits at 1.16 to 1.30 V at the three corners and both temperature ends, inside the range by 10 mV at ss -40 C, but at ff 125 C with 1.71 V it is 1.108 V (row stage1_common_mode_crossed, pending). Stage 2 and the summers keep their margins there, because the level loop holds the stage 2 output at 1.18 V.
