# dLev after wake at the typical corner

## Failure

`signoff sim -j 1 signoff/mesorx.toml model --corner tt,ss,ff` on the model that decides at the slicers' effective sampling instant missed wake_codes at tt with 1.75 steps against at most 1. The even dLev was 23 at the instant 50 µs after the idle pin fell and over the four updates before it, against the fresh training's centre of 24.75. ss gave 0.50 and ff 1.00, and every other row of the bench was met. The same bench at tt on the main branch at commit 9dc7d0a, before the model decided at the instant, gave 0.75 on the same machine, with the even dLev at 24.

## Cause

The woken lane keeps the calibration codes of the first point (27 °C, 1.80 V), and the even error slicer's is −2 there, while the fresh training at the second point (57 °C, 1.71 V) calibrates it to −3. The logic holds each error slicer at its calibration code plus dLev, so the woken dLev settles one code below the fresh one for the same threshold. Over the four updates before the instant the woken trim_ee was 21 against the fresh centre's 21.75, 0.75 codes apart, while dLev even was 1.75 apart.

dLev then stepped between 23 and 24 after wake in both runs, with the tap, and boost stepped between 10 and 11 on the main branch and between 11 and 12 on the sampling instant. On the sampling instant boost stepped to 12 at 49.2 µs after the idle pin fell and the even dLev held 23 through the window. On the main branch the window found 24, and dLev stepped to 23 at 53.1 µs. The model's instant moves the summer output at the sample by a few millivolts and with it the phase of that dither, and the row counts the calibration code's make-up in dLev as a distance of one code, so the dither decides whether the row is met.

## Status

Not mended. The hold of the calibration codes across the wake step and the dither of dLev after wake belong to the logic, which this change does not touch, and wake_codes at tt is on the pending list with 1.75 steps.
