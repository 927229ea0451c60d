# Slicer precharge too weak at ss

With 1 µm precharge devices the slicer decided only one way at ss for inputs up to 10 mV, while the two input polarities gave equal timing at tt. A scratch transient showed the integrating nodes at 1.689 and 1.698 V at the end of the 585 ps low phase, 10 to 20 mV short of vdd and different on the two sides, depending on the previous decision.

At ss and 125 °C the precharge pmos has about 5 kΩ against some 20 fF, a time constant near 100 ps, and the tail node must charge through the input pair before the integrating nodes can finish. The residue is a memory of the last decision.

All four precharge devices are now 2 µm. The two input polarities then give the same timing at ss and 1 mV inputs decide correctly at tt and ss.
