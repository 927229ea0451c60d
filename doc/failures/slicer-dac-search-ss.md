# Trim DAC search without a threshold at ss

The whole sign-off run on a clean clone, with the CTLE's low-frequency shelf and the standard-threshold clock receivers, stopped the lane bench at ss (125 °C, 1.71 V, high R and C) in its characterisation. The DAC search of `mesorx.slicer_dac` ended with "code 16: no threshold within 14 levels". Its log shows the pad level bisected down to steps of about 2 µV, with the even data slicer's input settling near 64.7 mV, while the search still found no bracket that it accepts. Before the shelf, slicer_dac_step at ss met every code and put code 16 at 69.0 mV.

This is not mended, and the cause is not yet found. The search, the slicer's decision near its threshold at this corner, and the shelf's lower gain at low frequency all need a look. Until then the lane, model and slicer_dac rows at ss stand in `signoff/pending` with this reason.
