# Held data slicer trim two codes from a fresh calibration at ff

With slicer path offsets drawn at 29 mV (seed 3 at ff: +59.2, −74.1, +12.1 and −16.5 mV for de, do, ee and eo), the model bench at ff trained trim_do to +18 at −10 °C and 1.80 V, while a fresh training at −40 °C and 1.89 V calibrated it to +16. The woken lane holds the calibration codes, and no loop retrims a data slicer with data flowing (the design review's DR29), so wake_code_steps was 2.00 against at most 1. The logic before and after the loop changes gave the same 2.00 on the same characterisation, and tt and ss stayed within one step (0.50 and 0.75 in the sign-off bench).

The trim DAC, characterised from the schematic at the two points, gives the same threshold to within 0.1 mV up to code 8 but 72.8 against 66.8 mV at code 16 and 499 against 414 mV at code 63, about 10 % more per code in the range where the held trim sits. A slicer offset of −74 mV is 2.6 sigma of the path's offset. At ss the same drift moves the odd error slicer's calibration code by one, 16 held against 17 fresh, which dLev makes up, so dLev odd lies 0.75 codes from the fresh training's centre while trim_eo lies 0.25 from it. The row stays open until the DAC's volts per code hold across the wake step.
