# Settling of a loop that toggles between two codes

The sequencer first counted a loop as settled after four updates in a row with no step. In `tests/rtl/rx_core_test.sv` the lane stand-in has slicers with a dither of ±4 mV and a DAC of 4 mV a code, so one dLev code moves the ones density of an error slicer from about 0.3 to 0.8. dLev then stepped between 24 and 25 at every update, never had four still updates, and the sequencer stayed in LEVEL and TRAIN until their time-outs. The test waited 1.5 ms for TRACK and found the sequencer still in TRAIN.

A loop that reverses at every step sits at its optimum. The settle count is now reset only by a ramp, a step in the same direction as that loop's previous step. With the same test the sequencer reached TRACK about 179 µs after reset, 80 µs of it the charge.
