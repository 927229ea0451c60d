# dLev walked down while the partner was silent

The loops froze only on windows of constant or alternating bits. A partner in electrical idle leaves the summer output at the slicers' noise plus the tap's term, so with a small tap the decisions are noise, the windows are kept, the error slicers never fire and dLev stepped down at every update. With the tap written to 0 and its loop off, the logic bench case transmitter_stops on the logic before the fix found dLev at 6 and 4 (from 26 and 24) after a silent wake window, and boost at 14 (from 11), at its rail 15 while tracking on the way.

A freeze on the error slicers' silence alone would hold dLev for good after a real fall of the one level below dLev, because the error slicers are silent then too. rx_adapt now treats a window in which neither error slicer fires on a data one as silent. The tap and boost hold through it. dLev may walk down through four silent windows, which follows a real fall, and if the error slicers are still silent the partner has stopped: dLev goes back to its value after the last window that heard the partner, every loop holds for 32 windows, and dLev then walks again, each time twice as deep. STATUS bit 10 shows the hold. On the same model transmitter_stops passes with every code within one step after the wake window, and `tests/rtl/rx_adapt_test.sv` checks a silent partner (dLev walks at most a few steps and comes back) and a fall of the one level by 30 % (dLev follows it and comes back).
