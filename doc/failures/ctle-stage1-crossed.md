# Stage 1 level and headroom at the crossed corners

`python3 -m mesorx.crossed levels` ran the levels bench at the four crossed corners. The level loops held stage 2 at 1.18 to 1.28 V and the summers at 1.33 to 1.42 V, and the boost rows held at all four (`python3 -m mesorx.crossed ctle_ac`). Stage 1 did not keep the plan's window or its headroom:

| Corner | bias_gen output | Stage 1 level | Stage 1 tails | Stage 1 follower sinks | Stage 2 tails |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V, high R and C | 17.6 uA | 1.162 V | 158 mV | 213 mV | 220 mV |
| ff, 125 C, 1.71 V, low R and C | 36.7 uA | 1.106 V | 183 mV | 212 mV | 218 mV |
| ss, 125 C, 1.71 V, low R and C | 36.8 uA | 1.055 V | 90 mV | 67 mV | 95 mV |
| ff, -40 C, 1.89 V, high R and C | 17.9 uA | 1.374 V | 360 mV | 506 mV | 453 mV |

The margins are Vds above Vdsat with long runs of 355 mV at the pads. The constant-gm current goes as the inverse square of the `res_high_po` resistance, so low resistors with hot transistors raise it by 47 %, and the stage 1 tails, followers and loads all take their current from it. The stage 1 level is vdd minus the load's source-gate voltage plus the follower's gate-source voltage, so it follows the supply one for one and the load current as well.

This is not mended in the cell. A level loop for stage 1 like the one of stage 2 cannot act on the tail current without moving the stage's gain and boost, and a loop that injects current beside the active-inductor load would change the load's transconductance and so the boost of every code at every corner. Either needs the code table chosen again. The row stage1_common_mode_crossed keeps the case at ff 125 C with 1.71 V, and stays pending.
