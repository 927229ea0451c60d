# Threshold search refused a slicer's overlapping decisions

## Failure

`signoff sim signoff/mesorx.toml slicer_trim --corner tt` on the deck with the deserialisers' input inverters as the slicers' load failed 2 of its 20 mismatch samples. In sample 2 the odd data slicer read a zero at an input of −14.42 mV and a one at −15.88 mV ("do gave a zero 1.46 mV above a one at its input"). In sample 4 the even data slicer read zeros at 39.28 and 40.11 mV and then a one at 38.55 mV (1.56 mV). The other 18 samples passed, with offsets of 3.29 to 9.23 mV.

## Cause

A slicer's decisions at one code repeat to about 1.5 mV at its input, and the search refused any zero more than its 1 mV tolerance above a one. The readings of the passing sign-off run on the whole lane show the same spread. Grouped by slicer and by the set of trim codes in force, its 20 samples held zeros up to 1.47 mV above a one, outside the searches' own brackets. The new deck also draws other mismatch samples, because the deserialisers' devices no longer take their share of the random draws, and two of these met the overlap inside a search. The overlaps came on the first decision after a step down of the pad level, with the input still falling by 1.5 to 3.4 mV a period. The cause inside the slicer was not found.

## Fix

`shared_thresholds` takes a spread, 2 mV, up to which a zero may lie above a one. Such an overlap ends that slicer's search at its middle, and a larger one still fails the bench. slicer_trim and the DAC search pass it (the DAC search the larger of the spread and its tolerance). A test replays sample 4's readings of de and ee, and refuses them with the old limit and ends at 39.33 mV with the spread. With the spread, `signoff sim signoff/mesorx.toml slicer_trim --corner tt --samples 4` passed all four samples, 8.27 mV for sample 2 and 2.46 mV for sample 4.
