# Summer output common mode above its range at ff

`signoff sim signoff/mesorx.toml summer_ac --corner ff` prints an output common mode of 1.58 V, above the 1.3 to 1.45 V that the plan gives. At tt it is 1.45 V and at ss 1.30 V.

The loads are res_high_po, which the ff corner runs 15 % low, the supply is 90 mV high, and the bench feeds a fixed 25 µA, so the drop across the loads falls from 0.35 V to 0.31 V while vdd rises. The window of 1.3 to 1.45 V is narrower than this spread, so the drop was centred to keep ss at 1.30 V.

This is not fixed in the first cut. The StrongARM input pair still decides 5 mV at 1.55 V in scratch runs at ff, so the high level costs only the pair's headroom to its tail. A bias current from bias_gen that rises with supply, or a common-mode loop on the loads, would hold the level. It stays listed until the bias block's current at ff is known.

The summer now holds its output level with the same common-mode loop as stage 2, against 1.73 times the Vgs of its ibias diode. `signoff sim signoff/mesorx.toml levels --corner CORNER --at temp=-40,125` gives 1.33 to 1.42 V at tt, ss and ff, and 1.33 V at ff 125 C with 1.71 V (rows summer_common_mode and summer_common_mode_crossed).
