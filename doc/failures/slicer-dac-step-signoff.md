# Slicer trim step tuned outside the sign-off command

The DAC mirror was first sized in scratch ngspice runs that loaded the same model files as the sign-off command, and those runs printed 4.1 mV a step at tt. `signoff sim signoff/mesorx.toml slicer_dac_step --corner tt` printed 3.25 mV for the same netlist. The sign-off command runs ngspice with `ngbehavior=hsa`, and with that setting the unit diode's gate voltage at tt came out 18 mV lower (0.862 against 0.880 V), which changes the ratio between the four-finger diode and the units with other finger counts.

The replica and fixed shares and the mirror were then set from runs of the sign-off command. Scratch runs now use the same ngspice settings as the sign-off command.
