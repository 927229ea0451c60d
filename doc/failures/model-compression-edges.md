# Long runs for the model's compression fit

The compression fit first drove long runs of ±355 mV straight onto the pads with 50 ps edges. At boost code 15 the fitted linear path then predicted ±1.38 V at the summer output, where the transistors gave -0.75 V, and the fit settled on c = 1.53 per volt with an rms error of 113 mV, at tt, 27 °C and 1.8 V. Such edges never reach the pad through the channel, whose loss takes most of their high-frequency content, so the fit described a signal the lane never sees.

The long runs are now joined by the channel's own step response, taken from the pulse response that the same characterisation computes. At code 15 the fit gives c = 0.75 per volt with an rms error of 3.2 mV, and at code 0 it finds no compression.
