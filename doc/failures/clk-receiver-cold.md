# Clock receiver silent at ss and −40 °C

`make crossed BENCH=deser_tran` and `make crossed BENCH=slicer_dac_step` found no rising edge on ck0 at the crossed corner ss, −40 °C and 1.71 V with high resistors and capacitors. deser_tran saw none after 30 ns, and slicer_dac_step none in its first clock period. The locked corners tt, ss at 125 °C and ff at −40 °C all clock.

A scratch run of clk_buf alone at that corner, from the 800 MHz bench clock through 50 Ω a side with 200 fF on ck0 and ck180, showed each self-biased receiver still switching but with a small swing. From 2 to 6 ns rx_a moved between 0.38 and 0.94 V and rx_b between 0.56 and 1.44 V, against 0 and 1.71 V at the operating point. The first buffer stage after rx_a stayed between 1.48 and 1.71 V, so ck0 never moved. With the cross-coupled keeper of the first stages left out, that stage still went no lower than 0.78 V. The receiver's gain at 800 MHz, not the keeper, is what falls short at this corner.

The cause is the receiver's supply stack. Each self-biased receiver puts an nmos tail and pair and a pmos tail and pair between the supplies, and its bias node settles where the two tails carry equal current. At ss and −40 °C the two standard thresholds add up to nearly all of 1.71 V, and the pmos pair also sees the bench clock's common mode of 0.9 V only 0.81 V below the supply. A scratch run of clk_buf alone with 200 fF on ck0 and ck180 drew 38 µA from its supply in all, so the receivers ran in weak inversion and could not slew at 800 MHz. A second self-biased stage after the receivers was tried in the same scratch run and stayed at 0 V, because the two starved receivers settled at different levels (0.44 to 0.71 V and 0.66 to 1.08 V) and their outputs never crossed.

The receivers' pairs and tails are now the kit's low-threshold devices, nfet_01v8_lvt at 0.15 µm and pfet_01v8_lvt at 0.35 µm, the shortest length the kit allows for that pmos, with their widths unchanged. The header, footer and hold devices keep the standard threshold, so nothing of the receiver leaks in pd. In the scratch run both receivers then swung from rail to rail at ss and −40 °C. `signoff sim signoff/mesorx.toml clk_buf_tran --corner ss --at temp=-40` now gives a phase error of −3.92 ps, a ck0 delay of 495.8 ps and duty errors of −1.56 and 2.22 ps, and the row clock_phase_cold is met.

The faster receivers shorten the clock path at the locked corners. The runs below are `signoff sim signoff/mesorx.toml clk_buf_tran` at each corner's own temperature, on the schematic. The figures marked before come from the same bench on the standard-threshold receivers. No such run at ff is kept.

| Figure | tt, 27 °C, before | tt, 27 °C | ss, 125 °C, before | ss, 125 °C | ff, −40 °C | ss, −40 °C |
|---|---|---|---|---|---|---|
| ck0 delay | 416.4 ps | 355.7 ps | 498.2 ps | 463.3 ps | 271.0 ps | 495.8 ps |
| Phase error | −2.51 ps | −2.21 ps | −3.32 ps | −2.94 ps | −1.68 ps | −3.92 ps |
| ck0 and ck180 duty error | 0.11, 2.17 ps | −1.64, −0.31 ps | 0.42, 3.60 ps | 2.26, 4.58 ps | −11.15, −10.22 ps | −1.56, 2.22 ps |
| Supply current | 1.044 mA | 1.116 mA | 1.021 mA | 1.059 mA | 1.224 mA | 0.957 mA |
| Idle current | 0.016 µA | 0.016 µA | 0.277 µA | 0.278 µA | 0.004 µA | 0.001 µA |

At ff and −40 °C both phases are now high about 11 ps less than half the period, beyond the 9 ps that the note on the clk_buf duty cycle reached. The receivers' rising edge is faster than the one that the first buffer stage's low threshold was set for. No row holds the duty cycle, and this is not yet corrected.

The low-threshold receivers were then taken out for a while, because the whole sign-off run on a clean clone failed the trim DAC's threshold search with them at tt and ss. That failure was the search's own, as the note on the DAC search at ss explains, and it showed on the standard receivers too. With the search mended, `signoff sim signoff/mesorx.toml slicer_dac_step --corner tt` met every code on the low-threshold receivers, and they are back in the cell.
