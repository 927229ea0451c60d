# Slicer trim DAC slow to settle after a code change

The first DAC chose its side by switching the gate of one of two cascodes between the cascode
bias and vss. Each gate carried a 0.5 pF MIM capacitor against the integrating node's swing,
and the bias came from a 0.42/2 µm diode fed by about 6 µA, so a change of sign had to charge
0.5 pF by some 1.2 V from that diode, and the other gate shared its charge with the bias node.
In a scratch run at tt the data slicer's threshold with the error slicer at +48 read 8.0 mV
after 60 clock periods and 0 mV after 4. A calibration search that steps the code every few
samples, or a bench that measures one code after another, would read a DAC that had not
arrived.

Both cascode gates now sit on the bias for good, with one capacitor (CC), and a pair of
steering switches (MWP, MWN) between the summed unit drains and the two cascodes picks the
side. Code zero opens both switches, so the two sides stay alike. Threshold runs 4 and 40
clock periods after a change then agreed within the search's step.

The unit bias then still drifted. Switching units on and off kicks the unit diode's gate,
whose 0.5 pF recovered through a diode of four unit fingers in about five clock periods (a
scratch run at tt showed the unit bias 16 mV above its final value one period after a change
from 0 to +32, about 10 % of the unit current). The diode now has sixteen fingers with four
times the current, which keeps the unit current per finger and adds about 120 µA a slicer at
tt, and the same run settles within 2 mV in one period and 1 mV in two. The cascode bias moves by under 0.5 mV a period.

slicer_trim settles for two clock periods after the search and after each change of the
error slicers' codes before it measures a threshold.
