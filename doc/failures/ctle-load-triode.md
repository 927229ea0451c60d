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
