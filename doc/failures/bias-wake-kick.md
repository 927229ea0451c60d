# bias_gen pbias dip at wake

With the outputs cut by their series switch, each output mirror sits in deep triode with
its drain at vdd. When pd falls the mirrors enter saturation and release part of their
channel charge into pbias, which dips and raises every output until the core loop
restores it. The beta-multiplier loop is slow to do so because its loop gain is close
to one.

The first cut used mirror units of W 4 um, L 2 um with no compensation. A wake run at tt
with a single output loaded showed pbias 9 mV low for tens of nanoseconds and 110 ns to
settle within 2 %. Smaller units (W 2 um, L 1 um) settled in 23 ns but were dropped for
their mismatch, as the note on the mirror unit size explains. A MIM capacitor from the run node to pbias
cancelled the dip only in a narrow range of sizes (about 10 fF) and overshot to +8 mV at
3 by 3 um, so it was dropped as well.

A pfet unit with drain and source on the run node and its gate on pbias (M29) takes up
the charge, because its channel forms as the run node rises while the mirrors' channels
shrink. One unit cancelled the dip with one output loaded. With all eight outputs
loaded by block inputs, benches/bias_wake.sp at tt gave wake_settle_ns = 300 with that
single unit, because the charge scales with the number of outputs that switch on. M29
now has one unit for each output (mult 8), and the same bench gives 11 ns at tt, 14 ns at
ss and 9 ns at ff.

The first transient runs with the default trapezoidal integration and reltol also
showed a 1 % creep of the output current over a microsecond that vanished with Gear
integration and reltol 1e-5. benches/bias_wake.sp sets both.
