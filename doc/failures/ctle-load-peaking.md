# CTLE stage 1 load peaked at code 0

The first stage 1 load used a 28/0.3 um PMOS, a 50 uA follower and an RD bank whose fixed part was 1.6 kohm. A scratch AC run of both stages at tt, 27 C, with 50 fF and 30 fF per side standing in for the summers and the wire, showed stage 1 alone rising 15 dB from DC to 1.6 GHz at code 0 (RS floor only, CS off, rd = 0), and the whole CTLE 4.2 dB up at 800 MHz.

The gate time constant of the active inductor, (RD + 1/gm of the follower) times the PMOS gate capacitance, was about 160 ps even at the lowest RD. With about 2.8 mS of load transconductance and 100 fF on the output that gives a Q near 2, so the lowest RD setting was far from a low-Q load.

The PMOS was shortened to 9/0.15 um (about 20 fF of gate), the fixed part of RD was cut to 0.54 kohm and the follower current was raised to 100 uA. Stage 1 then rose 0.7 dB at 800 MHz at code 0, and the RD bank was made larger (2.9 and 9.9 kohm) to keep the high-Q end.
