# Boost stepping once after the transmitter stopped

## Failure

`signoff sim -j 1 signoff/mesorx.toml logic --corner tt` failed the case transmitter_stops, "boost walked while the transmitter was stopped", on the main branch at commit 9dc7d0a and again on the model that decides at the slicers' effective sampling instant.

## What was seen

In both runs boost took one step, and only one, about 8 µs after the bench transmitter went to electrical idle: from 11 to 12 at 191.67 µs after a stop at 183.70 µs on the main branch, and from 10 to 11 at 209.59 µs after a stop at 201.62 µs on the sampling instant. It then held until the transmitter started again. The step fell at the end of the first tracking window after the stop, which is 10.24 µs long and held about 2.3 µs of data and about 8 µs of electrical idle.

## Cause

rx_adapt marked a window silent only when no error slicer agreed anywhere in it, and discarded one whose last word was constant or alternating. The window that straddled the stop was therefore kept, and boost stepped on products taken mostly in idle, where the data slicers resolve noise and the error slicers never fire.

## Fix

A window that holds 64 words in a row in which neither error slicer fires on a data one is now silent too, so the tap and boost hold through it and dLev may walk down as in any silent window. At the trained dLev about half the ones fire, so such a stretch does not occur on data. The RTL test rx_adapt_test stops the partner a quarter of the way into a window, with decisions that follow their own value two bits back so that the boost products are biased. It fails on the logic before the fix with one boost step, and passes after it.

After the fix, at commit 14148e6, the logic bench at tt passed transmitter_stops in both runs made, with the cases at 572.9 ps and at 0.0 ps.
