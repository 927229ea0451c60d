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
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=peak0}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=peak1}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
T {bias and split tails} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB
W=5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {takes the 25 uA, same unit as stage 1} 60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MTP
W=5
L=0.5
nf=1
mult=20
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 780 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.42 mA a side at tt, whatever the level loop below needs for a 1.23 V output} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=MTN
W=5
L=0.5
nf=1
mult=20
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l10 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.42 mA a side at tt, whatever the level loop below needs for a 1.23 V output} 1580 45 0 0 0.2 0.2 {}
T {gain pair} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MIP
W=20
L=0.15
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lvt, its input sits at 1.08 V at ss -40 C, sources at 0.25 V} 60 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 240 0 0 {name=MIN
W=20
L=0.15
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 210 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 240 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 780 270 0 1 {name=l19 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 780 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt, its input sits at 1.08 V at ss -40 C, sources at 0.25 V} 820 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 240 0 0 {name=RS
W=0.69
L=2.79
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l21 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l22 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 1500 240 0 0 {name=l23 sig_type=std_logic lab=vss}
T {1.8 kohm sets the stage gain near -0.9 dB} 1580 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 240 0 0 {name=CSP model=cap_mim_m3_1 W=2.12 L=2.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 210 0 1 {name=l24 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 2280 270 0 1 {name=l25 sig_type=std_logic lab=sourcen}
T {half of 20 fF between the sources, a zero near 4 GHz sets code 0 near 1 dB} 2340 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CSN model=cap_mim_m3_1 W=2.12 L=2.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=l26 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 0 510 0 1 {name=l27 sig_type=std_logic lab=sourcep}
T {the other half of CSP, top plate on the other side} 60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 480 0 0 {name=RLP
W=1.41
L=3.69
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 450 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 510 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 480 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1.1 kohm, its drop follows vdd through the level loop} 820 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 480 0 0 {name=RLN
W=1.41
L=3.69
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l32 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l33 sig_type=std_logic lab=vss}
T {1.1 kohm, its drop follows vdd through the level loop} 1580 525 0 0 0.2 0.2 {}
T {peaking pairs} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MXP0
W=1
L=0.25
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 690 0 1 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l35 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 750 0 1 {name=l36 sig_type=std_logic lab=crossp0}
C {devices/lab_pin.sym} 20 720 0 1 {name=l37 sig_type=std_logic lab=vss}
T {lvt, so the peaking tails keep 100 mV at 125 C with peak 3, L 0.25 keeps gm RL at 0.65 at ff -40 C} 60 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 720 0 0 {name=MXN0
W=1
L=0.25
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 690 0 1 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 740 720 0 0 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 750 0 1 {name=l40 sig_type=std_logic lab=crossn0}
C {devices/lab_pin.sym} 780 720 0 1 {name=l41 sig_type=std_logic lab=vss}
T {lvt, so the peaking tails keep 100 mV at 125 C with peak 3, L 0.25 keeps gm RL at 0.65 at ff -40 C} 820 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 720 0 0 {name=CX0P model=cap_mim_m3_1 W=2.12 L=2.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l42 sig_type=std_logic lab=crossp0}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l43 sig_type=std_logic lab=crossn0}
T {half of peak0's 20 fF, open at dc so the pair adds no dc gain} 1580 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 720 0 0 {name=CX0N model=cap_mim_m3_1 W=2.12 L=2.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 690 0 1 {name=l44 sig_type=std_logic lab=crossn0}
C {devices/lab_pin.sym} 2280 750 0 1 {name=l45 sig_type=std_logic lab=crossp0}
T {the other half of CX0P, top plate on the other side} 2340 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MKP0
W=5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 1 {name=l46 sig_type=std_logic lab=crossp0}
C {devices/lab_pin.sym} -20 960 0 0 {name=l47 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 990 0 1 {name=l48 sig_type=std_logic lab=peakp0}
C {devices/lab_pin.sym} 20 960 0 1 {name=l49 sig_type=std_logic lab=vss}
T {25 uA when peak0 is high} 60 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 960 0 0 {name=MWP0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 930 0 1 {name=l50 sig_type=std_logic lab=peakp0}
C {devices/lab_pin.sym} 740 960 0 0 {name=l51 sig_type=std_logic lab=peak0}
C {devices/lab_pin.sym} 780 990 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 960 0 1 {name=l53 sig_type=std_logic lab=vss}
T {source switch} 820 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 960 0 0 {name=MDP0
W=5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 930 0 1 {name=l54 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1500 960 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1540 990 0 1 {name=l56 sig_type=std_logic lab=dummyp0}
C {devices/lab_pin.sym} 1540 960 0 1 {name=l57 sig_type=std_logic lab=vss}
T {same current into the load when peak0 is low, so the output level holds} 1580 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 960 0 0 {name=MVP0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 930 0 1 {name=l58 sig_type=std_logic lab=dummyp0}
C {devices/lab_pin.sym} 2260 960 0 0 {name=l59 sig_type=std_logic lab=peak0bar}
C {devices/lab_pin.sym} 2300 990 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 960 0 1 {name=l61 sig_type=std_logic lab=vss}
T {source switch} 2340 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MKN0
W=5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l62 sig_type=std_logic lab=crossn0}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l63 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l64 sig_type=std_logic lab=peakn0}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l65 sig_type=std_logic lab=vss}
T {25 uA when peak0 is high} 60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1200 0 0 {name=MWN0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l66 sig_type=std_logic lab=peakn0}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l67 sig_type=std_logic lab=peak0}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l69 sig_type=std_logic lab=vss}
T {source switch} 820 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1200 0 0 {name=MDN0
W=5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1170 0 1 {name=l70 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1540 1230 0 1 {name=l72 sig_type=std_logic lab=dummyn0}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l73 sig_type=std_logic lab=vss}
T {same current into the load when peak0 is low, so the output level holds} 1580 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1200 0 0 {name=MVN0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 1170 0 1 {name=l74 sig_type=std_logic lab=dummyn0}
C {devices/lab_pin.sym} 2260 1200 0 0 {name=l75 sig_type=std_logic lab=peak0bar}
C {devices/lab_pin.sym} 2300 1230 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 1200 0 1 {name=l77 sig_type=std_logic lab=vss}
T {source switch} 2340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPPK0
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l78 sig_type=std_logic lab=peak0bar}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l79 sig_type=std_logic lab=peak0}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {complement for the bypass switch} 60 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1440 0 0 {name=MNPK0
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1410 0 1 {name=l82 sig_type=std_logic lab=peak0bar}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l83 sig_type=std_logic lab=peak0}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1440 0 1 {name=l85 sig_type=std_logic lab=vss}
T {complement for the bypass switch} 820 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1440 0 0 {name=MXP1
W=2
L=0.25
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1410 0 1 {name=l86 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1540 1470 0 1 {name=l88 sig_type=std_logic lab=crossp1}
C {devices/lab_pin.sym} 1540 1440 0 1 {name=l89 sig_type=std_logic lab=vss}
T {lvt, so the peaking tails keep 100 mV at 125 C with peak 3, L 0.25 keeps gm RL at 0.65 at ff -40 C} 1580 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 1440 0 0 {name=MXN1
W=2
L=0.25
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 1410 0 1 {name=l90 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2260 1440 0 0 {name=l91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=l92 sig_type=std_logic lab=crossn1}
C {devices/lab_pin.sym} 2300 1440 0 1 {name=l93 sig_type=std_logic lab=vss}
T {lvt, so the peaking tails keep 100 mV at 125 C with peak 3, L 0.25 keeps gm RL at 0.65 at ff -40 C} 2340 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1680 0 0 {name=CX1P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l94 sig_type=std_logic lab=crossp1}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l95 sig_type=std_logic lab=crossn1}
T {half of peak1's 40 fF, open at dc so the pair adds no dc gain} 60 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1680 0 0 {name=CX1N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 1650 0 1 {name=l96 sig_type=std_logic lab=crossn1}
C {devices/lab_pin.sym} 760 1710 0 1 {name=l97 sig_type=std_logic lab=crossp1}
T {the other half of CX1P, top plate on the other side} 820 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1680 0 0 {name=MKP1
W=5
L=0.5
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1650 0 1 {name=l98 sig_type=std_logic lab=crossp1}
C {devices/lab_pin.sym} 1500 1680 0 0 {name=l99 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1540 1710 0 1 {name=l100 sig_type=std_logic lab=peakp1}
C {devices/lab_pin.sym} 1540 1680 0 1 {name=l101 sig_type=std_logic lab=vss}
T {50 uA when peak1 is high} 1580 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1680 0 0 {name=MWP1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 1650 0 1 {name=l102 sig_type=std_logic lab=peakp1}
C {devices/lab_pin.sym} 2260 1680 0 0 {name=l103 sig_type=std_logic lab=peak1}
C {devices/lab_pin.sym} 2300 1710 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 1680 0 1 {name=l105 sig_type=std_logic lab=vss}
T {source switch} 2340 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MDP1
W=5
L=0.5
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l106 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l107 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l108 sig_type=std_logic lab=dummyp1}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l109 sig_type=std_logic lab=vss}
T {same current into the load when peak1 is low, so the output level holds} 60 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1920 0 0 {name=MVP1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1890 0 1 {name=l110 sig_type=std_logic lab=dummyp1}
C {devices/lab_pin.sym} 740 1920 0 0 {name=l111 sig_type=std_logic lab=peak1bar}
C {devices/lab_pin.sym} 780 1950 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1920 0 1 {name=l113 sig_type=std_logic lab=vss}
T {source switch} 820 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1920 0 0 {name=MKN1
W=5
L=0.5
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1890 0 1 {name=l114 sig_type=std_logic lab=crossn1}
C {devices/lab_pin.sym} 1500 1920 0 0 {name=l115 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1540 1950 0 1 {name=l116 sig_type=std_logic lab=peakn1}
C {devices/lab_pin.sym} 1540 1920 0 1 {name=l117 sig_type=std_logic lab=vss}
T {50 uA when peak1 is high} 1580 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1920 0 0 {name=MWN1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 1890 0 1 {name=l118 sig_type=std_logic lab=peakn1}
C {devices/lab_pin.sym} 2260 1920 0 0 {name=l119 sig_type=std_logic lab=peak1}
C {devices/lab_pin.sym} 2300 1950 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 1920 0 1 {name=l121 sig_type=std_logic lab=vss}
T {source switch} 2340 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MDN1
W=5
L=0.5
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l122 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l123 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l124 sig_type=std_logic lab=dummyn1}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l125 sig_type=std_logic lab=vss}
T {same current into the load when peak1 is low, so the output level holds} 60 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2160 0 0 {name=MVN1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2130 0 1 {name=l126 sig_type=std_logic lab=dummyn1}
C {devices/lab_pin.sym} 740 2160 0 0 {name=l127 sig_type=std_logic lab=peak1bar}
C {devices/lab_pin.sym} 780 2190 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2160 0 1 {name=l129 sig_type=std_logic lab=vss}
T {source switch} 820 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2160 0 0 {name=MPPK1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2190 0 1 {name=l130 sig_type=std_logic lab=peak1bar}
C {devices/lab_pin.sym} 1500 2160 0 0 {name=l131 sig_type=std_logic lab=peak1}
C {devices/lab_pin.sym} 1540 2130 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 2160 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {complement for the bypass switch} 1580 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2160 0 0 {name=MNPK1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 2130 0 1 {name=l134 sig_type=std_logic lab=peak1bar}
C {devices/lab_pin.sym} 2260 2160 0 0 {name=l135 sig_type=std_logic lab=peak1}
C {devices/lab_pin.sym} 2300 2190 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 2160 0 1 {name=l137 sig_type=std_logic lab=vss}
T {complement for the bypass switch} 2340 2205 0 0 0.2 0.2 {}
T {output level loop} -60 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RCP
W=0.35
L=39.2
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l138 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l139 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l140 sig_type=std_logic lab=vss}
T {40 kohm senses the output level and loads the outputs by under 3 %} 60 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 2400 0 0 {name=RCN
W=0.35
L=39.2
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 2370 0 1 {name=l141 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 760 2430 0 1 {name=l142 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 740 2400 0 0 {name=l143 sig_type=std_logic lab=vss}
T {same as RCP} 820 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 2400 0 0 {name=RCB
W=0.35
L=30.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l144 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1520 2430 0 1 {name=l145 sig_type=std_logic lab=sensefoot}
C {devices/lab_pin.sym} 1500 2400 0 0 {name=l146 sig_type=std_logic lab=vss}
T {32 kohm holds the outputs at 1.62 times the ibias diode's Vgs, about 1.23 V} 1580 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 2400 0 0 {name=MEA
W=56
L=0.35
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 2370 0 1 {name=l147 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2260 2400 0 0 {name=l148 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2300 2430 0 1 {name=l149 sig_type=std_logic lab=sourcea}
C {devices/lab_pin.sym} 2300 2400 0 1 {name=l150 sig_type=std_logic lab=vss}
T {lvt, wide and at 12.5 uA so that its tail keeps 100 mV of margin with the inputs at 0.75 V} 2340 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2640 0 0 {name=MEB
W=56
L=0.35
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l151 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l152 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l153 sig_type=std_logic lab=sourceb}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l154 sig_type=std_logic lab=vss}
T {the ibias diode's Vgs is the reference, bias_gen's constant gm holds it within 25 mV} 60 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 2640 0 0 {name=RED
W=0.35
L=43.2
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 2610 0 1 {name=l155 sig_type=std_logic lab=sourcea}
C {devices/lab_pin.sym} 760 2670 0 1 {name=l156 sig_type=std_logic lab=sourceb}
C {devices/lab_pin.sym} 740 2640 0 0 {name=l157 sig_type=std_logic lab=vss}
T {44 kohm lowers the amplifier to about 40 uS, so it crosses well below the sense pole} 820 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2640 0 0 {name=MTA
W=2.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2610 0 1 {name=l158 sig_type=std_logic lab=sourcea}
C {devices/lab_pin.sym} 1500 2640 0 0 {name=l159 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1540 2670 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 2640 0 1 {name=l161 sig_type=std_logic lab=vss}
T {12.5 uA, half a tail unit} 1580 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2640 0 0 {name=MTB
W=2.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 2610 0 1 {name=l162 sig_type=std_logic lab=sourceb}
C {devices/lab_pin.sym} 2260 2640 0 0 {name=l163 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2300 2670 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 2640 0 1 {name=l165 sig_type=std_logic lab=vss}
T {12.5 uA, half a tail unit} 2340 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MPA
W=20
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l166 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l167 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {mirror load, L 0.5 um, as 0.15 um moved the output level by up to 170 mV} 60 2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2880 0 0 {name=MPB
W=20
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2910 0 1 {name=l170 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 740 2880 0 0 {name=l171 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 780 2850 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 2880 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {same as MPA, drives the tail gates} 820 2925 0 0 0.2 0.2 {}
T {tail gates held off in pd} -60 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MPU
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l174 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA, that the ibias mirror beside it overcomes when running} 60 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3120 0 0 {name=MNQ
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 3090 0 1 {name=l178 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 740 3120 0 0 {name=l179 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 3150 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 3120 0 1 {name=l181 sig_type=std_logic lab=vss}
T {5 uA when running, so idle is high only in pd, when ibias falls to vss} 820 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 3120 0 0 {name=MCUT
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 3090 0 1 {name=l182 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 1500 3120 0 0 {name=l183 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1540 3150 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 3120 0 1 {name=l185 sig_type=std_logic lab=vss}
T {pulls the tail gates to vss in pd, so the tails do not leak} 1580 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 3120 0 0 {name=MRP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 3150 0 1 {name=l186 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2260 3120 0 0 {name=l187 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2300 3090 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 3120 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {inverter, run is high unless in pd} 2340 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=MRN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l190 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l191 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l193 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 60 3405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3360 0 0 {name=MSW
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 3330 0 1 {name=l194 sig_type=std_logic lab=sensefoot}
C {devices/lab_pin.sym} 740 3360 0 0 {name=l195 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 780 3390 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 3360 0 1 {name=l197 sig_type=std_logic lab=vss}
T {opens the level sense in pd, about 100 ohm on, 0.3 % of RCB} 820 3405 0 0 0.2 0.2 {}
