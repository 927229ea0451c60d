# Benches on the whole path spent their time in gmin stepping

With pads, termination, both CTLE stages, both summers, four slicers and bias_gen in one deck, every operating point of ctle_ac needed gmin stepping, about 480 iterations at 3.6 ms each, and a run of 16 codes took about 50 s against the aim of 30 s. Holding the slicers in reset did not help. Starting the point with a few node guesses in the shared path (the CTLE and summer output levels, the tail gates of the level loops, the bias pins and the foot of each sense divider) lets plain Newton iteration converge in 30 to 60 iterations, and ctle_ac runs in 15 to 17 s at every corner and both temperature ends.

The guesses were found by seeding the operating point with every node of a converged solution and taking groups out. At ff -40 C the foot of the sense divider, a few millivolts above vss through its switch, was the node that stopped convergence. In levels, separate supply sources for the summers and slicers made the same corner fall back to gmin stepping, so that bench runs the whole path on one supply. summer_ac still needs gmin stepping at -40 C and takes about 70 s there.
