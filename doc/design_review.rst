Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no circuit
simulated. Each finding below is a failing case of the plan, the change made to the plan, and
the test or run that covers it. The last column says whether that test or run exists and has
been run in this project. A run named here as pending is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run yet
   * - DR1
     - Entering idle stops clk_word, which also clocks the sequencer, so nothing can clear pd
       and the lane never wakes. At power-up pd and the divider state are unknown.
     - serious
     - The idle pin clears pd asynchronously. The flops that drive pd, rst and the dividers
       reset to a running lane. clk_buf holds its dividers in reset during pd and releases them
       16 bench-clock cycles after the clock returns. The sequencer waits 64 clk_word cycles
       before it enables the code registers.
     - Logic bench case with the clock stopped in idle; Icarus reset test; model wake rows.
       clk_buf_tran bench for the divider release.
     - clk_buf_tran run. The logic bench case clock_stopped and the Icarus reset test run in
       CI, and the wake rows run on the model at every corner.
   * - DR2
     - The boost loop nulls h2 while h1 is negative in most channel and pole cases, so an
       unsigned tap sits at code 0 and trips the rail assertion.
     - serious
     - Signed tap. A sign bit swaps the tap pair's inputs, with a 5-bit magnitude of about
       −20 % to +40 % of the main cursor. The rail assertion applies at a magnitude of 31.
     - Logic bench case with a channel whose trained h1 is negative; model_assertions row.
       summer_ac prints the tap step of each sign.
     - summer_ac run. The logic bench case negative_tap runs in CI. ctle_ac prints h1 and h2
       at the summer for every code, and its rows hold the boost loop's equilibrium inside the
       code table at every corner and both temperature ends. model_assertions runs at every
       corner.
   * - DR3
     - A DAC step of 16 mV on the error slicers and a search that stops past the crossing
       leave up to a whole step of offset, so most runs of 40 error slicers miss 15 mV. The mV
       per step also grows about 1.3 times at ss.
     - serious
     - Every slicer has a 7-bit signed DAC of 4 mV a step (±252 mV) whose unit is mirrored from
       a replica of the input pair. The search ends at the code whose ones density is nearest
       one half. slicer_trim runs the same search as rx_offset_cal.
     - slicer_offset row (20 samples); the slicer bench prints the DAC step at each corner.
     - DAC thresholds at 17 codes printed at every corner. slicer_trim runs in CI with 20
       mismatch samples at tt.
   * - DR4
     - Calibration with only the summer inputs shorted leaves the CTLE offset (about 19 mV σ at
       the summer input, 28 mV at the slicer) against a ±20 mV eye at ss.
     - serious
     - Calibration runs with the link in electrical idle, so the offset of the whole path is
       trimmed out. The logic reports cal_done and the link partner holds electrical idle until
       then.
     - Logic bench case with CTLE offsets from a path mismatch run on the model; a path mismatch
       run as a make target, its results recorded.
     - Calibration runs in electrical idle in the logic, and every logic bench case carries
       slicer offsets of about one sigma of the path offset. slicer_trim (``make slicer-trim``)
       is the path mismatch run. It runs the whole lane from the pads with mismatch in every
       device, and prints each summer's output at zero differential before trim
       (idle_even_mv, idle_odd_mv), recorded in the slicer manual. In 20 samples at tt they
       spread from −28.6 to +28.5 mV (even) and −22.3 to +42.6 mV (odd), and every slicer
       trimmed to within 15 mV.
   * - DR5
     - A one-zero two-pole CTLE model misses the active-inductor response (0.9 dB rms, 57 ps of
       group delay), which makes the model eye 19 to 27 % larger than the transistors'.
     - serious
     - The path to each summer output is a rational fit in magnitude and phase for each code, on
       five temperatures and three supplies, realised as first- and second-order sections.
       Compression is fitted to a large-signal transient bench.
     - model_agreement row at every corner.
     - The lane bench prints model_eye_error_pct at every corner in CI.
   * - DR6
     - The deserialiser launches and the gearbox captures on the same clk_word edge, so the
       word that is caught depends on corner and wiring.
     - serious
     - Words are launched on the falling edge of clk_word. The flow's input delays come from the
       deserialiser bench at ss and ff.
     - deser_tran bench; lane bench with dout through the RTL gearbox in Icarus; flow slack
       rows.
     - deser_tran run. The lane bench passes dout and eout through the RTL gearbox and checker
       in Icarus at every corner. The flow is not built (pending).
   * - DR7
     - A typical boost window of 3 to 15 dB leaves 2 dB to the 5 dB limit at code 0 against a
       peaking spread of about 4.4 dB over PVT, and code 15 can fall short of the trained
       optimum at the weak corner.
     - serious
     - Window of about 1 to 17 dB. Code 0 shorts RS, turns the peaking stage off and uses the
       lowest-Q RD.
     - Boost rows at every corner and both temperature ends, on the schematic before layout.
     - ctle_ac run in CI at every corner and both ends.
   * - DR8
     - Long runs reach ±355 mV at the pad. With 0 dB of CTLE DC gain and a summer gain of 1.5 the
       summer is driven 8 dB into limiting and dLev hits its DAC rail. Stage 1 at ss keeps only
       0.1 V of Vds on long runs.
     - serious
     - CTLE DC gain −10 to −6 dB, summer gain 1.0 to 1.2 with long runs under ±150 mV, stage 1
       output floor raised to 1.15 V, linear range stated at every code and corner.
     - Lane bench at ss; ctle_tran, the large-signal bench that will feed the model's
       compression.
     - ctle_tran run at tt. The model's compression is fitted to a long-run transient at
       every characterised point, and the lane at ss is run in CI.
   * - DR9
     - A budget of 300 ps for the StrongARM and SR latch of the direct tap is 2.5 FO4 at ss, where
       4 to 5 FO4 is usual, and it left out the clock-phase error and the tap driver.
     - serious
     - 30 ps of phase error, 400 ps from clock to settled latch with 5 mV at the input, 150 ps for
       the tap pair and a summer load time constant of 30 ps or less, the SR latch driving the
       tap pair directly. Summer current raised to 2.5 mA a half.
     - slicer_tap bench at ss and 125 °C with the real tap load; lane rows at ss.
     - slicer_tap run; the lane at ss is run in CI.
   * - DR10
     - Tracking updates every 10.24 µs give four updates in the 50 µs after wake, while a CTLE
       drift of 1.2 dB needs several steps of dLev, tap and boost.
     - serious
     - After wake the loops update at the training rate (every 256 core cycles) for 50 µs, dLev
       first.
     - wake_codes row at every corner.
     - Model bench run in CI at every corner.
   * - DR11
     - A lane run of 200 bits leaves about 35 bits for settling once channel and deserialiser
       latency are counted, and an AC-coupled transmitter that starts at a data level shifts the
       baseline for the whole run.
     - moderate
     - 256 bits, a transmitter that starts in electrical idle, a coupling time constant of 1 µs
       or more, and a comparison window placed from the measured latency.
     - Lane bits rows.
     - Run in CI. The lane now sends 160 bits and compares 136 after settling, fewer than the
       256 of the fix, to keep its CPU time (DR27). It starts in electrical idle and places
       its window from the measured latency.
   * - DR12
     - Nothing checks the bit order and the alignment of eout with dout between the transistors
       and the logic, so a swapped interleave would pass every row.
     - moderate
     - The port table fixes the order. The lane bench passes dout and eout through the RTL
       gearbox and checker, and checks eout against the summer output at the sampling instants.
     - Lane bench (``eout_mismatches``).
     - eout check and the RTL gearbox and checker run in the lane at every corner.
   * - DR13
     - A termination divider of 20 kΩ draws about 100 µA at ff 125 °C, not the 40 µA budgeted,
       and the constant-gm core rises about 1.9 times there.
     - moderate
     - Divider of 56 kΩ or more, core current budgeted at ff 125 °C.
     - idle_power row.
     - See the idle bench.
   * - DR14
     - Training with the phase at the pulse peak decides whether the tap is used at all.
     - moderate
     - The model bench sweeps the phase with the loops closed and takes the centre of the
       error-free range.
     - Model bench; lane rows.
     - The model bench and the lane bench sweep 12 phases with the loops closed and take the
       centre of the error-free range, at every corner in CI.
   * - DR15
     - Fitting only at vdd and 0.95 vdd puts 1.62 V at ss, outside the specified range, and the
       wake steps at the ends of the range are extrapolated.
     - moderate
     - Fits at 1.71, 1.80 and 1.89 V and at five temperatures. Wake steps end at each corner's own
       supply and temperature.
     - Wake rows at every corner.
     - The model bench characterises both ends of each corner's wake step. The full grid is
       for make drift, which is not built (pending).

Second review
-------------

A second reading of the plan found the cases below. Each was checked with the shortest run
that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run yet
   * - DR16
     - No transistor run leaves idle, so the wake rows would pass whatever the analog turn-on
       time, and a bias that never restarts would pass every row. The dividers could restart
       before the clock receiver gives full edges.
     - serious
     - lane_wake releases pd on the whole transistor lane with the bench clock restarting at
       the same moment, and prints the time to the first clk_word edge and to a settled CTLE,
       summer and data slicer. The model must hold its outputs invalid for that time after
       wake.
     - lane_wake bench at each corner; bias_wake; clk_buf_tran release check.
     - lane_wake, bias_wake and clk_buf_tran run outside CI. The model holds its outputs
       invalid for the turn-on time of the characterisation's wake deck, in the model bench
       at every corner.
   * - DR17
     - When the partner stops driving before idle is asserted, the summer output is only the
       tap term, the decisions alternate, and each update raises the tap and lowers the boost,
       so idle holds codes that close the eye.
     - serious
     - rx_adapt freezes dLev, tap and boost and discards its partial sums while a window holds
       only constant or alternating bits. Logic bench cases where the transmitter stops before
       idle and starts late after wake.
     - Logic bench cases.
     - Logic bench case transmitter_stops and rx_adapt_test run in CI.
   * - DR18
     - A self-synchronising PRBS checker accepts an all-zero stream, so a dead lane would report
       lock and zero errors.
     - serious
     - The lane bench compares the received bits with those sent, never with a checker. The
       checker treats a run of zeros as long as its register as an error that clears lock.
     - Lane bench; measurement tests with a stuck lane; logic bench case with an all-zero input.
     - Lane and tests run. Logic bench case all_zero and rx_prbs_check_test run in CI.
   * - DR19
     - The model has no clock-path delay drift, and nothing corrects the phase after a wake
       step. clk_buf_tran on the schematic, run with ``signoff sim`` at both ends of each step,
       shows the bench clock to ck0 delay moving by 44 ps over the typical wake step (27 °C and
       1.80 V to 57 °C and 1.71 V), 42 ps at ss (95 to 125 °C, 1.80 to 1.71 V) and −34 ps at ff
       (−10 to −40 °C, 1.80 to 1.89 V).
     - serious
     - The model applies the clock-path delay, characterised by clk_buf_tran on the same
       temperature and supply grid, to its sampling instants, and keeps the source clock phase
       fixed through the wake and drift runs.
     - clk_buf_tran over temperature and supply; model wake rows.
     - clk_buf_tran run at the wake-step ends. The model takes the clock-path delay of each
       characterised point, and the wake rows run at every corner.
   * - DR20
     - Idle asserted during calibration, or at reset release, freezes the codes with cal_done low,
       and wake then skips calibration. The partner never leaves electrical idle and the link
       deadlocks.
     - serious
     - Wake skips calibration only if it had completed, and otherwise restarts it from the first
       slicer. Logic bench cases with idle asserted during calibration and at reset release.
     - Logic bench cases.
     - Logic bench case idle_in_calibration and rx_core_test run in CI.
   * - DR21
     - The coupling capacitors charge through the 56 kΩ divider with a common-mode time constant
       of hundreds of µs, so calibration after power-up would run with the pads near 0.4 V and
       the CTLE input pair off. vcm_settle on the schematic (``signoff sim``, tt, −40 and
       125 °C) shows 1.4 to 1.5 ms to settle within 10 mV without help.
     - serious
     - rx_term has a charge path of about 1 mA that holds the centre tap at 2/3 vdd through a
       few hundred ohms while ``charge`` is high. The sequencer holds charge high for 80 µs
       after power-up, low in idle and in use, and starts calibration only then.
     - vcm_settle bench from discharged coupling capacitors, row vcm_settle at every corner and
       both temperature ends.
     - vcm_settle run. Logic bench case charge_sequence and rx_core_test run in CI.

Review of the first lane
------------------------

A review of the first transistor lane and of the plan as changed found the cases below. The
plan was changed as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run yet
   * - DR22
     - Every block bench took its bias from an ideal 25 µA source, while ``bias_gen`` gives
       17.6 µA at ss −40 °C and 26.3 µA at ss 125 °C. The boost rows and the model's fits
       described a bias that the lane never has.
     - serious
     - Every block bench that makes a row or feeds the model instantiates ``bias_gen`` and is
       driven by the stage before it, through the lane from the pads where a bench needs it.
     - ctle_ac, summer, slicer, clock and deserialiser benches on ``bias_gen`` at every
       corner; model_agreement at every corner.
     - Run in CI at every corner.
   * - DR23
     - At ss 125 °C stage 2's output sat at 0.99 V and the summer tails were in triode with no
       signal, which no bench showed because the summer was driven at an ideal 1.22 V.
     - serious
     - Stage 2 and the summer each hold their output level with a common-mode loop. The summer
       is judged with stage 2 on ``bias_gen`` driving it.
     - levels bench rows ctle_common_mode, summer_common_mode, summer_tail_headroom and their
       crossed cases; crossed-corner runs.
     - Run in CI. Stage 1's level still leaves the window at three crossed corners (pending).
   * - DR24
     - The trim DAC is not one step, so a model with one step trained dLev to a code whose
       transistor threshold lay above every one.
     - serious
     - The characterisation measures each DAC's threshold at 17 codes and the model
       interpolates it monotonically. rx_adapt flags a code at its rail.
     - slicer_dac_step at every corner; lane bench on trained codes; model_assertions.
     - Run in CI. slicer_dac_step is monotonic at tt, ss and ff and at the four crossed corners,
       and its reach covers trim and the largest dLev.
   * - DR25
     - CTLE, summer and slicer resistors used widths that the kit's Magic generator does not
       draw, and one was under the minimum length.
     - serious
     - Every ``res_high_po`` at 0.35, 0.69, 1.41, 2.85 or 5.73 µm and 0.5 µm long or more, and
       the code table chosen again.
     - Boost rows at every corner and both temperature ends; LVS of the drawn CTLE.
     - Boost rows run in CI. The CTLE is not drawn yet (pending).
   * - DR26
     - An error slicer's DAC at a large code moved the data slicer beside it by more than
       5 mV through kickback.
     - serious
     - The kickback is made symmetric in the slicer (see DR29).
     - slicer_offset row with the error slicers swept.
     - Run in CI with 20 samples at tt.
   * - DR27
     - The transistor lane took over 30 CPU minutes a corner under the default solver.
     - serious
     - Long transients run under KLU once compared with the default solver at every corner.
       The centring run is gone, and the lane prints its CPU seconds a bit.
     - Lane bench under both solvers at every corner, recorded in the lane manual.
     - Run at tt, ss and ff. Both solvers took the same time points and gave the same bits
       and eyes, the summer outputs within 0.19 mV. KLU is kept.
   * - DR28
     - return_loss loaded each pad with 30 fF in place of the CTLE.
     - minor
     - The bench loads the pads with stage 1 on ``bias_gen``.
     - return_loss row.
     - Run in CI.
   * - DR29
     - A retrim of the data slicers with data flowing can't find a kickback offset of a code
       or two.
     - serious
     - No retrim. The kickback is made symmetric. slicer_trim reports the data slicers' worst
       offset with the error slicers swept from code 0 to the largest dLev code.
     - slicer_offset row.
     - Run in CI. In 20 samples at tt the data slicers moved by at most 1.8 mV with the error
       slicers at +63 and 2.9 mV at +32.
   * - DR30
     - Characterising the model on every grid point with all DAC codes, and a whole-lane wake
       run, would take hours a corner.
     - serious
     - The lane bench characterises its own corner point and the model bench the two ends of
       the wake step. The DAC is measured at 17 codes. The turn-on time comes from a short
       wake deck of ``bias_gen``, the CTLE and the summers.
     - CPU minutes of the whole sign-off.
     - Run in CI. The whole CI run took 190 CPU minutes, 373 at first, against the aim of
       about 200 (design failure note on the CPU budget).
   * - DR31
     - One dLev added to two trims about 6 codes apart leaves one error slicer reading
       constant 0 and the other constant 1 at ss.
     - moderate
     - Each half has its own dLev, adapted on its own samples.
     - Logic bench case unequal_error_offsets.
     - Run in CI.
   * - DR32
     - A fresh training that sweeps the phase again re-centres after the wake step, so the tap
       differs by two or three steps with correct loops.
     - moderate
     - The fresh training for wake_codes keeps the wake's held source phase.
     - wake_codes row at every corner.
     - Run in CI.

Review of the trained lane
--------------------------

The lane trained by the logic on the model was reviewed once it held its rows at tt, ss and ff
on schematics, in three areas: the analog cells and benches, the logic and the model, and the
measurements, tests and documents. Rows DR46 to DR51 came from a reading of the plan as changed
by DR33 to DR45, and each amends the row it names. The plan was changed as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run yet
   * - DR33
     - levels and ctle_tran took the stage 1 load PMOS margin as vdsat − vds, but ngspice reports
       a PMOS's vds and vdsat as positive, so the printed figure was the negative of the better
       side's margin. The load is in triode at ss 125 °C with long runs.
     - serious
     - Every margin is vds − vdsat as ngspice reports it, the worst over both sides, both
       polarities of the long runs and both temperature ends. The earlier attempts on stage 1
       were judged again on the corrected figure.
     - pmos_margin, a deck of one saturated and one triode PMOS with a row on each sign; levels
       at every corner and both temperature ends.
     - Run in CI. The load keeps −75 mV at tt 125 °C and −72 mV at ss 125 °C on the extracted
       stages, so ctle_load is pending with three recorded attempts.
   * - DR34
     - No bench judged stage 2's cross-coupled peaking tails, and levels ran at code 0 only,
       where they carry no current.
     - serious
     - The levels margins include the peaking tails (see DR47). Stage 2's cross pairs became
       lvt devices so that the tails keep their headroom hot at the most peaking current.
     - levels at every corner and both temperature ends.
     - Run in CI. stage2_peak_tail_headroom is met.
   * - DR35
     - The RD bank was never used, and the lowest RD was set mostly by a minimum switch whose
       resistance moved with corner and signal.
     - serious
     - Amended by DR46.
     - As DR46.
     - As DR46.
   * - DR36
     - lane_eout excluded every summer value within 10 mV of the fitted error threshold, so it
       compared no ones at tt and ss, and random error bits among the ones passed it.
     - serious
     - Each error bit is compared with the threshold that the characterised DAC curve gives at
       the trained code, at the slicers' effective sampling instant less their clock kick,
       beyond three times the stated noise. The bench prints the ones and zeros compared in each
       half and the share of ones above dLev. The DAC search and the lane run at a truncation
       tolerance at which a slicer's threshold no longer moves with the phase of its clock, and
       the model decides at the same instant.
     - A measurement test with a ±6 mV one level and random error bits, which must fail; lane
       bench at every corner, rows lane_eout, lane_eout_ones and lane_eout_zeros.
     - Run in CI.
   * - DR37
     - A calibration after a restart ran with the trained tap on, so each data slicer was trimmed
       to cancel its offset plus the tap weight.
     - serious
     - The lane's tap is driven to 0 while calibration runs, and the trained tap comes back with
       adaptation.
     - Logic bench case restarted_calibration; rx_core's RTL test.
     - Run in CI.
   * - DR38
     - The freeze on a silent partner discarded only constant or alternating windows, so in
       electrical idle with a small tap dLev stepped down in every window.
     - serious
     - Adaptation holds on a loss of signal judged from the error slicers, not the tap, while
       dLev may still follow a real fall of the one level for a few windows and is then
       restored.
     - Logic bench case transmitter_stops with the tap written to 0 and its loop off; rx_adapt's
       RTL test with a silent partner and a fall of the one level.
     - Run in CI. A window that holds 64 quiet words in a row counts as silent too, since the
       window that held the transmitter's stop had stepped boost (design failure note on boost
       stepping once after the transmitter stopped).
   * - DR39
     - The circuit fault summer_tap_sign named a schematic row, so no fault moved a row of the
       model, and its patch claimed a result from an older set-up.
     - serious
     - The fault names the logic bench's logic_failures, which runs on the model characterised
       from the patched summer, and its header gives the figures of a run on a patched copy.
     - The fault run in sign-off.
     - Run in CI. On a patched copy of commit 1e2e442 the logic bench failed negative_tap and
       restarted_calibration.
   * - DR40
     - wake_code_steps compared means of four updates, so no dither could show in it.
     - moderate
     - The figure is the code applied 50 µs after wake against the fresh training's centre, and
       the mean against the mean is printed beside it. Amended by DR49.
     - wake_codes at every corner.
     - Run in CI. Met at tt and ss with 1.00. At ff the odd data slicer's held trim lies two
       codes from the fresh one, so wake_codes is pending (design failure note on held codes
       after wake against a fresh training).
   * - DR41
     - The model bench's wake case ran with zero slicer offsets, so the held trims never met the
       DAC's change across the step.
     - moderate
     - Amended by DR51.
     - As DR51.
     - As DR51.
   * - DR42
     - The model's code-range assertions were the registers' own ranges and could never fire.
     - moderate
     - Amended by DR50.
     - As DR50.
     - As DR50.
   * - DR43
     - The stated clock jitter was the kT/C noise of one wire, and the slicers' own noise was
       left out, so the estimated margin at 1e-12 rested on no budget.
     - moderate
     - The budget states the clock path's jitter stage by stage, the source's jitter as an
       assumption, and the StrongARM's noise from a seeded transient-noise run.
     - Budget script; margin_1e12.
     - Not built; budget_script is pending.
   * - DR44
     - The README gave no set-up step, make plots read another folder than make lane wrote, the
       idle power was missing from the results table and the CTLE figures were stale.
     - minor
     - ``make lane`` and ``make test`` check the tools and install the Python packages of one
       list. make plots reads the folder that make lane writes. Every figure of the README
       names the run that made it.
     - A fresh clone with an empty home folder, run as a new user would.
     - Run once outside CI with ``make test``; CI runs the same list.
   * - DR45
     - The plan gave the active inductor's condition as gm < 1/RD.
     - minor
     - The plan states RD above 1/gm.
     - ctle_ac.
     - Run in CI.
   * - DR46
     - Each RD switch under a tenth of the resistor it shorts still left the lowest RD 72 %
       switch, and a switch wide enough put several times the load's cgg on its gate.
     - serious
     - The switched segments sit at the follower end with the fixed resistor next to the gate,
       as single nmos switches, since the string sits at 0.3 to 0.6 V where a pmos half never
       conducts. Each setting's switch share and capacitance is printed, and the code table uses
       RD.
     - levels rows rd_settings_used, rd_switch_share and rd_switch_capacitance; ctle_ac.
     - Run in CI. The lowest setting is 56 to 70 % switch and the capacitance 1.4 to 1.75 of
       cgg, so both rows are pending with their analysis.
   * - DR47
     - Peak 3 and the level rows were judged at one code only, their best case.
     - serious
     - levels steps through every row of the code table, at rest and with both polarities of the
       long runs, and prints the worst of each device group and level with its code.
     - levels at every corner and both temperature ends.
     - Run in CI.
   * - DR48
     - The drawn stages could not be symmetric and pass LVS, since netgen does not permute a MIM
       capacitor's terminals and CLF and the RS chain had no mirrored drawing.
     - serious
     - Both sides' CS capacitors face alike, CLF and stage 2's capacitors between the sides are
       split into halves of opposite orientation, and each RS segment into mirrored halves about
       a centre node with a switch each.
     - LVS of the drawn stages in signoff/ctle.toml; ctle_ac on the extracted stages.
     - Run in CI.
   * - DR49
     - One boost code moved h1 by 3 to 4 tap steps, and a dead band that held boost still made
       its code depend on the side it came from.
     - serious
     - Boost settles on the same code from either side and waits for the tap after each step.
       The code table is finer around the h2 crossing, and boost_equilibrium_h1_step is held at
       1.5 mV.
     - Logic bench case boost_above; wake_codes at every corner; ctle_ac.
     - Run in CI. With the code table chosen on the extracted stages one boost code was worth
       less than twice the threshold, so boost sums two windows and, after it forgets, searches
       past its optimum before it settles on the nearer code (design failure note on boost
       stopping on different codes from either side). boost_above passes.
   * - DR50
     - DR42's ranges still equalled the register ranges.
     - moderate
     - The model asserts on the unsaturated sum of each error slicer's calibration code and
       dLev, and on dLev, boost and the tap at a rail while tracking.
     - A model run on a parameter file whose DAC reach is scaled down, which must fire
       (tests/cases/small_dac.txt); model_assertions.
     - Run in CI.
   * - DR51
     - Offsets drawn at the slicers' own sigma would be about 3.5 times too small.
     - moderate
     - The wake case draws the slicer path offsets at 29 mV from fixed seeds and prints the
       sigma it used.
     - wake rows at every corner.
     - Run in CI.
