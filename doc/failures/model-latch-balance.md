# Data slicer latches in the model's operating points

The tap weights need each data slicer's SR latch held at a known decision while the slicers sit in reset. An operating point of the front with a .nodeset of one on each latch output settled both latch outputs at 0.83 V, their balance point, at tt, 27 °C and 1.8 V. Newton's method does not converge on the front from its default start, and ngspice's gmin stepping drops the node set, so it found the symmetric solution. With both tap inputs at the same level the tap pair carries no difference, and every tap weight read zero.

The characterisation now takes the front's operating point as the first point of a 2 ps transient, where .ic holds the latches at one, and writes every node voltage of it as a .nodeset for the later runs. From that start each operating point converges without gmin stepping and keeps the latches at one, and an operating point of the front takes about 0.5 s instead of 2.2 s.
