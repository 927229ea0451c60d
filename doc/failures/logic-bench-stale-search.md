# Calibration order read from a stale flag

The case with idle asserted during calibration first read the order of the searched slicers from the trace rows after the idle pin fell. The calibration block holds its busy flag and slicer number through idle, and the sequencer's controls are registered, so the first row in CALIBRATE still showed the interrupted search on do for one cycle and the case read the order as do, de, do, ee, eo. The trace showed the search restarting on de in the next cycle, with every calibration code set to 0.

The case now reads the order from the rows after the sequencer enters CALIBRATE, and passes.
