# deser_tran walking the clock edges for ever

deser_tran finds each clock edge with a `meas` from the edge before it, in `while` loops that end when the time passes the end of the window. A failed measure keeps its old value in ngspice, so when the clock stopped at the crossed corner ss, −40 °C and 1.71 V, the time never advanced. The run at that corner went on for 21 CPU minutes and wrote a 760 MB log of failed measures before it was stopped.

Every walk over the edges in deser_tran and clk_buf_tran now also stops after a fixed count of edges (16 for the clock to data search, 64 for the others, and 16 clk_word pulses in clk_buf_tran), well above the 30 clock edges of the window. The failed measures still void the run.
