# Output labels placed in empty space

Magic's DRC of stage 1 reported two metal 3 areas under the minimum, 0.4 um squares well below the
CTLE's outputs.

The labels for outp and outn were placed at a height taken from the variable yc1, which the
output channel set and the CLF section later set again for its own top-plate line. The labels went
to the second height, where no output runs, and would have left both ports unconnected.

The CLF section's heights are now named ycl1 and ycl2.
