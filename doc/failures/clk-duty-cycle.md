# clk_buf duty cycle with a mid-supply first stage

The first buffer stage after each receiver was first drawn with its pmos twice its nmos (0.84 and 1.68 µm), and the final ck0 and ck180 drivers at 5 and 10 µm. With four slicers and four deserialisers as the load, `signoff sim signoff/mesorx.toml clk_buf_tran --corner tt` printed a ck0 duty error of +10.5 ps, a ck180 duty error of +12.3 ps and a falling-edge skew of −13.1 ps, so both phases stayed high about 10 ps too long. With capacitors alone in place of the slicers the error had been under 5 ps, so the first estimate hid it.

The self-biased receiver's output rises in about 100 ps and falls in about 50 ps. A first stage that switches at mid supply detects the slow rising edge late, and that delay reaches the output as a late falling edge on both phases. The cross-coupled inverters keep the phases complementary but cannot correct an error that both share.

The first stage now has its pmos equal to its nmos, which lowers its threshold so the slow edge is detected earlier, and the final drivers have a pmos 2.4 times their nmos for closer rise and fall times. With the stage at 0.84 µm and the drivers at 5 and 12 µm the same bench printed duty errors of 2.5 and 4.5 ps at tt.

The slicer's clock pin then grew to about 35 fF, and the fast corner showed −11.1 ps again (`signoff sim signoff/mesorx.toml clk_buf_tran --corner ff`) with 67 ps rising edges. The final drivers were raised to 8 and 19 µm, the second stage to 3 and 6 µm and the first stage to 1.26 µm a device. The same bench now prints duty errors within 9 ps and rising edges of 82 ps or less at tt, ss and ff.
