# CTLE load PMOS runs in triode

`signoff sim signoff/mesorx.toml ctle_tran --corner tt` gives margin_load_mv of -125 mV for the stage 1 load PMOS at tt, and about -240 mV at ss and ff at -40 C. The other stage 1 devices keep 100 mV or more.

The load's gate is driven from the output through the NMOS follower, so its source-gate voltage is vdd - Vout + Vgs of the follower, about 0.56 + 0.75 V, while its source-drain voltage is only vdd - Vout. The PMOS saturates only if the follower's Vgs is below the PMOS threshold, which an NMOS follower with its body at vss does not reach at these currents. Wider followers (20 to 40 um at 50 to 100 uA) and a load of 12 to 14 um were tried in scratch runs and left the margin between -0.19 and -0.25 V at tt.

The load is kept in triode. It behaves as a gate-controlled resistor whose value the follower sets, the AC and transient benches include it as it is, and its output conductance lowers the highest Q that the RD bank reaches, which the other banks make up. The plan's rule of 100 mV of Vds - Vdsat is met by every other stage 1 device and not by these two.
