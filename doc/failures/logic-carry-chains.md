# Carry chains of the first logic

The first rx_adapt added the sixteen products of a word one after another, added the result to a 22-bit sum and compared the sum with its threshold, all in one clk_core cycle. The offset search subtracted and compared 18-bit counts in one cycle, and the sequencer compared 16-bit time-outs in its next-state logic. Yosys mapped rx_core to `sky130_fd_sc_hd__ss_100C_1v60` and OpenSTA, with ideal clocks and no placement, found a path of 37.3 ns against the 10 ns of clk_core, a ripple of full adders through all three of those steps.

The products are now counted as ones, registered, and added in the next cycle. Each adaptation sum starts at the complement of its threshold, so the decision is its sign bit, and it is kept as five low bits and an up and down counter. The offset search counts a balance of ones against samples and splits its final comparison over two cycles. The checker registers its error bits before counting them, and the sequencer registers its comparisons and its controls. The adaptation windows and the calibration samples were limited to 4095, which keeps the counter to 13 bits. After the adaptation and offset changes the same estimate gave 16.8 ns. With ABC also sizing and buffering, the final logic gives 13.3 ns, of which 5.6 ns are one flag of rx_adapt driving 130 flops, which the flow's buffering shortens. The gearbox also used the divider's output, the clk_core net, as data; a second flop now gives the phase.
