v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=tapp}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=tapn}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=tap0}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=tap1}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=tap2}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=tap3}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=tap4}
C {devices/ipin.sym} -400 160 0 0 {name=p13 lab=tap5}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=vss}
T {loads and main pair} -80 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RLP
W=2.85
L=1.57
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {load 2.85 x 1.57 um poly, about 320 ohm with its heads, 1.37 V out, 21 ps with both slicers} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=RLN
W=2.85
L=1.57
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {same as RLP} 300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=MIP
W=24
L=0.15
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {lvt for tail headroom at 1.15 V in, 24 um for gm near 10 mS at 1 mA} 660 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MIN
W=24
L=0.15
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l13 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {same as MIP} 1020 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=RS
W=2.85
L=0.9
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l15 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l16 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {about 245 ohm between sources, sets gain 1.1 and the linear range} 1380 45 0 0 0.15 0.15 {}
T {bias and tails} -80 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MB
W=2
L=0.5
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 sig_type=std_logic lab=vss}
T {25 uA in, 12.5 uA a 2/0.5 unit} -60 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MTP
W=2
L=0.5
nf=1
mult=84
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 190 0 1 {name=l22 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 340 220 0 0 {name=l23 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 380 250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 220 0 1 {name=l25 sig_type=std_logic lab=vss}
T {84 units, 1.05 mA a side at tt as the level loop below sets it} 300 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MTN
W=2
L=0.5
nf=1
mult=84
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 190 0 1 {name=l26 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 700 220 0 0 {name=l27 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 740 250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 220 0 1 {name=l29 sig_type=std_logic lab=vss}
T {same as MTP} 660 265 0 0 0.15 0.15 {}
T {tap pairs, one for each sign, and the dump pair} -80 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MPP
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 1 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l31 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l32 sig_type=std_logic lab=tailpos}
C {devices/lab_pin.sym} 20 440 0 1 {name=l33 sig_type=std_logic lab=vss}
T {1 um pair switched fully by cmos q/qb, small gate load on the slicer} -60 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MPN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 410 0 1 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 340 440 0 0 {name=l35 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 380 470 0 1 {name=l36 sig_type=std_logic lab=tailpos}
C {devices/lab_pin.sym} 380 440 0 1 {name=l37 sig_type=std_logic lab=vss}
T {same as MTP} 300 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MNP
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 410 0 1 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 440 0 0 {name=l39 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} 740 470 0 1 {name=l40 sig_type=std_logic lab=tailneg}
C {devices/lab_pin.sym} 740 440 0 1 {name=l41 sig_type=std_logic lab=vss}
T {same as MTP} 660 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MNN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l43 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l44 sig_type=std_logic lab=tailneg}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l45 sig_type=std_logic lab=vss}
T {same as MTP} 1020 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=MDP
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l46 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l48 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l49 sig_type=std_logic lab=vss}
T {carries the unused tap current, split equally into both loads} 1380 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MDN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l50 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l52 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l53 sig_type=std_logic lab=vss}
T {same as MDP} 1740 485 0 0 0.15 0.15 {}
T {sign steering} -80 590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MSP
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l54 sig_type=std_logic lab=tailpos}
C {devices/lab_pin.sym} -20 660 0 0 {name=l55 sig_type=std_logic lab=tap5b}
C {devices/lab_pin.sym} 20 690 0 1 {name=l56 sig_type=std_logic lab=tapsum}
C {devices/lab_pin.sym} 20 660 0 1 {name=l57 sig_type=std_logic lab=vss}
T {tap5 steers the dac current to the pair of the chosen sign} -60 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MSN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 630 0 1 {name=l58 sig_type=std_logic lab=tailneg}
C {devices/lab_pin.sym} 340 660 0 0 {name=l59 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 380 690 0 1 {name=l60 sig_type=std_logic lab=tapsum}
C {devices/lab_pin.sym} 380 660 0 1 {name=l61 sig_type=std_logic lab=vss}
T {same as MSP} 300 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MP5
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 690 0 1 {name=l62 sig_type=std_logic lab=tap5b}
C {devices/lab_pin.sym} 700 660 0 0 {name=l63 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 740 630 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 660 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 660 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MN5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l66 sig_type=std_logic lab=tap5b}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l67 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l69 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1020 705 0 0 0.15 0.15 {}
T {tap current dac} -80 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MU0
W=1.14
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 1 {name=l70 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} -20 880 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 910 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l73 sig_type=std_logic lab=vss}
T {1.14/0.5 unit, 7.1 uA: 1.9 mV lsb and 55 mV full scale at the output} -60 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MON0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 850 0 1 {name=l74 sig_type=std_logic lab=tapsum}
C {devices/lab_pin.sym} 340 880 0 0 {name=l75 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 380 910 0 1 {name=l76 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} 380 880 0 1 {name=l77 sig_type=std_logic lab=vss}
T {on to the tap pair, off to the dump, so the load current never changes} 300 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MOFF0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 850 0 1 {name=l78 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 700 880 0 0 {name=l79 sig_type=std_logic lab=tap0b}
C {devices/lab_pin.sym} 740 910 0 1 {name=l80 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} 740 880 0 1 {name=l81 sig_type=std_logic lab=vss}
T {same as MON0} 660 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=MP0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l82 sig_type=std_logic lab=tap0b}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l83 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=MN0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 850 0 1 {name=l86 sig_type=std_logic lab=tap0b}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l87 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 1460 910 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 880 0 1 {name=l89 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MU1
W=1.14
L=0.5
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l90 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l91 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l93 sig_type=std_logic lab=vss}
T {as MU0, for bit 1} -60 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=MON1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l94 sig_type=std_logic lab=tapsum}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l95 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 380 1130 0 1 {name=l96 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l97 sig_type=std_logic lab=vss}
T {as MON0, for bit 1} 300 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=MOFF1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l98 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l99 sig_type=std_logic lab=tap1b}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l100 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l101 sig_type=std_logic lab=vss}
T {as MOFF0, for bit 1} 660 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1100 0 0 {name=MP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1130 0 1 {name=l102 sig_type=std_logic lab=tap1b}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l103 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1100 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l106 sig_type=std_logic lab=tap1b}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l107 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1460 1130 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1100 0 1 {name=l109 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MU2
W=1.14
L=0.5
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l110 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l111 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l113 sig_type=std_logic lab=vss}
T {as MU0, for bit 2} -60 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=MON2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1290 0 1 {name=l114 sig_type=std_logic lab=tapsum}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l115 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 380 1350 0 1 {name=l116 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} 380 1320 0 1 {name=l117 sig_type=std_logic lab=vss}
T {as MON0, for bit 2} 300 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=MOFF2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1290 0 1 {name=l118 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l119 sig_type=std_logic lab=tap2b}
C {devices/lab_pin.sym} 740 1350 0 1 {name=l120 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} 740 1320 0 1 {name=l121 sig_type=std_logic lab=vss}
T {as MOFF0, for bit 2} 660 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=MP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1350 0 1 {name=l122 sig_type=std_logic lab=tap2b}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l123 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1100 1290 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1320 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1290 0 1 {name=l126 sig_type=std_logic lab=tap2b}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l127 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1460 1350 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1320 0 1 {name=l129 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MU3
W=1.14
L=0.5
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l130 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l131 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l133 sig_type=std_logic lab=vss}
T {as MU0, for bit 3} -60 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=MON3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1510 0 1 {name=l134 sig_type=std_logic lab=tapsum}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l135 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l136 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} 380 1540 0 1 {name=l137 sig_type=std_logic lab=vss}
T {as MON0, for bit 3} 300 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=MOFF3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1510 0 1 {name=l138 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l139 sig_type=std_logic lab=tap3b}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l140 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} 740 1540 0 1 {name=l141 sig_type=std_logic lab=vss}
T {as MOFF0, for bit 3} 660 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1540 0 0 {name=MP3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l142 sig_type=std_logic lab=tap3b}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l143 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1100 1510 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1540 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1540 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1510 0 1 {name=l146 sig_type=std_logic lab=tap3b}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l147 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1540 0 1 {name=l149 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MU4
W=1.14
L=0.5
nf=1
mult=16
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l150 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l151 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l153 sig_type=std_logic lab=vss}
T {as MU0, for bit 4} -60 1805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=MON4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1730 0 1 {name=l154 sig_type=std_logic lab=tapsum}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l155 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l156 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l157 sig_type=std_logic lab=vss}
T {as MON0, for bit 4} 300 1805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1760 0 0 {name=MOFF4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l158 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l159 sig_type=std_logic lab=tap4b}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l160 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} 740 1760 0 1 {name=l161 sig_type=std_logic lab=vss}
T {as MOFF0, for bit 4} 660 1805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1760 0 0 {name=MP4
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1790 0 1 {name=l162 sig_type=std_logic lab=tap4b}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l163 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1760 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 1805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1760 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1730 0 1 {name=l166 sig_type=std_logic lab=tap4b}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l167 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1460 1790 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1760 0 1 {name=l169 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 1805 0 0 0.15 0.15 {}
T {output level loop} -80 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=RCP
W=0.35
L=39.2
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l170 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l171 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l172 sig_type=std_logic lab=vss}
T {40 kohm senses the output level and loads the 320 ohm outputs by under 1 %} 60 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 2100 0 0 {name=RCN
W=0.35
L=39.2
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 360 2070 0 1 {name=l173 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 2130 0 1 {name=l174 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l175 sig_type=std_logic lab=vss}
T {same as RCP} 420 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 2100 0 0 {name=RCB
W=0.35
L=25.7
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l176 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l177 sig_type=std_logic lab=sensefoot}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l178 sig_type=std_logic lab=vss}
T {27 kohm holds the outputs at 1.73 times the ibias diode's Vgs, about 1.37 V} 780 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2100 0 0 {name=MEA
W=56
L=0.35
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2070 0 1 {name=l179 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l180 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1100 2130 0 1 {name=l181 sig_type=std_logic lab=sourcea}
C {devices/lab_pin.sym} 1100 2100 0 1 {name=l182 sig_type=std_logic lab=vss}
T {lvt, wide and at 12.5 uA so that its tail keeps 100 mV of margin with the inputs at 0.79 V} 1140 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2100 0 0 {name=MEB
W=56
L=0.35
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2070 0 1 {name=l183 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l184 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1460 2130 0 1 {name=l185 sig_type=std_logic lab=sourceb}
C {devices/lab_pin.sym} 1460 2100 0 1 {name=l186 sig_type=std_logic lab=vss}
T {the ibias diode's Vgs is the reference, bias_gen's constant gm holds it within 25 mV} 1500 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2320 0 0 {name=RED
W=0.35
L=43.2
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2290 0 1 {name=l187 sig_type=std_logic lab=sourcea}
C {devices/lab_pin.sym} 0 2350 0 1 {name=l188 sig_type=std_logic lab=sourceb}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l189 sig_type=std_logic lab=vss}
T {44 kohm lowers the amplifier to about 40 uS, stable on 1.5 pF of tail gates} 60 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2320 0 0 {name=MTA
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2290 0 1 {name=l190 sig_type=std_logic lab=sourcea}
C {devices/lab_pin.sym} 340 2320 0 0 {name=l191 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 2350 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 2320 0 1 {name=l193 sig_type=std_logic lab=vss}
T {12.5 uA, one unit} 420 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2320 0 0 {name=MTB
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2290 0 1 {name=l194 sig_type=std_logic lab=sourceb}
C {devices/lab_pin.sym} 700 2320 0 0 {name=l195 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 740 2350 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2320 0 1 {name=l197 sig_type=std_logic lab=vss}
T {same as MTA} 780 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2320 0 0 {name=MPA
W=20
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2290 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 2320 0 0 {name=l199 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1100 2350 0 1 {name=l200 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1100 2320 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {mirror load, L 0.5 um, as 0.15 um moved the output level by up to 170 mV} 1140 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2320 0 0 {name=MPB
W=20
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2290 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 2320 0 0 {name=l203 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1460 2350 0 1 {name=l204 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 1460 2320 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {same as MPA, drives the tail gates} 1500 2365 0 0 0.2 0.2 {}
T {tail gates held off in pd} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2540 0 0 {name=MPU
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2540 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l212 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l213 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA, that the ibias mirror beside it overcomes when running} 60 2585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2540 0 0 {name=MNQ
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2510 0 1 {name=l214 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 740 2540 0 0 {name=l215 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 2570 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2540 0 1 {name=l217 sig_type=std_logic lab=vss}
T {5 uA when running, so idle is high only in pd, when ibias falls to vss} 820 2585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2540 0 0 {name=MCUT
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2510 0 1 {name=l218 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 1500 2540 0 0 {name=l219 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1540 2570 0 1 {name=l220 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 2540 0 1 {name=l221 sig_type=std_logic lab=vss}
T {pulls the tail gates to vss in pd, so the tails do not leak} 1580 2585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2780 0 0 {name=MRP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2780 0 0 {name=l223 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l224 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l225 sig_type=std_logic lab=vdd}
T {inverter, run is high unless in pd} 60 2825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2780 0 0 {name=MRN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2750 0 1 {name=l226 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 740 2780 0 0 {name=l227 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 780 2810 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2780 0 1 {name=l229 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 820 2825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2780 0 0 {name=MSW
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2750 0 1 {name=l230 sig_type=std_logic lab=sensefoot}
C {devices/lab_pin.sym} 1500 2780 0 0 {name=l231 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1540 2810 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 2780 0 1 {name=l233 sig_type=std_logic lab=vss}
T {opens the level sense in pd, about 100 ohm on, 0.3 % of RCB} 1580 2825 0 0 0.2 0.2 {}
