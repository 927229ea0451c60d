# CTLE code 0 with RS shorted

Code 0 was first built as planned, with the whole RS bank shorted by its switches. A scratch AC run of the first cut at tt, 27 C, gave a CTLE DC gain of +9.2 dB at code 0 and -0.6 dB with every RS section switched in, against the window of -10 to -6 dB.

With RS shorted, the stage 1 pair is degenerated only by the switch on-resistance, and its 7 to 9 mS a side works into a load of about 0.6 kohm. The pair's overdrive is fixed near 0.1 V by the 1.2 V input level and the source level that the tails need, so it cannot be made weaker without losing the tails' headroom.

A fixed floor of 2 x 1 kohm now stays between the sources at every code, and rs = 0 shorts only the switched sections. Code 0 is still the lowest boost (RS at its floor, CS off, peaking off, lowest RD). The final cell was checked once more with the floor replaced by a short in a scratch copy of the two benches at tt: code 0 then had +4.5 dB of DC gain and carried long runs of +-355 mV at the pad as 1.10 V peak to peak at the stage 2 output, against -7.3 dB and 0.31 V with the floor.
