.subckt clk_buf ckp ckn pd rst ck0 ck180 ckshift ck400 clk_word vdd vss
bclock x vss v = (v(ckp, ckn) > 0) ? 1.8 : 0
ain [x pd rst] [dx dpd drst] toggle
areset [dpd drst] dclear either
adivide2 dhalfb dx NULL dclear dhalf dhalfb divider
adivide4 dwordb dhalf NULL dclear dword dwordb divider
aout [dx dhalf dword] [ck0 ck400 clk_word] drive
aoutb [dx dx] [ck180 ckshift] driveb
.model toggle adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)
.model divider d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model driveb dac_bridge(out_low=1.8 out_high=0 t_rise=40p t_fall=40p)
.ends clk_buf
