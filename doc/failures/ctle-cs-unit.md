# CTLE CS bank unit

The CS bank first used two 10 x 10 um MIM plates in series for each unit (about 104 fF between the sources for cs0, twice that for cs1). A scratch AC run at tt, 27 C, with RS at its floor gave boost steps of 4.4, 3.5 and 2.3 dB at 800 MHz for cs = 1, 2 and 3, so no code table could keep its steps under 2 dB with CS in it.

A 5.5 x 5.5 um unit (32 fF between the sources) made the steps small enough but left too little range. A sweep of every bank setting at seven corner and temperature points gave at most 12.8 dB at code 15 at tt and 8.9 dB at ff -40 C, below the specification's 11 dB.

The unit is now 7 x 7 um (52 fF between the sources, 104 fF for cs1). The CS steps are about 2 dB and are split across codes by moving the finer banks down when CS steps up, which the code table does. The table was chosen from a scratch sweep of every bank setting at tt, ss and ff at -40 and 125 C and at tt 27 C, and the AC bench then gave steps between 0.58 and 1.59 dB at all seven points.
