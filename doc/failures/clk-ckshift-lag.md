# ckshift arriving after ck180

ckshift is the ck180 phase from its own driver. It clocks the shift registers of all four deserialisers, and in the even deserialisers it takes the bit that the capture flop took on ck180 at the same edge. If ckshift arrives after ck180, the hold time of that transfer shrinks by the difference.

The ckshift driver was first 2 and 4 µm against 5 and 10 µm for ck180. A run of the clock buffer at tt with capacitive loads showed ckshift 36 ps after ck180. With the driver raised to 4 and 8 µm and the real deserialiser loads in place, clk_buf_tran at ss printed ckshift 14 ps after ck180 (ckshift_delay_ps 499.5 against ck180_delay_ps 485.1). The four deserialiser pins and 50 fF of wire on ckshift are lighter than the slicer load on ck180, but the smaller driver more than made up for it.

The ckshift driver and the internal divider clock driver, which balances it on the other phase, were made the same size as the ck0 and ck180 drivers (5 and 12 µm), and ckshift then led ck180 by about 5 ps at ss. When the slicer clock load grew and the ck0 and ck180 drivers went to 8 and 19 µm, the ckshift and divider clock drivers went to 6 and 14 µm, and clk_buf_tran now shows ckshift 2 ps ahead of ck180 at tt, 11 ps at ss and 8 ps at ff.
