# Lane model

`rx_lane_model` (`model/rx_lane_model.sv`) is a real-number SystemVerilog model of the analog lane, from the bench transmitter to dout, eout and clk_word. It runs under Verilator with the real logic and takes every figure from a parameter file that `mesorx/characterise.py` writes from block simulations at one temperature and supply of the corner being run. No parameter file is committed.

The model works one unit interval per event. Each event computes 32 samples of the differential pad voltage from the channel's pulse response, passes them through each summer's sections, compression and tap term, and decides every sampling instant that falls among them. One million PRBS31 bits take about 8 s on this machine.

## Ports

The lane's digital ports are those of `spice/rx_lane.spice`. The bench-side ports drive the transmitter and the bench clock.

| Port | Direction | Description |
|---|---|---|
| pd, rst, charge | in | as the lane, except that charge has no effect |
| rs[3:0], cs[1:0], rd[1:0], peak[1:0] | in | CTLE banks, looked up in the code table of the parameter file |
| tap[5:0] | in | tap magnitude tap[4:0], sign tap[5] |
| trim_de, trim_do, trim_ee, trim_eo [6:0] | in | trim magnitude [5:0], sign [6] |
| dout[7:0], eout[7:0] | out | bit 0 the oldest, dout[2i] even and dout[2i+1] odd, changing on the falling edge of clk_word |
| clk_word | out | 200 MHz, stopped while pd or rst is asserted or the bench clock is stopped |
| symbol | in (int) | transmitter symbol: +1, -1, or 0 for electrical idle |
| symbol_clock | out | rises at the start of each unit interval, and the model reads symbol half a unit interval later |
| clock_phase | in (real, ps) | bench clock phase, see Phase convention |
| clock_stop | in | stops the bench clock |
| blend | in (real) | 0 uses point a, 1 point b, and values between interpolate every parameter |

| Plusarg | Description |
|---|---|
| +model_a=FILE | parameter file of point a (required) |
| +model_b=FILE | parameter file of point b (default: point a) |
| +seed=N | seed of the noise, jitter and turn-on draws (default 1) |
| +noise=0 | turns slicer noise and clock jitter off |
| +offset_de=V (do, ee, eo) | slicer offset in volts at the slicer input (default 0) |
| +summer_file=FILE | writes time in ps and both summer outputs at every sample |
| +decision_file=FILE | writes each sampling instant, its half, the summer output there and both decisions |
| +dump_dac=FILE | writes each slicer's interpolated threshold at every trim code |
| +record_from_ns=T, +record_to_ns=T | write the summer and decision files only between these times (default the whole run) |

A parameter file with a second-order section whose poles are not inside the unit circle, or with a sampling_instant outside 0 to slicer_delay, is refused when it is read. At the end of a run the model prints `assertion_failures = N`, the count of failed checks. It checks that the boost banks are a row of the code table, that no code input is unknown, that blend lies from 0 to 1, that each symbol is -1, 0 or 1 and that the clock phase is a finite number. It prints the noise, jitter and turn-on time that it assumes at the start.

## Signal path

The pad voltage is the sum of each symbol times the pulse response at the pad for the boost code in use. Each summer output is the pad voltage through that summer's three second-order sections, then through tanh(c x) / c, plus the tap term. The tap term is the tap weight of the code and sign in use, positive when the other half's last data decision was a one and negative when it was a zero, and it changes the slicer delay after that decision's clock edge.

Even bits are sampled at each bench clock edge plus clock_delay_even plus sampling_instant, odd bits half a clock period later plus clock_delay_odd plus sampling_instant. The clock delays bring the edge to the slicers, and sampling_instant is the time after it at which a StrongARM slicer's decision follows its input (slicer manual, Effective sampling instant). Data and error slicers decide at the same instant. Each instant is moved by a normal draw of the jitter. The summer output there, found by linear interpolation between samples, gets one normal draw of the noise, which both slicers of that half see. A slicer decides one when that value exceeds its DAC threshold at its trim code plus its offset. The thresholds between the measured codes are interpolated by piecewise cubic Hermite polynomials with Fritsch-Carlson slopes, so that the curve stays monotonic and passes through every measured point.

The word clock follows clk_buf. After pd and rst fall, the model counts bench clock edges. At edge word_edges it raises clk_word word_rise_delay later, lowers it two edges on after word_fall_delay, and repeats every four edges. At each falling edge, dout and eout take the last four whole pairs of even and odd decisions whose odd clock edge at the slicers lies before the word clock's last rise. The word framing and latency are therefore not those of the transistor deserialiser to the bit, but the order within a word is.

For turn_on after pd falls, and after time zero, each decision is a random bit. While pd is asserted the summer outputs are zero and every decision is zero. A stopped bench clock gives no sampling instants and no word clock edges.

Blend interpolates every parameter linearly between the points. The pulse responses, delays, tap weights, thresholds, compression, noise and jitter are mixed directly. Each point keeps its own sections, and their outputs are mixed, which is exact for the linear path.

## Parameters

The file starts with `mesorx_model 2` and holds the records below in order, each as its name, its count and its values. Version 1 had no sampling_instant, and both readers refuse it. Times are in seconds and voltages in volts at the summer output or slicer input, unless stated.

| Record | Count | Description | Source |
|---|---|---|---|
| unit_interval, samples_per_ui, clock_period | 1 each | 625 ps, 32, 1.25 ns | |
| temperature, supply | 1 each | the characterised point | |
| bank_rs, bank_cs, bank_rd, bank_peak | 16 each | code table | spice/ctle_codes.csv |
| pulse_start_ui, pulse_length_ui | 1 each | window of the pulse responses in whole unit intervals | ac |
| pulse | 16 × length × 32 | differential pad voltage for one +1 symbol, each boost code | ac |
| sections_even, sections_odd | 16 × 3 × 5 | b0, b1, b2, a1, a2 of each section, each code | ac |
| compression | 16 | c of tanh(c x) / c in 1/V | runs |
| tap_positive, tap_negative | 32 each | tap weight for a previous one, codes 0 to 31 of each sign | taps |
| dac_points, dac_codes | 1, points | trim codes measured | slicer DAC |
| dac_de, dac_do, dac_ee, dac_eo | points each | threshold at the slicer input | slicer DAC |
| noise_even, noise_odd | 16 each | rms noise at the summer output | ac |
| jitter | 1 | rms jitter of the sampling instants | clock (estimate) |
| clock_delay_even, clock_delay_odd | 1 each | bench clock edge to ck0 and ck180 at the slicers | clock |
| slicer_delay | 1 | ck0 to the data slicer's latch output | clock |
| sampling_instant | 1 | the slicers' effective sampling instant after their clock edge at half the supply | clock, through slicer_delay |
| word_edges, word_rise_delay, word_fall_delay | 1 each | word clock release count and delays | clock |
| turn_on | 1 | pd falling to settled summers | wake |
| data_delay | 16 | peak of the pulse response at the even summer output after the symbol starts | ac |

## Characterisation

`python3 -m mesorx.characterise --temp T --vdd V` runs under `signoff sim`, which sets `SIGNOFF_HEADER` and `SIGNOFF_NETLIST`. It writes a header that is the corner's own with a second `.temp` and `.param vdd` after it, which override the first in ngspice. Each run checks the temperature ngspice reports and the supply it took. The benches are plain decks in their own folders, one thread each and at most two at once. They use the cells of the netlist, the wire estimates of `spice/rx_lane.spice` and their bias from `bias_gen`. The figures of the cells are never part of the code.

| Bench | Circuit | Measures |
|---|---|---|
| operating | pad, CTLE, summers, four slicers in reset and bias_gen, the data slicers' latches held at one by .ic | the operating point, written as .nodeset lines for the later benches |
| ac | as operating, the pads driven by 50 Ω a side through 10 nF | each code's transfer from the pad to each summer output from 10 MHz to 20 GHz, the pad's differential impedance, and the summer's output noise |
| taps | as operating, zero differential at the pads | both summers' outputs at every tap code of both signs, a DC sweep |
| runs | as operating, long runs of ±355 mV at the pad joined by the channel's step, from a behavioural source | a transient at codes 15 and 0 |
| clock | clk_buf from the bench clock (50 Ω a side, 50 ps edges), four slicers on bias_gen loaded by the deserialisers' input and clock inverters, the gearbox's word clock load, slicer inputs at the summers' common mode from ac with their sign changing between samples | clock delays, slicer delay, rise time of ck0, the word clock after pd falls |
| wake | pad, CTLE, summers and bias_gen, +50 mV at the pads, pd falling at 0.4 ns | summer settling |
| slicer DAC | the lane from the pads to the slicers on bias_gen, clocked by the part of clk_buf that drives ck0, ck180 and ckshift, the deserialisers' input and clock inverters as their load, the bench transmitter at a DC differential, as in the slicer_dac_step bench (`mesorx.slicer_dac.thresholds`) | the even data slicer's threshold at 17 codes from -63 to +63, each from the slicer's decisions, one a clock period |

The fit is a rational function with three zeros and six poles, the form of the inductive-load CTLE of the reference paper (Gaggatur and Thulasiraman, "A power efficient active inductor-based receiver front end for 20 Gb/s high speed serial link", Section 2.2, Eq. 4) with stage 2's zero and pole pair and the summer's pole added. It is fitted in magnitude and phase by Sanathanan-Koerner iteration and refined by least squares on the logarithm of the response. A fit that misses by more than 0.5 dB or 3° rms fails the characterisation. The whole function is taken to discrete time by first-order hold at 32 samples a unit interval and factored into three second-order sections. A pole whose decay over one sample step exceeds 50 is left out first, because it is 1 over every frequency of the model and spoils the roots of the held polynomial, and a section that is not stable fails the characterisation. A first-order hold is exact for an input that is linear between samples and adds no delay, where a zero-order hold adds half a sample and section-by-section holds lose their roll-off one after another.

The pulse response comes from the frequency domain. The transmitter (±0.4 V open-circuit a side behind 50 Ω with 200 fF, 50 ps edges) drives the stripline of `mesorx/channel.py`, its ladder and delay line, into half of the measured differential pad impedance of each code. The transmitter's coupling capacitors are left out. The window keeps every unit interval where a response exceeds 0.2 % of its peak, from two unit intervals before.

The compression coefficient is the c that best maps the linear path's response to the measured pad voltage onto the measured summer outputs over each code's long runs. Codes between 0 and 15 are interpolated linearly. The tap weight is the change of each summer's output from code 0 of the same sign, the mean of both summers, with its sign set by the polarity of the latch output that the clock bench sees.

The characterisation also reports the boost of each code from the pad to each summer output, the gain at 800 MHz over the gain at 10 MHz (the lowest frequency of the AC run). The model bench counts a code whose boost does not rise above the code below as a failed assertion, because the boost loop relies on it.

The noise is the summer's integrated output noise from 10 MHz to 20 GHz in a .noise run at each code, taken at the even summer and used for both. The slicers' own noise is not included. The jitter cannot come from a .noise run because the clock path switches, so it is stated as an estimate, the kT/C noise of the lane's ck0 wire divided by the slew of the ck0 edge, which is a lower bound.

The sampling instant is 0.516 times the slicer delay less 46.0 ps (`sampling_instant` in `mesorx/characterise.py`, the one place that holds the line). The line passes within 0.1 ps of the error slicers' instants that `mesorx.slicer_instant` measured at the lane's trained codes at tt, ss and ff, 38.8, 62.0 and 17.5 ps, where the slicer delay was 164.3, 209.4 and 123.1 ps. Measuring the instant at each point would cost one threshold search and one transient of about 40 trials, 65 to 100 CPU seconds a point, while the slicer delay is measured anyway. The characterisation refuses a slicer delay that gives an instant below zero or beyond the delay itself.

The turn-on time is the time from pd falling until both summers' differential outputs stay within 5 mV of their final values and their common modes within 50 mV. The differential settles in about 28 ns at the typical corner, and the common mode still creeps by a few millivolts after 100 ns. The word clock is measured from pd falling while the bench clock runs.

The slicer DAC is measured by the search of the slicer_dac_step bench, described in the slicer bench manual, on the even data slicer at a truncation error tolerance of 2, and its curve is given to all four slicers. At that tolerance the odd data slicer's curve, searched the same way, lay within 1.4 mV of it from code −24 to +24 at tt, ss and ff, and its differences at larger codes lay within the search's own repeatability there (design failure note on the error bits of ones near the error slicers' threshold). It runs beside the other benches in the same pool of two, so it adds to the CPU time and little to the wall time. `signoff sim build/model/mesorx.toml model_point --corner tt` (27 °C, 1.8 V, schematic netlist) printed characterise_cpu_s = 649 and took 456 s of wall time, against 207 to 213 CPU seconds for the characterisations of the model bench at tt with the nominal curve. The search took 93 clock periods, and the threshold at code 0 came out at −0.06 mV, at +63 at 359.3 mV and at −63 at −362.4 mV.

## Phase convention

The bench clock phase is the time at which the bench clock source begins its rising edge (the delay of the `pulse` source on ckp, 0.7 to 1.1 V with 50 ps edges, as in the lane bench), counted from the start of the transmitter's symbol 0, which is the centre of that symbol's leading edge. The model's symbol k starts at k unit intervals.

The summers carry symbol k's main cursor near k unit intervals plus data_delay. The even slicers sample at the bench clock edges plus clock_delay_even plus sampling_instant. The point within the eye at which the model samples is therefore the phase plus the clock delay and the sampling instant less the data delay, modulo a unit interval. A phase one unit interval later samples the same point with the halves exchanged.

The lane bench starts its transmitter after `IDLE` (4 ns) of electrical idle. A transistor lane at the same corner point as the model's characterisation samples the same point of the eye with its bench clock at the model's phase plus `IDLE`, modulo the 1.25 ns clock period, which is the bench clock delay that the lane bench uses (see the lane manual, Phase). To keep the same point of the eye at another characterised point (for the lane at its own corner, or across a wake step when the phase is not held), move the phase by the change of data_delay at the code in use less the change of the mean clock delay and of the sampling instant. At a fixed source phase, as across a wake step, the model's own sampling point moves by the change of the clock delay and of the sampling instant, as in silicon (DR19).

## Running

`make model CORNER=tt` characterises the model at the corner's own temperature and supply, runs it with `model/tb_open.sv`, centres the phase on the summers' eye and runs 100,000 PRBS31 bits at boost code 8. `make agreement CORNER=tt` runs the agreement check below. Both run through a configuration under `build/model`, outside CI. Another point of a corner, such as an end of its wake step, is characterised by `python3 -m mesorx.model configure --temp 57 --vdd 1.71` and then `signoff sim build/model/mesorx.toml model_point --corner tt`.

`make wake CORNER=tt` runs the model bench described below. `make ctle-ac CODE=5 CORNER=tt` runs the schematic's ctle_ac bench at −40, −10, 27, 95 and 125 °C and prints the boost of that code at each temperature. At tt, code 5 gave 6.41, 6.56, 6.71, 6.91 and 6.96 dB (schematic, code table with the low-frequency shelf).

`python3 -m mesorx.model run FILE` runs the open-loop testbench from a parameter file, with options for the codes, phase, bit count and pattern, and `--eye` to print the summers' eye. `mesorx.model.build(folder, sources, top)` builds the model with other SystemVerilog files and another top module. `make models` (`python3 -m mesorx.build_testbenches`) builds the open- and closed-loop testbenches with it into `build/model` once, and every bench and test takes them from there through `mesorx.executables.built`, which refuses an executable older than any of its sources. `mesorx.model.open_loop` and `mesorx.model.summer_eye` run it and measure the eye with `mesorx.measure.eye`.

## Characterised figures

The figures below come from `make model CORNER=tt`, `ss` and `ff` at each corner's own temperature and supply, and from the bench model_point at tt, 57 °C and 1.71 V, the other end of the typical wake step. All are from the schematic netlist. Each open-loop run is 100,000 PRBS31 bits at boost code 8 with the tap off, noise and jitter on, at the phase that centres the model's eye.

| Figure | tt 27 °C 1.8 V | tt 57 °C 1.71 V | ss 125 °C 1.71 V | ff -40 °C 1.89 V |
|---|---|---|---|---|
| Worst rms error of the 32 fits | 0.194 dB, 1.26° | 0.153 dB, 0.99° | 0.104 dB, 0.68° | 0.177 dB, 1.14° |
| Peak of the pulse response at the pad | 142.5 mV | 143.3 mV | 154.4 mV | 130.4 mV |
| Largest compression coefficient | 0.565 /V | 0 | 0.982 /V | 0 |
| Tap weight at code 31, positive sign | -55.43 mV | -54.80 mV | -53.23 mV | -51.62 mV |
| Largest summer output noise | 2.48 mV | 2.51 mV | 2.90 mV | 1.97 mV |
| Jitter (estimate) | 0.016 ps | 0.018 ps | 0.023 ps | 0.011 ps |
| Bench clock to ck0 | 425.7 ps | 463.9 ps | 499.2 ps | 340.5 ps |
| ck0 to the data slicer's latch | 166.5 ps | 184.2 ps | 224.1 ps | 120.5 ps |
| pd falling to the first clk_word edge | 20.83 ns | 20.90 ns | 20.99 ns | 20.68 ns |
| Turn-on time | 38.6 ns | 39.1 ns | 41.3 ns | 32.5 ns |
| CPU of the run | | 307 s | 345 s | 484 s |
| Open-loop errors, bits | 0 of 99,869 | | 0 of 99,869 | 0 of 99,867 |

The table above was taken with the code table from before the CTLE's low-frequency shelf. The model bench runs of the results below characterised the same four points with the present table, and gave these figures where the table enters (schematic):

| Figure | tt 27 °C 1.8 V | tt 57 °C 1.71 V | ss 125 °C 1.71 V | ff -40 °C 1.89 V |
|---|---|---|---|---|
| Worst rms error of the 32 fits | 0.130 dB, 0.79° | 0.147 dB, 0.89° | 0.163 dB, 1.00° | 0.105 dB, 0.70° |
| Largest compression coefficient | 1.488 /V | 1.714 /V | 1.340 /V | 1.157 /V |
| Tap weight at code 31, positive sign | -54.62 mV | -54.52 mV | -53.62 mV | -50.10 mV |
| Largest summer output noise | 1.97 mV | 1.89 mV | 2.15 mV | 1.63 mV |

The CPU of a make model run includes the model's build and runs, about 1.2 minutes, and that of model_point is the characterisation alone. The characterisation took 4.5 to 7 CPU minutes a point on this machine, against an aim of about 3. The clock bench was over half of it, because its word clock has to run 17 bench clock periods past pd falling with every slicer and deserialiser on the clock. It now runs under KLU. Its deck was run under both solvers at tt, ss and ff, each at the corner's own temperature and supply, and every figure it gives (both clock delays, the slicer delay, the word clock's release count and delays, and the slew of ck0) agreed to well under 1 fs, while KLU took 107 s against 168 s at tt. The figures in the table above were taken before that change, except the tt column's, from a later run of `make model CORNER=tt` that took 314 CPU seconds in all. The drive of the runs bench was later made a behavioural source, because a pwl voltage source puts a breakpoint at each of its points. At tt, 27 °C and 1.8 V that took the run from 3,101 to 1,366 time points and from 60 to 28 s, with the pad and summer waveforms within 0.5 mV of the earlier ones. In the model bench runs below a point took 166 to 242 CPU seconds.

## Agreement

`mesorx/agreement.py` characterises the point, runs the model on 96 bits of PRBS7 at boost code 8 with the tap off and no noise, and runs the transistors on the same bits. The transistor run holds the bench transmitter, the channel, and the pad, CTLE, summers and slicers in reset on bias_gen, with the same wire estimates. Both eyes are taken at the model's own sampling instants over bits 16 to 95, pooled over both halves.

| Figure | Transistors (schematic) | Model |
|---|---|---|
| Eye height at the summer outputs | 147.66 mV | 148.22 mV |
| Eye width at the summer outputs | 0.878 UI | 0.891 UI |
| Model eye height against the transistors | | +0.39 % |
| Rms difference of the summer outputs | | 3.96 mV |

These figures come from `make agreement CORNER=tt` (tt, 27 °C, 1.8 V, schematic netlist), with the nominal DAC curve described at the end of this manual, which has no effect on this check.

The lane bench makes the same comparison at every corner on the codes and phase that the logic trains, with the tap in use, and prints model_eye_error_pct (see the lane manual, Model eye).

## Closed-loop testbench

`model/tb_closed.sv` connects `rx_core` to `rx_lane_model` port for port, so that the real logic calibrates, trains and tracks on the model. The bench drives rst_n, idle and the register bus, the transmitter's symbols, and the model's clock_phase, clock_stop and blend. The transmitter sends PRBS7 or PRBS31 from the Fibonacci register of `mesorx/prbs.py` and holds electrical idle (symbol 0) while cal_done is low. Its register keeps its state through idle, so the pattern goes on where it stopped.

The bench runs a script of steps, one a line, and prints each result as `LABEL_NAME = value`. At the end it prints `trace_rows`, `bench_failures` (register accesses that saw no clk_core within 100 µs), `script_done = 1`, and the model prints `assertion_failures`. A run that reaches +limit_ns of simulated time stops without `script_done`.

| Step | Action | Prints |
|---|---|---|
| reset | rst_n low for 50 ns, then high | |
| write ADDRESS VALUE | register write on clk_core | |
| read LABEL ADDRESS | register read on clk_core | LABEL |
| add ADDRESS DELTA | reads a register and writes it back with DELTA added, in 16 bits | |
| wait NS | waits | |
| state LABEL CODE NS | waits up to NS for the sequencer state | LABEL_met, LABEL_ns |
| lock LABEL VALUE NS, cal_done LABEL VALUE NS | waits up to NS for lock or cal_done to take VALUE | LABEL_met, LABEL_ns |
| idle VALUE | the idle pin | |
| clock VALUE | 0 stops the bench clock, 1 runs it | |
| phase PS | bench clock phase, see Phase convention | |
| blend VALUE | the model's blend | |
| source MODE | auto (idle until cal_done, then PRBS), prbs, idle, one, zero or alternate | |
| count LABEL BITS | finds the newest 64 received bits among the last 16,384 sent, then compares BITS received bits with the sent ones | LABEL_synced, LABEL_errors, LABEL_bits |
| density LABEL WORDS | over WORDS words, each half's data ones and the error ones among them | LABEL_even_ones, LABEL_even_above, LABEL_odd_ones, LABEL_odd_above |
| codes LABEL | every code and flag, read from the logic without the bus, so also with the clock stopped | LABEL_state, LABEL_boost, LABEL_tap, LABEL_level_even, LABEL_level_odd, the four LABEL_trim_, LABEL_lock, LABEL_cal_done, LABEL_calibration_fail, LABEL_alarms, LABEL_error_count, LABEL_bit_count, LABEL_discarded, LABEL_pd, LABEL_charge, LABEL_word_edges (clk_word rising edges since the start), LABEL_time_ns |
| mark LABEL | | LABEL_ns |

A count that finds no match within 8,192 received bits, for a lane that is dead or sends something other than the pattern, prints `LABEL_synced = 0` and counts every bit as an error. The bench compares the received bits with those sent and never with a checker, so an all-zero lane can't pass.

| Plusarg | Description |
|---|---|
| +script=FILE | the steps (required) |
| +trace=FILE | writes the trace below |
| +prbs=7 or 31, +prbs_seed=N | pattern and seed of the transmitter (31 and 1) |
| +source=MODE | the transmitter's mode at the start (auto) |
| +source_stop_ns=NS, +source_start_ns=NS | electrical idle from one time, and auto again from another |
| +phase=PS, +blend=VALUE | clock phase and blend at the start |
| +limit_ns=NS | simulated time after which the run stops |
| +rail_checks=0 | turns off the assertions on loops at their rails while tracking |
| +sum_file=FILE | writes, at the end of each adaptation window, the time in ns, the state, whether the window was discarded or silent, the four signed sums (dLev even and odd, tap, boost) and the four codes they were taken at, for setting the thresholds |

The model's own plusargs (+model_a, +model_b, +seed, +noise, +offset_de and the others) pass through.

The testbench asserts on the physical ranges of the codes and counts each failure in the model's assertion_failures, once when it arises:

- each error slicer's calibration code plus its half's dLev, before rx_core saturates it, outside −63 to +63, while the codes are enabled. An error slicer saturated at the DAC's end can't follow its one level.
- dLev of either half at 0 or 63, boost at 0 or 15, or the tap at a magnitude of 31, while the sequencer is in LOCK or TRACK.

The registers' own ranges are not asserted, since no code can leave them. `tests/test_closed_loop.py` trains on `tests/cases/small_dac.txt`, the synthetic point of the tests with every trim DAC scaled to 12 % of its reach (105 mV at code 63 against a one level of 100 mV), with an even error slicer offset of −20 mV, and requires the first assertion to fire. The same point with its whole DAC must train with none. `python3 tests/cases/small_dac.py` writes the file. A parameter file may begin with comment lines that start with `#`, which both readers skip.

The trace holds one row each time a code, the sequencer state or a flag changes, sampled every 10 ns, and the error count at most once a microsecond. Its columns are the time in ns, the state, boost, tap, dLev of each half, trim_de, trim_do, trim_ee and trim_eo as signed codes, lock, ERROR_COUNT, the checker's bit count, charge, pd, cal_done, idle, clock_stop, the transmitter's mode (the index in the list above) and the slicer under offset search (0 to 3 for de to eo, −1 when none).

`mesorx/closed_loop.py` drives it. `build(folder)` generates the boost decoder from the CTLE code table and builds the testbench with the RTL through `mesorx.model.build`. A `Script` collects the steps and the names of the figures they print. `run(executable, folder, script, parameters, ...)` runs it with the plusargs above, and returns the figures, the trace and the run's own CPU seconds. Its `plusargs` adds any other plusarg. A missing or garbled figure or trace row, a script that did not finish and a non-zero exit all fail with `ClosedLoopError`.

### Training

`train_at(executable, folder, parameters, phase, bits)` trains from reset at one clock phase and counts errors over `bits` PRBS bits once the sequencer reaches TRACK. Only the charge is shortened, to two units, because no loop depends on it. The write waits 200 ns after rst_n rises, because the register block leaves reset two clk_core cycles after clk_word starts and an earlier write is lost. `power_up(script)` adds the same steps to a script of its own. A point that does not reach TRACK within 2.5 ms, or whose count does not synchronise, counts all its bits as errors.

`train(executable, folder, parameters, phases=24, bits=20000)` does so at `phases` clock phases spread evenly over one unit interval, in two processes at once, takes the centre of the longest circular run of clean phases, and trains again from reset at that phase. With the loops closed the tap can keep the eye open at every phase, which happens at tt. The eye is then the run of phases at which the smaller dLev of the two halves trained highest, since dLev follows the one level, which falls towards the crossing. A clean phase reached TRACK, counted no error and ended with no loop at a rail. The sweep runs without the rail assertions, because a phase near the eye's edge can train a loop to its rail, and counts such a phase as not clean instead. It returns the phase, the trained codes, the errors and bits of the last training, and every point of the sweep. A sweep with no clean phase, or with every phase clean at the same dLev, fails because it has no centre. `python3 -m mesorx.closed_loop FILE` runs it on a parameter file and prints the sweep and the result.

At tt the flow gave the result below, from `python3 -m mesorx.closed_loop` on the parameter file of the model bench's first point at tt (27 °C, 1.8 V, schematic netlist, the nominal DAC curve), with the code table of the low-frequency shelf, 24 phases of 20,000 PRBS31 bits and no slicer offsets. Errors were found at 234 to 286 ps only. The runs took 71 CPU seconds, the build not counted.

| Figure | Result |
|---|---|
| Error-free phases | 21 of 24 |
| Phase | 572.9 ps |
| Boost code | 10 |
| Tap | 5 |
| dLev, even and odd | 25 and 25 |
| Trims de, do, ee, eo | 0, 0, 25, 25 |
| Errors after the final training | 0 of 20,000 bits |

The boost code settles next to the code where the summers' second post-cursor falls through zero, which lies between codes 10 and 11 in the model's pulse responses at this point, and the tap stays well inside its range.

## Model bench

The bench `model` of `signoff/mesorx.toml` (`python3 -m mesorx.model_bench`) runs the wake case of the specification on the model at the corner being run. `make wake CORNER=tt` runs it outside CI. It characterises the two ends of the corner's wake step and only those, each with the benches above, and runs the closed-loop testbench with the logic that `make models` built.

| Corner | First point | Second point |
|---|---|---|
| tt | 27 °C, 1.80 V | 57 °C, 1.71 V |
| ss | 95 °C, 1.80 V | 125 °C, 1.71 V |
| ff | −10 °C, 1.80 V | −40 °C, 1.89 V |

### Steps

1. Phase sweep at the first point with `mesorx.closed_loop.sweep`. At 12 bench clock phases spread over one unit interval the logic trains from reset and 20,000 PRBS31 bits are compared. The phase is the centre of the longest run of clean phases, or of the phases with the highest dLev where every phase is clean.
2. Wake case, one run with the first point as point a and the second as point b. The logic trains from reset at the first point, 20,000 bits are compared, and idle is asserted. Once the sequencer is in IDLE the bench clock stops and the blend moves from 0 to 1 in 20 steps of 1 µs, which is the temperature and supply step. The idle pin is then released and the clock restarts at the same source phase. The bench waits for lock, clears the checker's counters and compares 10^6 bits with those sent, then holds the counters and reads ERROR_COUNT, BIT_COUNT, ALARMS, STATUS and CALIBRATION_FAIL.
3. Fresh training from reset at the second point alone, at the same phase, which ends when the sequencer reaches TRACK.
4. Margin run, the training of the wake case repeated with the loops stopped once it tracks, and the summer outputs and decisions written over 10 µs.

The transmitter sends PRBS31 from cal_done on, through idle, so the pattern runs on across the step. Every run uses seed 1.

Every run of the bench carries slicer path offsets, the same in all four runs of a corner, so that the calibration codes are not zero and the held trims meet the DAC's change of volts per code across the step. They are drawn from a normal distribution of 29 mV sigma, the whole path's offset at the slicers that the design review estimates (about 28 mV from the CTLE and summers, with the slicer's own), with numpy's generator seeded 1 at tt, 2 at ss and 3 at ff. The bench prints the sigma as path_offset_sigma_mv and each offset as path_offset_de_mv and so on.

| Corner | de | do | ee | eo |
|---|---|---|---|---|
| tt | +10.02 mV | +23.83 mV | +9.58 mV | −37.79 mV |
| ss | +5.48 mV | −15.16 mV | −11.98 mV | −70.80 mV |
| ff | +59.19 mV | −74.11 mV | +12.12 mV | −16.47 mV |

### Figures

| Figure | Definition |
|---|---|
| wake_lock_us | from the fall of the idle pin to lock. A lock not seen within 20 µs gives 20. |
| wake_errors | after lock, the largest of the checker's ERROR_COUNT, the testbench's own count against the bits sent, and the number of times lock fell. A comparison that never finds the pattern counts every bit. |
| wake_bits | the smaller of the checker's BIT_COUNT and the testbench's compared bits, at least 10^6 |
| wake_code_steps | the largest distance, over boost, tap, both dLevs and the four trims, between the code applied 50 µs after the idle pin falls and the fresh training's centre, each code's mean over the fresh training's last 10.24 µs before TRACK, both from the traces. That window holds four updates of every loop at the training rate. |
| wake_code_mean_steps | the same distance with each code's mean over the 10.24 µs up to 50 µs after the idle pin falls in place of the applied code, printed only |
| assertion_failures | the model's own count over every run, plus one for each failed check of the testbench below |
| margin_1e12_mv | estimated vertical margin at a bit error ratio of 10^-12, below |

The bench clears the checker's counters with a register write about 20 ns after it sees lock. The testbench's comparison starts at the same moment and must first match 64 received bits exactly, and a fall of lock in that gap counts as an error, so no bit after lock goes unchecked.

The model's own count holds the closed-loop testbench's assertions on each error slicer's unsaturated code and on the loops at their rails while tracking, in every run but the sweep, which counts a phase with a loop at its rail as not clean. The bench's own checks, each counted in assertion_failures:

- training that reaches TRACK within 2.5 ms in both runs;
- each set bit of ALARMS at the end of both runs: a loop held at its rail while tracking, a saturated error slicer code, and the time-outs of CALIBRATE, LEVEL, TRAIN and LOCK, which also cover the convergence of training;
- STATUS at the end of both runs showing TRACK, cal_done and lock, pd low and no slicer at a rail, and CALIBRATION_FAIL at zero;
- at both points, a boost that rises from each code to the next at each summer.

### Margin at 1e-12

The margin run records the noise-free summer outputs at every sample and each decision of the 10 µs window (16,000 bits) at the first point, the trained codes and the trained phase. The sent bits are checked against the PRBS31 recursion, and a window with an error gives no margin. For each data slicer the margin is the smallest distance of a one above, or a zero below, its threshold (the DAC's threshold at its trim code plus its path offset), taken at the sampling instant and at 7.03 jitter sigmas either side of it, less 7.03 times the summer output noise at the trained boost code. It assumes Gaussian noise and jitter of the sizes the model states (the summer's integrated output noise from the .noise run, and the kT/C estimate of the clock jitter, which is a lower bound), no slicer noise or metastability, the trim's residue of the path offset as the only offset, and the worst inner eye of the recorded PRBS31 window, which is not the worst pattern of the channel. The stretch row gates nothing.

### Results

The figures below are from `signoff sim -j 1 signoff/mesorx.toml model --corner CORNER` on the logic of commit 1e2e442, one corner a run, three at once beside the logic bench, on the extracted CTLE stages and the other cells' schematics, with the path offsets above. The sweep at tt was clean at every phase and trained at the centre of the phases with the highest dLev. The last column is the same bench at tt at commit 14148e6, before boost searched past its optimum and before dLev kept its last step across a boost step.

| Figure | tt | ss | ff | tt at 14148e6 |
|---|---|---|---|---|
| Clean phases of the sweep | 12 of 12 | 11 of 12 | 11 of 12 | 12 of 12 |
| Trained phase | 26.0 ps | 520.8 ps | 52.1 ps | 26.0 ps |
| Trained boost, tap, dLev even and odd | 9, 7, 22, 21 | 9, 5, 27, 25 | 10, 8, 19, 18 | 9, 7, 22, 21 |
| wake_code_steps, and the code that sets it | 1.00 (dLev even) | 1.00 (dLev even) | 2.00 (trim_do) | 1.00 (trim_ee) |
| wake_code_mean_steps | 1.00 | 1.00 | 2.00 | 1.00 |
| wake_lock_us, wake_errors of 10^6 bits | 0.47, 0 | 0.47, 0 | 0.47, 0 | 0.47, 0 |
| assertion_failures | 0 | 0 | 0 | 0 |
| margin_1e12_mv (estimate) | 65.51 | 79.65 | 49.12 | 65.39 |
| CPU of the bench | 417 s | 418 s | 380 s | 487 s |
| of which the two characterisations | 211 s, 178 s | 209 s, 179 s | 183 s, 172 s | 242 s, 221 s |

At tt and ss the distance of one code is dLev even, which the woken lane adds to an error slicer calibration code held one code from the fresh one. wake_codes is missed at ff, where the odd data slicer's held trim lies two codes from the fresh one (design failure notes on the held data slicer trim and on held codes after wake against a fresh training). A run at tt on the logic between the two, with boost searching but dLev still forgetting its last step at each boost step, gave 1.75 with dLev even stepping between 23 and 24 in the fresh training.

The figures below are from the model deciding at the slicers' effective sampling instant, from `signoff sim -j 1 signoff/mesorx.toml model --corner tt,ss,ff` on the schematic netlist, with the path offsets above. The last column is the same bench at tt on the main branch at commit 9dc7d0a, before the model decided at the instant, run on the same machine.

| Figure | tt | ss | ff | tt at 9dc7d0a |
|---|---|---|---|---|
| Sampling instant, first and second point | 38.8, 46.2 ps | 60.0, 62.0 ps | 23.8, 17.5 ps | |
| Clean phases of the sweep | 11 of 12 | 11 of 12 | 9 of 12 | 11 of 12 |
| Trained phase | 572.9 ps | 520.8 ps | 52.1 ps | 0.0 ps |
| Trained boost, tap, dLev even and odd | 11, 6, 23, 22 | 9, 2, 29, 27 | 13, 6, 20, 18 | 11, 6, 23, 22 |
| Trained trims de, do, ee, eo | −3, −6, 21, 31 | −1, 3, 31, 44 | −15, 18, 17, 22 | −3, −6, 21, 31 |
| Codes applied 50 µs after wake | 12, 5, 23, 23 | 9, 1, 30, 27 | 13, 8, 18, 16 | 11, 4, 24, 23 |
| Their means over the 10.24 µs before | 11.08, 5.00, 23.00, 23.00 | 9.00, 1.00, 30.00, 27.00 | 13.00, 7.75, 18.00, 16.00 | 11.00, 4.00, 24.00, 23.00 |
| Fresh training's centre | 11.00, 4.75, 24.75, 23.25 | 8.75, 0.50, 29.75, 26.50 | 13.00, 8.00, 18.25, 16.00 | 11.00, 4.25, 24.75, 23.25 |
| trim_ee applied after wake and the fresh centre | 21, 21.75 | 32, 31.75 | 15, 15.25 | 22, 21.75 |
| wake_code_steps | 1.75 (dLev even) | 0.50 | 1.00 (trim_de and trim_do) | 0.75 (dLev even) |
| wake_lock_us, wake_errors of 10^6 bits | 0.47, 0 | 0.47, 0 | 0.47, 0 | 0.47, 0 |
| assertion_failures | 0 | 0 | 0 | 0 |
| margin_1e12_mv (estimate) | 70.39 | 98.28 | 51.50 | 71.01 |
| CPU of the bench | 309 s | 284 s | 315 s | 340 s |
| of which the two characterisations | 140 s, 146 s | 132 s, 127 s | 131 s, 162 s | 167 s, 149 s |

The same bench at ss and ff on the main branch at 9dc7d0a, run on the same machine, trained at 572.9 and 52.1 ps and gave wake_code_steps 0.50 and 1.00 (trim_de and trim_do at ff), margin_1e12_mv 98.82 and 51.25 and every other wake row met, in 288 and 271 CPU seconds.

In that run wake_codes was missed at tt (design failure note on held codes after wake against a fresh training). The woken lane holds the even error slicer's calibration code of the first point, −2, where the fresh training calibrates it to −3, so the woken dLev sits one code lower for the same threshold, and trim_ee lay 0.75 codes from the fresh centre. dLev even then stepped between 23 and 24 after wake in both tt runs, and the instant 50 µs after the idle pin fell found it at 23 on the sampling instant and at 24 on the main branch.

The earlier figures below are from the model, each from one run of `signoff sim signoff/mesorx.toml model --corner X` on the schematic netlist with the DAC curve measured by the characterisation, the path offsets above, and the logic whose loops settle on the nearer code and hold through a loss of signal. The runs were made one after another on a machine that other work shared.

| Figure | tt | ss | ff |
|---|---|---|---|
| Clean phases of the sweep | 11 of 12 | 11 of 12 (the tap at +31 at 260.4 ps) | 8 of 12 (errors at 312.5 and 364.6 ps, boost at 15 at 416.7 and 468.7 ps) |
| Trained phase | 0.0 ps | 572.9 ps | 78.1 ps |
| Trained boost, tap, dLev even and odd | 11, 5, 26, 23 | 9, 2, 31, 27 | 12, 6, 18, 17 |
| Trained trims de, do, ee, eo | −3, −6, 23, 32 | −2, 3, 33, 43 | −14, 18, 15, 21 |
| Codes applied 50 µs after wake | 11, 4, 24, 23 | 9, 1, 32, 30 | 12, 7, 18, 16 |
| Fresh training's centre | 11.00, 4.25, 24.50, 23.25 | 9.75, 0.75, 31.75, 29.25 | 12.00, 7.50, 17.75, 15.75 |
| trim_do applied after wake and in the fresh training | −6, −6 | 3, 3 | 18, 16 |
| wake_code_steps | 0.50 (dLev even) | 0.75 (dLev odd) | 2.00 (trim_do) |
| wake_code_mean_steps | 0.50 | 0.75 | 2.00 |
| wake_lock_us, wake_errors of 10^6 bits | 0.47, 0 | 0.47, 0 | 0.47, 0 |
| assertion_failures | 0 | 0 | 0 |
| margin_1e12_mv (estimate) | 78.55 | 101.97 | 54.34 |
| CPU of the bench | 280 s | 287 s | 246 s |
| of which the two characterisations | 124 s, 129 s | 136 s, 124 s | 99 s, 122 s |
| of which the sweep and the other runs | 17 s, 10 s | 16 s, 10 s | 15 s, 10 s |

wake_codes is missed at ff. The woken lane holds the calibration codes, and the odd data slicer, whose path offset is −74.1 mV there, was calibrated to +18 at −10 °C and 1.80 V, while the fresh training calibrates it to +16 at −40 °C and 1.89 V, where the trim DAC gives about 10 % more per code above code 8. No loop retrims a data slicer with data flowing (see the design failure note on the held data slicer trim). At ss the same drift moves the odd error slicer's calibration code by one, 16 held against 17 fresh, which dLev makes up, so dLev odd lies 0.75 codes from the fresh centre while trim_eo lies 0.25 from it. The same bench before the loops' changes, on the same characterisation, gave 0.50, 0.50 and 2.00, and without the path offsets and with the code applied 50 µs after wake against the fresh centre it gave 1.25 at ss (dLev odd 32 against 30.75), the figure of the design review's DR40.

The earlier runs below had no slicer offsets and the loops that stepped between two codes. The first table used the nominal DAC curve and the code table of the low-frequency shelf. The runs took about 17 minutes of wall time each, with two at once, on a machine that other work shared, which also lengthens the CPU times.

| Figure | tt | ss | ff |
|---|---|---|---|
| Error-free phases of the sweep | 11 of 12 | 11 of 12 | 10 of 12 |
| Trained phase | 572.9 ps | 520.8 ps | 26.0 ps |
| Errors after training, first point | 0 of 20,000 | 0 of 20,000 | 0 of 20,000 |
| Trained boost, tap, dLev even and odd | 11, 6, 26, 26 | 9, 3, 33, 32 | 12, 7, 19, 19 |
| Codes 50 µs after wake | 10, 5, 24, 24 | 10, 1, 31, 30 | 12, 8, 20, 20 |
| Fresh training at the second point | 10, 5, 24, 24 | 10, 2, 31, 30 | 12, 8, 20, 19 |
| wake_lock_us | 0.47 | 0.47 | 0.47 |
| wake_errors (checker, comparison, falls of lock) | 0 (0, 0, 0) | 0 (0, 0, 0) | 0 (0, 0, 0) |
| wake_bits | 1,000,000 | 1,000,000 | 1,000,000 |
| wake_code_steps | 0 | 1 (tap) | 1 (dLev odd) |
| assertion_failures | 0 | 0 | 0 |
| margin_1e12_mv (estimate) | 78.98 | 101.70 | 55.42 |
| CPU of the bench | 692 s | 682 s | 663 s |
| of which the two characterisations | 274 s, 278 s | 268 s, 261 s | 266 s, 275 s |
| of which the build, the sweep and the other runs | 84 s, 35 s, 21 s | 89 s, 37 s, 27 s | 77 s, 28 s, 18 s |

The calibration codes of all four slicers ended at 0 in every run, because the nominal DAC curve, zero at code 0, and the model's zero offsets leave nothing to trim, so trim_de and trim_do are 0 and trim_ee and trim_eo equal the dLev of their half.

The boost code settled at 9 to 12, next to the code where h2 at the summer falls through zero, which the ctle_ac bench puts between codes 9 and 12 over the corners and both temperature ends. It then stepped by one code either side while tracking. The tap stays between 1 and 8, so neither loop reaches a rail and model_assertions is met at every corner. Before the CTLE had its low-frequency shelf both codes ended at their rails (see the design failure notes on the boost and tap held at their rails and on the depth of the shelf).

In the sign-off run at commit 9001e1d, with the DAC curve measured by the characterisation and wake_code_steps taken as the distance between the codes' means, the model bench gave the figures below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trained boost, tap, dLev even and odd | 11, 6, 24, 25 | 9, 2, 30, 30 | 12, 7, 18, 17 |
| Codes 50 µs after wake | 11, 4, 24, 23 | 9, 2, 31, 32 | 12, 8, 16, 17 |
| Fresh training at the second point | 11, 5, 23, 23 | 10, 2, 31, 30 | 12, 9, 16, 17 |
| Means over the four updates to 50 µs after wake | 11.00, 4.42, 23.50, 23.50 | 9.25, 0.67, 30.75, 31.08 | 12.00, 8.50, 16.50, 16.50 |
| Means over the fresh training's last four updates | 11.00, 4.25, 23.50, 23.50 | 9.50, 1.25, 30.75, 30.75 | 12.00, 8.50, 16.50, 16.50 |
| Distance of the means (then wake_code_steps) | 0.17 (tap) | 0.58 (tap) | 0.00 |
| Distance of the single instants | 1 | 2 | 1 |
| wake_lock_us, wake_errors of 10^6 bits | 0.47, 0 | 0.47, 0 | 0.47, 0 |
| margin_1e12_mv (estimate) | 78.25 | 102.85 | 56.37 |

The run before it, at c47220d, compared the codes at single instants and failed wake_codes at ss with the 2 steps in the table (design failure note, wake_codes compared two instants of dithering loops).

![training and wake at tt](plots/training_tt.png)

The plot (`make plots`, from the tt model run of the CI sign-off at commit caf6b8d) shows the codes from reset through calibration (the trims of de and do), the dLev ramp and training to TRACK, and the wake case with its idle, where the clock stops. After the step boost searches one code up and back, and the tap follows it by one or two steps.

## What the model leaves out

- The slicers' clock-dependent input load and kickback. The benches hold the slicers in reset.
- The slicers' own input noise, their aperture and metastability, and the dependence of the slicer delay on input size (it is measured with 50 mV at the input).
- The data slicers' later instant. At code 0 the even data slicer decided 45.0, 70.8 and 24.1 ps after its clock edge at tt, ss and ff, 6.2 to 8.8 ps after the error slicers' instant at their trained codes that the model gives both (slicer manual, Effective sampling instant). That is under 1.5 % of a unit interval at the eye's centre.
- Offsets of the CTLE and summers, which a bench puts at the slicers with the offset plusargs. The model bench draws them, and the logic bench sets them by case.
- The shape of the tap term's transition, which is a step.
- The transmitter's coupling capacitors, supply noise and crosstalk.
- The deserialisers' exact word framing and latency.
- The bias start-up at power-up, which is taken as a wake at time zero.
- Differences between the four slicers' DAC curves. The characterisation measures the even data slicer's curve and gives it to all four, which are alike without mismatch.

The runs recorded above with the nominal DAC curve were made before the characterisation measured the DAC, and took the specification's 4 mV a code, zero at code 0, in place of the measured curve.
