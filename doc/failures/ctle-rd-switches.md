# CTLE RD switches against their string and the load gate

The plan asks that each RD setting that the code table uses keep its switches under a tenth of the whole RD string at ss 125 C with long runs, and that the switches add under a fifth of the load PMOS's cgg to its gate. The levels bench now prints both for every rd setting in the table, the worst over codes, sides and both polarities of long runs. The capacitance is that of the switch devices on the string's inner nodes (junction, overlap and channel), leaving out the follower source, which the follower drives.

## Switch type

The string sits at the follower source, 0.3 V at ss -40 C to 0.6 V at ff -40 C. The topology at tag ctle-topology put transmission gates there. At ss 125 C the nmos half of a 2/0.15 um gate conducted 1.08 mS and the pmos half 0.24 uS, so the pmos halves were removed and each switch is one nmos.

## Sizes and figures

The rd0 switch is 2/0.15 um and shorts the 2.9 kohm segment. The rd1 switch is 6/0.15 um in two fingers and shorts the 9.9 kohm segment. A single 5 um finger was tried first and read 359 ohm at ff 125 C against 351 ohm for 4.5 um, because the kit's model bins change at 5 um, so rd1's share at ff 125 C rose from 10.2 to 10.5 %. The fixed 0.54 kohm sits next to the load gate. The larger rd1 switch moved code 5's boost at ss -40 C up by 0.5 dB, past code 6, a step of -0.18 dB in `signoff sim signoff/mesorx.toml ctle_ac --corner ss`, so the code table was chosen again from a sweep of the changed cell.

| rd setting | Switches on | Share of the string | Capacitance on inner nodes | Over the load's cgg |
|---|---|---|---|---|
| 0 | both | 56 to 70 % | 14.4 to 17.0 fF | 1.42 to 1.72 |
| 1 | rd1's | 4.7 to 8.1 % | 14.0 to 16.5 fF | 1.38 to 1.67 |
| 2 | rd0's | 4.7 to 8.4 % | 9.1 to 11.6 fF | 0.90 to 1.16 |

The figures come from `signoff sim signoff/mesorx.toml levels --corner tt` (then ss and ff) on the schematic at 5a3d4d6, over -40 and 125 C and ff and tt at 125 C with 1.71 V. The code table uses settings 0, 1 and 2. The load's cgg is 9.8 to 10.2 fF. Settings 1 and 2 meet the share rule at every corner and temperature end. Setting 0 does not, and no setting meets the capacitance rule.

## Why both rules cannot hold

Code 0 needs the lowest RD, setting 0 with both switches on. The sweep of every bank setting gave code 0 with setting 1 instead a boost of 5.91 dB at ss 125 C against the 5 dB of boost_low. With both switches on and the 0.54 kohm fixed resistor, a tenth needs each switch near 30 ohm, about 60 um of nmos with some 70 fF on each terminal, and those nodes sit behind the 2.9 and 9.9 kohm segments in the higher settings. The capacitance rule allows 2 fF, under the junctions of one 2 um switch. A 0.42 um switch would carry about 1 fF and 4.4 kohm at ss 125 C, more than the whole string of setting 0.

The rows rd_switch_share and rd_switch_capacitance hold the figures and stay pending. Meeting them needs a larger load gate capacitance or a lowest RD that needs no switch, and either moves the boost of every code.
