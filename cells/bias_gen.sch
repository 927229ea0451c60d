v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=pd}
C {opin.sym} -600 -360 0 0 {name=p2 lab=ib_ctle1}
C {opin.sym} -600 -320 0 0 {name=p3 lab=ib_ctle2}
C {opin.sym} -600 -280 0 0 {name=p4 lab=ib_sume}
C {opin.sym} -600 -240 0 0 {name=p5 lab=ib_sumo}
C {opin.sym} -600 -200 0 0 {name=p6 lab=ib_de}
C {opin.sym} -600 -160 0 0 {name=p7 lab=ib_do}
C {opin.sym} -600 -120 0 0 {name=p8 lab=ib_ee}
C {opin.sym} -600 -80 0 0 {name=p9 lab=ib_eo}
C {iopin.sym} -600 0 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M4
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 0 {name=l12 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -430 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -400 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {core diode, one 6.25 uA unit at Vsg about 1.3 V, 8 um2 of gate for matching} 110 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M3
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -220 0 0 {name=l16 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -280 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -250 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -250 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {copies M4 into the M1 branch} 110 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1
W=16
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l20 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -70 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 1 {name=l22 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -100 0 0 {name=l23 sig_type=std_logic lab=vss}
T {6.25 uA in moderate inversion, Vgs about 0.65 V, 64 um2 so its offset moves the current under 1 %} 110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M2
W=16
L=4
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 80 0 0 {name=l25 sig_type=std_logic lab=nsource}
C {lab_pin.sym} -20 50 0 1 {name=l26 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 50 0 0 {name=l27 sig_type=std_logic lab=vss}
T {four times M1, so gm of M1 is 1/R1} 110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 200 0 0 {name=R1
W=1.41
L=39.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 170 0 0 {name=l28 sig_type=std_logic lab=nsource}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {9.4 kOhm (28 squares and two heads) sets 6.25 uA a branch at tt} 130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l32 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 400 0 1 {name=l33 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {injects current from vdd into ngate while start is high} 110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=M6
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 580 0 0 {name=l35 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=pullup}
C {lab_pin.sym} -20 550 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {weak pull-up, with M7 under 0.4 uA at every corner} 110 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M7
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 0 {name=l39 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 20 670 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {second half of the pull-up, 20 um is the longest binned L} 110 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M8
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 820 0 0 {name=l43 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 880 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 850 0 1 {name=l45 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 850 0 0 {name=l46 sig_type=std_logic lab=vss}
T {pulls start to vss once ngate is up, so M5 sits at Vgs about -0.6 V} 110 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l47 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1030 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1000 0 1 {name=l49 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1000 0 0 {name=l50 sig_type=std_logic lab=vss}
T {pd inverter, minimum size} 110 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1180 0 0 {name=l51 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1120 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1150 0 1 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1150 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {pd inverter, minimum size} 110 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 0 {name=l55 sig_type=std_logic lab=cut}
C {lab_pin.sym} 20 1330 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1300 0 1 {name=l57 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1300 0 0 {name=l58 sig_type=std_logic lab=vss}
T {drives the eight switch gates, about 0.15 pF} 110 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1450 0 0 {name=M12
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1480 0 0 {name=l59 sig_type=std_logic lab=cut}
C {lab_pin.sym} 20 1420 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1450 0 1 {name=l61 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1450 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {drives the eight switch gates, about 0.15 pF} 110 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M29
W=4
L=2
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1630 0 0 {name=l63 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1570 0 0 {name=l64 sig_type=std_logic lab=run}
C {lab_pin.sym} -20 1600 0 1 {name=l65 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1600 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {one mirror unit an output with drain and source on run, takes up the gate charge the output mirrors release at wake, so pbias does not dip} 110 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M13
W=4
L=2
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -370 0 0 {name=l67 sig_type=std_logic lab=mirror_ctle1}
C {lab_pin.sym} 920 -430 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -400 0 1 {name=l69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -400 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {four M4 units give 25 uA, 32 um2 of gate for about 0.6 % sigma} 1010 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M21
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -270 0 0 {name=l71 sig_type=std_logic lab=ib_ctle1}
C {lab_pin.sym} 920 -330 0 0 {name=l72 sig_type=std_logic lab=mirror_ctle1}
C {lab_pin.sym} 880 -300 0 1 {name=l73 sig_type=std_logic lab=cut}
C {lab_pin.sym} 920 -300 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {gate at vss when running, so it cascodes the mirror, gate at vdd cuts the output in pd} 1010 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M14
W=4
L=2
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -120 0 0 {name=l75 sig_type=std_logic lab=mirror_ctle2}
C {lab_pin.sym} 920 -180 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -150 0 1 {name=l77 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -150 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {25 uA, as M13} 1010 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=M22
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -20 0 0 {name=l79 sig_type=std_logic lab=ib_ctle2}
C {lab_pin.sym} 920 -80 0 0 {name=l80 sig_type=std_logic lab=mirror_ctle2}
C {lab_pin.sym} 880 -50 0 1 {name=l81 sig_type=std_logic lab=cut}
C {lab_pin.sym} 920 -50 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {switch and cascode, as M21} 1010 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M15
W=4
L=2
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 0 {name=l83 sig_type=std_logic lab=mirror_sume}
C {lab_pin.sym} 920 70 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 100 0 1 {name=l85 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 100 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {25 uA, as M13} 1010 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M23
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 0 {name=l87 sig_type=std_logic lab=ib_sume}
C {lab_pin.sym} 920 170 0 0 {name=l88 sig_type=std_logic lab=mirror_sume}
C {lab_pin.sym} 880 200 0 1 {name=l89 sig_type=std_logic lab=cut}
C {lab_pin.sym} 920 200 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {switch and cascode, as M21} 1010 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=M16
W=4
L=2
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 380 0 0 {name=l91 sig_type=std_logic lab=mirror_sumo}
C {lab_pin.sym} 920 320 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 350 0 1 {name=l93 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 350 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {25 uA, as M13} 1010 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M24
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 480 0 0 {name=l95 sig_type=std_logic lab=ib_sumo}
C {lab_pin.sym} 920 420 0 0 {name=l96 sig_type=std_logic lab=mirror_sumo}
C {lab_pin.sym} 880 450 0 1 {name=l97 sig_type=std_logic lab=cut}
C {lab_pin.sym} 920 450 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {switch and cascode, as M21} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M17
W=4
L=2
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 630 0 0 {name=l99 sig_type=std_logic lab=mirror_de}
C {lab_pin.sym} 920 570 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 600 0 1 {name=l101 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 600 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {25 uA, as M13} 1010 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M25
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 730 0 0 {name=l103 sig_type=std_logic lab=ib_de}
C {lab_pin.sym} 920 670 0 0 {name=l104 sig_type=std_logic lab=mirror_de}
C {lab_pin.sym} 880 700 0 1 {name=l105 sig_type=std_logic lab=cut}
C {lab_pin.sym} 920 700 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {switch and cascode, as M21} 1010 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 850 0 0 {name=M18
W=4
L=2
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 880 0 0 {name=l107 sig_type=std_logic lab=mirror_do}
C {lab_pin.sym} 920 820 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 850 0 1 {name=l109 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 850 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {25 uA, as M13} 1010 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 950 0 0 {name=M26
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 980 0 0 {name=l111 sig_type=std_logic lab=ib_do}
C {lab_pin.sym} 920 920 0 0 {name=l112 sig_type=std_logic lab=mirror_do}
C {lab_pin.sym} 880 950 0 1 {name=l113 sig_type=std_logic lab=cut}
C {lab_pin.sym} 920 950 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {switch and cascode, as M21} 1010 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M19
W=4
L=2
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1130 0 0 {name=l115 sig_type=std_logic lab=mirror_ee}
C {lab_pin.sym} 920 1070 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1100 0 1 {name=l117 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 1100 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {25 uA, as M13} 1010 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M27
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1230 0 0 {name=l119 sig_type=std_logic lab=ib_ee}
C {lab_pin.sym} 920 1170 0 0 {name=l120 sig_type=std_logic lab=mirror_ee}
C {lab_pin.sym} 880 1200 0 1 {name=l121 sig_type=std_logic lab=cut}
C {lab_pin.sym} 920 1200 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {switch and cascode, as M21} 1010 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1350 0 0 {name=M20
W=4
L=2
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1380 0 0 {name=l123 sig_type=std_logic lab=mirror_eo}
C {lab_pin.sym} 920 1320 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1350 0 1 {name=l125 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 1350 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {25 uA, as M13} 1010 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1450 0 0 {name=M28
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1480 0 0 {name=l127 sig_type=std_logic lab=ib_eo}
C {lab_pin.sym} 920 1420 0 0 {name=l128 sig_type=std_logic lab=mirror_eo}
C {lab_pin.sym} 880 1450 0 1 {name=l129 sig_type=std_logic lab=cut}
C {lab_pin.sym} 920 1450 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {switch and cascode, as M21} 1010 1440 0 0 0.2 0.2 {}
