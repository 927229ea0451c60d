# Slicer threshold from the latch imbalance

A threshold search that reads only the slicer's decision learns one bit a clock period, and
the lane deck costs about 5 CPU seconds a period. The first searches read an analog measure
as well: the difference of the two latch nodes at the moment their mean had fallen to 0.6 vdd,
early in regeneration, where it grows almost in proportion to the input. False position on
that difference found a threshold in 3 to 5 periods.

On a slicer without mismatch the difference's zero lay within the decisions' hysteresis band
(at tt, −3.3 mV against −4.4 mV after a zero and −2.6 mV after a one). With the mismatch of
sample 1 at tt and the even data slicer at code +1, its zero lay at +8.5 mV while the slicer
already decided a one at +4.6 mV: mismatch in the pmos latch and the output stage acts later in
regeneration than the moment read, and moved the threshold by about 5 mV. The first slicer_trim
run, built on that measure, reported residuals of 4 to 11 mV after trim where the decisions
allowed at most about 5.

Both benches now bracket each threshold with the slicer's decisions alone and bisect the
bracket, each level serving every slicer that samples it, and take the input midway across
the final bracket.
