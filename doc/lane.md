# Lane bench

The bench `lane` of `signoff/mesorx.toml` (`python3 -m mesorx.lane`) runs the transistor lane on the codes and clock phase that the logic trains on the model at the corner being run. It characterises the model at that corner's own temperature and supply, trains the real logic on it under Verilator, sends PRBS7 through the channel and the transistor lane on the trained codes, and judges dout twice, against the bits sent and through the RTL gearbox and checker. It also compares the model's summer eye and error bits with the transistors' on the same bits, codes and phase. `make lane CORNER=tt` runs it at one corner.

## Steps

1. Characterisation of the model at `SIGNOFF_TEMP` and `SIGNOFF_VDD`, with the benches of the model manual (Characterisation), and at that point only.
2. The closed-loop testbench with `rx_core` and the open-loop testbench, as `make models` built them. The bench checks that each is newer than its sources before it characterises.
3. Phase sweep with the loops closed (`mesorx.closed_loop.sweep`). At 12 bench clock phases spread over one unit interval the logic trains from reset and 20,000 PRBS31 bits are compared, in two processes. The phase is the centre of the longest run of error-free phases, or of the phases with the highest dLev where every phase is error-free (model manual, Training). The logic then trains from reset once more at that phase, 20,000 bits are compared, and the bench reads CAL_DE, CAL_DO, CAL_EE and CAL_EO.
4. Transistor run of 160 bits of PRBS7 (seed 1) after 4 ns of electrical idle, on the trained codes and the lane's phase below, under KLU. The run stops 20 ns and one word after the last bit.
5. Direct comparison of dout with the bits sent, the summers' eye, the eout check and the energy, as below.
6. The sampled words through `rx_gearbox` and `rx_prbs_check` in Icarus.
7. The model's open-loop run on the lane's bits, codes and phase, and the comparison of the eyes and the error bits.

Every run has seed 1, every ngspice deck one thread, and at most two processes run at once.

## Codes

The lane takes every code from the training and none from a table of its own.

| Lane input | Code |
|---|---|
| rs, cs, rd, peak | trained boost code, decoded by the CTLE code table |
| tap[5:0] | trained tap, magnitude and sign |
| trim_de, trim_do | calibration codes of de and do |
| trim_ee | calibration code of ee plus dLev of the even half, saturated at ±63 |
| trim_eo | calibration code of eo plus dLev of the odd half, saturated at ±63 |

The bench checks that each trim is the one that `rx_core` drove at the end of the training, and that every code lies in its range. A mismatch fails the bench.

## Phase

The lane's bench clock delay is the trained phase plus the 4 ns of idle ahead of the lane's transmitter, plus a correction, modulo the 1.25 ns clock period (see Phase convention in the model manual). The correction is the change of data_delay at the trained boost code less the change of the mean clock delay and of the sampling instant, from the model's characterised point to the lane's. Both are the corner's own point here, so the correction is zero and the bench prints it as `phase_correction_ps`. As a check of the convention the bench measures the lane's own delay from each bench clock edge to ck0 and prints it beside the model's `clock_delay_even`.

## Judging the bits

Words are sampled on each rising edge of clk_word. The bits are compared with those sent at the latency that agrees best, from the 25th bit sent on, which gives `errors` and `bits`.

The same words then go through `benches/lane_words.sv` in Icarus, which plays them one per clk_word period, changing on the falling edge as the deserialiser launches them, into `rx_gearbox` and an `rx_prbs_check` set to PRBS7 that is never restarted or cleared. Each 16-bit data and error word of the gearbox must hold the sampled dout and eout bits in order, or the bench fails. The checker's errors, bits and lock are read once every word played has been counted. The checker counts only from its first lock, which needs two words to prime and 64 clean bits, so it covers fewer bits than the direct comparison.

The two must agree. A direct comparison with no error needs a checker that is locked at the end, never lost lock after its first lock and counted no error, and a direct comparison with errors needs a checker that did not. Otherwise the bench prints its figures and exits 1.

## Error bits

The eout check compares each error bit with the summer output of its half, at the latency of the data. The error slicer of the even half (ee) sits on sume and decides at ck0, that of the odd half (eo) on sumo at ck180.

| Quantity | Source |
|---|---|
| Summer output | the differential at the error slicers' effective sampling instant after each rising edge of the slicer's clock (the crossing of half the supply), less the kick of that half's clock edge |
| Instant | the sampling instant that the characterisation gives the model at the point, 0.516 times the slicer delay measured there less 46.0 ps, printed as `eout_instant_ps` |
| Kick | the mean change of the half's summer output from 30 ps before the edge to the instant, over the sent ones whose neighbours are ones, which hold still at the summer. At least 4 are needed in each half, or the bench fails |
| Threshold | the DAC curve that the characterisation measured at the corner's own point (`dac_ee`, `dac_eo`), read at the slicer's trim code, its calibration code plus its half's dLev, by the monotonic cubic curve that the model interpolates with |
| Margin | three times the rms noise that the model states at the summer output for the trained boost code (`noise_even`, `noise_odd`), which both slicers of a half see. It is the summer's integrated output noise from 10 MHz to 20 GHz in the characterisation's .noise run, and leaves out the slicers' own noise, which the model does not state. |

The StrongARM decides after its clock edge, at the instant that `mesorx.slicer_instant` measures (slicer manual, Effective sampling instant). There the kick of the slicers' own clock edge moves the summer output by several millivolts within some 20 ps. The characterisation measures the DAC curve on a steady input read 30 ps before the edge, before the kick starts, so the curve already holds the kick's effect on the decision, and the check takes the kick out of the summer output it reads at the instant. The instant moves with the corner, from 17.5 ps at ff to 62.0 ps at ss, and follows the slicer's delay from its clock edge to its output, which the characterisation measures at every point (model manual, Characterisation). The model decides at the same instant, from the same record of the parameter file. The line of the Instant row passes within 0.1 ps of the instants measured at the error codes that the lane trained at each corner (slicer manual, Effective sampling instant), and gives 38.8 ps at tt, 62.0 ps at ss and 17.5 ps at ff. At tt the instants at codes 16 and 32 lay within 1.9 ps of it.

A summer output further than the margin above the threshold needs an error bit of one, and one further below needs a zero. Outputs within the margin are not compared. An error bit at no logic level counts as a mismatch wherever it lies. `eout_mismatches` counts the error bits that disagree, and the project row lane_eout holds it at zero.

The trained dLev sits near the median of the one level, so most ones lie within a few millivolts of the threshold and only those beyond the margin are compared. The bench prints the ones and zeros it compared in both halves and in the half with fewest, and fails when either half compares fewer than 8 ones or 8 zeros, the rows lane_eout_ones and lane_eout_zeros. With n ones compared in a half, error bits drawn at random among them all agree with a chance of 2^−n, so 8 a half let random bits in one half pass 1 time in 256 and in both halves 1 time in 65,536. The count is set by that chance alone and not by what a run compares. It also prints the fraction of the sent ones whose error bit is one, which the LMS equilibrium of dLev would put near one half. dLev steps between two neighbouring codes in training, and the fraction follows the code that the training ends on, as the model's own fraction on the same bits does (Results).

## Model eye

The open-loop model runs the lane's PRBS7 bits with the trained boost, tap and trims at the trained phase, with noise and jitter off. Its idle before the bits lasts whole clock periods and outlasts the characterised turn-on time by 20 ns, because the model draws random decisions during the turn-on time and the tap would carry them into the summers. Both eyes are taken over the sent bits 24 to 155, pooled over both halves, by the same measurement as `eye_height_mv`, about the slicers' effective sampling instants. Those of the transistors are each clock edge at the slicers (ck0 or ck180 crossing half the supply) plus the characterised sampling instant, and those of the model are its decisions, which lie the same instant after its clock edges. The transistors' summer output holds the kick of the slicers' clock edges, which the model leaves out, and the kick depends on the bit. In the tt run at commit ce85c83, from 30 ps before the edge, the steady ones moved by −4.1 mV at the edge and +1.4 to +1.6 mV at the instant, and the steady zeros by +1.6 mV and −3.9 mV, so the kick narrows the transistors' opening by about 5.7 mV at the edge and widens it by about 5.4 mV at the instant. The eye height is read at the centre of the open range on both sides, 19 ps after the instant in that run.

The bench also compares the error bits. The model's error bits on the same bits are taken at the transistors' latency, and `eout_model_differences` counts those that differ from the transistors'. `model_eout_ones_above_fraction` is the model's own fraction of the sent ones whose error bit is one, beside the transistors' `eout_ones_above_fraction`. Fewer than 16 ones or 16 zeros compared fail the bench.

`model_eye_error_pct` is the size of the difference of the model's eye height from the transistors', as a percentage of the transistors'. Its sign is in `model_eye_difference_pct`.

## Figures

| Figure | Definition |
|---|---|
| errors, bits | direct comparison of dout with the bits sent |
| checker_errors, checker_bits, checker_lock, checker_lock_drops | rx_prbs_check after the gearbox |
| eye_height_mv, eye_width_ui | summers' eye over the compared bits, over offsets of one unit interval about the slicers' effective sampling instants, or two where the eye is still open at an end of one, from at least 16 ones and 16 zeros. The height is taken at the centre of the open range |
| eye_centre_ps | that centre from the sampling instants |
| eout_mismatches | error bits that disagree with the summer output, both halves |
| eout_ones_compared, eout_zeros_compared | ones and zeros compared, both halves |
| eout_fewest_ones_compared, eout_fewest_zeros_compared | the same in the half with fewest |
| eout_ones_above_fraction | sent ones whose error bit is one, over all sent ones in the window |
| eout_threshold_even_mv, eout_threshold_odd_mv, eout_margin_even_mv, eout_margin_odd_mv | each error slicer's threshold and margin at the summer output |
| eout_kick_even_mv, eout_kick_odd_mv, eout_steady_ones_even, eout_steady_ones_odd | each half's kick at the instant and the steady ones that gave it |
| eout_instant_ps | the sampling instant after the clock edge at which the summer output is read, from the parameter file |
| eye_bits | summer instants that the eye pools, both halves |
| energy_pj_per_bit | energy a bit from all supplies from 20 ns after the idle to the end |
| model_eye_height_mv, compared_eye_height_mv | the model's and the transistors' eye over bits 24 to 155 |
| model_eye_error_pct, model_eye_difference_pct | their difference, size and sign |
| model_eye_at_instant_mv, compared_eye_at_instant_mv | the opening of each eye at the sampling instants themselves |
| model_eout_ones_above_fraction | the model's sent ones whose error bit is one, over bits 24 to 155 |
| eout_model_differences, eout_model_compared | error bits that differ between the model and the transistors, and the bits compared |
| trained_*, calibration_*, lane_trim_ee, lane_trim_eo | trained codes and the error trims driven into the lane |
| model_phase_ps, phase_correction_ps, clock_phase_ps | trained phase, its correction and the lane's bench clock delay |
| clock_delay_ps, model_clock_delay_ps | bench clock edge to ck0, in the lane and in the model |
| training_errors, training_bits, training_clean_phases | last training and the sweep |
| characterise_cpu_s, training_cpu_s, transistors_cpu_s, gearbox_cpu_s, model_eye_cpu_s, lane_cpu_s | CPU seconds of each step and of the bench, children included |
| cpu_s_per_bit | CPU seconds of the transistor run over the 160 bits sent |

## Solver

The transistor run uses KLU (`.options klu`) at a truncation error tolerance of 2 in place of ngspice's 7, as the DAC search does. At 7 a slicer's decision near its threshold came out up to 3.7 mV from the converged one (design failure note on the error bits of ones near the error slicers' threshold). On the codes and phase of the tt run at commit d19286e, of the 200 error bits sampled 2 differed between trtol 2 and 1, and 19 between trtol 7 and 1, and the eye height moved from 190.08 mV at 7 to 189.20 mV at 2. On those of the tt run at commit 0460942, run side by side with `--trained`, the transistor run took 207 CPU seconds and 8,276 time points at trtol 7 and 280 s and 10,841 points at trtol 2, 11 error bits differed and the eye height was 191.90 and 193.21 mV. The data bits were the same in every run. `python3 -m mesorx.lane --solver sparse --trained FILE` runs the transistor part alone under ngspice's default solver on the codes and phase that an earlier run printed to FILE, outside CI, with the corner's header, netlist and `.spiceinit` of that run. The eout check takes the DAC curve and noise from that run's `parameters.txt` beside FILE, or from `--parameters`. Both solvers were run at each corner on the same codes and phase.

Each row below is one transistor run of the lane on the schematic netlist at the corner's own temperature and supply, with the codes and phase that the bench trained at that corner. The KLU rows at ss and ff are the transistor steps of the bench runs in the Results. At tt the KLU row is a `--trained` run on the codes and phase of the tt bench run, whose own transient had given the same waveforms within 0.01 mV. CPU is that of the ngspice run. The default solver's run at tt stopped at the eout check before it printed its CPU, so its figure was read from the process while it ran.

| Corner | Solver | Errors | Eye height | Eye width | Time points | CPU | Peak difference of the summer outputs |
|---|---|---|---|---|---|---|---|
| tt | default | 0 of 136 | 242.89 mV | 0.752 UI | 14,755 | about 1,660 s | |
| tt | KLU | 0 of 136 | 242.89 mV | 0.752 UI | 14,755 | 758 s | 0.03 mV |
| ss | default | 0 of 136 | 258.75 mV | 0.834 UI | 14,678 | 1,369 s | |
| ss | KLU | 0 of 136 | 258.75 mV | 0.834 UI | 14,678 | 721 s | 0.19 mV |
| ff | default | 0 of 136 | 138.66 mV | 0.818 UI | 14,440 | 1,890 s | |
| ff | KLU | 0 of 136 | 138.66 mV | 0.818 UI | 14,440 | 848 s | 0.00 mV |

Both solvers took the same time points and gave the same bits, eye and error bits at each corner, and the same checker result at ss and ff, so the bench keeps KLU, which takes 45 to 55 % of the default solver's CPU.

## Largest time step

The transient's largest step is 20 ps. It was 10 ps until the sign-off run at commit a71a348, whose transistor decks were run again outside CI at 20 and 25 ps on the same codes and phase, and analysed by the bench's own `analyse`. All are schematic runs under KLU.

| Corner | Largest step | Errors | Eye height | Eye width | Energy |
|---|---|---|---|---|---|
| tt | 10 ps | 0 of 136 | 189.70 mV | 0.998 UI | 12.651 pJ/bit |
| tt | 25 ps | 0 of 136 | 189.78 mV | 0.995 UI | 12.672 pJ/bit |
| ss | 10 ps | 0 of 136 | 222.65 mV | 0.958 UI | 9.886 pJ/bit |
| ss | 20 ps | 0 of 136 | 224.04 mV | 0.955 UI | 9.877 pJ/bit |
| ss | 25 ps | 0 of 136 | 225.17 mV | 0.954 UI | 9.874 pJ/bit |
| ff | 10 ps | 0 of 136 | 139.34 mV | 0.974 UI | 16.734 pJ/bit |
| ff | 20 ps | 0 of 136 | 138.06 mV | 0.974 UI | 16.755 pJ/bit |
| ff | 25 ps | 0 of 136 | 135.75 mV | 0.976 UI | 16.749 pJ/bit |

At 25 ps the eye height moved by up to 2.6 %, and at 20 ps by under 1 %, so the bench takes 20 ps. In a 20 ns run of the tt deck, 25 ps took 1,226 time points against 2,244 at 10 ps. The whole bench at tt then took 532 CPU seconds for its transistor run against 904 s at 10 ps in the sign-off run (`signoff sim signoff/mesorx.toml lane --corner tt`, run beside other work). In the sign-off run at commit ff6ad22 the transistor runs took 633, 602 and 889 CPU seconds at tt, ss and ff, against 904, 848 and 905 s at 10 ps in the run at a71a348.

## Results

The runs below are `signoff sim signoff/mesorx.toml lane --corner X` on the schematic netlist, with the model deciding at the slicers' effective sampling instant. All three are at commit ce85c83. A tt run at the commit before it gave the same figures in 384 CPU seconds. The same runs on the main branch before the change, and the reason for it, are in the design failure note on the model's slicers deciding at their clock edge. Every lane row was met at all three corners.

| Figure | tt | ss | ff |
|---|---|---|---|
| Error-free phases of the sweep | 11 of 12 | 10 of 12 | 8 of 12 |
| Trained phase on the model, lane bench clock delay | 572.9 ps, 822.917 ps | 494.8 ps, 744.792 ps | 78.1 ps, 328.125 ps |
| Bench clock to ck0, lane and model | 380.2 and 380.9 ps | 482.6 and 482.9 ps | 300.9 and 301.9 ps |
| Sampling instant after the clock edge | 38.8 ps | 62.0 ps | 17.5 ps |
| Trained boost, tap, dLev even and odd | 11, 7, 24, 24 | 9, 2, 28, 28 | 12, 8, 16, 16 |
| Calibration codes de, do, ee and eo | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| Errors and bits compared | 0 of 136 | 0 of 136 | 0 of 136 |
| Checker errors, bits and lock | 0 of 80, locked | 0 of 80, locked | 0 of 80, locked |
| Eye height and width at the summers | 172.02 mV, 0.966 UI | 236.29 mV, 0.976 UI | 124.82 mV, 0.958 UI |
| Eye centre from the instant | 19.0 ps | −0.5 ps | −12.5 ps |
| Model's eye height and width | 177.49 mV, 0.952 UI | 227.23 mV, 0.979 UI | 133.06 mV, 0.952 UI |
| model_eye_error_pct | 3.18 % (model higher) | 3.83 % (model lower) | 6.61 % (model higher) |
| Openings at the instant, model and transistors | 178.29 and 180.10 mV | 226.01 and 235.90 mV | 132.70 and 133.88 mV |
| eout_mismatches | 0 | 0 | 0 |
| Ones and zeros compared, fewest in a half | 22 and 69, 9 and 34 | 22 and 69, 11 and 34 | 39 and 69, 18 and 34 |
| eout_ones_above_fraction, the model's own | 0.254, 0.154 | 0.701, 0.723 | 0.806, 0.908 |
| Error bits that differ from the model's | 8 of 132 | 7 of 132 | 8 of 132 |
| Threshold and margin | 103.18 mV, 5.84 mV | 116.77 mV, 6.37 mV | 70.51 mV, 4.82 mV |
| Kick at the instant, even and odd | 1.59 and 1.44 mV | 0.69 and 1.29 mV | −0.53 and −0.30 mV |
| Receive energy | 12.64 pJ/bit | 9.91 pJ/bit | 16.74 pJ/bit |
| CPU of the bench | 487 s | 311 s | 504 s |
| of which characterisation, training and transistors | 147, 15 and 325 s | 130, 14 and 166 s | 136, 14 and 354 s |

The share of ones above dLev lies near one half at no corner, and within 0.02 to 0.10 of the model's own share on the same bits at each. In the training dLev steps between two neighbouring codes through TRACK, and one code either side moves the share by 0.4 or more (design failure note on the model's slicers deciding at their clock edge). The model's summer output on the ones lay 0.8 to 2.4 mV below the transistors' at the instant, less the kick, on average over each half's ones in the three runs, from a script on the run folders outside CI.

The table below compares three runs of `signoff sim signoff/mesorx.toml lane --corner tt` on the schematic netlist. The first is on the checks of commit df3d6ac, whose eout check fitted a threshold to the error bits. The second is on the check that read the summer output 30 ps before the edge, with the lane and the DAC search at ngspice's truncation error tolerance (commit d19286e). It missed lane_eout and lane_eout_ones, for the reasons in the design failure note on the error bits of ones near the error slicers' threshold. The third is on the checks described above, with both at trtol 2 (commit 0460942). The first two trained the same codes and phase and gave the same transistor waveforms. The third characterised another DAC curve, 103.71 mV at code 24 against 100.18 mV, and the logic trained other codes on it. The second's eye figures moved from the first's because the eye is now measured over two unit intervals where it is still open at an end of one. At one unit interval the summers' eye touched the window's end by a picosecond, and the model's eye lay 5.5 ps off centre. The model's eye now also takes the last three bits of the window, which its record had cut off.

| Figure | df3d6ac | d19286e | 0460942 |
|---|---|---|---|
| Trained boost, tap, dLev even and odd | 10, 5, 25, 24 | 10, 5, 25, 24 | 10, 6, 23, 23 |
| Errors and bits compared | 0 of 136 | 0 of 136 | 0 of 136 |
| Checker errors, bits and lock | 0 of 80, locked | 0 of 80, locked | 0 of 80, locked |
| Eye height and width at the summer outputs | 190.32 mV, 0.997 UI | 190.08 mV, 0.998 UI | 193.21 mV, 0.998 UI |
| Model's eye height and width over bits 24 to 155 | 191.99 mV, 0.982 UI | 191.94 mV, 0.986 UI | 195.39 mV, 0.986 UI |
| model_eye_error_pct | 0.87 % | 0.98 % | 1.13 % |
| Receive energy | 12.65 pJ/bit | 12.65 pJ/bit | 12.70 pJ/bit |
| eout_mismatches | 0 of 69 compared, threshold fitted at 102.5 mV | 3 | 0 |
| Ones and zeros compared, even and odd | | 6 and 35, 7 and 34 | 19 and 35, 19 and 34 |
| Thresholds and margin, even and odd | | 105.07 and 100.18 mV, 5.36 mV | 98.78 and 98.78 mV, 5.36 mV |
| Kick at the instant, even and odd | | | 1.89 and 1.78 mV, from 8 steady ones each |
| eout_ones_above_fraction | | 0.313 | 0.881 |
| CPU of the bench | 447 s | 626 s | 418 s |
| of which characterisation, training and transistors | 143, 16 and 288 s | 265, 22 and 339 s | 104, 15 and 298 s |

The runs shared the machine with different loads, which accounts for most of the difference in CPU time. Run one after the other on the same machine, the characterisation at tt took 98.8 CPU seconds at trtol 7 and 115.1 s at trtol 2.

The check of commit ff1c204, which takes the instant from the slicer delay, gives the third run's waveforms the same figures at 38.8 ps, with kicks of 1.88 and 1.76 mV. `signoff sim signoff/mesorx.toml lane --corner ss` on that commit met every lane row, with 10 and 17 ones and 34 and 35 zeros compared at 62.0 ps and no mismatch. At ff the check of commit 0460942 at 39 ps found 9 mismatches, and that of ff1c204 at 17.5 ps finds 1 on the same waveforms, a steady one at the margin's edge (design failure note on the error bits of ones near the error slicers' threshold).

In the third run 28 of the even half's 33 ones and 31 of the odd half's 34 read one at the error slicer, where the LMS equilibrium of dLev on the model puts about half. The ones' median summer output at the instant less the kick lay at 104.97 and 104.81 mV, 6.2 and 6.0 mV above the threshold, and at ck0's and ck180's crossings of half the supply, kick included, at 99.89 and 99.45 mV. The model sampled its summer output, which has no kick, at the bench clock edge plus its clock delay, that is at those crossings, while the transistor slicers decide 38.8 ps after them at tt (model manual, Phase convention). The model now decides at the instant too, as in the runs at the top of these results.

The run below, on the schematic netlist with the CTLE's low-frequency shelf and the measured DAC curve in the characterisation, met every lane row at tt. The README gives the figures of the last whole sign-off run at every corner.

| Figure | tt |
|---|---|
| Error-free phases of the sweep | 10 of 12 |
| Trained phase on the model, lane bench clock delay | 546.9 ps, 796.875 ps |
| Trained boost and tap | 11 and 6 |
| dLev, even and odd | 24 and 25 |
| Calibration codes de, do, ee and eo | 0, 0, 0, 0 |
| Errors and bits compared | 0 of 136 |
| Checker errors, bits and lock | 0 of 64, locked |
| Eye height and width at the summer outputs | 181.12 mV, 0.974 UI |
| Eye height over bits 24 to 155, model and transistors | 190.35 and 181.12 mV |
| model_eye_error_pct | 5.10 % (model higher) |
| eout_mismatches | 0 of 69 compared, 27 ones, threshold fitted at 100.6 mV |
| Receive energy | 12.60 pJ/bit |
| CPU of the bench | 2,060 s |
| of which characterisation, build, training and transistors | 789, 183, 38 and 1,050 s |
| cpu_s_per_bit | 6.57 |

The runs below came before the shelf and the measured DAC curve, and are kept for the solver comparison above and for the eout failure they showed.

The ss and ff columns are each from one run of `signoff sim signoff/mesorx.toml lane --corner X` on the schematic netlist, under KLU. The tt run of the same command stopped at the gearbox step, before it printed, on a fault of the gearbox bench that is now mended (design failure notes, gearbox check at the end of the pattern). Its training and transistor run had finished, and the tt column takes the training from its logs, the lane's figures from the `--trained` run of the same codes and phase under KLU, whose waveforms matched the bench's own within 0.01 mV, and the model eye from the model run on that bench's parameters and build. The figures of the transistors are from the schematic and those of the model from the model. The calibration codes ended at 0 at every corner, because the model's slicers have no offset and its DAC curve is the stand-in.

| Figure | tt | ss | ff |
|---|---|---|---|
| Error-free phases of the sweep | 10 of 12 | 10 of 12 | 9 of 12 |
| Trained phase on the model | 546.9 ps | 494.8 ps | 0.0 ps |
| Lane bench clock delay | 796.875 ps | 744.792 ps | 250.000 ps |
| Bench clock to ck0, lane and model | 424.6 and 425.7 ps | 498.2 and 499.2 ps | 339.0 and 340.5 ps |
| Trained boost and tap | 15 and −26 | 15 and −31 | 15 and −3 |
| dLev, even and odd | 37 and 37 | 46 and 46 | 24 and 23 |
| Calibration codes de, do, ee and eo | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| Errors after the last training on the model | 0 of 20,000 | 0 of 20,000 | 0 of 20,000 |
| Errors and bits compared | 0 of 136 | 0 of 136 | 0 of 136 |
| Latency from the transmitter to dout | 37 UI | 37 UI | 30 UI |
| Checker errors, bits and lock | 0 of 64, locked | 0 of 64, locked | 0 of 80, locked |
| Eye height at the summer outputs | 242.89 mV | 258.75 mV | 138.66 mV |
| Eye width at the summer outputs | 0.752 UI | 0.834 UI | 0.818 UI |
| Eye height over bits 24 to 155, model and transistors | 238.59 and 242.89 mV | 252.49 and 258.75 mV | 137.86 and 138.66 mV |
| model_eye_error_pct | 1.77 % (model lower) | 2.42 % (model lower) | 0.58 % (model lower) |
| eout_mismatches | 136 of 136 | 136 of 136 | 136 of 136 |
| Receive energy | 11.34 pJ/bit | 8.81 pJ/bit | 14.91 pJ/bit |
| CPU of the bench | | 1,107 s | 1,343 s |
| of which characterisation, build, training and transistors | | 183, 151, 51 and 721 s | 310, 157, 26 and 848 s |
| cpu_s_per_bit | 4.74 | 4.51 | 5.30 |

The gearbox, checker and model eye steps took 1 s or less at each corner. The tt characterisation and training were not timed in one run. A characterisation of the same point took 253 CPU seconds (`signoff sim build/model/mesorx.toml model_point --corner tt`), and the builds and training on its parameters 168 and 49 s.

The error slicers read zero on every compared bit at all three corners, so lane_eout is missed. The logic trained dLev on the model's stand-in DAC curve of 4 mV a step, which puts the error slicers near the mean one level at the summer output (about 150 mV at tt and 95 mV at ff). The transistor error slicers at those codes lie above every one, whose summer output spans 119 to 175 mV at tt and 71 to 115 mV at ff. The model's DAC curve has to follow the transistor DAC's measured thresholds before the trained dLev lands inside the one level. The characterisation now measures it, and in the tt run at the top of these results eout agreed with the summer output on every compared bit.
