# negative_tap trained a tap of 0 on the CTLE with its low-frequency shelf

The logic bench's case negative_tap gives every pulse response an inverted echo one unit interval later, so that the trained first post-cursor is negative and the signed tap must go below zero (DR2). With an echo of a tenth of the pulse, a run of the logic bench (`signoff sim signoff/mesorx.toml logic`, tt, schematic netlist, the measured DAC) after the CTLE gained its low-frequency shelf printed failures = 1. The case missed because the trained tap was 0, not negative, while its 20,000 bits were error-free.

Before the shelf the boost loop ran to code 15 and over-peaked, so h1 was far below zero on any channel and the tap sat at −31 whether or not the echo was there (see the note on the boost and tap held at their rails). With the shelf, the boost settles where h2 crosses zero and h1 is 5 to 12 mV above zero at tt. A tenth of the 142 mV main cursor, 14 mV, then leaves h1 within a tap step or two of zero, and a tap of 0 is the right answer for that channel.

The echo is now a quarter of the pulse, which takes about 35 mV off h1, so the trained h1 is well below zero and the tap must go negative for the case to pass. The logic was not changed.
