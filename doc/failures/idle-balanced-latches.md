# Idle bench left latches balanced at mid-rail

After the level loops were added, the idle bench's operating point at ff 125 C fell back to gmin stepping, and the result left the error slicer's SR latch at 0.87 V on both outputs and one deserialiser's capture latch at 0.97 V. The latch supply then drew 0.307 mW, and the row read 0.665 mW against a limit of 0.5 mW. At tt, an attempt to preset the deserialiser latches to inconsistent levels left every flop balanced and read 3.5 mW.

Gmin stepping starts from a symmetric state, so every symmetric bistable element that it meets stays at its balance point. The bench first started the operating point with the pd controls of the level loops at their idle levels, so that it converges by plain Newton iteration. Two deserialiser flops still sat balanced at tt 125 C after the stage 1 bias change (0.196 mW on the latch supply), so the bench now also starts every deserialiser flop in one consistent state (master low, slave input high). The row then reads 0.084, 0.062 and 0.164 mW at tt, ss and ff at 125 C, with no node of a slicer latch or deserialiser flop between 0.25 V and vdd - 0.3 V.
