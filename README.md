# mesorx

mesorx is a 1.6 Gb/s NRZ receive lane for SKY130 at 1.8 V ±5 % and −40 to 125 °C, from the pad
to a 16-bit word. An active-inductor CTLE is followed by a half-rate current-mode summer with one
direct DFE tap, four StrongARM slicers with offset-trim DACs (data and error for each half), 1:4
CMOS deserialisers and clock buffers. The lane is clocked at half rate from an 800 MHz bench
clock. SystemVerilog logic calibrates the slicers, adapts the CTLE code, the tap and the error
levels by sign-sign LMS, tracks drift and wakes from idle with held codes. A real-number model of
the lane, characterised from the transistor cells at the corner being run, carries the logic in
simulation.

```
rxp/rxn ─ rx_esd ─ rx_term ─ ctle_stage1 ─ ctle_stage2 ─┬─ dfe_summer even ─┬─ slicer data even ── deser_1to4 ─┐
                                                         │     ▲ tap (odd)   └─ slicer error even ─ deser_1to4 ─┤ dout[7:0], eout[7:0]
                                                         └─ dfe_summer odd ──┬─ slicer data odd ─── deser_1to4 ─┤ clk_word 200 MHz
                                                               ▲ tap (even)  └─ slicer error odd ── deser_1to4 ─┘
ckp/ckn 800 MHz ─ clk_buf ─ ck0, ck180, ck400, clk_word                                    rx_gearbox ─ rx_core
bias_gen ─ tail, tap and DAC currents                                                        16-bit words, codes
```

The even summer's tap is driven directly by the odd data slicer's SR latch, and the odd summer's
by the even one.

## Results

Each figure below names its source and its run. The two CTLE stages are simulated from their
extracted layout (capacitance only) in every bench of the lane, and the other cells from
transistor schematics netlisted from `cells/` with the kit's models. Model figures come from the
real-number model characterised from the same netlist at the same point. The corners are tt at
1.8 V and 27 °C, ss at 1.71 V and 125 °C with high resistors and capacitors, and ff at 1.89 V and
−40 °C with low ones, unless a temperature is given. Rows not met or not built yet are listed in
`signoff/pending`.

| Figure | tt | ss | ff | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 136 | 0 of 136 | 0 of 136 | 0 of at least 127 | extracted CTLE, schematic | lane |
| Eye height at the summer outputs | 172.2 mV | 171.0 mV | 127.6 mV | 40 mV at ss | extracted CTLE, schematic | lane |
| Eye width at the summer outputs | 0.970 UI | 0.928 UI | 0.952 UI | 0.35 UI at ss | extracted CTLE, schematic | lane |
| Receive energy, all supplies | 12.78 pJ/bit | 9.97 pJ/bit | 16.85 pJ/bit | 30 pJ/bit at tt | extracted CTLE, schematic | lane |
| Analog power in idle, clock stopped, 125 °C | 0.086 mW | 0.062 mW | 0.175 mW | 0.5 mW | extracted CTLE, schematic | idle |
| Error bits against the summer output, ones and zeros compared | 0 wrong of 9 and 34 | 0 wrong of 14 and 34 | 0 wrong of 20 and 34 | 0 wrong, 8 of each | extracted CTLE, schematic | lane |
| Model eye height against the transistors | 4.2 % | 7.5 % | 3.0 % | 20 % | model and extracted CTLE | lane |
| Trained boost, tap, dLev even and odd | 9, 7, 23, 23 | 11, 5, 28, 27 | 10, 9, 16, 16 | | model | lane |
| CTLE boost at code 0, −40 and 125 °C | 2.94, 3.73 dB | 4.06, 4.74 dB | 2.02, 3.15 dB | 5 dB at most | extracted CTLE | ctle_ac |
| CTLE boost at code 15, −40 and 125 °C | 15.53, 15.24 dB | 17.35, 16.90 dB | 13.59, 13.38 dB | 11 dB at least | extracted CTLE | ctle_ac |
| Largest boost step, −40 and 125 °C | 1.12, 1.04 dB | 1.40, 1.06 dB | 1.12, 0.88 dB | 2 dB | extracted CTLE | ctle_ac |
| Smallest boost step, −40 and 125 °C | 0.47, 0.44 dB | 0.40, 0.43 dB | 0.41, 0.28 dB | above 0 dB | extracted CTLE | ctle_ac |
| Boost codes either side of h2's zero at the summer, −40 and 125 °C | 9 to 10, 9 to 10 | 8, 7 | 9 to 10, 9 to 11 | inside the table | extracted CTLE | ctle_ac |
| h1 at those codes | 7.8 to 15.8 mV | 6.1 to 13.6 mV | 8.9 to 16.2 mV | −40 to 50 mV | extracted CTLE | ctle_ac |
| Return loss, 10 MHz to 800 MHz | 30.12 dB | 20.84 dB | 20.98 dB | 12 dB | extracted CTLE, schematic | return_loss |
| Summer output step at tap code +31, previous decision a one | −54.6 mV | −53.6 mV | −50.1 mV | below 0 | extracted CTLE, schematic | summer_ac |
| Slicer trim DAC reach at +63 and −63 | 338.0, 339.0 mV | 281.0, 286.8 mV | 501.6, 501.3 mV | 262 and 87 mV | schematic | slicer_dac_step |
| Slicer trim DAC step near code 0 | 4.09 mV | 4.45 mV | 3.77 mV | 4 mV (plan) | schematic | slicer_dac_step |
| Slicer offset after trim, worst of 20 mismatch samples | 10.09 mV | | | 15 mV | schematic | slicer_trim, 20 samples |
| Wake to lock after 20 µs idle and the wake step | 0.47 µs | 0.47 µs | 0.47 µs | 2 µs | model | model |
| Errors after wake lock, bits checked | 0 of 10^6 | 0 of 10^6 | 0 of 10^6 | 0 of at least 10^6 | model | model |
| Largest distance of the codes applied 50 µs after wake from a fresh training | 1.00 | 1.00 | 2.00 (pending) | 1 | model | model |
| Model assertion failures | 0 | 0 | 0 | 0 | model | model |
| Estimated margin at 1e-12 | 65.5 mV | 79.7 mV | 49.1 mV | above 0 (stretch) | model, stated noise and jitter | model |
| Logic bench failures, cases, unknown outputs after reset | 0, 10, 0 | | | 0, at least 6, 0 | model and RTL | logic |

Every figure of the table comes from `signoff run signoff/mesorx.toml` in `.ci/run` on a clean
clone of this design at commit caf6b8d, with an empty home folder. That run ended in SIGNOFF OPEN,
with every failed row on the pending list, and `signoff run signoff/ctle.toml` in the same run
ended in SIGNOFF PASS. The whole CI run took 1,114 s of wall time and 98 CPU minutes on eight
cores. An earlier run at commit fa83cf4, before boost's doubled threshold was held at its ceiling,
gave the same figures. The lane sends 160 bits of PRBS7 and compares 136 of them, so its 0 errors show that the
eye is open and the bit order is right, and say nothing about a low error rate. The 10^6 bits of
the wake rows are a model count, and the margin at 1e-12 is an estimate from the noise and jitter
that the model manual states. wake_codes at ff is set by a held data slicer trim two codes from a
fresh calibration, as the design failure note on the held data slicer trim describes. The crossed
corners are in `doc/crossed_corners.md`, and the plot of the eye below comes from the tt lane run
of the same sign-off.

![summer eye at tt](doc/plots/eye_tt.png)

## Drawn CTLE

The two CTLE stages are drawn in Magic from the scripts in `layout/` and signed off on their own
by `signoff run signoff/ctle.toml`, which judges DRC, LVS, the capacitance-only extraction and the
row ctle_boost_high on the extracted stages. The lane's benches simulate the same extraction. The
figures below come from `doc/ctle_layout.md`, which gives the runs in full. The area and wiring
capacitance come from `signoff run -j 2 signoff/ctle.toml` at commit a3f9ab1, and the boost from
`signoff sim -j 2 signoff/mesorx.toml ctle_ac --corner CORNER` at the same commit, on the extracted
stages and with `--schematic`. The CI sign-off named under Results gave the same area, wiring
capacitance and extracted boost.

| Figure | ctle_stage1 | ctle_stage2 |
|---|---|---|
| Area | 5946.0 µm² | 3907.2 µm² |
| Wiring capacitance | 501.5 fF | 405.7 fF |

| Boost, dB | Source | tt −40 °C | tt 125 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|
| code 0 | extracted layout | 2.94 | 3.73 | 4.06 | 4.74 | 2.02 | 3.15 |
| code 0 | schematic | 2.57 | 3.27 | 3.63 | 4.26 | 1.73 | 2.73 |
| code 15 | extracted layout | 15.53 | 15.24 | 17.35 | 16.90 | 13.59 | 13.38 |
| code 15 | schematic | 15.03 | 14.81 | 17.08 | 16.72 | 12.96 | 12.79 |
| largest step | extracted layout | 1.12 | 1.04 | 1.40 | 1.06 | 1.12 | 0.88 |
| largest step | schematic | 2.21 | 2.23 | 2.39 | 2.44 | 1.87 | 1.81 |

The code table was chosen on the extracted stages, so the boost rows are judged there. On the
schematic alone the same table steps by up to 2.44 dB and falls between neighbouring codes.

## Running

The project needs the `signoff` command (the project's sign-off, see `signoff help`), ngspice,
xschem, Verilator, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT`, and Python 3 with pip.
The Python packages it imports (numpy, scipy, matplotlib, pytest and scikit-rf) are listed once,
in `requirements.txt`, which `.ci/run` installs too. Only a run whose last line is `SIGNOFF PASS`
is signed off. Until then every open item is listed in `signoff/pending`, with its reason.

On a fresh machine these two commands do the whole set-up and run:

```
make test               # netlists, the model's testbenches, lint, the Icarus reset test, the RTL tests and the pytest tests
make lane CORNER=tt     # characterise, train on the model and run the transistor lane at one corner
```

Each first runs `make setup`, which checks that signoff, ngspice, xschem, Verilator and Icarus
Verilog are on the path and that the kit is under `$PDK_ROOT`, and stops with a plain message
naming what is missing. It then installs the packages of `requirements.txt` with pip where any is
missing. Yosys is needed only by `make synth` and the sign-off.

`make` alone writes the netlists and builds the model's testbenches. `make netlist` writes the
SPICE netlist of every xschem cell to `build/xschem`. `make models` builds the model's open- and
closed-loop testbenches under Verilator into `build/model`, once for every bench and test that runs
them, and again only when a source is newer. A bench given an executable older than its sources
stops and asks for `make models`. Any bench of `signoff/mesorx.toml` runs with
`signoff sim signoff/mesorx.toml BENCH --corner CORNER`, and `.ci/run` is the whole CI run. Other
targets:

| Target | What it runs |
|---|---|
| `make wake CORNER=tt` | the model bench: training, the wake case and the fresh training on the model |
| `make model CORNER=tt` | characterise the model at the corner and run it open loop |
| `make agreement CORNER=tt` | the model's eye against the transistors' on the same bits and codes |
| `make ctle-ac CODE=5 CORNER=tt` | boost of one code against temperature on the model's grid |
| `make logic-bench` | the logic bench with the model at tt and the Icarus reset test |
| `make lint`, `make synth` | Verilator lint and Yosys synthesis of the logic |
| `make slicer-tap`, `make slicer-dac`, `make slicer-trim` | the slicer benches |
| `make crossed BENCH=NAME` | one bench at the crossed corners, outside CI |
| `make plots` | the plots in `doc/plots`, from the last `make lane CORNER=tt` and `make wake CORNER=tt` |
| `make gds` | the GDS of the two drawn CTLE stages from their Magic scripts in `layout/` |
| `make layout` | the GDS, their DRC, LVS and extraction, and `doc/plots/ctle_layout.png` |

## Documents

| Document | Contents |
|---|---|
| `doc/lane.md` | the lane bench, its phase, codes and results |
| `doc/model.md` | the real-number model, its characterisation, the closed-loop testbench and the model bench |
| `doc/logic.md` | the logic, its ports and registers, and the logic bench |
| `doc/slicer.md` | the slicer benches, the trim DAC and slicer_trim |
| `doc/crossed_corners.md` | the block benches at the crossed corners |
| `doc/ctle_layout.md` | the drawn CTLE stages, their floorplan, matching and sign-off |
| `doc/design_review.rst` | the faults found in the plan and the first lane, and the runs that cover them |
| `doc/failures` | one note for each design failure, with its cause and fix |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem schematics of the leaf cells |
| spice | hand-written levels above the cells (`rx_lane.spice`, `ctle.spice`) and the CTLE code table |
| rtl | the SystemVerilog logic |
| model | the real-number model and its open- and closed-loop testbenches |
| benches | plain ngspice decks, one for each block bench, and the Icarus bench that plays the lane's words into the gearbox |
| mesorx | the channel model, PRBS source, command benches, characterisation, measurements and plots |
| tests | pytest tests, RTL testbenches and the planted faults |
| layout | the Magic scripts of the drawn CTLE stages and the picture's generator |
| doc | manuals, design review, design failures and plots |
| signoff | the sign-off configuration, the locked limits and the pending list |

The plots in `doc/plots` are written by `make plots`, except `ctle_layout.png`, which `make layout`
writes from the stages' GDS. The channel loss comes from the channel
model, the eye from the schematic waveforms that the last `make lane CORNER=tt` left in
`build/signoff/mesorx.sim.lane/spec/lane/tt`, and the training trace from the last
`make wake CORNER=tt` in `build/signoff/mesorx.sim.model/spec/model/tt`. `make plots` stops with
a message when either run is missing. The committed eye and training plots come from the tt runs of the CI sign-off at commit caf6b8d,
with `make plots LANE_RUN=build/signoff/mesorx/spec/lane/tt MODEL_RUN=build/signoff/mesorx/spec/model/tt` in its clone. The sign-off run writes its own folders under
`build/signoff/mesorx`, which the plots do not read.
