.subckt ctle inp inn outp outn ib1 ib2 rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 vdd vss
* the stages abut, stage 1's outputs on stage 2's inputs, so no wire runs between them
xstage1 inp inn midp midn ib1 rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 vdd vss ctle_stage1
xstage2 midp midn outp outn ib2 peak0 peak1 vdd vss ctle_stage2
.ends ctle
