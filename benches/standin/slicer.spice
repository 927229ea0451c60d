.subckt slicer inp inn clk q qb ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss
rbias ibias vss 20k
boffset o vss v = 4e-3 * ((v(trim0) > 0.9) + 2 * (v(trim1) > 0.9) + 4 * (v(trim2) > 0.9) + 8 * (v(trim3) > 0.9) + 16 * (v(trim4) > 0.9) + 32 * (v(trim5) > 0.9)) * ((v(trim6) > 0.9) ? -1 : 1)
bdecide x vss v = (v(inp, inn) + v(o, vss) > 0) ? 1.8 : 0
aconvert [x clk] [dx dclk] toggle
adecide dx dclk NULL NULL dq dqb latch
aout [dq dqb] [q qb] drive
.model toggle adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model latch d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends slicer
