# Slicer current in idle

With pd asserted, `signoff sim signoff/mesorx.toml idle --corner ff --at temp=125` printed 3.03 mW on the latch supply and 3.15 mW for the lane, against the specification's 0.5 mW. A scratch copy of that run with a probe source in each slicer's supply showed where the current went. The odd data slicer, whose clock ck180 is held high and whose inputs both sit at vdd because the summer is off, rested at its balance point with both latch nodes at 0.91 V and drew 1.11 mA. The even error slicer, at trim code 56 with ck0 low, drew 0.30 mA, and each of the other two drew 55 to 97 µA.

Two causes add up. The replica's tail had its gate on vdd, so with ibias at 0 V the resistor RREF pulled the replica input up to vdd and the replica branch ran harder than in operation. The unit mirror then kept the DAC sourcing current, and because the DAC current is continuous, an error slicer in precharge carried its whole code current through a precharge device. Separately, a StrongARM that evaluates with exactly equal inputs has an operating point with both latch nodes at mid rail, and the operating point of the idle bench can land on it.

An idle detector now mirrors ibias into a node that a 0.42/8 µm pmos holds up, and two inverters make `biased` and `idle` from that node. The replica tail's gate is `biased`, so the replica, the unit mirror, the cascode bias and the DAC units all stop with ibias, whatever the trim code. `idle` turns on MFP, which pulls latchp to the tail, so a slicer whose clock is held high settles into one decision and draws only leakage. MFN is always off and gives latchn the same load. In operation idlesense stays below 0.09 V at tt, ss and ff even with 5 µA into ibias.

After the change the same bench printed 0.164 mW for the lane at ff and 125 °C, with the four slicers drawing 8.4 µA together. The slicer_tap and slicer_dac_step figures moved by 2 ps and not at all.

The first MFP was 0.42 µm wide. `signoff sim signoff/mesorx.toml idle --corner tt --at temp=125` then printed 0.275 mW, and a copy of the same deck run again from the same operating point printed 0.546 mW. In both, the odd data slicer had settled with latchp high, where MFP fights the 4 µm pmos that holds it and carries 150 µA. A deck of one slicer with clk high and both inputs at vdd, started from each latch state by nodeset, found that state at every corner up to 1 µm and at fs 125 °C with 1.5 µm. At 2 µm and more the only operating point at tt, ss, ff, sf and fs, at −40 and 125 °C, has latchp low and draws under 3 µA. MFP and MFN are now 3 µm, which moved clk_to_q_settled at ss and 125 °C from 355 to 369 ps.
