# Slicer benches on stand-in bias, drive and clock

slicer_tap and slicer_dac_step took the slicer's 25 µA from an ideal source, drove its inputs
from ideal sources through 300 Ω and clocked it with a chain of bench inverters in place of
clk_buf. clk_buf_tran and deser_tran loaded the clock buffer with slicers on ideal 25 µA
sources and ideal summer levels, and deser_tran drove the deserialisers from behavioural flops
through bench inverters. bias_gen gives 17.6 to 26.3 µA over the corners, the summer's output
is neither 300 Ω nor a fixed level, and clk_buf's edges are not those of the stand-in chain, so
none of those figures described the lane.

Every slicer bench now runs on the lane netlist from the pads: bias_gen with pd low, the CTLE
at boost code 0 from spice/ctle.spice, both summers, all four slicers, the four deserialisers
and the gearbox loads, clocked by clk_buf from the 800 MHz bench clock through 50 Ω. The bench
transmitter is DC-coupled at the termination's common mode. deser_tran sends PRBS7 from the
pads, so the deserialisers see the slicers' own outputs and timing.

The DAC's transfer moved the most. The same slicer netlist read these thresholds at +63 in a
scratch run with the old drive (300 Ω, bias_gen) and in slicer_dac_step on the lane:

| drive | tt | ss | ff |
|---|---|---|---|
| 300 Ω from ideal levels | 314 mV | 300 mV | 422 mV |
| the summer on the lane | 390 mV | 277 mV | 532 mV |

slicer_tap's settled output at ss and 125 °C read 361 ps on the old deck and 365 ps on the
lane, with its input set to 5 mV at the slicer from short transients at DC pad levels.
