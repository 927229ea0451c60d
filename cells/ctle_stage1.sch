v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=rs0}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=rs1}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=rs2}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=rs3}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=cs0}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=cs1}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=rd0}
C {devices/ipin.sym} -400 -40 0 0 {name=p13 lab=rd1}
C {devices/iopin.sym} -400 -10 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p15 lab=vss}
T {bias and split tails} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB
W=5
L=0.35
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {takes the 25 uA, W/L 14 so the tails keep 100 mV of margin at ss 125 C on bias_gen} 60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MTP
W=5
L=0.35
nf=1
mult=20
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.5 mA a side, 120 mV of Vds - Vdsat on long runs at ss 125 C on bias_gen} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=MTN
W=5
L=0.35
nf=1
mult=20
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.5 mA a side, split so RS and CS carry no dc current} 1580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 0 0 0 {name=MFP
W=4.5
L=0.35
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l13 sig_type=std_logic lab=followp}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {90 uA, the follower 1/gm of 0.6 kohm is the least gate resistance} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MFN
W=4.5
L=0.35
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=follown}
C {devices/lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {90 uA, keeps the output under 1.3 V at ff -40 C} 60 285 0 0 0.2 0.2 {}
T {input pair} -60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MIP
W=40
L=0.15
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 480 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 510 0 1 {name=l23 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 20 480 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt, sources at 0.48 V at tt and 0.41 V at ss 125 C, gm 7.4 mS} 60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 480 0 0 {name=MIN
W=40
L=0.15
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 450 0 1 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 480 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 780 510 0 1 {name=l27 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 780 480 0 1 {name=l28 sig_type=std_logic lab=vss}
T {lvt, sources at 0.48 V at tt and 0.41 V at ss 125 C, gm 7.4 mS} 820 525 0 0 0.2 0.2 {}
T {active inductor loads} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MLP
W=10
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l30 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 20 690 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {0.5 mA at 1.18 to 1.3 V out, saturated cold, in triode at 125 C on long runs, its vdsat then 0.47 V} 60 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 720 0 0 {name=MLN
W=10
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 750 0 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 740 720 0 0 {name=l34 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 780 690 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 720 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {short L keeps its cgg near 10 fF, so the lowest rd stays a low-Q load} 820 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 720 0 0 {name=MSP
W=20
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 690 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1540 750 0 1 {name=l39 sig_type=std_logic lab=followp}
C {devices/lab_pin.sym} 1540 720 0 1 {name=l40 sig_type=std_logic lab=vss}
T {0.76 V shift from the output to the load gate at 100 uA} 1580 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 720 0 0 {name=MSN
W=20
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 690 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 720 0 0 {name=l42 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2300 750 0 1 {name=l43 sig_type=std_logic lab=follown}
C {devices/lab_pin.sym} 2300 720 0 1 {name=l44 sig_type=std_logic lab=vss}
T {0.76 V shift from the output to the load gate at 100 uA} 2340 765 0 0 0.2 0.2 {}
T {rd bank} -60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RDP0
W=0.69
L=5.21
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 930 0 1 {name=l45 sig_type=std_logic lab=followp}
C {devices/lab_pin.sym} 0 990 0 1 {name=l46 sig_type=std_logic lab=rdp1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l47 sig_type=std_logic lab=vss}
T {rd0, 2.9 kohm, at the follower end} 60 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 960 0 0 {name=RDP1
W=0.69
L=20.38
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 930 0 1 {name=l48 sig_type=std_logic lab=rdp1}
C {devices/lab_pin.sym} 760 990 0 1 {name=l49 sig_type=std_logic lab=rdp2}
C {devices/lab_pin.sym} 740 960 0 0 {name=l50 sig_type=std_logic lab=vss}
T {rd1, 9.9 kohm} 820 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 960 0 0 {name=RDP
W=1.41
L=1.15
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l51 sig_type=std_logic lab=rdp2}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l52 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1500 960 0 0 {name=l53 sig_type=std_logic lab=vss}
T {always in, 0.54 kohm, next to the load gate so the switches sit behind it} 1580 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 960 0 0 {name=MRDP0
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 930 0 1 {name=l54 sig_type=std_logic lab=followp}
C {devices/lab_pin.sym} 2260 960 0 0 {name=l55 sig_type=std_logic lab=rd0bar}
C {devices/lab_pin.sym} 2300 990 0 1 {name=l56 sig_type=std_logic lab=rdp1}
C {devices/lab_pin.sym} 2300 960 0 1 {name=l57 sig_type=std_logic lab=vss}
T {shorts rd0 when rd0 is low, the string sits at 0.3 to 0.6 V where an nmos alone conducts} 2340 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MRDP1
W=4.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l58 sig_type=std_logic lab=rdp1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l59 sig_type=std_logic lab=rd1bar}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l60 sig_type=std_logic lab=rdp2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l61 sig_type=std_logic lab=vss}
T {shorts rd1 when rd1 is low, about 0.4 kohm at ss 125 C, a tenth of the string with rd0 in} 60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1200 0 0 {name=RDN0
W=0.69
L=5.21
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 1170 0 1 {name=l62 sig_type=std_logic lab=follown}
C {devices/lab_pin.sym} 760 1230 0 1 {name=l63 sig_type=std_logic lab=rdn1}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {rd0} 820 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1200 0 0 {name=RDN1
W=0.69
L=20.38
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l65 sig_type=std_logic lab=rdn1}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l66 sig_type=std_logic lab=rdn2}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l67 sig_type=std_logic lab=vss}
T {rd1} 1580 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 1200 0 0 {name=RDN
W=1.41
L=1.15
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2280 1170 0 1 {name=l68 sig_type=std_logic lab=rdn2}
C {devices/lab_pin.sym} 2280 1230 0 1 {name=l69 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 2260 1200 0 0 {name=l70 sig_type=std_logic lab=vss}
T {always in, 0.54 kohm, next to the load gate so the switches sit behind it} 2340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MRDN0
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l71 sig_type=std_logic lab=follown}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l72 sig_type=std_logic lab=rd0bar}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l73 sig_type=std_logic lab=rdn1}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l74 sig_type=std_logic lab=vss}
T {shorts rd0 when rd0 is low, the string sits at 0.3 to 0.6 V where an nmos alone conducts} 60 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1440 0 0 {name=MRDN1
W=4.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1410 0 1 {name=l75 sig_type=std_logic lab=rdn1}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l76 sig_type=std_logic lab=rd1bar}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l77 sig_type=std_logic lab=rdn2}
C {devices/lab_pin.sym} 780 1440 0 1 {name=l78 sig_type=std_logic lab=vss}
T {shorts rd1 when rd1 is low, about 0.4 kohm at ss 125 C, a tenth of the string with rd0 in} 820 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1440 0 0 {name=MPRD0
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1470 0 1 {name=l79 sig_type=std_logic lab=rd0bar}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l80 sig_type=std_logic lab=rd0}
C {devices/lab_pin.sym} 1540 1410 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1440 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {complement for the bypass switch} 1580 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1440 0 0 {name=MNRD0
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 1410 0 1 {name=l83 sig_type=std_logic lab=rd0bar}
C {devices/lab_pin.sym} 2260 1440 0 0 {name=l84 sig_type=std_logic lab=rd0}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 1440 0 1 {name=l86 sig_type=std_logic lab=vss}
T {complement for the bypass switch} 2340 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPRD1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l87 sig_type=std_logic lab=rd1bar}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l88 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {complement for the bypass switch} 60 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1680 0 0 {name=MNRD1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1650 0 1 {name=l91 sig_type=std_logic lab=rd1bar}
C {devices/lab_pin.sym} 740 1680 0 0 {name=l92 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 780 1710 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1680 0 1 {name=l94 sig_type=std_logic lab=vss}
T {complement for the bypass switch} 820 1725 0 0 0.2 0.2 {}
T {rs bank} -60 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=RSP
W=0.69
L=1.07
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l95 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l96 sig_type=std_logic lab=rsp0}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l97 sig_type=std_logic lab=vss}
T {floor half, 1 kohm, keeps long runs linear at code 0} 60 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1920 0 0 {name=RSN
W=0.69
L=1.07
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 1890 0 1 {name=l98 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} 760 1950 0 1 {name=l99 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 740 1920 0 0 {name=l100 sig_type=std_logic lab=vss}
T {floor half, 1 kohm, keeps long runs linear at code 0} 820 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1920 0 0 {name=RS0P
W=5.73
L=1.40
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 1890 0 1 {name=l101 sig_type=std_logic lab=rsp0}
C {devices/lab_pin.sym} 1520 1950 0 1 {name=l102 sig_type=std_logic lab=rsp1}
C {devices/lab_pin.sym} 1500 1920 0 0 {name=l103 sig_type=std_logic lab=vss}
T {rs0, 0.15 kohm a side of the centre} 1580 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 1920 0 0 {name=RS0N
W=5.73
L=1.40
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2280 1890 0 1 {name=l104 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} 2280 1950 0 1 {name=l105 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} 2260 1920 0 0 {name=l106 sig_type=std_logic lab=vss}
T {rs0, mirror of RS0P} 2340 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MRS0P
W=48
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l107 sig_type=std_logic lab=rsp0}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l108 sig_type=std_logic lab=rs0bar}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l109 sig_type=std_logic lab=rsp1}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l110 sig_type=std_logic lab=vss}
T {shorts its rs0 half, its on-resistance about a tenth of it} 60 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2160 0 0 {name=MRS0N
W=48
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2130 0 1 {name=l111 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} 740 2160 0 0 {name=l112 sig_type=std_logic lab=rs0bar}
C {devices/lab_pin.sym} 780 2190 0 1 {name=l113 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} 780 2160 0 1 {name=l114 sig_type=std_logic lab=vss}
T {shorts its rs0 half, its on-resistance about a tenth of it} 820 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2160 0 0 {name=MPRS0
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2190 0 1 {name=l115 sig_type=std_logic lab=rs0bar}
C {devices/lab_pin.sym} 1500 2160 0 0 {name=l116 sig_type=std_logic lab=rs0}
C {devices/lab_pin.sym} 1540 2130 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 2160 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {complement for the bypass switch} 1580 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2160 0 0 {name=MNRS0
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 2130 0 1 {name=l119 sig_type=std_logic lab=rs0bar}
C {devices/lab_pin.sym} 2260 2160 0 0 {name=l120 sig_type=std_logic lab=rs0}
C {devices/lab_pin.sym} 2300 2190 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 2160 0 1 {name=l122 sig_type=std_logic lab=vss}
T {complement for the bypass switch} 2340 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RS1P
W=2.85
L=1.41
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l123 sig_type=std_logic lab=rsp1}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l124 sig_type=std_logic lab=rsp2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l125 sig_type=std_logic lab=vss}
T {rs1, 0.3 kohm a side of the centre} 60 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 2400 0 0 {name=RS1N
W=2.85
L=1.41
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 2370 0 1 {name=l126 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} 760 2430 0 1 {name=l127 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} 740 2400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {rs1, mirror of RS1P} 820 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2400 0 0 {name=MRS1P
W=24
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2370 0 1 {name=l129 sig_type=std_logic lab=rsp1}
C {devices/lab_pin.sym} 1500 2400 0 0 {name=l130 sig_type=std_logic lab=rs1bar}
C {devices/lab_pin.sym} 1540 2430 0 1 {name=l131 sig_type=std_logic lab=rsp2}
C {devices/lab_pin.sym} 1540 2400 0 1 {name=l132 sig_type=std_logic lab=vss}
T {shorts its rs1 half, its on-resistance about a tenth of it} 1580 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2400 0 0 {name=MRS1N
W=24
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 2370 0 1 {name=l133 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} 2260 2400 0 0 {name=l134 sig_type=std_logic lab=rs1bar}
C {devices/lab_pin.sym} 2300 2430 0 1 {name=l135 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} 2300 2400 0 1 {name=l136 sig_type=std_logic lab=vss}
T {shorts its rs1 half, its on-resistance about a tenth of it} 2340 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MPRS1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l137 sig_type=std_logic lab=rs1bar}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l138 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {complement for the bypass switch} 60 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2640 0 0 {name=MNRS1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2610 0 1 {name=l141 sig_type=std_logic lab=rs1bar}
C {devices/lab_pin.sym} 740 2640 0 0 {name=l142 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 780 2670 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2640 0 1 {name=l144 sig_type=std_logic lab=vss}
T {complement for the bypass switch} 820 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 2640 0 0 {name=RS2P
W=1.41
L=1.44
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 2610 0 1 {name=l145 sig_type=std_logic lab=rsp2}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l146 sig_type=std_logic lab=rsp3}
C {devices/lab_pin.sym} 1500 2640 0 0 {name=l147 sig_type=std_logic lab=vss}
T {rs2, 0.6 kohm a side of the centre} 1580 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 2640 0 0 {name=RS2N
W=1.41
L=1.44
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2280 2610 0 1 {name=l148 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} 2280 2670 0 1 {name=l149 sig_type=std_logic lab=rsn3}
C {devices/lab_pin.sym} 2260 2640 0 0 {name=l150 sig_type=std_logic lab=vss}
T {rs2, mirror of RS2P} 2340 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MRS2P
W=12
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l151 sig_type=std_logic lab=rsp2}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l152 sig_type=std_logic lab=rs2bar}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l153 sig_type=std_logic lab=rsp3}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l154 sig_type=std_logic lab=vss}
T {shorts its rs2 half, its on-resistance about a tenth of it} 60 2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2880 0 0 {name=MRS2N
W=12
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2850 0 1 {name=l155 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} 740 2880 0 0 {name=l156 sig_type=std_logic lab=rs2bar}
C {devices/lab_pin.sym} 780 2910 0 1 {name=l157 sig_type=std_logic lab=rsn3}
C {devices/lab_pin.sym} 780 2880 0 1 {name=l158 sig_type=std_logic lab=vss}
T {shorts its rs2 half, its on-resistance about a tenth of it} 820 2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2880 0 0 {name=MPRS2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2910 0 1 {name=l159 sig_type=std_logic lab=rs2bar}
C {devices/lab_pin.sym} 1500 2880 0 0 {name=l160 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 1540 2850 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 2880 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {complement for the bypass switch} 1580 2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2880 0 0 {name=MNRS2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 2850 0 1 {name=l163 sig_type=std_logic lab=rs2bar}
C {devices/lab_pin.sym} 2260 2880 0 0 {name=l164 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 2300 2910 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 2880 0 1 {name=l166 sig_type=std_logic lab=vss}
T {complement for the bypass switch} 2340 2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3120 0 0 {name=RS3P
W=0.69
L=1.48
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l167 sig_type=std_logic lab=rsp3}
C {devices/lab_pin.sym} 0 3150 0 1 {name=l168 sig_type=std_logic lab=rscentre}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l169 sig_type=std_logic lab=vss}
T {rs3, 1.2 kohm a side of the centre} 60 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 3120 0 0 {name=RS3N
W=0.69
L=1.48
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 3090 0 1 {name=l170 sig_type=std_logic lab=rsn3}
C {devices/lab_pin.sym} 760 3150 0 1 {name=l171 sig_type=std_logic lab=rscentre}
C {devices/lab_pin.sym} 740 3120 0 0 {name=l172 sig_type=std_logic lab=vss}
T {rs3, mirror of RS3P} 820 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 3120 0 0 {name=MRS3P
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 3090 0 1 {name=l173 sig_type=std_logic lab=rsp3}
C {devices/lab_pin.sym} 1500 3120 0 0 {name=l174 sig_type=std_logic lab=rs3bar}
C {devices/lab_pin.sym} 1540 3150 0 1 {name=l175 sig_type=std_logic lab=rscentre}
C {devices/lab_pin.sym} 1540 3120 0 1 {name=l176 sig_type=std_logic lab=vss}
T {shorts its rs3 half, its on-resistance about a tenth of it} 1580 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 3120 0 0 {name=MRS3N
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 3090 0 1 {name=l177 sig_type=std_logic lab=rsn3}
C {devices/lab_pin.sym} 2260 3120 0 0 {name=l178 sig_type=std_logic lab=rs3bar}
C {devices/lab_pin.sym} 2300 3150 0 1 {name=l179 sig_type=std_logic lab=rscentre}
C {devices/lab_pin.sym} 2300 3120 0 1 {name=l180 sig_type=std_logic lab=vss}
T {shorts its rs3 half, its on-resistance about a tenth of it} 2340 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=MPRS3
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l181 sig_type=std_logic lab=rs3bar}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l182 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {complement for the bypass switch} 60 3405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3360 0 0 {name=MNRS3
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 3330 0 1 {name=l185 sig_type=std_logic lab=rs3bar}
C {devices/lab_pin.sym} 740 3360 0 0 {name=l186 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 780 3390 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 3360 0 1 {name=l188 sig_type=std_logic lab=vss}
T {complement for the bypass switch} 820 3405 0 0 0.2 0.2 {}
T {cs bank} -60 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=CSP0 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3570 0 1 {name=l189 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 0 3630 0 1 {name=l190 sig_type=std_logic lab=csp0}
T {cs0, 52 fF between the sources with its twin, bottom plate on the switch node so its larger parasitic stays off the source} 60 3645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3600 0 0 {name=MCS0
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 3570 0 1 {name=l191 sig_type=std_logic lab=csp0}
C {devices/lab_pin.sym} 740 3600 0 0 {name=l192 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 780 3630 0 1 {name=l193 sig_type=std_logic lab=csn0}
C {devices/lab_pin.sym} 780 3600 0 1 {name=l194 sig_type=std_logic lab=vss}
T {series switch, its plates float near vss when off} 820 3645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 3600 0 0 {name=CSN0 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3570 0 1 {name=l195 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 1520 3630 0 1 {name=l196 sig_type=std_logic lab=csn0}
T {cs0, bottom plate on the switch node as CSP0, so both sides face alike} 1580 3645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 3600 0 0 {name=CSP1 model=cap_mim_m3_1 W=7 L=7 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2280 3570 0 1 {name=l197 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 2280 3630 0 1 {name=l198 sig_type=std_logic lab=csp1}
T {cs1, 104 fF between the sources with its twin} 2340 3645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3840 0 0 {name=MCS1
W=4
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3810 0 1 {name=l199 sig_type=std_logic lab=csp1}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l200 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l201 sig_type=std_logic lab=csn1}
C {devices/lab_pin.sym} 20 3840 0 1 {name=l202 sig_type=std_logic lab=vss}
T {series switch, its plates float near vss when off} 60 3885 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 3840 0 0 {name=CSN1 model=cap_mim_m3_1 W=7 L=7 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 760 3810 0 1 {name=l203 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 760 3870 0 1 {name=l204 sig_type=std_logic lab=csn1}
T {cs1, bottom plate on the switch node as CSP1} 820 3885 0 0 0.2 0.2 {}
T {low-frequency zero} -60 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4080 0 0 {name=CLFP model=cap_mim_m3_1 W=15.56 L=15.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4050 0 1 {name=l205 sig_type=std_logic lab=rsp0}
C {devices/lab_pin.sym} 0 4110 0 1 {name=l206 sig_type=std_logic lab=rsn0}
T {half of 1 pF across the switched rs sections, top plate on the p side} 60 4125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 4080 0 0 {name=CLFN model=cap_mim_m3_1 W=15.56 L=15.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 4050 0 1 {name=l207 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} 760 4110 0 1 {name=l208 sig_type=std_logic lab=rsp0}
T {the other half, top plate on the n side, so rs sets the depth of a shelf near 100 MHz} 820 4125 0 0 0.2 0.2 {}
