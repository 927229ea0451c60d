# CTLE load PMOS in triode when hot

The stage 1 load PMOS was first reported in triode at every corner, from `signoff sim signoff/mesorx.toml ctle_tran --corner tt`, which read margin_load_mv of -125 mV at tt, and from the levels bench, which read about -240 mV at ss and ff at -40 C. Both benches then took the margin as vdsat - vds and so printed the negative of the better side's margin (see the note on the PMOS margin read with the wrong sign). The load was in saturation on that side by those amounts.

## The figure read again

With the margin taken as vds - vdsat, the worst over both sides and both polarities of long runs of 355 mV at the pads, the levels bench at code 0 on the cell as it stood gave these figures on the schematic (`signoff sim signoff/mesorx.toml levels --corner tt`, then ss and ff).

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 168.8 mV | -65.1 mV |
| ss | 165.0 mV | -67.9 mV |
| ff | 179.0 mV | -45.1 mV |

The load is saturated cold and in triode hot, and the worst case is ss 125 C, where one side keeps vds 0.401 V against vdsat 0.468 V. Its vdsat rises from about 0.2 V cold to 0.5 V hot at the same bias, while its vds, the supply less the output level, does not. The hand analysis of the first version of this note, that the load saturates only when the follower's Vgs is below the PMOS threshold, took vdsat as the whole overdrive. The kit's model gives vdsat near 0.8 of the overdrive hot and well under half of it cold.

## Earlier attempts judged again

The attempts below were first judged on the inverted figure, each against the cell's -125 mV at tt. They were run again here on the levels bench at code 0 with the margin taken as vds - vdsat, in scratch copies of the stage 1 netlist, on the schematic, at tt, ss and ff at -40 and 125 C. The margin is the worst at 125 C, where every one is lowest, and the level is stage 1's output level over the six points.

| Attempt | Load margin at 125 C, tt, ss, ff | Load margin at -40 C | Stage 1 level |
|---|---|---|---|
| Cell as it stood | -65.1, -67.9, -45.1 mV | 165 to 179 mV | 1.162 to 1.296 V |
| 40 um followers, 12 um load | -58.6, -53.2, -44.6 mV | 178 to 181 mV | 1.181 to 1.324 V |
| 40 um followers, 14 um load | -78.8, -69.7, -64.3 mV | 167 to 173 mV | 1.215 to 1.371 V |
| lvt followers of the same size | 34.9, 30.7, 51.4 mV | 263 to 271 mV | 1.070 to 1.205 V |
| lvt followers and a 20 um load | -38.9, -33.5, -38.9 mV | 231 to 234 mV | 1.208 to 1.439 V |

The first version of this note found the lvt followers worse than the cell. On the true figure they were the only attempt that put the load in saturation at every corner, though 69 mV short of the plan's 100 mV at ss 125 C, and they took the level to 1.07 V at ss -40 C, below the 1.15 V that stage 2 needs. That second fault still rules them out alone. A wider load raises the level as much as it lowers vdsat, so it gains nothing at a given level, and the 20 um load also cut the CTLE's swing on long runs from 148 to 98 mV at tt, as first found. The 40 um followers are first given here as one point of the range that was tried.

## Attempts on the true figure

The rule is 100 mV of vds - vdsat at ss 125 C with long runs. The load's vds is the supply less stage 1's output level, so at a given level the only free term is vdsat, which falls only as the load's current density falls. Single-device operating points at 0.5 mA and 0.5 V of vds gave the load's vdsat at ss 125 C as 0.52 V at 10 um, 0.40 V at 18 um, 0.37 V at 22 um and 0.35 V at 26 um (nf of one finger for each 5 um, L 0.15 um). Meeting the rule with the level near 1.2 V takes a load of about 18 um or more, and a wider load raises the level by the drop in its source-gate voltage unless the follower's gate-source voltage falls as much.

Three attempts were run in scratch copies of the stage 1 netlist, Attempts 1 and 3 at the topology of tag ctle-topology on the levels bench with its code loop cut to code 0, and Attempt 2 on the cell before that topology on the whole levels bench, on the schematic at tt, ss and ff at -40 and 125 C (`signoff sim` with a scratch configuration that points the library at the edited netlists). The level range is stage 1's output level over those six points, against the window of 1.15 to 1.3 V.

| Attempt | Load margin at 125 C, tt, ss, ff | Load margin at -40 C | Stage 1 level |
|---|---|---|---|
| Cell at 5a3d4d6, every code | -61.5, -64.3, -41.5 mV | 168 to 181 mV | 1.162 to 1.296 V |
| 1. 18 um load, lvt follower of 40 um at 45 uA | 38.9, 46.9, 37.5 mV | 280 to 285 mV | 1.143 to 1.343 V |
| 2. 24 um pfet_01v8_hvt load, lvt follower of 20 um at 90 uA | 146.4, 142.1, 218.9 mV | 361 to 378 mV | 1.106 to 1.273 V |
| 3. 18 um pfet_01v8_hvt load, nfet_01v8 follower of 20 um at 90 uA | 76.9, 65.6, 211.5 mV | 267 to 313 mV | 1.103 to 1.288 V |

Attempt 1 widened the load and lowered the follower's gate-source voltage both with an lvt device and with a quarter of the current density. The load gained 110 mV at ss 125 C but stayed 53 mV short, and the level rose by 45 to 70 mV between -40 and 125 C at each process corner, because the wider load's source-gate voltage falls faster with temperature than the follower's gate-source voltage. Its range, 200 mV, is wider than the window. Runs at 22 and 26 um with the same follower gave 33.9 and 23.2 mV at ss 125 C with levels up to 1.404 and 1.450 V.

Attempt 2 used the high-threshold PMOS so that a wide load keeps a large source-gate voltage, with an lvt follower to hold the level. It met the rule at every corner and temperature end, with 142 mV at ss 125 C, but the level spread over 167 mV and fell to 1.106 V at ss -40 C, because the two thresholds move apart with process and temperature. The kit's fast corner for pfet_01v8_hvt also moved with the number of fingers (at ff -40 C, 0.5 mA and 0.5 V, a source-gate voltage of 1.40 V at 22 um against 1.44 V at 30 um), which no drawn size could rely on.

Attempt 3 kept the plain follower with a narrower high-threshold load, to keep the thresholds' tracking of the cell. The margin was 65.6 mV at ss 125 C, 34 mV short, and the level fell to 1.103 V at ff -40 C and to 0.946 V at ff 125 C with 1.71 V.

None is in the cell. The load keeps 10/0.15 um with the nfet_01v8 follower, and the rule stays unmet at 125 C. The worst figure on the schematic, over every row of the code table, both sides and both polarities of long runs, is -64.3 mV at ss 125 C (code 5, `signoff sim signoff/mesorx.toml levels --corner ss` at 5a3d4d6), with -61.5 mV at tt 125 C and -41.5 mV at ff 125 C. The load keeps 168 mV or more at -40 C. As for the level at the crossed corners, only a loop that sets the follower's level shift against a reference, so that a wider load does not move the level, leaves room to meet both the rule and the window.
