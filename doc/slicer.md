# Slicer benches

Three benches measure the slicer on the lane netlist from the pads. Each runs bias_gen with pd low, the CTLE at boost code 0 from `spice/ctle.spice`, both summers, all four slicers and clk_buf from the 800 MHz bench clock through 50 Ω a side. slicer_tap loads the slicers with the four deserialisers and the gearbox. The two command benches load them, and clk_buf, with the deserialisers' data, bit clock and shift clock inverters alone, taken from the deserialiser's own netlist, because the shift registers behind those inverters drive nothing that the benches read. In the same way they run clk_buf as the part of its own netlist that drives ck0, ck180 and ckshift, with the gates of the rest on those nets as its load. Its start-up register and its dividers drive only ck400 and clk_word, which in these decks only the deserialisers' word inverters read, so those inverters are left out with them. The bench transmitter is DC-coupled at the termination's common mode through 50 Ω a side. The tap is off unless stated.

| Bench | Kind | What it measures |
|---|---|---|
| slicer_tap | deck `benches/slicer_tap.sp` | clock to settled output and clock to tap of the even data slicer with 5 mV at its input |
| slicer_dac_step | command `python3 -m mesorx.slicer_dac` | the even data slicer's threshold at 17 trim codes |
| slicer_instant | command `python3 -m mesorx.slicer_instant`, outside CI | a slicer's effective sampling instant after its clock edge |
| slicer_trim | command `python3 -m mesorx.slicer_trim` | the offset calibration search of rx_offset_cal with mismatch, and each slicer's offset after it |

## Running

```
make slicer-tap                 # slicer_tap at ss
make slicer-dac CORNER=ss       # slicer_dac_step at one corner
make slicer-trim                # slicer_trim, its 20 mismatch samples at tt, two at a time
```

Each is also `signoff sim signoff/mesorx.toml BENCH --corner CORNER`, and slicer_trim takes `--samples N`. `make crossed BENCH=NAME` runs a bench at the four crossed corners, outside CI.

## Threshold searches

The two command benches run the lane as one ngspice transient in pipe mode (`mesorx/slicer_deck.py`). The transient pauses after each decision that a search asks for, the codes and the transmitter's DC level are changed with `alter`, and it resumes. A change is given 0.45 ns to settle before the slicer's next clock edge, and the decision is read 0.55 ns after that edge. The input is read at the summer output 30 ps before the edge. After a step of 0.5 V or more at the pads, which takes the CTLE out of its linear range, the decision at the next edge is read in its place until the input lies within 0.25 mV of its value one period before. A slicer still between the rails when it is read, as one can be at ss and 125 °C with its input within microvolts of its threshold, is read again the same way, up to three more edges in all.

A threshold is found from the slicer's decisions alone (`shared_thresholds` in `mesorx/slicer_search.py`). From a first level the transmitter's level steps outwards, doubling, until the decision changes. The bracket is then kept at the slicer's input, from the highest input that read a zero to the lowest that read a one, and the next level is aimed at its middle from the latest reading through the gain from pad to input. The search ends when the bracket is narrower than the tolerance, and the threshold is the input midway across it. A slicer's decisions at one code repeat to about 1.5 mV at its input, so a zero read up to 2 mV (the spread) above a one also ends that slicer's search, at the middle of the overlap. The bracket is kept at the input and not at the pad because the CTLE's low-frequency shelf makes each pad step overshoot at the summer and settle over several periods, so that one pad level can read a one at first and a zero later. Slicers on one clock are searched together, and each level serves all of them. A search that needs more than 14 levels, a level beyond ±3 V at the pads, or a zero read more than the spread above a one at the input (or more than the tolerance, where that is larger) fails the bench.

The DAC search runs its transient at a truncation error tolerance (trtol) of 2 in place of ngspice's 7. At 7 a slicer's threshold at code 24 came out up to 3.7 mV from the converged one, high on the odd slicers and low on the even ones, because the error followed the phase of each slicer's clock against the time steps (design failure note on the error bits of ones near the error slicers' threshold). slicer_trim keeps ngspice's tolerance, because its searches sit near code 0, where the two tolerances gave the same threshold within 0.02 mV.

## slicer_dac_step

The even data slicer is measured at codes −63, −56, −48 and so on in steps of 8 to +56, and +63, with the other slicers at code 0. Code 0 is taken first, then the positive codes outwards and the negative codes outwards. Each positive code starts from an extrapolation of the codes before it. Each negative code starts from its positive twin's threshold mirrored about code 0 and steps by one tolerance. The tolerance is 1 mV or 1 % of the threshold, whichever is larger. The characterisation of the model calls the same function, `thresholds(header, netlist, folder, vdd, codes)`.

| Figure | Description |
|---|---|
| threshold_neg63_mv to threshold_pos63_mv | threshold at each code, the differential at the slicer input |
| monotonic | 1 when the threshold rises with every measured code |
| slicer_dac_step_mv | threshold change a code between codes −8 and +8 |
| reach_positive_mv, reach_negative_mv | threshold at +63 over code 0, and at code 0 over −63 |
| reach_positive_needed_mv, reach_negative_needed_mv | the reach that the plan needs, 262.4 and 87.4 mV |

The needed reach on the positive side is the largest one level at the summer output (175 mV, at ss) with three sigma of the path's offset (the CTLE's 28 mV and the slicer's 8 mV), and on the negative side that offset alone. The rows slicer_dac_monotonic, slicer_dac_range and slicer_dac_range_negative hold these at every corner.

## Effective sampling instant

`python3 -m mesorx.slicer_instant --slicer ee --code 24` finds the instant after a slicer's clock edge at which its decision follows a moving input, outside CI. It runs on the slicer deck of slicer_dac_step with the header and netlist that signoff sim writes for a bench at the corner, given in SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD, at trtol 2.

1. The slicer's threshold at the code is searched as in slicer_dac_step, and the pad level at its middle is kept.
2. One transient then runs trials two clock periods apart. In each, the bench transmitter steps from 8 mV below the threshold at the summer output to 8 mV above it, with 50 ps edges, at an offset from the slicer's clock edge, by default from −16 to +16 ps in steps of 2 ps (`--first`, `--last` and `--spacing`), and steps back 0.75 ns after the edge. The same trials then run with falling steps, and one trial of each direction steps 0.6 ns after its edge, which the slicer never sees.
3. Each trial's summer output less that of the unseen trial of its direction is the step alone, since the kick of the clock edge drops out of the difference. The time at which it crosses half its height is taken from the clock's crossing of half the supply.
4. The instant of each direction is the crossing time that best separates the steps the slicer saw from those it did not, with at most two steps on the wrong side. The effective instant is the mean of the rising and falling instants, which takes out the error of the centre level about the threshold.

| Figure | Description |
|---|---|
| threshold_mv | the slicer's threshold at its input |
| instant_rising_ps, instant_falling_ps, instant_ps | each direction's instant and their mean, after the clock's crossing of half the supply |
| steps_misplaced | steps on the wrong side of their direction's instant |
| kick_at_instant_mv | the unseen trials' summer output at the instant less its value 30 ps before the edge |

These runs were made on the schematic netlist of the lane bench, at tt and ff with the header of the lane bench's run at that corner, and at ss with a header of the kit's ss models, high R and C, 125 °C and 1.71 V, written in the same form:

| Slicer and code | Threshold | Rising | Falling | Instant | Kick at the instant | CPU |
|---|---|---|---|---|---|---|
| de, 0 | 0.73 mV | 46.8 ps | 43.1 ps | 45.0 ps | 0.00 mV | 65 s |
| ee, 16 | 65.63 mV | 39.7 ps | 40.9 ps | 40.3 ps | 1.51 mV | 70 s |
| ee, 24 | 102.69 mV | 38.0 ps | 42.5 ps | 40.3 ps | 2.24 mV | 66 s |
| ee, 32 | 142.68 mV | 31.3 ps | 50.1 ps | 40.7 ps | 2.59 mV | 72 s |
| eo, 16 | 65.69 mV | 38.4 ps | 41.5 ps | 39.9 ps | 1.12 mV | 68 s |
| eo, 24 | 103.55 mV | 35.7 ps | 39.2 ps | 37.4 ps | 1.77 mV | 68 s |
| ee, 29, ss | 123.10 mV | 69.9 ps | 54.1 ps | 62.0 ps | 1.86 mV | 99 s |
| de, 0, ss | 1.08 mV | 76.4 ps | 65.3 ps | 70.8 ps | 0.08 mV | 71 s |
| ee, 17, ff | 76.82 mV | 20.0 ps | 14.1 ps | 17.1 ps | −0.60 mV | 87 s |
| eo, 17, ff | 76.85 mV | 22.3 ps | 13.3 ps | 17.8 ps | −0.28 mV | 88 s |
| de, 0, ff | −1.03 mV | 20.9 ps | 27.3 ps | 24.1 ps | −0.02 mV | 97 s |

The rows without a corner are at tt. The ss run of ee took offsets from −24 to +52 ps in steps of 4 ps and the ff runs of ee and eo from −30 to +10 ps in steps of 2 ps, so that each held its instant. The runs of de at ss and ff took −24 to +60 ps in steps of 4 ps and −30 to +16 ps in steps of 2 ps, on the schematic netlist of commit 9dc7d0a with the headers of lane bench runs at those corners. One step lay on the wrong side in the runs of ee at code 32 and of eo at ff, none in the others. Each corner's error codes are at or next to those that the lane trains there. Their instants, 38.9 ps at tt (the mean of ee and eo), 62.0 ps at ss and 17.5 ps at ff, lie within 0.1 ps of a line in the slicer delay that the characterisation measures at the same point (164.3, 209.4 and 123.1 ps), 0.516 times the delay less 46.0 ps. The characterisation gives the model that line's instant, at which its data and error slicers decide, and the lane's eout check reads the summer output there (model manual, Characterisation, and lane manual, Error bits). The data slicer at code 0 decides 6.2, 8.8 and 6.6 ps later than the line at tt, ss and ff. On the unseen trials of ee at code 24 the kick of the clock edge moved the summer output by −0.1 mV at −20 ps, −4.4 mV at the edge, −7.3 mV at +10 ps, 0.0 mV at +30 ps and +2.1 mV at +40 ps, against its value 30 ps before the edge.

## slicer_trim

Each sample is one mismatch draw of the bench's deck. The pads sit at zero differential, as in electrical idle.

1. The search of rx_offset_cal runs over the four slicers with one decision for each density, since a transient has no noise. The searches of de and do share their clock periods, then those of ee and eo. The two halves meet only through the tap pairs, whose current is off at tap code 0, so each search sees what it would see in the order de, do, ee, eo.
2. After two clock periods of settling, the thresholds of de and ee are found together from pad levels around zero, then those of do and eo. The tolerance is 1 mV. Each slicer's residual offset is its threshold less the input at zero differential.
3. Both error slicers move to code +32 and then +63, the largest code that dLev can give them. After two periods of settling at each code, the thresholds of de and do are found again, starting just below their residual at code 0.

| Figure | Description |
|---|---|
| trim_de, trim_do, trim_ee, trim_eo | calibrated codes |
| rail_de, rail_do, rail_ee, rail_eo | 1 when the search ended at a rail |
| residual_de_mv and so on | offset after trim of each slicer, error slicers at their calibrated codes |
| residual_de_error_32_mv, residual_de_error_63_mv, and the same for do | offset of the data slicer with both error slicers at +32 and +63 |
| idle_even_mv, idle_odd_mv | summer output at zero differential, the path's own offset |
| search_periods, periods | clock periods of the calibration and of the whole run |
| offset_mv | the largest magnitude among the error slicers' residuals and the data slicers' residuals at error codes 0, +32 and +63 |

The row slicer_offset holds offset_mv to 15 mV in each of 20 samples at tt. `--sequential` searches the slicers one at a time, to check that the shared periods change nothing.

## Results

### slicer_dac_step

The table below was run at trtol 7. At trtol 2, `signoff sim signoff/mesorx.toml slicer_dac_step --corner tt` gave −338.30, −287.92, −232.99, −185.94, −143.35, −102.23, −65.68, −31.75, 0.73, 33.38, 64.50, 103.71, 142.40, 187.13, 233.69, 289.09 and 338.10 mV from code −63 to +63, monotonic, a step of 4.07 mV near code 0 and reaches of 337.4 and 339.0 mV, in 89 CPU seconds. The same bench at trtol 7 on the same netlist took 56 s and gave the curve of the lane's characterisation at commit d19286e, 100.18 mV at code 24. Both ran beside other work. Run side by side, the search of the even data slicer took 51.1 CPU seconds at trtol 7 and 66.9 s at trtol 2.

The tt and ss columns are `signoff sim signoff/mesorx.toml slicer_dac_step --corner tt` and `--corner ss`, the others `make crossed BENCH=slicer_dac_step`, all on the schematic netlist. Thresholds are in mV at the slicer input. At ss, −40 °C and 1.71 V with high resistors and capacitors the bench failed, because the clock receiver gives no clock there (see the design failure note on the silent clock receiver).

| Code | tt | ss | ff, 125 °C, 1.71 V, low R and C | ss, 125 °C, 1.71 V, low R and C | ff, −40 °C, 1.89 V, high R and C |
|---|---|---|---|---|---|
| −63 | −364.62 | −274.96 | −314.85 | −445.47 | −417.67 |
| −56 | −301.71 | −244.34 | −262.64 | −369.30 | −341.33 |
| −48 | −239.77 | −202.86 | −211.31 | −290.59 | −268.97 |
| −40 | −188.17 | −171.26 | −166.75 | −230.29 | −205.83 |
| −32 | −139.90 | −137.26 | −125.64 | −174.84 | −155.02 |
| −24 | −100.80 | −102.87 | −88.39 | −129.54 | −107.72 |
| −16 | −65.21 | −65.25 | −55.82 | −84.13 | −67.80 |
| −8 | −32.18 | −39.17 | −30.81 | −49.16 | −27.41 |
| 0 | −0.06 | 2.84 | 1.87 | 2.83 | 0.25 |
| +8 | 33.39 | 39.75 | 34.14 | 49.05 | 32.42 |
| +16 | 66.10 | 69.01 | 59.07 | 87.21 | 67.00 |
| +24 | 101.80 | 98.17 | 93.23 | 124.70 | 107.78 |
| +32 | 141.31 | 131.36 | 129.02 | 176.53 | 154.35 |
| +40 | 185.48 | 166.93 | 166.13 | 228.32 | 207.94 |
| +48 | 241.52 | 205.85 | 215.35 | 299.51 | 264.48 |
| +56 | 300.90 | 249.77 | 267.51 | 371.92 | 338.50 |
| +63 | 362.42 | 276.44 | 314.91 | 428.39 | 426.76 |
| monotonic | 1 | 1 | 1 | 1 | 1 |
| step near zero | 4.10 | 4.93 | 4.06 | 6.14 | 3.74 |
| reach positive, needed 262.4 | 362.5 | 273.6 | 313.0 | 425.6 | 426.5 |
| reach negative, needed 87.4 | 364.6 | 277.8 | 316.7 | 448.3 | 417.9 |

The transfer is monotonic at every measured code and covers trim plus the largest dLev at each of these corners. The least positive reach, 273.6 mV at ss, leaves 11.2 mV over the need.

### slicer_trim at tt

`signoff sim -j 2 signoff/mesorx.toml slicer_trim --corner tt --samples 20` (schematic netlist, mismatch seeds 1 to 20) met the row slicer_offset in every sample. The worst offset was 9.81 mV, the error odd slicer of sample 8. No slicer ended at a rail. The summer outputs at zero differential, the path's own offset before trim, spread from −28.6 to +28.5 mV on the even half and from −22.3 to +42.6 mV on the odd half.

| sample | trims de, do, ee, eo | residual de, do, ee, eo (mV) | de at error 32, 63 | do at error 32, 63 | offset_mv | periods | wall s |
|---|---|---|---|---|---|
| 1 | 0, 1, 0, 1 | 6.89, 5.84, 3.63, 8.95 | 6.39, 7.62 | 4.47, 6.38 | 8.95 | 54 | 287 |
| 2 | -3, 0, -5, -7 | 1.18, 2.04, 1.18, 2.84 | -0.31, 0.91 | 1.48, 0.88 | 2.84 | 42 | 232 |
| 3 | -5, 1, -4, 4 | 1.96, 4.91, 0.39, 0.38 | 1.46, 1.05 | 3.62, 4.07 | 4.91 | 43 | 239 |
| 4 | 7, 15, 10, 10 | 1.83, 4.98, 2.56, 1.89 | 1.47, 2.76 | 3.67, 3.99 | 4.98 | 44 | 235 |
| 5 | -4, -5, -1, -5 | 2.89, 5.23, 0.42, 2.82 | 1.50, 2.02 | 6.47, 6.01 | 6.47 | 47 | 276 |
| 6 | -2, 2, -3, 5 | 1.20, 3.42, 0.40, -1.14 | -0.18, -0.59 | 4.83, 4.32 | 4.83 | 48 | 278 |
| 7 | -4, 0, -7, 1 | 0.38, 5.00, 2.72, 8.10 | -1.05, -0.54 | 4.52, 4.08 | 8.10 | 45 | 258 |
| 8 | 2, -2, 5, 0 | 1.87, 1.19, 0.37, 9.81 | 1.46, 2.70 | 2.54, 2.08 | 9.81 | 51 | 289 |
| 9 | 5, 0, 0, -4 | 3.66, 2.03, 6.12, 2.84 | 3.24, 4.62 | 3.24, 2.67 | 6.12 | 47 | 248 |
| 10 | 1, 1, 0, 2 | -0.42, 2.05, 0.41, 1.22 | -0.83, 0.57 | 1.60, 1.08 | 2.05 | 47 | 267 |
| 11 | 2, 7, -1, 9 | 3.58, -3.54, 0.39, 0.38 | 3.11, 3.64 | -3.88, -5.18 | 5.18 | 48 | 297 |
| 12 | 1, 10, 1, 7 | 3.50, -3.52, 3.50, -0.39 | 3.05, 2.55 | -3.89, -2.55 | 3.89 | 44 | 248 |
| 13 | -2, 0, 0, 1 | 3.56, 8.32, 0.40, 3.57 | 2.25, 2.80 | 7.89, 9.27 | 9.27 | 49 | 239 |
| 14 | -7, -7, -3, -5 | 5.89, 2.77, 2.77, 1.19 | 4.47, 5.13 | 2.18, 2.49 | 5.89 | 46 | 257 |
| 15 | 3, 1, 7, 1 | 2.02, 2.75, 2.83, 2.75 | 1.67, 3.02 | 1.40, 1.74 | 3.02 | 42 | 225 |
| 16 | 4, 12, 5, 10 | 1.18, 0.40, 0.40, 0.40 | 0.81, 0.43 | -2.54, -1.18 | 2.54 | 42 | 201 |
| 17 | 0, 4, 1, 6 | 2.06, -2.08, 4.56, 2.90 | 1.63, 1.14 | -2.46, -1.16 | 4.56 | 48 | 228 |
| 18 | 1, 0, -3, -2 | 9.19, 8.14, 0.39, 2.70 | 8.72, 8.29 | 6.73, 7.17 | 9.19 | 50 | 246 |
| 19 | -5, -3, -6, -4 | 1.17, 2.00, 2.76, 2.80 | -0.32, -0.17 | 3.21, 2.69 | 3.21 | 46 | 231 |
| 20 | 1, 3, 0, 2 | 7.95, -1.92, 0.37, 1.16 | 7.51, 8.82 | -2.33, -2.80 | 8.82 | 51 | 240 |

The residuals are in mV at the slicer input. Wall time is that of each sample's run, two at a time, from the start of its folder to its last figure.

Moving both error slicers from code 0 to +63 shifted the data slicers' thresholds by −1.79 to +1.00 mV (de) and −1.64 to +0.97 mV (do), within the search's 1 mV bracket and the slicer's hysteresis. At +32 the largest shift was −2.94 mV (do, sample 16). The DAC's kickback on the neighbouring data slicer is therefore below the resolution of this bench at the codes measured.

Most residuals lie on the positive side, up to 9.81 mV where a DAC step is about 4.1 mV. The calibration takes one decision for each density, one clock period after each code change, and every search here came down from ±32 towards zero. In sample 1 the even data slicer read one at code −1 and zero at code 0 during the search, yet its threshold at code 0 then measured 6.89 mV above the idle input, where code −1 would have been about 2.8 mV. This points to a DAC that had not fully settled from the larger code before it, so that a single decision can stop the search one code late. rx_offset_cal counts 256 samples a code, most of them after the DAC has settled, so the bench errs high.

## CPU time

Every session parses its deck and finds its operating point before the first clock period. With the whole lane this once took 106 CPU seconds at tt, most of it the parse. On this machine now, a run of each deck to its operating point and one 25 ps step took 11.4 CPU seconds for the whole lane with its deserialisers and 6.7 s for the deck of these benches, whose deserialisers are their input and clock inverters alone.

Each clock period costs about 3 to 4 CPU seconds on the whole lane under KLU. The deserialisers' shift registers took about 40 % of that. Run side by side at tt, 15 ns of the whole lane took 56.9 s and 15 ns of the deck with the inverters alone 32.6 s, with the same 850 time points.

The 20 samples of slicer_trim at tt took 83.8 CPU minutes on the whole lane, 4.2 minutes a sample, for 42 to 54 clock periods each (46.7 on average). On the deck with the inverters alone, 20 samples took 3,017 CPU seconds, 2.5 minutes a sample, for 45 to 53 periods. Two of them failed their search before the spread was allowed (design failure note on the search's overlapping decisions), and the four samples run again after it passed.

The clock buffer's start-up register and dividers, 412 of its 458 transistors and about a third of the elements of the deck, were left out later in the same way (`mesorx.lane_parts.output_drivers`). The tt run of slicer_dac_step took 254 CPU seconds on the deck with the whole clock buffer and 164 s without them, both replayed from the same ngspice commands. The replay gave the same clock edges within 0.23 ps and the same inputs at the slicer within 0.11 mV. 18 of its 86 decisions came out the other way, each at an input within 1 % of its code's threshold, where the slicer's decisions at one input already disagree on either deck. Run as a bench, slicer_dac_step at tt then gave the same thresholds within 0.5 mV from code −16 to +24 and moved them by up to 9.8 mV (2.8 %) at ±63. The 20 samples of slicer_trim at tt took 2,149 CPU seconds against 3,752 s just before, and the worst offset was 9.76 mV against 9.23 mV. The clock buffer's devices no longer take their share of the random draws, so the bias generator's mismatch is drawn anew in each sample.

The change to the deserialisers' inverters moved no figure beyond the searches' own spread. At tt the clock bench of the characterisation gave the same clock delays within 0.01 ps and a slicer delay of 164.3 ps against 165.2 ps. slicer_dac_step at tt gave the same thresholds within 0.03 mV from code −8 to +40, within 1.7 mV at −16 and −32, and within 4.4 mV at ±48 and beyond. At code +48 the two decks' slicers decided differently at the same input, so the threshold there moved by 2 to 4 mV, under 2 % of it. slicer_trim draws other mismatch samples on the new deck, because the deserialisers' devices no longer take their share of the random draws, and its worst offset over 18 samples was 9.23 mV against 9.99 mV over 20 on the whole lane.
