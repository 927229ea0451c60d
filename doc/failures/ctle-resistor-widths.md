# CTLE and summer resistors at widths the layout generator cannot draw

The first CTLE used `res_high_po` at 1, 2, 4 and 8 um wide, and the summer's source resistor was 0.28 um long. The kit's Magic generator draws the resistor only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, at least 0.5 um long, and LVS compares widths within 1 %, so neither block could be drawn to match its schematic.

Every resistor of both CTLE stages and the summer moved to a drawable width, and its length was set so that the value at tt, poly heads included, stays as it was. A head adds 345.8 ohm um over the width plus 0.156 um, so at 0.69 um it is about 410 ohm, and the short resistors of the RS bank came out near 0.65 um long at 5.73, 2.85, 1.41 and 0.69 um, which keeps the bank binary. The RD resistors and the stage 2 degeneration went to 0.69 um, which also lowers their stray capacitance, and the loads to 1.41 um (stage 2) and 2.85 um (summer).

`signoff sim signoff/mesorx.toml ctle_ac --corner CORNER` on the path of the boost rows then met all four boost rows at tt, ss and ff at -40 and 125 C with the code table unchanged.
