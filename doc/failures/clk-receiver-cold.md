# Clock receiver silent at ss and −40 °C

`make crossed BENCH=deser_tran` and `make crossed BENCH=slicer_dac_step` found no rising edge on ck0 at the crossed corner ss, −40 °C and 1.71 V with high resistors and capacitors. deser_tran saw none after 30 ns, and slicer_dac_step none in its first clock period. The locked corners tt, ss at 125 °C and ff at −40 °C all clock.

A scratch run of clk_buf alone at that corner, from the 800 MHz bench clock through 50 Ω a side with 200 fF on ck0 and ck180, showed each self-biased receiver still switching but with a small swing. From 2 to 6 ns rx_a moved between 0.38 and 0.94 V and rx_b between 0.56 and 1.44 V, against 0 and 1.71 V at the operating point. The first buffer stage after rx_a stayed between 1.48 and 1.71 V, so ck0 never moved. With the cross-coupled keeper of the first stages left out, that stage still went no lower than 0.78 V. The receiver's gain at 800 MHz, not the keeper, is what falls short at this corner.

This is not mended yet. The row clock_phase_cold holds ck0 against ck180 within 30 ps at ss and −40 °C, the case that the configuration can express, and stays pending until the receiver clocks there.
