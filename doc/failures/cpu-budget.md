# Sign-off CPU time over the aim

The plan aims at about 200 CPU minutes for the whole sign-off, so that a machine with two cores still finishes CI within 120 minutes. The whole `.ci/run` on a clean clone with an empty HOME at commit 5f7a284 passed, and took 3,578 s of wall time on eight cores and 373 CPU minutes, user and system together. The install, the build and the tests are a small part of that. The run before it, at commit 43d1175, took 348 CPU minutes for the same work but one failed sample. The benches' own figures from the passing run were these.

| Bench | Runs | CPU each | Of which |
|---|---|---|---|
| lane | tt, ss, ff | 1,803 to 1,901 s | characterisation 701 to 767 s, transistor lane 841 to 923 s, model builds 176 to 180 s |
| model | tt, ss, ff | 1,660 to 1,761 s | two characterisations, 723 to 861 s each |
| logic, and the two faults that run it | 3 | about 930 s | characterisation 789 s |
| slicer_trim | 20 samples at tt | about 4 minutes | 42 to 62 clock periods of the whole lane a sample |
| slicer_dac_step | tt, ss, ff | about 7 minutes | 17 codes, about 85 decisions |

Twelve characterisations make up about 156 of the 373 minutes, and in each the trim DAC search takes about half. The lane's transistor runs take 44 minutes and slicer_trim about 85.

## Attempts

1. Long transients moved to KLU after both solvers gave the same bits at every corner (DR27). The transistor lane went from over 30 CPU minutes a corner to about 15.
2. The DAC search was cut from about 10 decisions a code to about 6, by waiting for the summer only after pad steps of half a volt or more. The characterisations of the lane and logic benches took 947 to 982 s in the sign-off run before and 701 to 789 s after.
3. A characterisation shared between the lane, model and logic benches at the same point was built and would have saved 5 of the 12. It was taken out again, as the plan's model section has each bench characterise its own points with nothing cached between benches.

The aim stays unmet at 373 CPU minutes for the whole CI run. Halving it would take a cheaper way to measure the DAC at 17 codes than one decision a clock period on the whole lane, and a cheaper offset bench than the whole lane for each of the 20 samples.
