# Model code-range assertions could not fire

The closed-loop testbench checked each code in its trace against the register's own range (boost 0 to 15, tap ±31, dLev 0 to 63, trims ±63), which the registers can never leave, and rx_core saturates an error slicer's calibration code plus dLev at ±63, so a slicer whose sum ran past the DAC's end showed no fault. Run on a parameter file whose trim DAC reaches 105 mV at code 63, against a one level of 100 mV and an error slicer offset of −20 mV, the model before the fix trained dLev even to its rail of 63 with trim_ee saturated at 63 and counted no assertion.

The testbench now asserts on the unsaturated sum of each error slicer's calibration code and dLev outside ±63, and on dLev, boost and the tap at a rail while tracking, each once when it arises. `tests/test_closed_loop.py` runs the scaled DAC of `tests/cases/small_dac.txt`, which must fire, and the same point with the full DAC, which must not. The register-range check is gone. Two logic bench cases whose lanes are broken on purpose (calibration_fail and all_zero) run without the rail checks, and the phase sweep counts a phase that trains a loop to its rail as not clean instead of as an assertion.
