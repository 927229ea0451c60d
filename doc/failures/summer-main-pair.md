# Summer main pair out of headroom with regular-threshold devices

The first summer used an nfet_01v8 main pair of 8 µm in four fingers on 1.05 mA tails of 1/0.5 µm units. A scratch operating point at tt with the input at 1.22 V put the pair's sources at 0.16 V, below the tail mirror's Vdsat of 0.14 V plus margin, so the tails ran at 0.87 mA instead of 1.05 mA, and the degenerated gain was 0.67 (−3.5 dB). The pair needed 1.06 V of Vgs at that current, because the short-channel threshold of nfet_01v8 is near 0.7 V with the body at vss.

The pair is now nfet_01v8_lvt, 24 µm in eight fingers, on tails of 84 units of 2/0.5 µm. The sources sit at 0.42 V at tt, and the ss corner with 1.15 V at the input keeps the gain at 1.15 (`signoff sim signoff/mesorx.toml summer_ac --corner ss`, input common mode changed by hand to 1.15 V for that run).
