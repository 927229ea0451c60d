# Stage 1 load supply stubs

Each stage 1 load passes 0.49 mA at ss and 125 °C (levels bench, schematic), and its sources
reached the vdd rail through a 0.4 um metal 2 stub, about 1.2 mA/um against the 0.93 mA/um that
the layout allows metal 2. The first 0.6 um stub in its place began at the centre of the 0.4 um
source bar and so reached 0.005 um below it after rounding, and Magic and KLayout reported metal 2
spacing errors at the two notches this left beside the stub.

The stubs are 0.6 um wide and begin 0.2 um above the bar's centre, so that their ends lie inside
the bar.
