# Slicer trim DAC units with floating sources

A continuous DAC with the units' drains on the integrating nodes and the bits switched at the units' sources left the disabled units' sources floating. They charged through the unit during precharge and discharged backwards into the integrating node late in evaluation, on the sign side only. With every bit off the slicer then decided 5 mV one way at ss and at ff.

Shorting a disabled unit's source to its drain removed the floating node but put the unit's channel on the integrating node once that node fell below the gate bias, again on one side. Switching the units' gates instead made each gate node follow the integrating node through its gate-drain capacitance, and the step became strongly nonlinear (0.25 mV a step at 1.5 µA a unit against 8.4 mV at 3 µA).

The units now sit behind a cascode on each side. Their drains share one node held near 0.4 V, the side is chosen at the cascode gates, a disabled unit's source is tied to that node, and code 0 turns both cascodes off. Code 0 then decides 5 mV correctly at tt, ss and ff.
