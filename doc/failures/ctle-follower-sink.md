# CTLE follower sinks short of headroom at ss -40 C

`signoff sim signoff/mesorx.toml ctle_tran --corner ss --at temp=-40` gave margin_sink_mv_c00 = 64 mV, the follower sinks' Vds - Vdsat on a long run, against 100 mV wanted at the slow corner.

The follower output sits at the load gate, vdd minus the PMOS source-gate voltage, so it does not depend on the follower's own size. A 20 um follower alone moved the figure only to 69 mV and pulled the stage 1 output down by 33 mV.

The load PMOS went from 9 to 10 um and the follower from 10 to 20 um. The gate rises with the smaller source-gate voltage and the wider follower's lower shift keeps the output at 1.24 V at tt. The same run now gives 103 mV.
