.subckt dfe_summer inp inn tapp tapn outp outn ibias tap0 tap1 tap2 tap3 tap4 tap5 vdd vss
rbias ibias vss 20k
btap t vss v = 2e-3 * ((v(tap0) > 0.9) + 2 * (v(tap1) > 0.9) + 4 * (v(tap2) > 0.9) + 8 * (v(tap3) > 0.9) + 16 * (v(tap4) > 0.9)) * ((v(tap5) > 0.9) ? 1 : -1) * (v(tapp) - v(tapn)) / 1.8
bsum x vss v = 1.1 * v(inp, inn) + v(t, vss)
rpole x w 100
cpole w vss 250f
bp outp vss v = 1.4 + v(w, vss) / 2
bn outn vss v = 1.4 - v(w, vss) / 2
.ends dfe_summer
