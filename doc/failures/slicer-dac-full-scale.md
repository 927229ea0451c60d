# Slicer trim DAC does not reach full scale

The DAC current flows continuously, so during precharge it also pulls one integrating node below vdd through the precharge pmos. At high codes this drop makes the transfer expand. At tt slicer_dac_step prints ±62 mV at code 16 and ±160 mV at code 32, a scratch run of the same deck gave +350 mV at code 48, and at code 63 it found no threshold within ±700 mV, so the slicer makes the same decision for every input it will see. The plan's ±252 mV is reached near code 40 at tt, and at code 32 the ff corner is already at ±215 mV.

Reaching ±252 mV at 4 mV a step on this input pair takes about 1 mA of DAC current at full scale, because the pair's transconductance in evaluation is near 4.5 mS. The options are a smaller input pair, which costs the slow-corner timing (a 4/0.3 µm pair gave 438 ps to a settled output at ss in a scratch run), or a DAC current steered into the integrating node only during evaluation from a source that runs all the time, which costs static current. Neither is in the first cut. Until then the DAC codes must stay within about ±40, and the offset calibration and dLev ranges should be limited to match.
