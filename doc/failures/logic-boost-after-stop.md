# Boost stepping once after the transmitter stopped

## Failure

`signoff sim -j 1 signoff/mesorx.toml logic --corner tt` failed the case transmitter_stops, "boost walked while the transmitter was stopped", on the main branch at commit 9dc7d0a and on the model that decides at the slicers' effective sampling instant. On the main branch the case boost_above failed as well, with boost at 12 50 µs after wake against the fresh 11, so logic_failures was 2 there and 1 on the sampling instant. The other cases passed in both runs, 10 cases ran and the reset test left no output unknown.

## What was seen

In both runs boost took one step, and only one, about 8 µs after the bench transmitter went to electrical idle: from 11 to 12 at 191.67 µs after a stop at 183.70 µs on the main branch, and from 10 to 11 at 209.59 µs after a stop at 201.62 µs on the sampling instant. It then held until the transmitter started again. The tap, written to 0 with its loop off, and the data slicers' trims held. dLev walked down by one code about 18 µs after the stop on the sampling instant, which the loss-of-signal hold allows.

In both runs the step fell at the end of the first tracking window after the stop, which is 10.24 µs long and held about 2.3 µs of data and about 8 µs of electrical idle. rx_adapt marks a window silent only when no error slicer agreed anywhere in it, and discards one whose last word is constant or alternating, so this window was kept and boost stepped on products taken mostly in idle. The products themselves were not traced here.

## Status

Not mended. The loss-of-signal hold is the logic's and this change does not touch it. logic_failures is on the pending list.
