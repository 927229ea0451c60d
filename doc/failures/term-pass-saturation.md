# rx_term pmos pass switch limited the charge current

With a pmos pass switch alone between the divider tap and vcm, the vcm_settle bench at tt (`signoff sim signoff/mesorx.toml vcm_settle --corner tt`) settled in 67 us, against about 45 us expected from a 380 ohm source into 20 nF. While the pads were below about 1 V the divider tap sat near 0.95 V and the pass device was saturated, so the common mode rose as a ramp of about 35 mV/us instead of an exponential.

An nmos pass switch (20/0.15 um, gate on charge) was added in parallel. It conducts hard while the pads are low, where the pmos is weak, and it opens first at release because its gate is charge itself. The bench then settled in 54 us at tt.
