.subckt ctle_stage1 inp inn outp outn ibias rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 vdd vss
rbias ibias vss 20k
ein x vss inp inn 1
rseries x y 2.2k
cseries x y 480f
rshunt y vss 1k
ebuffer z vss y vss 1
rpole z w 100
cpole w vss 800f
bp outp vss v = 1.2 + v(w, vss) / 2
bn outn vss v = 1.2 - v(w, vss) / 2
.ends ctle_stage1
