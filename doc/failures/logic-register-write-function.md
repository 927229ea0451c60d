# Register write strobes in a function

rx_regs first decoded its write strobes with a function that read reg_we and reg_addr as module signals, and the code write strobes were continuous assignments of that function. A continuous assignment is evaluated again only when its operands change, and the function's only operand was a constant address. Under Icarus, `tests/rtl/rx_core_test.sv` found every write to a code ignored (the tap, boost and trim reads gave the old values, and every boost code but the one already set failed the table check), while Verilator's lint and Yosys saw nothing wrong. The sequencer's time-out comparison had the same form inside an always_comb.

The write strobes are now one decoded vector of the address, and the time-outs compare a signal of the elapsed units. No function in the RTL reads a signal that is not its argument.
