# Unstable section from a pole at infinity

The model bench at ff stopped locking at the second end of the wake step (−40 °C, 1.89 V). The fit of the odd summer's response at boost code 11 had put one real pole at about 8·10^18 GHz, where it is 1 at every frequency of the AC run, and the fit still met its limits (0.05 dB and 0.33° rms). Taken to discrete time, the size of that pole spoiled the roots of the held polynomial, and the section built from them had a pole at −2.28, outside the unit circle. Once the boost loop passed code 11 the odd summer's output grew without bound, the checker never locked, and the fresh training at that point ended in a LOCK time-out.

The discretisation now leaves out any pole whose decay over one sample step exceeds 50, and fails on any section with a pole on or outside the unit circle. The model also refuses a parameter file with an unstable section. At the same point the sections of code 11 then have poles of radius 0.17, 0.79 and 0.91, and their response to 5 GHz differs from the continuous fit by 0.27 dB at most, as for the neighbouring codes.
