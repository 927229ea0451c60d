# bias_gen mirror unit size

The core pfets (M3, M4) and the output mirrors were first drawn from a unit of W 2 um,
L 1 um, chosen to keep pbias fast after wake. A 20-sample mismatch run of
benches/bias_op.sp at tt gave a common output error of 8.7 % sigma. A sensitivity run
with a 1 mV gate offset on each core device put most of it in M4 and M3, whose 2 um2 of
gate gives 4 mV of threshold sigma in the pfet_01v8 model.

Making only M3 and M4 larger (W 4 um, L 2 um, the same W/L) moved the output from 25 uA
to 31 uA, because the mirror ratio depends on channel length as well as on W/L. The core
and the outputs must use the same unit.

Every pfet of the core and the outputs now uses W 4 um, L 2 um, and M1 and M2 went to
W 16 um, L 4 um. The same mismatch run gives 4.6 % sigma on the mean output and a spread
among the eight outputs of 0.4 to 3.2 %, about 0.6 % sigma for one output. The slower
pbias that comes with the larger gate area is handled by the wake compensation
described in the note on the pbias dip at wake.
