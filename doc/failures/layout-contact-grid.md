# Contacts off the lambda grid

After the tie from the tail ring to the frame moved with the sense resistors, Magic's DRC on
stage 2 reported "Via1 width < 0.26um" on slivers 0.005 um tall at the top of every via on that
line, and after the first fix met2.2 notches 0.005 um wide where wires met those vias.

The line's height came from the resistor's length and fell on an odd multiple of 0.005 um. Magic
keeps a contact whole only on its 0.01 um lambda grid, and split the 0.26 um cut into a cut and a
sliver. The wires that met the vias were drawn from the unrounded height.

Every via's centre, and every pin centre that wires are drawn from, is now rounded to the
0.01 um grid in both scripts.
