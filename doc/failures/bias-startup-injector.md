# bias_gen start-up injector reversed when cold

The first start-up circuit injected current from pbias into ngate through an nfet
(W 0.42 um, L 1 um) whose gate was held high until ngate rose. An operating-point run of
the core alone at tt, −40 °C, and at ss, −40 °C, found a false state with the start node
still at 1.7 V, 0.6 uA in M1, 1.5 uA in M2 and 4 uA at a 25 uA output. At 27 °C and above
the same circuit started.

The pfet_01v8 threshold is about 1 V and rises when cold, so at −40 °C pbias sat 10 mV
below ngate. The injector then conducted from ngate to pbias, which takes current out of
the diode branch and holds the loop below its operating point.

The injector's drain was moved to vdd, so it can only push current into ngate. The
sense device that releases it (M8) was widened to W 4 um, L 0.5 um, and the pull-up was
made of two pfets of W 0.42 um, L 20 um in series. After the change the operating point
is correct at tt, ss and ff at −40, 27 and 125 °C, a DC sweep of vdd from 0 to 1.9 V
follows the running state at every corner, and the start node sits below 6 mV once
running.

A single pull-up of L 50 um was tried first and failed with "could not find a valid
modelname". The pfet_01v8 bins end at L 20 um.
