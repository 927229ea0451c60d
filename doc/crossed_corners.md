# Crossed corners

The locked corners pair slow transistors with high resistors and capacitors, hot and at the low supply, and fast transistors with low ones, cold and at the high supply. The specification's ranges also allow the pairings below. Each block's shortest bench was run once at each of them, outside CI, with `make crossed BENCH=NAME` (`python3 -m mesorx.crossed NAME`), which writes a configuration with these four corners to `build/crossed`. The ctle_ac and levels figures come from the extracted CTLE stages with the code table chosen on them, and every other figure from the schematic netlist.

| Name | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ss_low_rc | ss | 1.71 V | 125 °C | low |
| ff_high_rc | ff | 1.89 V | −40 °C | high |

A case that the configuration can express, a locked corner at another temperature or supply, is kept as a row of `signoff/mesorx.toml` and runs in CI. A case that needs other resistors and capacitors than its locked corner would need a corner of its own, which would run every locked row there, so it is listed in `signoff/pending`.

## Results

| Bench | Figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Limit |
|---|---|---|---|---|---|---|
| bias_op | bias_gen output current | 17.64 µA | 36.74 µA | 36.84 µA | 17.87 µA | |
| bias_compliance | output change from 0 to 0.8 V | −0.04 % | −0.17 % | −0.32 % | −0.01 % | |
| bias_wake | start-up, wake settling | 10.4 µs, 10.2 ns | 9.2 µs, 8.7 ns | 9.6 µs, 9.5 ns | 9.2 µs, 30.8 ns | |
| vcm_settle | pad common mode settled after power-up, 10 nF coupling a side | 58.6 µs | 44.2 µs | 46.7 µs | 55.6 µs | 75 µs |
| return_loss | differential return loss to 800 MHz | 24.3 dB | 24.3 dB | 23.9 dB | 24.4 dB | 12 dB |
| idle | lane power in idle | 0.108 mW | 0.125 mW | 0.085 mW | 0.129 mW | 0.5 mW |
| summer_ac | summer gain, output level | 1.18, 1.42 V | 0.99, 1.33 V | 0.98, 1.41 V | 1.22, 1.34 V | 1.3 to 1.45 V (plan) |
| ctle_ac | four boost rows | met | met | met | met | |
| ctle_ac | h1 step about the h2 crossing | 0.89 mV | 0.70 mV | 0.68 mV | 0.52 mV | 1.5 mV |
| levels | stage 1 output level | 1.154 V | **1.088 V** | **1.051 V** | **1.371 V** | 1.15 to 1.3 V (plan) |
| levels | stage 2 output level, lowest | 1.262 V | 1.164 V | 1.234 V | 1.189 V | 1.15 to 1.3 V |
| levels | summer output level | 1.424 V | 1.330 V | 1.415 V | 1.340 V | 1.3 to 1.45 V |
| levels | stage 1 tail and follower sink above Vdsat | 137, 206 mV | 171, 200 mV | **72, 66 mV** | 346, 507 mV | 100 mV (plan) |
| levels | stage 2 and summer tails above Vdsat | 215, 264 mV | 205, 218 mV | **94**, 196 mV | 454, 225 mV | 100 mV |
| levels | stage 2 and summer level loop tails above Vdsat | 129, 133 mV | 106, 110 mV | **93, 99 mV** | 142, 146 mV | 100 mV |
| clk_buf_tran | ck0 against ck180 | −3.92 ps | −1.69 ps | −3.31 ps | −2.68 ps | 30 ps |
| slicer_dac_step | monotonic, reach at +63 and −63 | yes, 355.0, 358.0 mV | yes, 313.0, 316.7 mV | yes, 425.6, 448.3 mV | yes, 426.5, 417.9 mV | 262 and 87 mV |
| slicer_tap | clock to tap | 443.9 ps | 309.9 ps | 415.3 ps | 292.2 ps | 550 ps (plan) |
| deser_tran | PRBS7 errors, lane powered down at the start | not run | **12 of 57** | **18 of 57** | **35 of 57** | 0 |
| deser_tran | PRBS7 errors, lane awake from the start | 0 of 57 | 0 of 57 | 0 of 57 | 0 of 57 | 0 |

The bias, termination and summer figures come from runs on the netlist with the CTLE before its low-frequency shelf. The levels and ctle_ac figures come from `make crossed BENCH=ctle_ac` and `make crossed BENCH=levels` at commit a3f9ab1, on the extracted stages. No other bench was run again at the crossed corners since the stages were drawn and the code table chosen again, so the figures of return_loss, summer_ac, slicer_dac_step, slicer_tap and deser_tran, which pass through the CTLE, still come from its schematic and an earlier code table. The slicer, clock and deserialiser figures come from runs on the netlist with the measured trim DAC. At all four, h2 at the summer fell through zero once, at codes 8 to 12, with h1 there from 6.1 to 15.3 mV. The smallest h2 at an end of the code table was 1.71 mV (ff_hot_low), and the lowest boost at code 15 13.07 dB (ss_low_rc).

## What failed

- Stage 1's output level follows the supply and the bias current, and leaves the plan's window at three crossed corners. At ss_low_rc its tails, its follower sinks, the stage 2 tails and the level loop tails of stage 2 and the summers keep less than the plan's 100 mV above Vdsat, the loop tails 93 and 99 mV on the extracted stages. The boost rows still hold there. The row stage1_common_mode_crossed keeps the case at ff, 125 °C and 1.71 V, and the design failure note on stage 1 at the crossed corners gives the cause.
- clk_buf's receivers gave no clock at ss_cold, so every bench behind them stopped. Low-threshold devices in the receivers make it clock there, with a phase error of −3.92 ps. They were taken out for a while because the trim DAC search then failed at tt and ss, but that failure was the search's own and showed on the standard receivers too. With the search mended they are back in the cell, and the row clock_phase_cold keeps the case at ss and −40 °C. The ss_cold runs of slicer_tap, deser_tran and slicer_dac_step and the ff_high_rc run of slicer_tap were made on this netlist.
- deser_tran found bit errors at the three crossed corners where the clock runs, with positive deserialiser margins. The cause was the bench, which released pd at its start and checked words while the summers' level loops were still settling. The bench now starts with the lane awake, as the lane bench does. The row deser_errors_crossed keeps the case at ff, 125 °C and 1.71 V. The runs of the lower deser_tran row were made with the low-threshold clock receivers in the netlist, which the cell now has.

The design failure notes on the clock receiver at ss and −40 °C and on the deser_tran errors at the crossed corners say what was seen, what was changed and what was run. Whatever of these is not mended stands in `signoff/pending` with its figure.
