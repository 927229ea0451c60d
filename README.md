# mesorx

mesorx is a 1.6 Gb/s NRZ receive lane for SKY130 at 1.8 V ±5 % and −40 to 125 °C, from the pad
to a 16-bit word. An active-inductor CTLE is followed by a half-rate current-mode summer with one
direct DFE tap, four StrongARM slicers with offset-trim DACs (data and error for each half), 1:4
CMOS deserialisers and clock buffers. The lane is clocked at half rate from an 800 MHz bench
clock. The SystemVerilog logic that calibrates the slicers, adapts the CTLE code and the tap by
sign-sign LMS, tracks drift and wakes from idle with held codes is not built yet.

```
rxp/rxn ─ rx_esd ─ rx_term ─ ctle_stage1 ─ ctle_stage2 ─┬─ dfe_summer even ─┬─ slicer data even ── deser_1to4 ─┐
                                                         │     ▲ tap (odd)   └─ slicer error even ─ deser_1to4 ─┤ dout[7:0], eout[7:0]
                                                         └─ dfe_summer odd ──┬─ slicer data odd ─── deser_1to4 ─┤ clk_word 200 MHz
                                                               ▲ tap (even)  └─ slicer error odd ── deser_1to4 ─┘
ckp/ckn 800 MHz ─ clk_buf ─ ck0, ck180, ck400, clk_word
bias_gen ─ tail, tap and DAC currents
```

The even summer's tap is driven directly by the odd data slicer's SR latch, and the odd summer's
by the even one.

## Results

All figures below come from transistor schematics netlisted from `cells/` with the kit's
models. The corners are tt at 1.8 V and 27 °C, ss at 1.71 V and 125 °C with high resistors and
capacitors, and ff at 1.89 V and −40 °C with low ones, unless a temperature is given. None comes from a
layout, as none is drawn yet, and none from a model. Each run is
`signoff sim signoff/mesorx.toml BENCH --corner CORNER`, with `--at temp=125` where a
temperature is given. Rows not met or not built yet are listed in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 232 | 0 of 232 | 0 of 232 | 0 of at least 127 | lane |
| Eye height at the summer outputs | 109.3 mV | 163.9 mV | 72.9 mV | 40 mV at ss | lane |
| Eye width at the summer outputs | 0.846 UI | 0.893 UI | 0.763 UI | 0.35 UI at ss | lane |
| Receive energy, all supplies | 10.28 pJ/bit | 9.36 pJ/bit | 11.34 pJ/bit | 30 pJ/bit at tt | lane |
| Latency from the bench transmitter to dout | 30 UI | 30 UI | 30 UI | | lane |
| Error slicer threshold fitted to eout, trim code | 112.5 mV, 24 | 173.6 mV, 35 | 87.2 mV, 17 | | lane |
| CTLE boost at code 0, −40 and 125 °C | 0.98, 1.47 dB | 1.79, 2.44 dB | 0.40, 0.75 dB | 5 dB at most | ctle_ac |
| CTLE boost at code 15, −40 and 125 °C | 17.29, 16.52 dB | 20.78, 18.49 dB | 13.08, 13.07 dB | 11 dB at least | ctle_ac |
| Largest boost step over both temperatures | 1.39 dB | 1.60 dB | 1.36 dB | 2 dB | ctle_ac |
| Smallest boost step over both temperatures | 0.68 dB | 0.64 dB | 0.58 dB | above 0 dB | ctle_ac |
| Return loss, 10 MHz to 800 MHz | 29.8 dB | 20.9 dB | 20.9 dB | 12 dB | return_loss |
| Pad common mode settled after power-up, worst of −40 and 125 °C | 51.2 µs | 58.6 µs | 45.5 µs | 75 µs | vcm_settle |
| Lane power in idle at 125 °C | 0.179 mW | 0.091 mW | 0.164 mW | 0.5 mW | idle |
| Slicer clock to settled output, 5 mV input | 302 ps | 369 ps | 247 ps | 400 ps (plan) | slicer_tap |
| Slicer clock to tap, 5 mV input | 296 ps | 383 ps | 236 ps | 550 ps (plan) | slicer_tap |
| Slicer trim DAC step | 3.81 mV | 3.69 mV | 4.31 mV | 4 mV (plan) | slicer_dac_step |
| First clk_word edge after pd falls | 20.6 ns | 20.8 ns | 20.5 ns | | lane_wake |
| CTLE output within 5 mV after pd falls | 94.9 ns | 99.9 ns | 76.1 ns | | lane_wake |
| Summer output within 5 mV after pd falls | 41.1 ns | 49.9 ns | 34.9 ns | | lane_wake |

The lane runs 256 bits of PRBS7 and compares 232 of them, so its 0 errors show that the eye
is open and the bit order is right, and say nothing about a low error rate. The idle figure is an operating point, which may leave a stopped latch at its balance point,
so it errs high.

## Running

The project needs the `signoff` command (the project's sign-off, see `signoff help`), ngspice,
xschem and the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib, pytest
and scikit-rf. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then every open
item is listed in `signoff/pending`, with its reason.

On a fresh machine:

```
make lane CORNER=tt     # netlist the cells and run the transistor lane at one corner
make test               # the measurement and channel tests
```

`make netlist` writes the SPICE netlist of every xschem cell to `build/xschem`. Other targets
run single benches while designing: `make slicer-tap` (clock to tap at ss and 125 °C) and
`make ctle-ac CORNER=ss`. Any bench of `signoff/mesorx.toml` runs with
`signoff sim signoff/mesorx.toml BENCH --corner CORNER`. `.ci/run` is the whole CI run.

## Lane bench

`python3 -m mesorx.lane`, run by `signoff sim ... lane`, writes a plain ngspice deck around the
cells that sign-off netlists. The bench transmitter sends PRBS7 (seed 1) at 800 mVppd from
50 Ω a side with 50 ps edges, AC-coupled through 10 nF a side, after 4 ns of electrical idle.
The channel is the RLGC stripline of `mesorx/channel.py`, 16 dB down at 800 MHz, with 200 fF
at the transmitter end. The bench clock is 800 MHz from 50 Ω a side with 50 ps edges.

A short centring run of 48 bits with the tap off finds where the sampling clock falls in the
summers' eye, and moves the bench clock to its centre. The lane then runs 256 bits. Words are
sampled on the rising edge of clk_word, and the bits are compared with those sent at the
latency that agrees best, from the 25th bit sent on. The bench prints the errors, the bits
compared, the eye height and width at the summer outputs pooled over both halves, the energy
a bit from every supply (clock buffers included), and the check of the error bits. That check
fits the threshold that best explains the error bits against the summer output at their own
sampling instants, prints it as `eout_threshold_mv`, and counts in `eout_mismatches` the bits
that disagree with it. Error bits that never change fail the bench. Each dout and eout is loaded
with 10 fF for a gearbox flop's input and its route, and clk_word with 30 fF for 16 clock pins.

The lane runs with fixed codes chosen from the block benches (`CODES` in `mesorx/lane.py`)
until the logic trains them on the model. The error slicers' trim code is the one exception.
It stands in for dLev, so the centring run sets it to the mean one level of the centred eye
divided by the specification's 4 mV step, within ±40 codes, and the bench prints it as
`error_trim_code`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem schematics of the leaf cells |
| spice | hand-written levels above the cells (`rx_lane.spice`, `ctle.spice`) and the CTLE code table |
| benches | plain ngspice decks, one for each block bench; `benches/standin` holds bench-only behavioural blocks used to close the lane before the cells existed |
| mesorx | the channel model, PRBS source, lane bench, measurements and plots |
| tests | pytest tests of the measurements and the channel |
| doc | design review, design failures and plots |
| signoff | the sign-off configuration, the locked limits and the pending list |

The plots in `doc/plots` are written by `make plots`. The channel loss comes from the channel
model, and the eye from the waveforms that the last `make lane` left in `build/signoff`. The eye
in the repository is that of the tt lane run of the table.
