# Device margins on the extracted stages

The levels and ctle_tran decks read each device's vds and vdsat by its schematic instance path, such as `@m.xpath.xctle.xstage1.xmip.msky130_fd_pr__nfet_01v8_lvt[vds]`. signoff renumbers the devices of an extracted netlist, so those paths name nothing once the stages are simulated from their layout. The extraction also draws each finger as a device of its own, stage 1's XMIP as eight devices of 5 um, and gives some fingers their drain and source the other way round from the schematic, which turns the sign of their vds.

Both benches now run through `mesorx.device_deck`, a command bench that reads the deck, finds each schematic device in the netlist that signoff simulates, and writes the deck that ngspice runs.

| Step | What it does |
|---|---|
| find | the devices of the cell's subcircuit with the schematic device's model, gate and bulk, its drain and source in either order and, for a transistor, the schematic's width in total. None, a width short by more than 1 %, two matches for a resistor, or another schematic device of the same model and nets fails the bench. |
| orient | writes the simulated netlist with every finger's drain and source in the schematic's order, with their areas and perimeters, which is the same circuit |
| expand | a `foreach device` list gets every finger's path, a `.save` saves each finger's parameter, and any other reference becomes the sum over the fingers, which only a parameter that adds up (gds, cgg, the junction and overlap capacitances, a resistance) allows |
| judge | every figure printed must be a number, every worst margin below the 10 V it starts at and every worst code 0 or more. The bench adds devices_named and devices_found, 52 and 122 for levels on the extracted stages, and a deck that names no device fails. |

With `--schematic` each device finds itself. The tests in `tests/test_device_deck.py` cover a device found as two fingers with one turned round, one found in either order of its fingers, a device that is not there, a missing finger, two schematic devices alike, six garbled netlists, the expansion, the orientation, and one ngspice run in which a turned finger reads as the schematic does (about −1 V without the orientation).

The stage 1 RD string's share and capacitance are now read side by side in the deck rather than in a loop over the sides, because a path of the form `xrd{$side}0` cannot be found in a netlist.
