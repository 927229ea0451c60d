# PMOS margin read with the wrong sign

The levels and ctle_tran benches took the stage 1 load PMOS margin as vdsat - vds, on the belief that ngspice reports a PMOS's vds and vdsat as negative numbers. It reports both as positive. The figure they printed was therefore the negative of the margin, and because each bench keeps the lowest figure over both sides and both polarities of a long run, it was the negative of the better side's margin. A load in saturation on its better side read as a load in triode, and the worse side was never seen.

On the cell at f58e209 the load keeps, at tt 27 C at rest, vds 0.514 V against vdsat 0.414 V, 100 mV in saturation, and 67 mV on the worse side of a long run. At ss 125 C and 1.71 V it keeps vds 0.489 V against vdsat 0.518 V at rest, and on the worse side of a long run vds 0.401 V against vdsat 0.468 V, 68 mV into triode. These come from operating points of the levels deck at code 0 on the schematic, written by `signoff sim signoff/mesorx.toml levels --corner tt --at temp=27` and `--corner ss`.

Both benches now take every margin as vds - vdsat, for NMOS and PMOS alike. The bench pmos_margin holds the sign with two PMOS of 10/0.15 um, one with 0.7 V across it at 1.1 V of source-gate voltage and one with 50 mV across it and its gate at vss. The rows pmos_margin_saturated and pmos_margin_triode hold the first between 100 and 700 mV and the second between -1000 and -200 mV at every corner and both temperature ends. `signoff sim signoff/mesorx.toml pmos_margin --corner tt` (then ss and ff) gave 181 to 528 mV and -721 to -486 mV on the schematic. With the sign swapped both rows fail.
