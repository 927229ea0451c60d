# Slicer SR latch loading the StrongARM gave hysteresis

The first slicer drove a NAND SR latch straight from the StrongARM's latch nodes. In a scratch transient at tt with ±5 mV alternating each cycle, q never changed. It followed the input at 60 mV but not at 20 mV.

A NAND input's load depends on the latch's stored state. The gate whose output must flip couples its rising output back onto the falling latch node through the pull-up's gate-drain capacitance, which slows that node and favours the previous decision. The StrongARM's two latch nodes both fall to about 0.8 V before they separate, so this load acts while the decision is still a few millivolts.

Moving the latch node onto the bottom device of each NAND stack made 5 mV work at tt but not with wider NAND devices. The latch nodes now see only small buffers and the pull-up drivers described in slicer-pullup-hysteresis.md.
