.subckt bias_gen pd ib_ctle1 ib_ctle2 ib_sume ib_sumo ib_de ib_do ib_ee ib_eo vdd vss
bctle1 vdd ib_ctle1 i = (v(pd) < 0.9) ? 25u : 0
bctle2 vdd ib_ctle2 i = (v(pd) < 0.9) ? 25u : 0
bsume vdd ib_sume i = (v(pd) < 0.9) ? 25u : 0
bsumo vdd ib_sumo i = (v(pd) < 0.9) ? 25u : 0
bde vdd ib_de i = (v(pd) < 0.9) ? 25u : 0
bdo vdd ib_do i = (v(pd) < 0.9) ? 25u : 0
bee vdd ib_ee i = (v(pd) < 0.9) ? 25u : 0
beo vdd ib_eo i = (v(pd) < 0.9) ? 25u : 0
.ends bias_gen
