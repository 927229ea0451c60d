# Reset of the gearbox bench

The Icarus bench that plays the lane's sampled words into rx_gearbox and rx_prbs_check first declared its reset low with an initial value. Icarus gives such a value at time zero without an edge, so the gearbox's asynchronous reset never fired, clk_core stayed unknown, and the bench printed no clk_core cycle. The bench now drives the reset low from its initial block and releases it 1 ns later, and the check fails when no cycle is printed.
