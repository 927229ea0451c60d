# Sign-off CPU time over the aim

The plan aims at about 200 CPU minutes for the whole sign-off, so that a machine with two cores still finishes CI within 120 minutes. The whole `.ci/run` on a clean clone with an empty HOME at commit 5f7a284 passed, and took 3,578 s of wall time on eight cores and 373 CPU minutes, user and system together. The install, the build and the tests are a small part of that. The benches' own figures from that run were these.

| Bench | Runs | CPU each | Of which |
|---|---|---|---|
| lane | tt, ss, ff | 1,803 to 1,901 s | characterisation 701 to 767 s, transistor lane 841 to 923 s, model builds 176 to 180 s |
| model | tt, ss, ff | 1,660 to 1,761 s | two characterisations, 723 to 861 s each |
| logic, and the two faults that run it | 3 | about 930 s | characterisation 789 s |
| slicer_trim | 20 samples at tt | about 4 minutes | 42 to 62 clock periods of the whole lane a sample |
| slicer_dac_step | tt, ss, ff | about 7 minutes | 17 codes, about 85 decisions |

Twelve characterisations made up about 156 of the 373 minutes, and in each the trim DAC search took about half. The lane's transistor runs took 44 minutes and slicer_trim about 85.

## Attempts

1. Long transients moved to KLU after both solvers gave the same bits at every corner (DR27). The transistor lane went from over 30 CPU minutes a corner to about 15.
2. The DAC search was cut from about 10 decisions a code to about 6, by waiting for the summer only after pad steps of half a volt or more. The characterisations of the lane and logic benches took 947 to 982 s in the sign-off run before and 701 to 789 s after.
3. A characterisation shared between the lane, model and logic benches at the same point was built and would have saved 5 of the 12. It was taken out again, as the plan's model section has each bench characterise its own points with nothing cached between benches.
4. The slicer benches and the characterisation's clock deck load the slicers and clk_buf with the deserialisers' input and clock inverters, taken from the deserialiser's netlist, in place of the whole deserialisers. 15 ns of the deck took 32.6 CPU s against 56.9 s at tt, with the same time points. The figures that moved are in the slicer manual's section on CPU time.
5. The operating point, tap, long-run and wake decks of the characterisation, ctle_ac and clk_buf_tran run under KLU. Each gave the default solver's outputs at tt, ss and ff, within 10 nV for the tap, long-run and wake decks and within 0.0003 dB and 0.01 ps for the two benches. The operating point deck gave the same node voltages within 60 uV, except the error slicers' latches, which no control holds. At tt they settled at a rail under KLU and at their balance point under the default solver, and the tap, long-run and AC decks seeded from either operating point moved by under 0.2 uV. At ff and −40 °C the default solver fell back from dynamic to true gmin stepping at each of ctle_ac's 33 operating points, and the bench took 384 s against 167 s under KLU. The AC and noise deck keeps the default solver, because its noise analyses print no figure under KLU.
6. The transistor lane's largest time step went from 10 to 20 ps, which moved the eye height by under 1 % at ss and ff (lane manual, largest time step).
7. The two faults are caught by short checks, tap_sign by rx_adapt's own test in `make logic-tests` and summer_tap_sign by the row summer_tap_polarity of summer_ac, where each ran the whole logic bench before.

8. The model's open- and closed-loop testbenches are built once by `make models`, before the sign-off, and the lane, model and logic benches and the pytest tests take them from `build/model`, refusing an executable older than its sources. Each of those benches and the tests had built its own, 203 to 206 CPU s in each lane bench and about 100 s in each model and logic bench in the run at ff6ad22. `make models` took 210 CPU s. The lane at tt took 1,021 CPU s against 1,404 s, with the same figures.
9. The slicer benches and the characterisation's DAC search run clk_buf as the part that drives ck0, ck180 and ckshift, leaving out its start-up register and dividers, whose only loads are the deserialisers' word inverters (slicer manual, CPU time). The replayed tt run of slicer_dac_step took 164 CPU s against 254 s, and the 20 samples of slicer_trim 2,149 s against 3,752 s.

With the first seven, `signoff sim signoff/mesorx.toml logic` took 638 CPU s against 856 s, and `signoff sim signoff/mesorx.toml lane --corner tt` 1,239 s against 1,936 s, both before attempt 5.

## Result

The whole `.ci/run` on a clean clone with an empty HOME at commit ff6ad22, with all seven attempts but the third, which was taken out, passed with 2,850 s of wall time on eight cores and 264 CPU minutes (user 15,587 s, system 254 s).

| Bench | Runs | CPU each | Of which |
|---|---|---|---|
| lane | tt, ss, ff | 1,397 to 1,724 s | characterisation 513 to 591 s, transistor lane 602 to 889 s, model builds 203 to 206 s |
| model | tt, ss, ff | 1,213 to 1,294 s | two characterisations, 481 to 605 s each |
| logic | 1 | 649 s | characterisation 478 s |

The lane, model and logic benches took 150 of the 264 minutes, and slicer_trim, slicer_dac_step, the deck benches, the faults, the build and the tests the other 114. The faults check took 142 s of wall time against 545 s. The aim stays unmet. A machine with two cores would need about 132 minutes for this CPU time, over CI's 120. Ten characterisations still take about 90 minutes, and the trim DAC search about half of each. A Verilator build of the closed-loop model took 98 CPU s with g++ at -Os, 92 s at -O1 and 88 s with Verilator's own -O0 as well, so the builds leave little to gain.

With attempts 8 and 9 as well, the whole `.ci/run` on a clean clone with an empty HOME at commit 9001e1d passed with 2,038 s of wall time on eight cores and 190 CPU minutes (user 11,169 s, system 202 s). The run at c47220d before it, the same but for the comparison of the wake codes, took 1,995 s and 181 CPU minutes, and failed only wake_codes (design failure note, wake_codes compared two instants of dithering loops).

| Bench | Runs | CPU each | Of which |
|---|---|---|---|
| lane | tt, ss, ff | 1,023 to 1,335 s | characterisation 377 to 426 s, transistor lane 569 to 875 s |
| model | tt, ss, ff | 877 to 928 s | two characterisations, 387 to 449 s each |
| logic | 1 | 464 s | characterisation 393 s |

The lane, model and logic benches took 110 of the 190 minutes, and slicer_trim, slicer_dac_step, the deck benches, the faults, the build and the tests the other 80. slicer_trim alone took 2,149 CPU s at tt in the run of attempt 9. A machine with two cores would need about 95 minutes for this CPU time, inside CI's 120.
