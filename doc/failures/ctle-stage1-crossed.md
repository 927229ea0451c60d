# Stage 1 level and headroom at the crossed corners

`python3 -m mesorx.crossed levels` ran the levels bench at the four crossed corners. The level loops held stage 2 at 1.18 to 1.28 V and the summers at 1.33 to 1.42 V, and the boost rows held at all four (`python3 -m mesorx.crossed ctle_ac`). Stage 1 did not keep the plan's window or its headroom:

| Corner | bias_gen output | Stage 1 level | Stage 1 tails | Stage 1 follower sinks | Stage 2 tails |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V, high R and C | 17.6 uA | 1.162 V | 158 mV | 213 mV | 220 mV |
| ff, 125 C, 1.71 V, low R and C | 36.7 uA | 1.106 V | 183 mV | 212 mV | 218 mV |
| ss, 125 C, 1.71 V, low R and C | 36.8 uA | 1.055 V | 90 mV | 67 mV | 95 mV |
| ff, -40 C, 1.89 V, high R and C | 17.9 uA | 1.374 V | 360 mV | 506 mV | 453 mV |

The margins are Vds above Vdsat with long runs of 355 mV at the pads. The constant-gm current goes as the inverse square of the `res_high_po` resistance, so low resistors with hot transistors raise it by 47 %, and the stage 1 tails, followers and loads all take their current from it. The stage 1 level is vdd minus the load's source-gate voltage plus the follower's gate-source voltage, so it follows the supply one for one and the load current as well.

The cell is not mended. Two attempts were made, and neither is in the cell. The row stage1_common_mode_crossed keeps the case at ff 125 C with 1.71 V, and stays pending.

## Attempt 1, a level loop through a shift resistor

The follower source fed the load gate through 20 kohm, bypassed by 1 pF so that the gate path is unchanged at the boost frequencies. A 25 uA PMOS source and an NMOS sink at the gate end of the resistor set its drop, and an error amplifier like the one of stage 2 drove the sink. It compared a 40 kohm divider of the outputs with the ibias diode's Vgs and had the same pd detector. The follower sinks moved to the follower source, above the drop, and the bias diode, tails and follower sinks went from L 0.35 to 0.25 um.

This was run only in scratch copies of the levels decks written by `signoff sim signoff/mesorx.toml levels --corner tt,ss,ff` and by `signoff sim build/crossed/mesorx.toml levels --corner ss_low_rc,ff_high_rc,ff_hot_low` (the configuration that `python3 -m mesorx.crossed` writes), with the stage 1 netlist edited and the loop's sinks added to the sink group. Figures are from the schematic.

| Point | Stage 1 level | Stage 1 tails | Follower sinks | Loop sinks | ctle swing on long runs |
|---|---|---|---|---|---|
| tt, -40 C | 1.256 V | 266 mV | 332 mV | not read | 170.5 mV (154.6 before) |
| ff, 125 C | 1.209 V | 314 mV | 325 mV | not read | 150.2 mV (131.3 before) |
| ff, 125 C, 1.71 V, low R and C | 1.189 V | 215 mV | 302 mV | 247 mV | 138.7 mV (132.7 before) |
| ss, 125 C, 1.71 V, low R and C | 1.234 V | 125 mV | 233 mV | 51 mV | 152.9 mV (156.6 before) |
| ff, -40 C, 1.89 V, high R and C | 1.232 V | 365 mV | 386 mV | not read | 160.4 mV (147.9 before) |

The level stayed between 1.189 and 1.262 V at all nine points (tt, ss and ff at both temperature ends and the three crossed corners), and the tails and the follower sinks kept 125 mV or more. Two faults remained. The loop's sinks sit at the load gate, which at ss 125 C with low R and C falls to 0.20 V once the level is held at 1.23 V, because the triode load then needs more source-gate voltage. With long runs they kept 51 mV. The ctle's swing on long runs also rose, by up to 1.2 dB at ff 125 C, so every boost would fall by about as much. Part of the rise comes from the load's new operating point, and part from the output conductance of the loop's current sources, which shunts the gate through the 20 kohm at low frequencies and so lowers the load's transconductance there. A first version of the same loop with 0.35 um sinks and a 0.5 um PMOS source held the same level and gave 178.5 mV at tt -40 C. The loop's stability and wake were not simulated. The attempt was not taken into the cell.

## Attempt 2, shorter tails and follower sinks

The bias diode, the tails and the follower sinks went from L 0.35 to 0.25 um, and the follower sinks from 4.5 to 3.7 um wide, so that their Vdsat falls while the stage 1 level at ff -40 C stays under 1.3 V. The cell was run with `signoff sim signoff/mesorx.toml levels --corner tt,ss,ff`, `python3 -m mesorx.crossed levels` and `signoff sim signoff/mesorx.toml ctle_ac --corner tt` (then ss and ff), on the schematic.

| Corner | Stage 1 level | Stage 1 tails | Stage 1 follower sinks |
|---|---|---|---|
| ss, -40 C, 1.71 V, high R and C | 1.166 V | 173 mV | 232 mV |
| ff, 125 C, 1.71 V, low R and C | 1.102 V | 210 mV | 251 mV |
| ss, 125 C, 1.71 V, low R and C | 1.052 V | 118 mV | 109 mV |
| ff, -40 C, 1.89 V, high R and C | 1.374 V | 373 mV | 518 mV |

The margins at ss 125 C with low R and C met the plan's 100 mV, and the locked levels rows held (stage 1 from 1.166 to 1.298 V). The level was unchanged at the crossed corners. The boost rows did not hold. boost_h2_ends fell from 1.891 to 0.776 mV at tt 125 C and from 1.301 to 0.204 mV at ff 125 C, against 1 mV, and boost_high fell by 0.6 to 0.8 dB at the three corners (11.27 dB at ff 125 C). The shorter tails have a lower output resistance beside the RS bank, and the ctle's swing on long runs rose from 154.6 to 163.8 mV at tt -40 C in a scratch run of the same change. The attempt was reverted.

## What binds

With the stage 1 level at 1.15 V or more at ss 125 C with low R and C, the load gate sits near 0.2 V and falls further on long runs, so no sink at that node keeps 100 mV above Vdsat, whichever loop sets the level. The gate rises only with less load current at that corner, which a bias that does not follow the resistor corner would give, or with a wider load. Both move the load's transconductance and gate capacitance, and so the boost of every code, and boost_h2_ends at ff 125 C keeps only 0.3 mV over its limit today. Neither was tried here.
