# Slicer pull-up drivers gave hysteresis at ff

With the direct-drive SR latch, scratch runs at ff and −40 °C with ±5 mV alternating inputs failed to follow the input, while 10 mV worked and the timing was the same for both polarities. The pull-up of the output that has to rise loads its latch node differently from the pull-up of the output that is already high, and at ff the latch nodes dwell near mid-rail long enough for that difference to decide. Shrinking the pull-up to 1.5 µm removed it but took the settled output at ff to 318 ps with 3 mV in, about 40 ps slower.

Each latch node now also carries a pmos of the pull-up's size with its source and drain tied to the output that the pull-up drives, which balances the two states. With the final slicer the alternating-input runs decide 1 mV at tt and ss and 3 mV at ff. At ff 2 mV still fails, so the hysteresis there is between 2 and 3 mV.
