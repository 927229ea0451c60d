# CTLE first levels: stage 1 output low, stage 2 sources near vss

The first sizing used a 14/0.3 um PMOS load, a 4/0.15 um follower at 50 uA and a stage 2 pair of nfet_01v8, 8/0.15 um, at 0.4 mA a side. The operating point at tt, 27 C, put the stage 1 output at 1.06 V and the load gate at 0.28 V, so the PMOS ran at 1.52 V of source-gate voltage, and the stage 2 sources at 0.17 V, which left its tails no headroom.

The small follower at that current needed 0.78 V of gate-source voltage with its body at vss, and the nfet_01v8 pair with 1.06 V at its gates needed 0.9 V.

The load became 9/0.15 um, the follower 10/0.15 um at 100 uA and the stage 2 pair nfet_01v8_lvt, 20/0.15 um. At tt the stage 1 output then sits at 1.24 V and the stage 2 sources at 0.47 V.
