# Error bits of ones near the error slicers' threshold

## Failure

`signoff sim signoff/mesorx.toml lane --corner tt` (schematic, commit d19286e) compared each error bit with its slicer's threshold on the characterised DAC curve at the trained trim, 105.07 mV for ee at code 25 and 100.18 mV for eo at code 24, reading the summer output 30 ps before the clock edge, with a margin of three times the stated noise (5.36 mV). All 69 zeros agreed. Of the ones, 6 in the even half and 7 in the odd half lay beyond the margin, and 3 odd ones, 6.0, 6.3 and 7.2 mV above the threshold, read zero. The rows lane_eout (3 against 0) and lane_eout_ones (6 against 8) were missed. Errors, bits and energy were those of the run before the check changed.

## Cause

Three effects of a few millivolts each decided the ones near the threshold. All runs below are on the schematic at tt, outside CI, under the sign-off command's ngspice start-up file, on the slicer deck of slicer_dac_step (each slicer searched alone at trim code 24 with the others at code 0) unless another deck is named.

### The transient's truncation error

| Run | de | do | ee | eo |
|---|---|---|---|---|
| ngspice's truncation error tolerance, trtol 7 | 100.69 | 106.55 | 101.39 | 107.34 |
| trtol 7 after 150 clock periods of warm-up | 100.74 | 105.85 | | |
| trtol 7, the slicers' clocks exchanged between the halves | 106.65 | 99.90 | | |
| trtol 7, the summers exchanged between the halves | 100.54 | 107.97 | | |
| trtol 7, largest step 5 ps | 102.97 | 104.34 | | |
| trtol 2 | 102.90 | 104.26 | 103.54 | 103.56 |
| trtol 1 | 102.95 | 104.32 | 103.59 | 103.61 |
| reltol 1e-5 | 102.98 | 104.35 | 103.62 | 103.64 |

The thresholds are in mV at the slicer input. The odd slicers' 6 mV moved to the even slicers with their clocks and stayed with the clocks when the summers were exchanged, and a long warm-up left it in place. Yet in a 150 ns run with all four slicers at code 24, ck0 and ck180 at the slicers crossed every level from 0.1 to 1.7 V within 1.1 ps of each other about their crossings of half the supply, with 78 ps rising edges and high phases of 624.3 and 625.7 ps, and bias_gen's four slicer outputs sat at the same 821.74 mV. At trtol 7 the transient placed a slicer's decision near its threshold up to 3.7 mV from the converged one, by an amount that followed the phase of its clock against the time steps. At trtol 2 each slicer's threshold lay within 0.1 mV of its threshold at trtol 1 and at reltol 1e-5 (ngspice's default is 1e-3), and the four lay within 1.4 mV of each other, about the search's 1 mV bracket. The slicers are the same cell on the same loads, and no asymmetry between the halves was found that a cell change would mend.

The lane's own transient had the same fault. Run again on the same codes and phase with trtol 2 and 1, its error bits differed in 2 of 200 between trtol 2 and 1 and in 19 of 200 between the sign-off run's trtol 7 and trtol 1. The earlier run at a largest step of 5 ps, which changed 20 error bits, met the same error by another route.

### The halves' DAC curves

At trtol 2 the whole curves of de and do (17 codes each) agreed within 1.2 mV from code −24 to +24 at tt, within 0.3 mV at ss and within 1.4 mV at ff. The largest differences, 4.0 mV at tt (code 48, 1.7 %), 9.7 mV at ss (code −48, 4.6 %) and 4.9 mV at ff (code 63, 1.0 %), came at codes of ±32 and beyond. At ss the same slicer searched at −48, −40 and +56 from other starting levels moved by 3.0, 7.3 and 1.8 mV (de) and 6.0, 2.7 and 4.1 mV (do), so the differences at those codes lie within the search's own repeatability there. The characterisation therefore keeps one curve, the even data slicer's, for all four slicers, now measured at trtol 2.

### The comparison instant

The StrongARM decides after its clock edge. `python3 -m mesorx.slicer_instant` (slicer manual, Effective sampling instant) moves a step of 16 mV at the summer output about the clock edge and finds where the decision follows it. At code 24 at tt the error slicers' effective instant is 40.3 ps (ee) and 37.4 ps (eo) after their clock's crossing of half the supply, and 39.9 to 40.7 ps at codes 16 and 32. Around that instant the kick of the slicers' own clock edge moves the summer output by −8 to +2 mV within 50 ps, from nothing 30 ps before the edge. Reading the summer output 30 ps before the edge missed its own movement over the next 70 ps, which on the ones depends on the bits either side, and reading it at the instant without taking out the kick would add about 2 mV.

On the waveforms of the lane's trtol 2 run at tt with the curve at trtol 2, the check read 30 ps before the edge found 1 mismatch, and read 39 ps after the edge less the kick found none.

The instant moves with the corner. The ff run of the lane on the check of commit 0460942, which read every corner at 39 ps, found 9 mismatches, all but one of them ones that followed a zero and rose through the threshold after the edge. At ff the error slicers' instant at code 17 is 17.1 ps (ee) and 17.8 ps (eo), and at ss at code 29 62.0 ps (ee).

## Fix

The lane's transient and the DAC search of the characterisation and of slicer_dac_step run at trtol 2 (`TRUNCATION` in `mesorx/common.py`). slicer_trim keeps ngspice's tolerance, because its searches sit near code 0, where trtol 7 and 2 gave the same threshold within 0.02 mV at code 0 and 0.5 mV at ±8, and trtol 2 added 31 % to the CPU time of the DAC search run beside the same search at trtol 7.

The eout check reads each summer output at the error slicers' effective instant after their clock edge, less the kick of that half. The instant is 0.516 times the slicer delay that the characterisation measures at the point, less 46.0 ps, a line that passes within 0.1 ps of the instants measured at tt, ss and ff. The kick is the mean change of the summer output from 30 ps before the edge to the instant over the sent ones whose neighbours are ones, which hold still at the summer, and is printed as `eout_kick_even_mv` and `eout_kick_odd_mv`. The DAC curve holds the kick already, because it is measured on a steady input read 30 ps before the edge.

The margin stays at three times the stated noise and the count of ones at 8 a half. These runs are on the schematic.

| Run | Codes trained | Instant | Ones and zeros compared, even and odd | Mismatches, even and odd |
|---|---|---|---|---|
| `signoff sim signoff/mesorx.toml lane --corner tt`, check of commit 0460942 | boost 10, tap 6, dLev 23 and 23 | 39 ps | 19 and 35, 19 and 34 | 0 and 0 |
| the same waveforms through `mesorx.lane.analyse` of commit ff1c204, outside CI | | 38.8 ps | 19 and 35, 19 and 34 | 0 and 0 |
| `signoff sim signoff/mesorx.toml lane --corner ss`, check of commit ff1c204 | boost 10, tap 2, dLev 29 and 29 | 62.0 ps | 10 and 34, 17 and 35 | 0 and 0 |
| `signoff sim signoff/mesorx.toml lane --corner ff`, check of commit 0460942 | boost 12, tap 7, dLev 17 and 17 | 39 ps | 22 and 35, 23 and 34 | 3 and 6 |
| the same waveforms through `mesorx.lane.analyse` of commit ff1c204, outside CI | | 17.5 ps | 19 and 35, 15 and 34 | 1 and 0 |

At tt the thresholds were 98.78 mV with kicks of 1.88 and 1.76 mV, at ss 121.13 mV with 1.18 and 1.33 mV, and at ff 74.33 mV with −0.67 and −0.45 mV, from 8 steady ones in each half. The tt and ss runs met every lane row.

The mismatch left at ff is a one of the even half between two ones, 4.0 mV above the curve's 74.33 mV at code 17 before the edge and 4.5 mV at the instant less the kick, against a margin of 4.46 mV, whose error bit read zero. Code 17 lies between the curve's measured codes 16 and 24, and searches of ee at code 17 on the slicer deck gave 74.22 and 76.82 mV from two starting levels at boost code 0 and tap 0, and 79.92 mV at the lane's boost code 12 and tap 7. The threshold at a trained code in the lane therefore lies up to about 5 mV from the curve, by the curve's interpolation between measured codes, by the lane's operating point and by the search's own repeatability, none of which the margin holds. lane_eout at ff is on the pending list with this figure.

## Later runs

The share of ones above dLev in these runs, 0.881 at tt, 0.657 at ss and 0.627 at ff, came in part from the model, which decided at its clock edge while the transistor slicers decide at the instant above. The design failure note on the model's slicers deciding at their clock edge records it and its fix. The ff lane runs on the main branch at commit 9dc7d0a and on that fix compared 25 and 39 ones and 69 zeros with no mismatch, at dLev 18 and 16, thresholds of 81.09 and 70.51 mV and a margin of 4.48 and 4.82 mV, so lane_eout left the pending list. The spread of a threshold at a trained code about the curve, up to about 5 mV, remains, and a run whose ones fall within it of the margin's edge can miss the row again.
