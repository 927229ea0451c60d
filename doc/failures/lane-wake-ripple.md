# Wake settling read on the clock ripple

The first lane_wake bench took the summer's settling time as the last instant at which its output was more than 5 mV from its value at 299 ns. It printed 290 ns at tt, ss and ff, which is the end of the run. The slicers kick the summer outputs at every clock edge by more than 5 mV, so that instant only marked the last ripple, and the final value itself was one point on the ripple.

The bench now averages the CTLE and summer outputs over each bench-clock cycle from the restart of the clock, takes the last cycle of the run as the final value, and reports the end of the last cycle whose average is more than 5 mV from it. A settling time within the last 50 ns of the run is not decided, so the bench prints a line saying so in place of the figure.
