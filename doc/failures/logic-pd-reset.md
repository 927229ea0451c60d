# pd reset through the idle pin

pd was first a flop whose asynchronous reset was rst_n AND idle, so that lowering the idle pin cleared it with no clock. With idle held low from the start, that reset never sees an edge in simulation. Under Icarus, `tests/rtl/rx_core_test.sv` found pd unknown in reset, and its check of pd, rst and charge in reset failed. The test had first also driven rst_n low from time zero, which gives no edge either, and then every flop of rx_core stayed unknown.

pd is now the AND of the idle pin and a request flop that rst_n resets like every other flop. Lowering the pin still clears pd at once with the clock stopped, and the same test checks that pd falls within 1 ns of the pin with clk_word stopped. The reset test and the testbenches drive rst_n from 1 to 0.
