# Metal 2 notches at via pads

Magic's DRC on stage 2 reported met2.2 spacing errors of under 0.06 um at several vias: at the
via2 on the 0.3 um idle and run tracks, and at the via that takes the tail gates up beside the
outer tail.

A 0.4 um via2 pad on a 0.3 um track, or a 0.32 um via1 pad at the end of a 0.26 um wire, leaves
a step that counts as a notch; and the tail gate's square via1 pad came within 0.115 um of the
outer tail's source strip.

Tracks that take a via2 are 0.4 um wide, a wire leaving a pad is as wide as the pad, and the
tail gate's via1 has its pads drawn 0.26 um tall, which keeps 0.145 um from the strip.
