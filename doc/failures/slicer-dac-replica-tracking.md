# Slicer trim DAC from the replica alone

With the unit current taken only from the input-pair replica, scratch runs of slicer_dac_step printed 5.8 mV a step at tt, 2.9 mV at ss and 6.5 mV at ff. The replica's current halves at ss, where its gate follows the summer's lower output level, while the StrongARM's sensitivity to the DAC current changes much less, so the step fell with the current.

A fixed mirror of ibias now adds to the replica's current in the pmos diode that feeds the unit mirror, about 6 µA fixed and 10 µA from the replica at tt. The mix was set with the sign-off command itself, `signoff sim signoff/mesorx.toml slicer_dac_step --corner tt` (and ss, ff), which prints 3.9, 3.8 and 4.4 mV. A mix of two thirds fixed gave 3.25, 4.1 and 3.0 mV. The replica does not model the precharge phase, in which the continuous DAC current also lowers one integrating node, so the mix is an empirical fit.
