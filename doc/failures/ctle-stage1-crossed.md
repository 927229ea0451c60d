# Stage 1 level and headroom at the crossed corners

`python3 -m mesorx.crossed levels` ran the levels bench at the four crossed corners. The level loops held stage 2 at 1.18 to 1.28 V and the summers at 1.33 to 1.42 V, and the boost rows held at all four (`python3 -m mesorx.crossed ctle_ac`). Stage 1 did not keep the plan's window or its headroom:

| Corner | bias_gen output | Stage 1 level | Stage 1 tails | Stage 1 follower sinks | Stage 2 tails |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V, high R and C | 17.6 uA | 1.162 V | 158 mV | 213 mV | 220 mV |
| ff, 125 C, 1.71 V, low R and C | 36.7 uA | 1.106 V | 183 mV | 212 mV | 218 mV |
| ss, 125 C, 1.71 V, low R and C | 36.8 uA | 1.055 V | 90 mV | 67 mV | 95 mV |
| ff, -40 C, 1.89 V, high R and C | 17.9 uA | 1.374 V | 360 mV | 506 mV | 453 mV |

The margins are Vds above Vdsat with long runs of 355 mV at the pads. The constant-gm current goes as the inverse square of the `res_high_po` resistance, so low resistors with hot transistors raise it by 47 %, and the stage 1 tails, followers and loads all take their current from it. The stage 1 level is vdd minus the load's source-gate voltage plus the follower's gate-source voltage, so it follows the supply one for one and the load current as well.

The cell is not mended. Three attempts were made, and none is in the cell. The row stage1_common_mode_crossed keeps the case at ff 125 C with 1.71 V, and stays pending.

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

## Attempt 3, a wider load with an lvt follower

A short hand analysis came first. The level is vdd minus the load's source-gate voltage plus the follower's gate-source voltage, and the follower sink's Vds is the load gate, the level minus the follower's gate-source voltage. The locked corners pair slow transistors with high resistors, whose constant-gm current is lower and lifts the level, and fast transistors with low resistors, whose higher current lowers it, so the resistor term narrows the spread between ss at -40 C (12 mV above 1.15 V) and ff at -40 C (4 mV under 1.3 V). Without it both ends would move outward, so a bias that does not follow the resistor corner was not tried. A wider load lowers its source-gate voltage most where its overdrive is largest, at the hot corners with high current, so it lifts the gate and the level more hot than cold. A scratch run with a 14 um load lifted the level by 150 mV at ss 125 C with low R and C and by 87 mV at ff -40 C. An lvt follower, whose gate-source voltage is lower, then brings the level down by about 90 mV at every corner while the gate stays near where the load puts it.

The load PMOS went from 10 to 12 um and the follower from a 20/0.15 um nfet_01v8 to an 8/0.15 um nfet_01v8_lvt (four fingers), chosen in scratch runs of the levels deck against 10 and 14 um loads and 6, 10 and 20 um lvt followers. The follower is lvt for the slow corner alone, where its sink needs the higher gate. For these runs the levels and ctle_tran benches read the follower's margin from the lvt model. The cell was then run on the schematic with `signoff sim signoff/mesorx.toml levels --corner tt` (then ss and ff), `python3 -m mesorx.crossed levels`, `signoff sim signoff/mesorx.toml ctle_ac --corner tt` (then ss and ff), `signoff sim signoff/mesorx.toml ctle_tran --corner tt` and `python3 -m mesorx.crossed ctle_ac`.

| Corner | Stage 1 level | Stage 1 tails | Stage 1 follower sinks | Stage 2 tails |
|---|---|---|---|---|
| ss, -40 C, 1.71 V, high R and C | 1.169 V (1.162 V before) | 157 mV | 265 mV | 234 mV |
| ff, 125 C, 1.71 V, low R and C | 1.115 V (1.106 V) | 183 mV | 304 mV | 230 mV |
| ss, 125 C, 1.71 V, low R and C | 1.117 V (1.055 V) | 91 mV (89 mV) | 157 mV (69 mV) | 159 mV (96 mV) |
| ff, -40 C, 1.89 V, high R and C | 1.351 V (1.374 V) | 358 mV | 564 mV | 437 mV |

At the locked corners stage 1 sat at 1.235 and 1.269 V at tt (-40 and 125 C), 1.169 and 1.217 V at ss and 1.283 and 1.285 V at ff, and every other levels row held. The boost rows all held. In the table below the figures in parentheses are those of the cell before the change, at ff from the same command run on it here, and at tt and ss from the sign-off run at ff6ad22 and, for boost_h2_ends at tt, from the runs of Attempt 2, all on the same cell and bench.

| Boost figure | tt | ss | ff |
|---|---|---|---|
| Boost at code 0, -40 and 125 C | 1.78, 2.43 dB (1.70, 2.25 dB before) | 2.81, 3.43 dB (2.75, 3.25 dB) | 0.99, 1.80 dB (0.89, 1.64 dB) |
| Boost at code 15, -40 and 125 C | 14.45, 14.26 dB (14.32, 14.03 dB) | 16.43, 16.08 dB (16.31, 15.84 dB) | 12.41, 12.28 dB (12.27, 12.08 dB) |
| Largest and smallest boost step | 1.19, 0.49 dB | 1.37, 0.48 dB | 1.13, 0.48 dB |
| boost_h2_ends, the smaller of -40 and 125 C | 1.745 mV at 125 C (1.891 mV) | 3.179 mV at 125 C | 1.249 mV at 125 C (1.301 mV) |
| h1 either side of the h2 crossing | 4.5 to 10.2 mV | -0.1 to 5.6 mV | 6.7 to 13.0 mV |
| DC gain at code 0, -40 and 125 C | -8.21, -8.93 dB | -8.27, -9.00 dB | -7.98, -8.66 dB (-7.28, -8.15 dB) |

At the four crossed corners (`python3 -m mesorx.crossed ctle_ac`) the boost at code 0 was 1.44 to 2.81 dB, at code 15 12.10 to 16.43 dB, its steps 0.45 to 1.44 dB, and h2 at the summer fell through zero once, between codes 9 and 12, with h1 there from 0.0 to 12.0 mV. The smallest h2 at an end of the code table was 0.86 mV at ff 125 C with 1.71 V (0.93 mV before), 1.26 mV at ss 125 C with low R and C, 2.16 mV at ff -40 C with high R and C and 3.31 mV at ss -40 C. No row holds these cases.

The follower sinks at ss 125 C with low R and C now keep 157 mV, and the stage 2 tails there 159 mV. Three faults remain. The level at ff 125 C with 1.71 V rose only from 1.106 to 1.115 V, because ff 125 C at 1.89 V rose to 1.285 V and has no more room. The level at ss 125 C with low R and C is 1.117 V and at ff -40 C with high R and C 1.351 V, both still outside 1.15 to 1.3 V. The stage 1 tails at ss 125 C with low R and C keep 91 mV, because their Vds is the pad common mode less the pair's gate-source voltage at that corner's current, which the load does not set. The change also lowered the DC gain at code 0 by 0.5 to 0.7 dB at ff and the swing on long runs at the ctle output from 154.6 to 137.7 mV at tt -40 C, and boost_h2_ends at ff 125 C fell by 0.05 mV. `signoff sim signoff/mesorx.toml ctle_tran --corner tt` put the stage 1 load 149 mV short of saturation, against 125 mV before. The lane, model, slicer_trim and slicer_dac_step benches were not run on this cell. The attempt was not taken into the cell. It met the rule at the follower sinks and the stage 2 tails, but not the level, and it moved the load further into triode and lowered the DC gain and the long-run swing, which the lane and model benches would have to be run again to judge.

## What binds

The stage 1 level is set from vdd: vdd minus the load's source-gate voltage plus the follower's gate-source voltage, with nothing tied to vss but the tails' output conductance. At ff 125 C it moved 170 mV for the 180 mV between 1.71 and 1.89 V, in the cell before Attempt 3 (1.106 and 1.276 V) and after it (1.115 and 1.285 V). The window is 150 mV wide, so stage1_common_mode_crossed at 1.71 V and stage1_common_mode at 1.89 V can't both be met by any size of load, follower or tail, nor by a bias current, which does not depend on the supply. Only a loop that holds the level against a reference from vss, as in Attempt 1, can meet both, and it must keep the boost of every code. The same holds between ss at -40 C and 1.71 V and ff at -40 C and 1.89 V with high R and C (1.169 and 1.351 V after Attempt 3).

The follower sinks sit at the load gate, the level minus the follower's gate-source voltage. With the nfet_01v8 follower and the level held at 1.15 V or more at ss 125 C with low R and C, the gate was near 0.2 V. An lvt follower lifts it by its lower gate-source voltage, and in Attempt 3 the sinks there kept 157 mV at a level of 1.117 V. A loop like that of Attempt 1 could start from that gate, which was not simulated. The stage 1 tails at that corner keep 91 mV whatever the load, because their Vds is the pad common mode less the pair's gate-source voltage at the corner's current. Less current there, or a wider pair or tails, would raise it, and each moves the boost of every code, where boost_h2_ends at ff 125 C keeps 0.3 mV over its limit (0.25 mV with Attempt 3).

## The load margin judged again

The load margins quoted above were read as vdsat - vds, the negative of the better side's margin (see the note on the PMOS margin read with the wrong sign). Attempts 2 and 3 were run again on the levels bench at code 0 with the margin taken as vds - vdsat, the worst over both sides and both polarities of long runs, in scratch copies of the stage 1 netlist, on the schematic at tt, ss and ff at -40 and 125 C. Attempt 1 was not run again.

| Cell | Load margin at 125 C, tt, ss, ff | Load margin at -40 C |
|---|---|---|
| Cell as it stood | -65.1, -67.9, -45.1 mV | 165 to 179 mV |
| Attempt 2, shorter tails and follower sinks | -54.2, -56.2, -35.5 mV | 169 to 181 mV |
| Attempt 3, a wider load with an lvt follower | -46.5, -57.1, -12.0 mV | 195 to 219 mV |

The 149 mV that ctle_tran gave for Attempt 3 at tt was the better side's margin, in saturation, against 125 mV before, so Attempt 3 moved the load out of triode, not further into it. On the true figure it is still in triode at 125 C, by 57 mV at ss. That reason for leaving Attempt 3 out of the cell was wrong, and the others stand: the level at the crossed corners, the lower DC gain at ff and the smaller swing on long runs. Attempt 2 changed the load's margin by about 10 mV and was left out for the boost rows, which does not change. Attempt 1 held the level at 1.23 V by pulling the load gate down, to 0.20 V at ss 125 C with low R and C, which raises the load's vdsat while its vds stays at the supply less the level, so it can only have moved the load further into triode there. The note on the load PMOS in triode when hot has the figures of the cell.
