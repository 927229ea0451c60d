# CTLE layout

The two CTLE stages, ctle_stage1 and ctle_stage2, are the drawn block of the lane. Each is drawn in Magic by one Tcl script, `layout/ctle_stage1.tcl` and `layout/ctle_stage2.tcl`, which places the kit's own devices through `magic::gencell` and draws their wires, rings and port labels. The layout follows the schematics of the tag ctle-sizes-2. The GDS and .mag files are built into `build/layout` and are not kept in the repository.

## Building

```
make gds                            # build/layout/ctle_stage1.gds and ctle_stage2.gds from the scripts
make layout                         # the GDS, then DRC, LVS and extraction, and the picture
signoff run -j 2 signoff/ctle.toml  # the whole sign-off of the drawn block, with its bench and fault
signoff extract signoff/ctle.toml ctle_stage1
```

`make` builds the GDS with the netlists. Each script runs in an emptied folder of its own, because Magic loads a cell that is already on disk in place of the one the script draws. Magic reports an error in a script only in its log (`build/layout/CELL.log`), so the build fails on an error there or on a missing GDS. `make layout` runs `signoff run signoff/ctle.toml --only drc,lvs,pex` and then writes `doc/plots/ctle_layout.png` with `layout/plot.py` in KLayout. The picture is generated and says so in its caption.

![ctle_stage1 and ctle_stage2](plots/ctle_layout.png)

The sizes are variables at the top of each script, in the schematic's terms, so that a size change in a schematic is a change of one line. Placement follows from the device sizes and a few pitches.

## Ports

The labels follow the schematics' port order, which `spice/ctle.spice` uses to instantiate the stages. Positions are in micrometres from the cell's origin.

| Stage 1 port | Layer | Position |
|---|---|---|
| inp | metal 3 | −23.8, 21.2 (left edge) |
| inn | metal 3 | −23.8, 20.2 (left edge) |
| outp | metal 3 | 24.8, 29.8 (right edge) |
| outn | metal 3 | 24.8, 30.8 (right edge) |
| ibias | metal 1 | −8.2, 2.7 |
| rs0, rs1, rs2, rs3 | metal 1 | x −5.2, 3.8, −2.2 and 0.8 at y −20.2 |
| cs0, cs1 | metal 1 | x −7.7 and 5.0 at y −51.2 |
| rd0, rd1 | metal 1 | x −2.2 and 0.8 at y 45.4 |
| vdd | metal 2 | 0, 41.5 |
| vss | metal 2 | 0, 2.5 |

| Stage 2 port | Layer | Position |
|---|---|---|
| inp | metal 3 | −20.8, 45.4 (left edge) |
| inn | metal 3 | −20.8, 46.4 (left edge) |
| outp | metal 2 | −13.0, 47.7 |
| outn | metal 2 | 13.0, 48.9 |
| ibias | metal 3 | 17.8, 19.2 |
| peak0, peak1 | metal 2 | x 12.7 at y 62.6 and 64.7 |
| vdd | metal 2 | 0, 91.4 |
| vss | metal 2 | 0, 23.2 |

Stage 1 spans −24.9 to 25.01 um across and −61.45 to 57.69 um up, and stage 2 −21.01 to 20.81 um across and −0.61 to 92.82 um up.

## Placement of the stages

Stage 2 sits to the right of stage 1 with its origin at (46.02, −15.58) um in stage 1's coordinates, so that its left bound meets stage 1's right bound at x = 25.01 um. Stage 1's outp and outn reach that edge in metal 3 at 29.82 and 30.82 um, and stage 2's inp and inn reach its left edge in metal 3 at the same heights, 45.40 and 46.40 um in its own coordinates. The wires meet end to end, and no wire runs between the stages. `spice/ctle.spice` joins the two cells by name with no estimated load, and each cell's extraction holds its own wiring to the edge.

| Net | Stage 1 | Stage 2 |
|---|---|---|
| midp | outp, metal 3, y 29.82 at x 25.01 | inp, metal 3, y 45.40 at x −21.01 |
| midn | outn, metal 3, y 30.82 at x 25.01 | inn, metal 3, y 46.40 at x −21.01 |

The port wires end 0.2 um beyond each stage's frame implant, a little over half the kit's 0.38 um implant spacing, so that the two frames' implants lie 0.40 um apart and their taps 0.65 um apart. Nothing else of either stage reaches past its frame implant except stage 1's vdd rail and stage 2's frame ties in metal 2, which end at least 0.32 um apart.

signoff judges each stage alone and does not check the junction. It was checked once, outside CI, on the stages of commit a3f9ab1. A GDS of the two stages at this placement, with every port of the pair labelled in its top cell, passed DRC, LVS and extraction in `signoff run --only drc,lvs,pex` on a configuration written for it under `build`, against a netlist of the two stages joined by midp and midn. The same pair with stage 2 1 um higher failed LVS.

## Floorplan

Both stages are mirrored about a vertical axis at x = 0, the p side on one half and the n side on the other, and every block has its own guard ring. A substrate ring runs round each stage and ties to every block's vss. The rings of the other blocks meet it through local interconnect bridges.

Stage 1, from the top down:

| Block | Contents |
|---|---|
| RD strings | at both edges, beside the followers and loads. Each switched segment is a resistor over its switch, and the fixed resistor returns the load gate in metal 4 over the string. The RD switch complements sit between the strings over the loads. |
| loads | XMLN and XMLP, four fingers each, with dummies outside, under the vdd rail |
| followers | XMSN and XMSP with dummies outside. Their gates face the axis, where the outputs come up. The outputs leave the axis in metal 4 over the right RD string, between the follower sink and load gate lines, and pass under the vdd trunk in metal 3 to the right edge. |
| input pair | XMIP in two halves at the ends and XMIN whole in the middle, lvt dummies outside |
| bias row | the tails in two halves a side round XMB, the follower sinks outside them, dummies at the ends; one metal 2 bar takes every source and one metal 1 strap every gate |
| RS bank | per side the floor resistor and four segments, each a resistor over its switch, mirrored about rscentre on the axis |
| RS complements | one inverter a bit under the bank, each driving a gate track under the row |
| CLF halves | two 15.56 um plates side by side |
| CS bank | columns of a sourcep capacitor over a sourcen one, the cs0 and cs1 switches between the columns |

Stage 2, from the bottom up:

| Block | Contents |
|---|---|
| idle logic | the pull-up XMPU, the quiet source XMNQ, the cut device XMCUT and the sense switch XMSW |
| level loop | the mirror, and over it the amplifier pair with XMEA in two halves at the ends and XMEB whole in the middle |
| tails | each side in two halves in a common-centroid row with dummies at the ends |
| gain pair | as in stage 1, with the degeneration resistor beside it and the source capacitor halves outside it |
| lower hub | two 0.8 um metal 2 bars across the stage, outp under outn |
| peaking band 0 | per side the cross pair, its tail and switch in one column by the axis and the bypass branch outside, with the peaking capacitor halves on the axis |
| control tracks | peak0, peak1 and their complements, between the bands |
| peaking band 1 | band 0 turned over |
| upper hub and loads | the load resistors XRLN and XRLP over the hub, under the vdd rail |

The level sense resistors run from the lower hub down both edges, and the loop's foot resistor XRCB and its degeneration resistor XRED continue under the left one. The peaking switch complements stand beside band 1 on the left.

## Matching

Each gain pair is drawn with XMIP in two halves at the ends of its row and XMIN whole in the middle, so that both share a centroid on the axis, and the level loop's amplifier pair likewise with XMEA and XMEB. Each stage's tails are split into halves, the n side's either side of the axis and the p side's outside them, with XMB between the inner halves in stage 1. The rows of the tails and the gain pairs, stage 1's followers and loads, and stage 2's amplifier pair and mirror end in dummies, lvt ones beside lvt devices. The followers, loads, peaking branches and the mirror are mirrored pairs about the axis. The peaking branches and the switches have no dummies.

The RS bank is built as the schematic's mirrored halves about rscentre. Each unit of the two sides is the mirror image of its twin, and each unit's riser lies on its inner edge, towards rscentre. The RD strings are mirror images at the two edges, and the two stage 2 sense resistors run down the two edges alike.

Every MIM capacitor is drawn with its bottom plate's via row on the same side of the plate, and the schematic's halves of opposite orientation (stage 1's CLF, stage 2's XCS, XCX0 and XCX1) become two plates whose bottom plates take opposite nodes. No metal 1, metal 2, local interconnect, poly or diffusion is drawn under a plate.

Each group of lvt devices lies under one implant. The groups are stage 1's input pair, stage 2's gain pair, the level loop's amplifier pair and each peaking bit's cross pair, each with its lvt dummies where it has them.

## Currents and metal

The currents below come from an operating point of the lane at the levels bench's codes, with the schematics of ctle-sizes-1 at ss and 125 °C. Its deck is the levels bench's own (`signoff sim signoff/mesorx.toml levels --corner ss`) with the operating point printed in place of its measurements.

| Device | Current | Device | Current |
|---|---|---|---|
| stage 1 tail and pair, each side | 494 uA | stage 2 tail and pair, each side | 322 uA |
| stage 1 load, each side | 494 uA | stage 2 bypass branches, bit 0 and bit 1, each side | 19 and 39 uA |
| stage 1 follower, each side | 87 uA | stage 2 level loop, each branch | 11 uA |
| stage 1 XMB | 26 uA | stage 2 XMB | 26 uA |

Metal carries at most one third of the kit's average current limits at 90 °C, so that the margin covers 125 °C. That is 0.93 mA a micrometre of width in metal 1 and metal 2 and 2.3 mA in metal 3 and metal 4. The tail currents run in wires of 0.6 um or wider and change layer through 2 by 2 via arrays, and the vdd rails are 1.4 um (stage 1) and 1.2 um (stage 2). Every finger strip of stage 2's devices and of stage 1's loads and RS switches carries its current in metal 1 and metal 2 together. The strips of stage 1's tails, XMB, follower sinks, input pair, followers and CS and RD switches carry it in metal 1 alone and meet their metal 2 bars through one via at their end, because metal 2 over them added wiring capacitance to the source and follower nodes (see the design failure note on the lowest boost on the extracted stages). The largest of them, a tail strip, carries about 124 uA at ss and 125 °C, 0.48 mA a micrometre.

## Results

The figures below come from `signoff run -j 2 signoff/ctle.toml` at commit a3f9ab1, which ended in SIGNOFF PASS with DRC, LVS, extraction, the row ctle_boost_high and the layout fault passing. The wiring capacitance is that of the capacitance-only extraction that the row simulates. The run took 85 s of wall time and 125 CPU seconds, beside one other bench.

| Figure | ctle_stage1 | ctle_stage2 |
|---|---|---|
| area | 5946.0 um² | 3907.2 um² |
| wiring capacitance | 501.5 fF | 405.7 fF |
| devices and ports matched by LVS | 59 and 15 | 54 and 9 |

The bench ctle_ac is `benches/ctle_ac.sp` itself, run by `signoff/ctle.toml` with both stages taken from the extraction. The cells around them (bias_gen, dfe_summer, rx_esd, rx_term and slicer) are not listed as cells of that configuration, because a listed cell without a layout would leave the row met on the schematic only. `make` writes their schematics' netlists as plain subcircuits to `build/bench/around_ctle.spice`, which the configuration includes. The code table is the one in `spice/ctle_codes.csv`, chosen on the extracted stages. The row ctle_boost_high reads 13.38 dB at ff and 125 °C, the lowest of its six values, against at least 11 dB.

`signoff/mesorx.toml` gives both stages their layout too, so that every bench of the lane simulates their extraction. The figures below come from `signoff sim -j 2 signoff/mesorx.toml ctle_ac --corner tt` (then ss and ff) on the extracted stages, and from the same runs with `--schematic`, at commit a3f9ab1. Neither has the 30 fF a side that `spice/ctle.spice` used to put on the run between the stages, which the abutment removes.

| Figure | Source | tt −40 °C | tt 125 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|
| boost at code 0, dB | extracted layout | 2.94 | 3.73 | 4.06 | 4.74 | 2.02 | 3.15 |
| boost at code 0, dB | schematic | 2.57 | 3.27 | 3.63 | 4.26 | 1.73 | 2.73 |
| boost at code 15, dB | extracted layout | 15.53 | 15.24 | 17.35 | 16.90 | 13.59 | 13.38 |
| boost at code 15, dB | schematic | 15.03 | 14.81 | 17.08 | 16.72 | 12.96 | 12.79 |
| largest step, dB | extracted layout | 1.12 | 1.04 | 1.40 | 1.06 | 1.12 | 0.88 |
| largest step, dB | schematic | 2.21 | 2.23 | 2.39 | 2.44 | 1.87 | 1.81 |
| smallest step, dB | extracted layout | 0.47 | 0.44 | 0.40 | 0.43 | 0.41 | 0.28 |
| smallest step, dB | schematic | −0.48 | −0.64 | −0.50 | −0.75 | −0.40 | −0.47 |
| DC gain at code 0, dB | extracted layout | −7.90 | −8.79 | −7.81 | −8.66 | −7.64 | −8.62 |
| DC gain at code 0, dB | schematic | −7.92 | −8.83 | −7.85 | −8.70 | −7.96 | −9.09 |

Every boost row holds on the extracted stages at every corner and both temperature ends. Code 0 stays 0.26 dB inside boost_low at ss and 125 °C. h2 at the even summer falls through zero once everywhere, at least 2.30 mV from zero at the table's ends, h1 lies between 6.13 and 16.23 mV at the codes either side of the crossing, and moves by 0.89 mV at most on the steps about it. The schematic alone misses boost_step and boost_monotonic with this table, at the steps into and out of code 5, the table's one RD code, whose boost the layout raises by 1.6 to 2.3 dB. The design failure notes on the lowest boost and on the code table on the extracted stages give the runs that led here.

The layout raises the other codes' boost by 0.2 to 0.7 dB. The extraction puts 60 fF on each of stage 1's source nodes, 76 fF on each CLF node (rsp0 and rsn0), 13 fF on each follower source, 6 and 8 fF on each RD string's inner nodes and 6 fF on each load gate, counting capacitance to ground and to other nets. Each stage 1 output carries 22 fF of wiring and each stage 2 input 9 fF, where the estimate put 30 fF a side on the run between them.

## Levels and margins on the extracted stages

levels and ctle_tran judge the same device groups on the extracted stages as on the schematic. Both run through `mesorx.device_deck`, which finds each device that the decks name by its schematic instance path in the netlist that signoff simulates, by its model, nets and width, and fails the bench where a group judged no device (see the design failure note on device margins on the extracted stages). `signoff sim -j 2 signoff/mesorx.toml levels --corner tt` (then ss and ff) at a3f9ab1 met every row of the bench on the extracted stages at both temperature ends but three.

| Row | Extracted stages, worst | Limit |
|---|---|---|
| rd_switch_share | 69.8 % at ss 125 °C, rd setting 0 | 10 % at most |
| rd_switch_capacitance | 1.75 of the load's cgg at ss −40 °C | 0.2 at most |
| stage1_common_mode_crossed | 1.088 V at ff, 125 °C and 1.71 V | 1.15 to 1.3 V |

The closest of the rows met are stage1_tail_headroom at 100.2 mV (ss 125 °C), stage2_loop_tail_headroom at 100.7 mV (ff 125 °C), summer_tail_headroom at 103.9 mV (ff 125 °C), stage1_common_mode at 1.154 V (ss −40 °C) and ctle_common_mode at 1.156 V (ff 125 °C). The table's two RD settings are 0 and 1. `signoff sim -j 2 signoff/mesorx.toml ctle_tran --corner tt --at temp=-40,125` (then ss and ff) gave a compression of 0.28 dB at most, at code 15 at ss and 125 °C, and the stage 1 load at −75 mV of vds − vdsat at tt and 125 °C on the long runs.

## Resistor lengths

Every res_high_po of the extraction has its schematic's width code and length, read from the extracted netlists of the same run (`build/signoff/ctle/cells/CELL/flat.spice`).

| Resistors | Width | Schematic length | Extracted length |
|---|---|---|---|
| stage 1 XRSP, XRSN | 0.69 um | 1.07 um | 1.07 um |
| stage 1 XRS0P, XRS0N | 5.73 um | 1.40 um | 1.40 um |
| stage 1 XRS1P, XRS1N | 2.85 um | 1.41 um | 1.41 um |
| stage 1 XRS2P, XRS2N | 1.41 um | 1.44 um | 1.44 um |
| stage 1 XRS3P, XRS3N | 0.69 um | 1.48 um | 1.48 um |
| stage 1 XRDP0, XRDN0 | 0.69 um | 5.21 um | 5.21 um |
| stage 1 XRDP1, XRDN1 | 0.69 um | 20.38 um | 20.38 um |
| stage 1 XRDP, XRDN | 1.41 um | 1.15 um | 1.15 um |
| stage 2 XRS | 0.69 um | 2.79 um | 2.79 um |
| stage 2 XRLP, XRLN | 1.41 um | 3.69 um | 3.69 um |
| stage 2 XRCP, XRCN | 0.35 um | 39.2 um | 39.2 um |
| stage 2 XRCB | 0.35 um | 30.8 um | two of 15.4 um in series |
| stage 2 XRED | 0.35 um | 43.2 um | two of 21.6 um in series |

The kit's model adds a fixed head resistance to each resistor, and since the drawn lengths are the schematic's, the schematic already carries it. For stage 1's short resistors it is about half the value. In ngspice with the kit's tt models at 27 °C, the part that does not scale with length is 526 Ω of XRSP's 1030 Ω, 73 Ω of XRS0P's 152 Ω, 143 Ω of XRS1P's 304 Ω, 278 Ω of XRS2P's 610 Ω, 526 Ω of XRS3P's 1223 Ω and 278 Ω of XRDP's 543 Ω.

XRCB and XRED are drawn as two segments in series each, to fit the stage's height. LVS merges them into the schematic's one resistor, but each segment brings its own heads. With the same models XRCB is 32.57 kΩ as drawn against 31.61 kΩ as one resistor (+3.0 %), and XRED 44.91 kΩ against 43.94 kΩ (+2.2 %). Both are in the level loop, whose set point follows the ratio of the sense and foot resistors, and the simulated row includes them.

## Layout fault

The fault rs_floor_open in `signoff/ctle.toml` applies `tests/faults/ctle_rs_floor_open.patch` to a copy of the design, rebuilds the GDS with `make gds` and expects LVS to fail. The patch draws stage 1's source vias to the RS bank on one side only, so that the left floor resistor XRSP is left open at sourcep. In the run above LVS reported 45 nets in the layout against 44 in the schematic, with sourcep and sourcen unmatched.
