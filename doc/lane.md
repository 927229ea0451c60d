# Lane bench

The bench `lane` of `signoff/mesorx.toml` (`python3 -m mesorx.lane`) runs the transistor lane on the codes and clock phase that the logic trains on the model at the corner being run. It characterises the model at that corner's own temperature and supply, trains the real logic on it under Verilator, sends PRBS7 through the channel and the transistor lane on the trained codes, and judges dout twice, against the bits sent and through the RTL gearbox and checker. It also compares the model's summer eye with the transistors' on the same bits, codes and phase. `make lane CORNER=tt` runs it at one corner.

## Steps

1. Characterisation of the model at `SIGNOFF_TEMP` and `SIGNOFF_VDD`, with the benches of the model manual (Characterisation), and at that point only.
2. Build of the closed-loop testbench with `rx_core` and of the open-loop testbench, one compiler process each, both at once.
3. Phase sweep with the loops closed (`mesorx.closed_loop.sweep`). At 12 bench clock phases spread over one unit interval the logic trains from reset and 20,000 PRBS31 bits are compared, in two processes. The phase is the centre of the longest run of error-free phases. The logic then trains from reset once more at that phase, 20,000 bits are compared, and the bench reads CAL_DE, CAL_DO, CAL_EE and CAL_EO.
4. Transistor run of 160 bits of PRBS7 (seed 1) after 4 ns of electrical idle, on the trained codes and the lane's phase below, under KLU. The run stops 20 ns and one word after the last bit.
5. Direct comparison of dout with the bits sent, the summers' eye, the eout check and the energy, as below.
6. The sampled words through `rx_gearbox` and `rx_prbs_check` in Icarus.
7. The model's open-loop run on the lane's bits, codes and phase, and the comparison of the eyes.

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

The lane's bench clock delay is the trained phase plus the 4 ns of idle ahead of the lane's transmitter, plus a correction, modulo the 1.25 ns clock period (see Phase convention in the model manual). The correction is the change of data_delay at the trained boost code less the change of the mean clock delay, from the model's characterised point to the lane's. Both are the corner's own point here, so the correction is zero and the bench prints it as `phase_correction_ps`. As a check of the convention the bench measures the lane's own delay from each bench clock edge to ck0 and prints it beside the model's `clock_delay_even`.

## Judging the bits

Words are sampled on each rising edge of clk_word. The bits are compared with those sent at the latency that agrees best, from the 25th bit sent on, which gives `errors` and `bits`.

The same words then go through `benches/lane_words.sv` in Icarus, which plays them one per clk_word period, changing on the falling edge as the deserialiser launches them, into `rx_gearbox` and an `rx_prbs_check` set to PRBS7 that is never restarted or cleared. Each 16-bit data and error word of the gearbox must hold the sampled dout and eout bits in order, or the bench fails. The checker's errors, bits and lock are read once every word played has been counted. The checker counts only from its first lock, which needs two words to prime and 64 clean bits, so it covers fewer bits than the direct comparison.

The two must agree. A direct comparison with no error needs a checker that is locked at the end, never lost lock after its first lock and counted no error, and a direct comparison with errors needs a checker that did not. Otherwise the bench prints its figures and exits 1.

The eout check fits the threshold that best explains the error bits against the summer output at their own sampling instants, and counts the error bits that disagree with it in `eout_mismatches`. Error bits that never change, or that hold an unknown level, can't be fitted, and then every compared error bit counts as a mismatch and the bench prints the reason. The project row lane_eout holds `eout_mismatches` at zero.

## Model eye

The open-loop model runs the lane's PRBS7 bits with the trained boost, tap and trims at the trained phase, with noise and jitter off. Its idle before the bits lasts whole clock periods and outlasts the characterised turn-on time by 20 ns, because the model draws random decisions during the turn-on time and the tap would carry them into the summers. Both eyes are taken over the sent bits 24 to 155, each at its own sampling instants, pooled over both halves, by the same measurement as `eye_height_mv`.

`model_eye_error_pct` is the size of the difference of the model's eye height from the transistors', as a percentage of the transistors'. Its sign is in `model_eye_difference_pct`.

## Figures

| Figure | Definition |
|---|---|
| errors, bits | direct comparison of dout with the bits sent |
| checker_errors, checker_bits, checker_lock, checker_lock_drops | rx_prbs_check after the gearbox |
| eye_height_mv, eye_width_ui | summers' eye at the lane's sampling instants over the compared bits |
| eout_mismatches, eout_compared, eout_ones, eout_threshold_mv | eout check |
| energy_pj_per_bit | energy a bit from all supplies from 20 ns after the idle to the end |
| model_eye_height_mv, compared_eye_height_mv | the model's and the transistors' eye over bits 24 to 155 |
| model_eye_error_pct, model_eye_difference_pct | their difference, size and sign |
| trained_*, calibration_*, lane_trim_ee, lane_trim_eo | trained codes and the error trims driven into the lane |
| model_phase_ps, phase_correction_ps, clock_phase_ps | trained phase, its correction and the lane's bench clock delay |
| clock_delay_ps, model_clock_delay_ps | bench clock edge to ck0, in the lane and in the model |
| training_errors, training_bits, training_clean_phases | last training and the sweep |
| characterise_cpu_s, build_cpu_s, training_cpu_s, transistors_cpu_s, gearbox_cpu_s, model_eye_cpu_s, lane_cpu_s | CPU seconds of each step and of the bench, children included |
| cpu_s_per_bit | CPU seconds of the transistor run over the 160 bits sent |

## Solver

The transistor run uses KLU (`.options klu`). `python3 -m mesorx.lane --solver sparse --trained FILE` runs the transistor part alone under ngspice's default solver on the codes and phase that an earlier run printed to FILE, outside CI, with the corner's header, netlist and `.spiceinit` of that run. Both solvers were run at each corner on the same codes and phase.

RESULTS_SOLVER

## Results

RESULTS_CORNERS
