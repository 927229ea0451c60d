# CTLE stage 2 peaking: one pair, and an output level that moved with peak

The first peaking stage was one cross-coupled pair of 2/0.15 um with a single 35 fF capacitor between its sources and a tail of 25, 50 or 75 uA chosen by peak. A scratch AC run at tt, 27 C, with 1.1 kohm loads gave steps of +1.7, +0.2 and -0.1 dB at 800 MHz for peak = 1, 2 and 3, and the output level fell from 1.26 V to 1.19 V at peak = 3.

Below the frequency gm/2Cx the pair acts as a negative capacitance of 2Cx, which does not depend on its current, so the boost stopped growing once the first unit was on. The pair's current also flows in the load resistors, and 75 uA in 1.1 kohm moves the output by more than 80 mV.

Each peak bit now switches its own pair and capacitor (1/0.25 um with 20 fF, and 2/0.25 um with 40 fF), so the negative capacitance grows with the code. When a bit is low, an equal dummy current is drawn from the outputs through a mirror and switch, so the output level no longer depends on peak. The steps are now 0.9, 1.0 and 1.2 dB at tt.
