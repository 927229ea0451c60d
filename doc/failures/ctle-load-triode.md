# CTLE load PMOS runs in triode

`signoff sim signoff/mesorx.toml ctle_tran --corner tt` gives margin_load_mv of -125 mV for the stage 1 load PMOS at tt, and about -240 mV at ss and ff at -40 C. The other stage 1 devices keep 100 mV or more.

The load's gate is driven from the output through the NMOS follower, so its source-gate voltage is vdd - Vout + Vgs of the follower, about 0.56 + 0.75 V, while its source-drain voltage is only vdd - Vout. The PMOS saturates only if the follower's Vgs is below the PMOS threshold, which an NMOS follower with its body at vss does not reach at these currents. Wider followers (20 to 40 um at 50 to 100 uA) and a load of 12 to 14 um were tried in scratch runs and left the margin between -0.19 and -0.25 V at tt.

The load is kept in triode. It behaves as a gate-controlled resistor whose value the follower sets, the AC and transient benches include it as it is, and its output conductance lowers the highest Q that the RD bank reaches, which the other banks make up. The plan's rule of 100 mV of Vds - Vdsat is met by every other stage 1 device and not by these two.

Two more attempts were run on the whole path on bias_gen, in scratch copies of the levels deck (long runs of 355 mV at the pads, code 0). With lvt followers of the same size the load PMOS read -226 mV at tt, -95 mV at ss 125 C and -323 mV at ff -40 C, worse than the -125, +1 and -231 mV of the cell as it is, because the output fell by 100 mV and the load's Vdsat grew with its source-drain voltage. With lvt followers and a 20 um load the figures were -153, -3 and -259 mV, and the ctle's swing on long runs fell from 148 to 98 mV at tt, so the DC gain left its window. The cell keeps its triode load, and the plan's 100 mV rule stays unmet for these two devices, at -125 mV at tt (best figure, from `signoff sim signoff/mesorx.toml levels --corner tt`, figure stage1_load_margin_mv).
