# Error slicer threshold in the lane check

The first lane check took the error slicers' threshold as -4 mV times the trim code, with both error slicers at code -30, and so expected +120 mV. `signoff sim signoff/mesorx.toml lane --corner tt` printed 0 errors and 187 eout mismatches. Fitting a threshold to the same waveforms puts it at -147 mV. A set sign bit moves the threshold negative, so the check had the sign of the code reversed. At -147 mV, below every value of the summer output, the error bits were all ones and carried nothing to check.

The error slicers then ran at code +26, which slicer_dac_step puts near +100 mV, inside the upper level of the eye at tt. The check no longer assumes the DAC's step. It fits the threshold that best explains the error bits against the summer output at their own instants, prints it as eout_threshold_mv (128.9 mV at tt with code +26), and counts the bits that disagree with it. It refuses error bits that never change, since a level beyond every value would explain those with no mismatch. The fit leaves out the DAC's accuracy, which slicer_dac_step measures, and keeps the order and alignment of eout.

Once the fit refused constant bits, `signoff sim signoff/mesorx.toml lane --corner ff` stopped with that error. At ff the ones at the summer output span only 39 to 96 mV, so code +26 put the error slicers above every one, and the earlier ff run had passed its eout check on bits that never changed. At ss the ones span 96 to 187 mV, so no single code sits inside the one level at all three corners. The centring run now measures the mean one level of the centred eye and sets the error slicers' code to it at 4 mV a step, as dLev would. The lane runs at tt, ss and ff then chose codes 24, 35 and 17, fitted thresholds of 112.5, 173.6 and 87.2 mV, and found no mismatch.
