# Slicer trim DAC range and monotonic transfer

The DAC current flows all the time. During precharge it passes through the precharge pmos and
holds one integrating node below vdd. Late in evaluation the integrating node falls to 0 V and
the cascode conducts backwards, so the summed unit drains fall with it and are charged again
from the integrating node in the next precharge. Both leave that node low when evaluation
starts, and both grow faster than the current, so the transfer expands. Where the precharge
device can no longer restore the node in 625 ps the threshold runs away: the first DAC read
62 mV at code 16, 160 mV at 32 and 350 mV at 48 at tt, and no threshold within ±700 mV at 63,
beyond anything the summer can deliver.

The plan needs the DAC to reach, from code 0, the largest one level at the summer output
(175 mV, at ss) with three sigma of the path's offset, that is 262 mV on the positive side and
87 mV on the negative side, at every corner, with every measured code in order. Three designs
were tried, each measured at 17 codes in scratch runs with the slicer driven from 300 Ω and
biased from bias_gen (threshold at +63 and −63 shown):

| attempt | tt | ss | ff |
|---|---|---|---|
| 4 µm precharge, current raised 1.45 times | +272 mV | +265 mV | +394 mV |
| as above, cascode gate raised by a 0.42/2.5 µm diode | | +328 mV | +531 mV |
| as above, by a 0.42/8 µm diode | | +525 mV | above +900 mV |
| 8 µm precharge, bit switches 0.42 µm a unit | +314 mV | +300 mV | +422 mV |

The first design met the range only because its unit drains sat near 0.2 V at ss, which
squeezed the current at high codes. Its bit switches were 0.42 µm for one, two and four units
alike, so under that squeeze bits 0 to 2 gave more than their share: with 6 µm precharge
devices a precharge-phase probe at ss read 110 µA at code 8 against 143 µA at code 16. Raising the cascode gate lifted the
squeeze and the expansion came back, worst at ff.

The kept design has 8 µm precharge devices, which hold the node against the current, and bit
switches of 0.42 µm a unit, so that every unit sees the same drop and the current stays binary
whatever squeezes it. slicer_dac_step on the whole lane (`signoff sim signoff/mesorx.toml
slicer_dac_step --corner tt`, and ss, ff) measures the threshold at 17 codes:

| figure | tt | ss | ff |
|---|---|---|---|
| threshold at +63 over code 0 | 390 mV | 277 mV | 532 mV |
| threshold at code 0 over −63 | 391 mV | 278 mV | 529 mV |
| step near zero (codes −8 to +8) | 4.18 mV | 5.09 mV | 4.38 mV |
| monotonic at all 17 codes | 1 | 1 | 1 |

The transfer is still not linear: at ff the last eight codes add 111 mV against 35 mV for the
first eight. The logic and the model work in codes, and the model reads the measured curve.
The margin at ss, 15 mV over the 262 mV needed, is the smallest of the three corners.
