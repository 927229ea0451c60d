.subckt ctle inp inn outp outn ib1 ib2 rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 vdd vss
xstage1 inp inn midp midn ib1 rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 vdd vss ctle_stage1
xstage2 midp midn outp outn ib2 peak0 peak1 vdd vss ctle_stage2

* estimated wire from stage 1 to stage 2, until the layout is extracted
cwirep midp vss 30f
* estimated wire from stage 1 to stage 2, until the layout is extracted
cwiren midn vss 30f
.ends ctle
