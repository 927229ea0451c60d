# Held data slicer trim two codes from a fresh calibration at ff

## Failure

With slicer path offsets drawn at 29 mV (seed 3 at ff: +59.2, −74.1, +12.1 and −16.5 mV for de, do, ee and eo), the model bench at ff trained trim_do to +18 at −10 °C and 1.80 V, while a fresh training at −40 °C and 1.89 V calibrated it to +16. The woken lane holds the calibration codes, and no loop retrims a data slicer with data flowing (the design review's DR29), so wake_code_steps was 2.00 against at most 1. tt and ss gave 1.00 on the same netlist (clean-clone sign-off at commit caf6b8d).

## Cause

The logic can't see a data slicer's offset with data flowing, so a held data trim is right after the wake step only if the DAC's volts per code hold across it. They did up to code 8 and not above. The DAC's threshold search of the characterisation (`thresholds` in `mesorx/slicer_dac.py`), run outside the sign-off command on a copy of the sign-off netlist with its ngspice settings, gave 31.5 mV at code 8 at both ends of the ff step and 62.4 against 71.4 mV at code 16. The offset of −74.1 mV then needed 18.1 codes at the first point and 16.3 at the second. The search's thresholds moved by up to 2.2 mV with the order in which the codes were measured (62.4 to 64.6 mV at code 16 at the first point), so each distance below is good to about half a code. At tt and ss the difference had the other sign, −1.0 and −0.7 codes.

The DAC's current flows all the time, so during precharge it holds one integrating node below the other through the precharge pmos. A transient of the same deck at ff gave that node 92 mV low at code 8 and 186 to 198 mV low at code 16 when the clock rose. This precharge offset, not the current during evaluation, sets most of the threshold, and its effect grows faster than the current as the node nears the latch's turn-on. The DAC's unit current was 10 µA from the input-pair replica and 6.25 µA fixed at tt. The replica's share rises with the supply, so at the cold, high end of the ff step the current averaged over a clock period rose by 19 % at codes 8 and 16. Near code 8 the slicer's gain rose with it, and above code 12 it rose less.

## Attempts

Each attempt was measured with the same search at codes 0, 8, 16 and 24 at both ends of each corner's wake step, as the difference in codes needed for a 74.1 mV offset.

1. A 24 µm precharge pmos in place of 8 µm, to shrink the precharge offset. ff +1.65, tt −0.88, ss −0.59 codes. Not kept.
2. A pmos equaliser of 4 or 8 µm between the integrating nodes during precharge. ff +1.95 and +2.77 codes, and the reach at code 63 fell to 234 and 225 mV with 4 µm and to 210 and 200 mV with 8 µm at the two ends of the ss step, against the 262 mV that slicer_dac_range needs. Not kept.
3. The DAC current steered to vdd while the clock is low, through a 1 or 4 µm nmos on each cascode source, so that it acts only in evaluation. The cascode source then had to slew about half a volt before the current reached the integrating node, and with 4 µm code 63 moved the threshold by 11 to 18 mV. With 1 µm code 63 reached 153 to 200 mV, but codes up to 12 moved it by under 5 mV. Not kept.
4. Twice the fixed share, 12.5 µA from ibias, with the pmos mirror into the unit diode cut from 80 to 56 µm and the cascode bias branch from 2.2 to 1.6 µm. Searched at codes 0, 4, 8, 12, 14, 16, 18, 20, 24 and 63, the difference was +0.43, +0.06 and +0.32 codes at ff, tt and ss. At a 40 mV offset it was +0.13, +0.50 and +1.83 codes, the last from a first step at ss 125 °C that is 7 mV larger than at 95 °C, which the design had before too (+0.96 codes).

Attempt 4 was tried in the slicer schematic. `signoff sim -j 1 signoff/mesorx.toml model --corner C`, one corner a run, gave wake_codes 1, 0 and 1 steps at tt, ss and ff, with trim_do held at 19 against 18 fresh at ff. slicer_dac_step gave reaches of 368.9, 379.0 and 439.4 mV at tt, ss and ff, slicer_trim at tt a worst offset of 10.0 mV over 20 samples, and idle and the lane at tt and ss met every row. The logic bench at tt missed logic_failures with 1 of 10 cases: boost_above ended with boost at 10 50 µs after wake against 9 before the raise. The lane at ff trained dLev to 18 against 16 before and missed lane_eout with 4 of 109 compared bits wrong. Each was a one at 76.9 to 77.4 mV at the summer, just past the check's 72.48 mV threshold and 4.42 mV margin, read as 0. The steady search at code 18 on the same deck gave 74.1 mV, so the error slicer under data sat some 3 to 5 mV above its steady threshold. There was no time left in the run to find why either miss came, so attempt 4 is not in the schematic.

## Status

Not mended. wake_codes at ff stays on the pending list with 2.00. Attempt 4 is the lead, and the error slicer's threshold under data at ff and the boost_above case at tt are what it has to answer first.
