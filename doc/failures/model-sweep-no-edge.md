# Phase sweep at ss found no errored phase

With the loops that settle on the nearer code and the path offsets of the model bench, the ss sweep trained at all 12 phases with no error. The phase at 260.4 ps, which had trained boost to 3 with 111 errors before, now trained the tap to its rail of +31 with no error, and closed_loop.centre refused a sweep with no errored phase. The new rail assertion would also have counted that phase as a model assertion.

The sweep now runs without the tracking-rail assertions and counts a phase that ends with a loop at its rail as not clean, as it counts a phase with errors. At ss this gives 11 clean phases and the phase of 572.9 ps, as before.
