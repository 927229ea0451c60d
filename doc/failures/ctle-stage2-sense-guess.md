# Stage 2 level loop without a starting guess

On the extracted stages every operating point of levels and ctle_ac at ss and −40 °C fell back to gmin stepping, where the schematic needs none. `signoff sim -j 2 signoff/mesorx.toml levels --corner ss` took 201 CPU seconds against 46 on the schematic, and ctle_ac at ss 90 against 25.

Swapping the schematic in for one stage at a time showed the extracted stage 2 as the cause. Its loop foot resistor XRCB is drawn as two segments, whose middle node has no guess of its own and sits at 0.39 V. A guess at sense, 0.78 V at ss −40 °C, or at the loop's sources or mirror, removed the gmin stepping.

`benches/rx_path.spice` now starts the path's operating points with stage 2's sense node at 0.78 V. levels at ss −40 °C gives the same figures to four digits in 28 CPU seconds a run, and ctle_ac at ss −40 °C in 13.
