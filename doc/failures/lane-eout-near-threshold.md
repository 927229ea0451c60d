# Error bits of ones near the error slicers' threshold

## Failure

`signoff sim signoff/mesorx.toml lane --corner tt` (schematic, commit d19286e) compared each error bit with its slicer's threshold on the characterised DAC curve at the trained trim, 105.07 mV for ee at code 25 and 100.18 mV for eo at code 24, reading the summer output 30 ps before the clock edge, with a margin of three times the stated noise (5.36 mV). All 69 zeros agreed. Of the ones, 6 in the even half and 7 in the odd half lay beyond the margin, and 3 odd ones, 6.0, 6.3 and 7.2 mV above the threshold, read zero. The rows lane_eout (3 against 0) and lane_eout_ones (6 against 8) were missed. Errors, bits and energy were those of the run before the check changed.

## Cause

The trained dLev puts most ones within a few millivolts of the threshold, and three effects of about that size decide them. Each was measured outside CI on the same codes at tt.

| Run | Result |
|---|---|
| The summer output of the ones from 30 ps before the clock edge to the edge, in the bench's waveforms | falls by 1.5 to 2.1 mV after a zero and 4.4 to 5.0 mV after a one in both halves, with a spread of under 1 mV. All three mismatches follow a one, and lie 1.1 to 1.2 mV above the threshold at the edge. |
| The error bits of the ones against the bit before | in the odd half, ones within 8 mV of the threshold read one 8 times in 14 after a zero and 2 times in 14 after a one, at mean levels of 1.5 and 4.4 mV above it |
| The slicer deck of slicer_dac_step, each slicer searched at codes 24 and 25 with the others at code 0, under the sign-off command's ngspice settings | de and ee within 0.8 mV of the curve. do and eo 7.2 and 7.0 mV above it at code 24 (107.3 and 107.2 mV), and 6.8 and 7.7 mV above it at code 25. do at codes 16 and 32 reads 67.3 and 148.4 mV, 8 and 5 % beyond the curve, and at code 8 31.4 mV, 1.4 mV below it. |
| The bench's transistor deck again with a largest step of 5 ps in place of 20 ps (779 CPU seconds) | the same data bits and latency, the ones' summer outputs near the threshold within 0.7 mV, and 20 of the 136 error bits changed. The check then found 2 mismatches and compared 7 ones in each half. |

The characterisation measures only the even data slicer's DAC curve and gives it to all four slicers, so the curve, the model and the check place the odd error slicer about 7 mV low at this code. The reading 30 ps before the edge, where the curve was measured with a steady input, misses the summer output's fall in the last 30 ps before the edge, which depends on the bit before. The error bits of ones within a few millivolts of the threshold are also not settled by the transient at a 20 ps step. None of the runs showed an error bit out of order or at no logic level.

## Fix

None yet, and the margin stays at three times the stated noise. The DAC curve of each slicer, or of one slicer of each half, in the characterisation, a summer output read nearer the clock edge with the curve measured there too, and a finer step around the clock edges in the lane's transient each address one of the causes above. The rows lane_eout and lane_eout_ones are pending with these figures.
