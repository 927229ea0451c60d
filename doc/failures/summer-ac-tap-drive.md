# summer_ac read the tap from slicers of undefined state

The first summer_ac on the whole path drove the measured summer's tap pair from the other half's data slicer, as the lane does. The slicers are held in evaluation, and each operating point chose their latch state anew from the summer outputs, which the tap itself moves. The tap steps came out negative at some corners, positive at others and zero at tt 125 C and ff -40 C, where the latch sat balanced and the tap pair was off.

The measured summer's tap is now driven by two inverters of the slicer's output stage size, held at a previous decision of one, while the other summer keeps its slicer. The tap step is then -1.4 to -2.6 mV a code and -42 to -65 mV at full scale at every corner, with the same sign throughout.
