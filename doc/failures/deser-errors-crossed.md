# deser_tran errors at the crossed corners with low resistors and capacitors

`make crossed BENCH=deser_tran` at the crossed corner ff, 125 °C and 1.71 V with low resistors and capacitors printed errors = 12 of 57 bits and error_bit_mismatches = 13. At tt the same bench gave none, and at ss it gave none on the netlist before the CTLE repairs. Its timing margins were all positive (setup_capture_ps 295.4, hold_capture_ps 765.2, setup_transfer_ps 427.3, hold_transfer_ps 166.7, setup_load_ps 747.0, hold_load_ps 469.8), and clk_buf_tran at the same corner printed a phase error of −1.7 ps. The deserialisers therefore took what the slicers gave them.

At ss, 125 °C and 1.71 V with low resistors and capacitors the same bench printed errors = 18 of 57 and error_bit_mismatches = 3, again with positive margins (setup_capture_ps 263.6, hold_transfer_ps 252.7), and clk_buf_tran there printed a phase error of −3.3 ps and a ck0 delay of 498 ps against 416 ps at tt.

At ff, −40 °C and 1.89 V with high resistors and capacitors it printed errors = 35 of 57 and error_bit_mismatches = 1, with setup_capture_ps 437.1 and hold_transfer_ps 141.8.

At ff and 125 °C the error slicers, at code 0 beside the data slicers, disagreed with them 13 times. Two slicers on the same input at the same code part only when that input is near their threshold at the sampling instant, so there the slicers sampled the summer outputs near a data transition or a small level. At the other two corners the two agreed on almost every wrong bit, which a sampling instant one bit away from the intended one would also give. The bench places its bits by a fixed delay from the bench clock, chosen at tt, and the CTLE's stage 1 level leaves the plan's window at the crossed corners (see the note on stage 1 at the crossed corners). Errors at every crossed corner where the clock runs, with the deserialisers' margins intact, point first at the bench's fixed launch time, which a short centring run like the lane bench's would replace. That has not been tried, and the locked corners ss and ff were not run on the current netlist, so which of the two moved the sampling point is not yet known.

The launch time was not the cause. A copy of the bench at ff, 125 °C and 1.71 V with low resistors and capacitors, saving the summer outputs, gave the same 12 errors of 57. Every sampling instant from 30 to 67 ns lay at least 127 ps (even half) and 158 ps (odd half) from the nearest zero crossing of its summer's differential output. The summers, though, were still leaving pd. Their common mode sat at 1.66 V from 10 to 35 ns and had only come down to 1.52 V by 75 ns, and their differential output grew from under 10 mV at 30 to 35 ns to about 110 mV at 70 to 75 ns. The median level at the sampling instants was 18 mV, and the smallest was 0.3 mV. The bench released pd 1 ns into the run and checked words from 30 ns on, while the summers' level loops take 120 to 175 ns to settle after pd (see the note on the output level loop of stage 2 and the summer), so the first checked words came before the lane had woken at this corner.

deser_tran now holds pd low from the start, as the lane bench does, so its operating point is the awake lane. rst still releases clk_buf's dividers at 2 ns. The wake itself stays with lane_wake. `signoff sim signoff/mesorx.toml deser_tran --corner ff --at temp=125 --at vdd=1.71` then gave errors = 0 of 57 bits and error_bit_mismatches = 0, with setup_capture_ps 448.7 and hold_transfer_ps 166.6, and the row deser_errors_crossed is met.

The same bench, with pd low from the start and the low-threshold clock receivers of the note on the silent clock receiver, gave these results on the schematic. Each run is `signoff sim signoff/mesorx.toml deser_tran --corner CORNER` with the temperature and supply given.

| Corner | Errors | error_bit_mismatches | setup_capture_ps | hold_transfer_ps | clk_buf_current_ma |
|---|---|---|---|---|---|
| tt, 27 °C, 1.80 V | 0 of 57 | 0 | 451.8 | 185.9 | 1.108 |
| ss, 125 °C, 1.71 V | 0 of 57 | 0 | 392.0 | 252.0 | 1.065 |
| ff, −40 °C, 1.89 V | 0 of 57 | 0 | 497.3 | 141.5 | 1.204 |
| ff, 125 °C, 1.71 V | 0 of 57 | 0 | 448.7 | 166.6 | 1.196 |

The crossed corners ss at 125 °C with low resistors and capacitors and ff at −40 °C with high ones were not run again after the change.
