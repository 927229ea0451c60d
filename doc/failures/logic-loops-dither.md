# Adaptation loops stepped between the codes either side of their optimum

Each loop stepped whenever its window sum passed its threshold. The thresholds were well under half of one code's effect on the sum, so a loop whose optimum lay between two codes stepped between them at nearly every update, and boost moved h1 with every step. In the logic bench at tt, boost, the tap and dLev all stepped at every training window. A wider dead band would hold a loop still, but the code where it stops would then depend on the side it came from, which for boost moves the tap by several steps (the design review's DR49).

In scratch runs of the closed-loop testbench at the first point of each corner's wake step, which held boost at each code for 60 µs with the other loops running and summed 16 windows of the recorded decisions, the boost sums over a training window either side of the h2 crossing were +444 and −72 at tt (codes 10 and 11), +139 and −369 at ss (9 and 10), and +432 and −27 at ff (11 and 12), against a threshold of 128. The dLev sums at tt were +509 and −392 (24 and 25) against 64.

A loop now steps back toward the code it came from only when its sum passes the sum that took it away from there, or when every product of the window agrees. It settles on the nearer of the two codes either side of its optimum from either side and holds there. After a boost step, boost waits until the tap has had a window without a ramp. The logic bench case boost_above, which wakes with boost one code above the fresh equilibrium, failed on the logic before the change with boost still at 11 against the fresh 10 at 50 µs after wake. It passes now. `tests/rtl/rx_adapt_test.sv` checks that boost settles on the same code from above and from below with no step in its last 20 windows; the logic before the change stepped boost at each of those windows.

The logic bench case unequal_error_offsets had expected between 0.3 and 0.7 of each half's ones above its error threshold, which a dithering dLev met as an average over two codes. A dLev that holds one code can sit up to half a code's change of that share from one half, and on the case's cubic DAC one code moves it from 0.52 to below 0.01. The case now checks that each dLev holds the code whose share is nearest one half among it and its two neighbours, within 0.05.
