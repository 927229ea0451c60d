# Slicer reference resistor at an undrawable width

The resistor RREF, which sets the replica input device's gate 0.37 V below vdd, was drawn in
the schematic at 1 µm wide and 44 µm long. The kit's Magic generator draws res_high_po only at
0.35, 0.69, 1.41, 2.85 and 5.73 µm, and LVS compares widths within 1 %, so the slicer could not
have been laid out to match its schematic.

RREF is now 1.41 µm wide and 62.5 µm long. A scratch operating point at tt with the kit's
models gave 14.672 kΩ for both the old and the new size, so the replica and the DAC's unit
current are unchanged. Every res_high_po of the slicer, clk_buf and deser_1to4 now uses a
drawable width.
