# Turn-on time of the model

The wake bench first took the turn-on time as the last moment at which any single-ended summer output lay more than 5 mV from its final value, and gave 116 ns at tt, 27 °C and 1.8 V over a run of 150 ns. The summers' common mode falls from 1.80 V to 1.49 V in the first 50 ns and then creeps by a further 24 mV to 140 ns, while their differential output is within 5 mV of its final value after 28 ns. The slicers decide on the difference, so the single-ended figure held the model's outputs invalid for far longer than the lane needs.

The turn-on time is now the time until both summers' differential outputs stay within 5 mV of their final values and their common modes within 50 mV, measured over an 80 ns run. It is 38.6 ns at the same point.

The summers' output level loops added later settle more slowly after pd falls, and the 80 ns run ended the characterisation at tt with the summers not yet settled. The run now lasts 300 ns, and the turn-on time at tt, 27 °C and 1.8 V is 95.8 ns (`signoff sim build/model/mesorx.toml model_point --corner tt`).
