.subckt ctle inp inn outp outn ib1 ib2 rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 vdd vss
x1 inp inn midp midn ib1 rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 vdd vss ctle_stage1
x2 midp midn outp outn ib2 peak0 peak1 vdd vss ctle_stage2
.ends ctle
