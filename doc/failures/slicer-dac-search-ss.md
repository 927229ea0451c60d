# Trim DAC search without a threshold at ss

The whole sign-off run on a clean clone, with the CTLE's low-frequency shelf and the standard-threshold clock receivers, stopped the lane bench at ss (125 °C, 1.71 V, high R and C) in its characterisation. The DAC search of `mesorx.slicer_dac` ended with "code 16: no threshold within 14 levels". The model bench stopped the same way at code −8, once at tt and once at ss. Before the shelf, slicer_dac_step at ss met every code and put code 16 at 69.0 mV.

## Cause

The search bisected the pad level and kept its bracket in pad levels. With the shelf, a step at the pads overshoots at the summer and settles over several clock periods, about 1.8 ns at a time at ss. In the failing run the first reading of code 16, 110 mV of pad above code 8, read 66.46 mV at the slicer and a one. Every later level lay a few microvolts below that one, and each read a zero with the input creeping up to 64.70 mV. The pad bracket closed to 2 µV while the bracket at the slicer stayed 1.77 mV wide, so the search could never end.

Two more effects came out while the search was mended. After a pad step of 1.5 V between codes +63 and −8, the first decision disagreed with the input read 30 ps before it, as the summer was still moving several millivolts a period. At ss and 125 °C a slicer with its input within microvolts of its threshold was once still between the rails 0.55 ns after its edge, which the deck took for a fault.

## Fix

The bracket is now kept at the slicer input, from the highest input that read a zero to the lowest that read a one. The next level is aimed at the middle of that bracket from the latest reading, through the pad gain that `slicer_dac` measures at its start. A fitted gain was tried first and failed a test with an overshooting input, because the first readings after a large step carry the overshoot. After a pad step of more than 0.5 V, a decision is read again at the next edge until the input differs by at most 0.25 mV from its value one period before, and any decision is read again while the slicer is still between the rails, up to three more edges. A first version checked the input after every step, which nearly doubled the readings, as the comparison with the period before took in the step itself. The steps between neighbouring codes, 130 to 240 mV at the pads, overshoot by about 2 mV at the slicer, which the bracket at the input allows for. Tests with an overshooting and compressing input, in both directions of the first guess, and with a stand-in session, cover each part.

The first whole sign-off run with this search then failed slicer_trim in one of its 20 samples (sample 8, "slicers do, eo: no threshold within 14 levels"). There the shared search bracketed the odd data and error slicers 6 mV apart. Each level was aimed from the latest reading, which lay at the other slicer's bracket, and every jump between the two missed its target by a share of the jump, so neither bracket closed. The next level is now aimed from the later of the bracket's own two readings, and a test with two slicers apart covers it.

`signoff sim signoff/mesorx.toml slicer_dac_step --corner ss` then met every code on the schematic, with a reach of 277.6 mV positive and 276.8 mV negative, and at tt with the low-threshold clock receivers 353.3 and 352.2 mV.
