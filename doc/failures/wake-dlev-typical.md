# Held codes after wake against a fresh training

## Failure

`signoff sim -j 1 signoff/mesorx.toml model --corner tt,ss,ff` on the model that decides at the slicers' effective sampling instant missed wake_codes at tt with 1.75 steps against at most 1. The even dLev was 23 at the instant 50 µs after the idle pin fell, against the fresh training's centre of 24.75. ss gave 0.50 and ff 1.00.

At commit 14148e6 the same bench, one corner a run, met wake_codes at tt and ss with 1.00 and missed it at ff with 2.00. On the logic of commit 1e2e442 it gave the same 1.00, 1.00 and 2.00. Every other row of the bench was met at all three in both.

## Cause at tt

The woken lane keeps the calibration codes of the first point (27 °C, 1.80 V). The even error slicer's is −2 there, while the fresh training at the second point (57 °C, 1.71 V) calibrates it to −3. The logic holds each error slicer at its calibration code plus dLev, so the woken dLev settles one code below the fresh one for the same threshold, and any dither of dLev adds to that code. At commit 14148e6 the sweep was clean at every phase and the bench trained at 26.0 ps, the centre of the phases with the highest dLev, where dLev held still over the fresh training's last four updates and the row gave 1.00. A run on the logic in which boost searched past its optimum but dLev still forgot its last step at each boost step gave 1.75 again. Its `+sum_file` showed the even dLev sums at −186 to −232 at code 24 and +155 to +281 at code 23 in the fresh training, an optimum half way between, so each forgotten step let dLev step between the two after a boost step. dLev now keeps its last step across a boost step, which moved its sum by under a tenth of a code there, and the fresh training held 24 over its last four updates.

## Cause at ff

At ff the row is set by the odd data slicer's trim, held at 18 from the first point against 16 in the fresh training, as the design failure note on the held data slicer trim describes. In this run's characterisation the DAC gave 62.4 and 71.6 mV at codes 16 and 18 at the first point (−10 °C, 1.80 V), about 4.6 mV a code, and 71.4 and 81.9 mV at the second (−40 °C, 1.89 V), about 5.3 mV a code, so the drawn path offset of −74.1 mV needs about 18.5 codes at the first point and 16.5 at the second.

## What bounds the distance

A held trim is off at the second point by the offset times the change in the DAC's codes per volt across the step, plus up to one code of rounding at each calibration. At ff that change is about 14 %, so an offset above about 35 mV, 1.2 sigma of the path, can leave a held data trim two codes from a fresh one. The logic can't see a data slicer's offset with data flowing, since the ones' density at a data slicer is one half for any threshold inside the eye, so it has no way to move a held data trim after wake. The error slicers' trims follow through dLev, which moves by the same change.

## Status

Not mended. wake_codes at ff is on the pending list with 2.00. The distance is set by the DAC's gain across the wake step, which a change in the slicer's DAC reference would address, and not by the logic.
