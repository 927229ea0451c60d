# Padded half names in the density figures

The closed-loop testbench first chose the half's name for its density figures with a conditional expression between the strings "even" and "odd". Verilator sized the result to the longer string and printed `levels_ odd_ones` with a space, so the driver found no `levels_odd_ones` and the case with unequal error-slicer offsets could not be decided. The figures are now printed with the names written out, one line each.
