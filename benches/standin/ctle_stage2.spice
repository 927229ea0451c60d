.subckt ctle_stage2 inp inn outp outn ibias peak0 peak1 vdd vss
rbias ibias vss 20k
ein x vss inp inn 1.3
rpole x w 100
cpole w vss 500f
bp outp vss v = 1.22 + v(w, vss) / 2
bn outn vss v = 1.22 - v(w, vss) / 2
.ends ctle_stage2
