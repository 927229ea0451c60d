# Phase sweep clean at every phase

## Failure

The CI run on the commit before 14148e6 ended with exit 1. At tt the model bench stopped with "every phase of the sweep was error-free, so the sweep found no edge of the eye", so every model row at tt went unmeasured, and `signoff sim -j 1 signoff/mesorx.toml logic --corner tt` stopped with the same error. The sweep trains from reset at 12 clock phases and counts errors over 20,000 bits at each, and the phase was the centre of the longest run of clean phases.

## Cause

With the loops closed the tap cancels h1 at every phase, and on the extracted CTLE with the model deciding at the slicers' effective sampling instant no phase at tt erred. At the phase nearest the crossing (260.4 ps in the logic bench) the trained dLev fell to 7 and 8 against 22 at the eye's centre, and the tap jumped from 0 to 28 one phase later, but the sweep looked at errors alone.

## Fix

Where every phase is clean, the eye is the run of phases at which the smaller dLev of the two halves trained highest, since dLev follows the one level, and the training phase is its centre (`closed_loop.sweep_centre`). A sweep that errs somewhere keeps the error-free range. The logic, model and lane benches all use it. A first try took the phase half a unit interval from the lowest dLev, 572.9 ps in the logic bench, where negative_tap counted 1 error in 20,000 bits. The highest dLev gave 0.0 ps there, where it passed. Tests in tests/test_closed_loop.py cover both orders, a sweep that wraps round the unit interval, the lower of the two halves, and a flat or garbled sweep, which must fail.
