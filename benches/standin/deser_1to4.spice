.subckt deser_1to4 d ck ckshift ckw q0 q1 q2 q3 vdd vss
ain [d ck ckshift ckw] [dd dck dshift dckw] toggle
ainvertw dckw dckwb invert
acapture dd dck NULL NULL c NULL stage
a0 c dshift NULL NULL s0 NULL stage
a1 s0 dshift NULL NULL s1 NULL stage
a2 s1 dshift NULL NULL s2 NULL stage
a3 s2 dshift NULL NULL s3 NULL stage
al0 s3 dckwb NULL NULL w0 NULL stage
al1 s2 dckwb NULL NULL w1 NULL stage
al2 s1 dckwb NULL NULL w2 NULL stage
al3 s0 dckwb NULL NULL w3 NULL stage
aout [w0 w1 w2 w3] [q0 q1 q2 q3] drive
.model toggle adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model stage d_dff(clk_delay=60p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends deser_1to4
