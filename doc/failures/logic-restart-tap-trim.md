# Calibration after a restart trimmed the tap into the data slicers

A restart from the CONTROL register keeps the trained tap and boost, and the lane's tap was driven whenever the codes were enabled. In electrical idle the other half's data slicer then decides nearly always the same way, so the tap adds a nearly constant term to the summer output, and the offset search trims each data slicer to cancel its offset plus that term. The logic's tests wrote the tap to 0 before their restart, so none of them saw it.

The logic bench case restarted_calibration trains, restarts and compares each new trim with the slicer's path offset. On the logic before the fix, with the model characterised at tt and the trained tap at +6, it found the tap at 6 while calibration ran, and trims that left −10.1 mV (de), −10.0 mV (do), −5.4 mV (ee) and −7.3 mV (eo) of the path offsets, each more than one DAC step.

rx_core now drives the lane's tap to 0 while calibration runs, and the tap code that rx_adapt holds comes back on the lane once the sequencer leaves CALIBRATE. The same case passes, and `tests/rtl/rx_core_test.sv` checks the lane's tap at 0 during a restarted calibration and at the held code in LEVEL.
