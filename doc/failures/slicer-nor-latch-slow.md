# NOR SR latch too slow for the direct tap

After the latch nodes were buffered, the SR latch was a NOR pair with 2/6 µm, then 4/12 µm devices. With 5 mV in and 25 fF on q and qb, scratch runs at ss and 125 °C put the later output at 50 % 450 to 480 ps after the clock and at 90 % 550 to 610 ps, against the 400 ps the timing budget allows to a settled output. The second output's rise through two pmos in series took over 100 ps on its own.

A NOR latch also lets both outputs sit low between its two transitions. Both tap pair devices then turn off and the tap pair's common source collapses, which glitches the summer output.

The SR latch now drives each output directly. Each output has a pull-up pmos whose gate is the opposite latch node, a pull-down nmos driven through a small buffer from the other latch node, and a weak keeper pair. At ss with 5 mV the later output then settles to 90 % in 350 to 375 ps in the slicer_tap bench, and q and qb cross near mid-rail.
