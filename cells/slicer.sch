v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=qb}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=trim1}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=trim2}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=trim3}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=trim4}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=trim5}
C {devices/ipin.sym} -400 160 0 0 {name=p13 lab=trim6}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=vss}
T {strongarm} -80 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT
W=8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {clocked tail, 8 um keeps the tail node under 0.2 V while integrating} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MIP
W=8
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=integp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8/0.15 in 4 fingers: 1.2 um2 each, about 4.3 mV pair sigma, gm for speed at ss} 300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MIN
W=8
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=integn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {same as MIP} 660 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MLNP
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=integp}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {nmos latch 4 um, regeneration at ss} 1020 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MLNN
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=integn}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same as MLNP} 1380 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MLPP
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 0 1 {name=l21 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 20 190 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pmos latch 4 um, trip near mid rail} -60 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=MLPN
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 250 0 1 {name=l25 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 340 220 0 0 {name=l26 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 380 190 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {same as MLPP} 300 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MRLP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 250 0 1 {name=l29 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 700 220 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 740 190 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {latch node precharge 2 um} 660 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=MRLN
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l33 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {same as MRLP} 1020 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=MRIP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l37 sig_type=std_logic lab=integp}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {2 um so both nodes reach vdd in the low phase at ss, 1 um left a memory offset} 1380 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MRIN
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l41 sig_type=std_logic lab=integn}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {same as MRIP} 1740 265 0 0 0.15 0.15 {}
T {sr latch} -80 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPS
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l45 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -20 440 0 0 {name=l46 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 20 410 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {small buffers keep the latch node load light} -60 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNS
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 410 0 1 {name=l49 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 340 440 0 0 {name=l50 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 380 470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 300 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=MPR
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 470 0 1 {name=l53 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 700 440 0 0 {name=l54 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 740 410 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 440 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {same as MPS} 660 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MNR
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l57 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l58 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l60 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1020 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MQU
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 690 0 1 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 660 0 0 {name=l62 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {pull-up straight from the latch node, one stage to q} -60 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MQD
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 630 0 1 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 340 660 0 0 {name=l66 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 380 690 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 660 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pull-down through the buffer, the second stage} 300 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MQBU
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 690 0 1 {name=l69 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 700 660 0 0 {name=l70 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 740 630 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 660 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {same as MQU} 660 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MQBD
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l73 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l74 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l76 sig_type=std_logic lab=vss}
T {same as MQD} 1020 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=MQX
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l78 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l79 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1460 660 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {pmos used as a capacitor, balances the pull-up load (hysteresis at ff)} 1380 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MQBX
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l82 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l83 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {same as MQX} 1740 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPKQ
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 910 0 1 {name=l85 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 880 0 0 {name=l86 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 850 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {weak keeper holds q and qb during precharge} -60 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MNKQ
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 850 0 1 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 340 880 0 0 {name=l90 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 910 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 880 0 1 {name=l92 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 300 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=MPKQB
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 910 0 1 {name=l93 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 700 880 0 0 {name=l94 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 740 850 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 880 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {same as MPKQ} 660 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MNKQB
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l97 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l98 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l100 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1020 925 0 0 0.15 0.15 {}
T {replica of the input pair} -80 1030 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MB
W=1
L=1
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l101 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {25 uA bias in} -60 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=MBR
W=1
L=1
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l105 sig_type=std_logic lab=replicagate}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 1130 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l108 sig_type=std_logic lab=vss}
T {same as MB} 300 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 1100 0 0 {name=RREF
W=1
L=44
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l110 sig_type=std_logic lab=replicagate}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l111 sig_type=std_logic lab=vss}
T {14.7 kohm: replica gate 0.37 V below vdd, like the summer output} 660 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=MRI
W=0.42
L=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l112 sig_type=std_logic lab=replicadrain}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l113 sig_type=std_logic lab=replicagate}
C {devices/lab_pin.sym} 1100 1130 0 1 {name=l114 sig_type=std_logic lab=replicatail}
C {devices/lab_pin.sym} 1100 1100 0 1 {name=l115 sig_type=std_logic lab=vss}
T {replica input device, 0.42/1.5 so it draws about 10 uA} 1020 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=MRT
W=0.42
L=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l116 sig_type=std_logic lab=replicatail}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1130 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1100 0 1 {name=l119 sig_type=std_logic lab=vss}
T {replica of the clocked tail, always on} 1380 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MBF
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l120 sig_type=std_logic lab=replicadrain}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l121 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l123 sig_type=std_logic lab=vss}
T {fixed 6.25 uA from ibias; the replica alone halved the step at ss} 1740 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MRP
W=2
L=0.5
nf=1
mult=3
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l124 sig_type=std_logic lab=replicadrain}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l125 sig_type=std_logic lab=replicadrain}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {replica and fixed current sum here, about 16 uA at tt} -60 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=MRM
W=15.4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1350 0 1 {name=l128 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l129 sig_type=std_logic lab=replicadrain}
C {devices/lab_pin.sym} 380 1290 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1320 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {15.4/6 of the sum, about 42 uA into the unit diode} 300 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=MUD
W=2.4
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1290 0 1 {name=l132 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l133 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 740 1350 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1320 0 1 {name=l135 sig_type=std_logic lab=vss}
T {4 unit fingers, about 10 uA a unit at tt} 660 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1320 0 0 {name=CU model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1290 0 1 {name=l136 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 1080 1350 0 1 {name=l137 sig_type=std_logic lab=vss}
T {0.5 pF holds the unit bias against the sum node} 1020 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=MRC
W=2.2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1350 0 1 {name=l138 sig_type=std_logic lab=cascodebias}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l139 sig_type=std_logic lab=replicadrain}
C {devices/lab_pin.sym} 1460 1290 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1320 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {cascode bias branch} 1380 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=MCD
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1290 0 1 {name=l142 sig_type=std_logic lab=cascodebias}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l143 sig_type=std_logic lab=cascodebias}
C {devices/lab_pin.sym} 1820 1350 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1320 0 1 {name=l145 sig_type=std_logic lab=vss}
T {0.42/2 diode, cascode gate near 1.25 V} 1740 1365 0 0 0.15 0.15 {}
T {trim current dac} -80 1470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MP6
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l146 sig_type=std_logic lab=trim6b}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l147 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l149 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} -60 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=MN6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1510 0 1 {name=l150 sig_type=std_logic lab=trim6b}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l151 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1540 0 1 {name=l153 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 300 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1540 0 0 {name=MZA1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l154 sig_type=std_logic lab=zerolow}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l155 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 740 1510 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1540 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {code zero turns both cascodes off, so +0 and -0 are one code} 660 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1540 0 0 {name=MZA2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l158 sig_type=std_logic lab=zerolowa}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l159 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1100 1510 0 1 {name=l160 sig_type=std_logic lab=zerolow}
C {devices/lab_pin.sym} 1100 1540 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {same as MZA1} 1020 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1540 0 0 {name=MZA3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l162 sig_type=std_logic lab=lowclear}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l163 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1460 1510 0 1 {name=l164 sig_type=std_logic lab=zerolowa}
C {devices/lab_pin.sym} 1460 1540 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {same as MZA1} 1380 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=MZA4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1510 0 1 {name=l166 sig_type=std_logic lab=lowclear}
C {devices/lab_pin.sym} 1780 1540 0 0 {name=l167 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1540 0 1 {name=l169 sig_type=std_logic lab=vss}
T {nor pull-down, minimum} 1740 1585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MZA5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l170 sig_type=std_logic lab=lowclear}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l171 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l173 sig_type=std_logic lab=vss}
T {same as MZA4} -60 1805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=MZA6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1730 0 1 {name=l174 sig_type=std_logic lab=lowclear}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l175 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l177 sig_type=std_logic lab=vss}
T {same as MZA4} 300 1805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MZB1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l178 sig_type=std_logic lab=zerohigh}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l179 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {as MZA1 for bits 3 to 5} -60 2025 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1980 0 0 {name=MZB2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2010 0 1 {name=l182 sig_type=std_logic lab=zerohigha}
C {devices/lab_pin.sym} 340 1980 0 0 {name=l183 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 380 1950 0 1 {name=l184 sig_type=std_logic lab=zerohigh}
C {devices/lab_pin.sym} 380 1980 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {same as MZB1} 300 2025 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1980 0 0 {name=MZB3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2010 0 1 {name=l186 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 700 1980 0 0 {name=l187 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 740 1950 0 1 {name=l188 sig_type=std_logic lab=zerohigha}
C {devices/lab_pin.sym} 740 1980 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {same as MZB1} 660 2025 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1980 0 0 {name=MZB4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1950 0 1 {name=l190 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l191 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1100 2010 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1980 0 1 {name=l193 sig_type=std_logic lab=vss}
T {as MZA4} 1020 2025 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1980 0 0 {name=MZB5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1950 0 1 {name=l194 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 1420 1980 0 0 {name=l195 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1460 2010 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1980 0 1 {name=l197 sig_type=std_logic lab=vss}
T {same as MZB4} 1380 2025 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1980 0 0 {name=MZB6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1950 0 1 {name=l198 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 1780 1980 0 0 {name=l199 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1820 2010 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1980 0 1 {name=l201 sig_type=std_logic lab=vss}
T {same as MZB4} 1740 2025 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MNZ1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l202 sig_type=std_logic lab=nonzero}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l203 sig_type=std_logic lab=lowclear}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {nand of the two nor outputs, minimum} -60 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2200 0 0 {name=MNZ2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2230 0 1 {name=l206 sig_type=std_logic lab=nonzero}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l207 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 380 2170 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2200 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {same as MNZ1} 300 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=MNZ3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2170 0 1 {name=l210 sig_type=std_logic lab=nonzero}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l211 sig_type=std_logic lab=lowclear}
C {devices/lab_pin.sym} 740 2230 0 1 {name=l212 sig_type=std_logic lab=nonzerostack}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l213 sig_type=std_logic lab=vss}
T {same as MNZ1} 660 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=MNZ4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2170 0 1 {name=l214 sig_type=std_logic lab=nonzerostack}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l215 sig_type=std_logic lab=highclear}
C {devices/lab_pin.sym} 1100 2230 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2200 0 1 {name=l217 sig_type=std_logic lab=vss}
T {same as MNZ1} 1020 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2200 0 0 {name=MPZ
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2230 0 1 {name=l218 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l219 sig_type=std_logic lab=nonzero}
C {devices/lab_pin.sym} 1460 2170 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2200 0 1 {name=l221 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1380 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MNZ
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l222 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l223 sig_type=std_logic lab=nonzero}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l225 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1740 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=MGP1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l226 sig_type=std_logic lab=cascodepa}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l227 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l228 sig_type=std_logic lab=cascodebias}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l229 sig_type=std_logic lab=vss}
T {trim6 picks the integrating node that the dac pulls} -60 2465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2420 0 0 {name=MGP2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2390 0 1 {name=l230 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 340 2420 0 0 {name=l231 sig_type=std_logic lab=nonzero}
C {devices/lab_pin.sym} 380 2450 0 1 {name=l232 sig_type=std_logic lab=cascodepa}
C {devices/lab_pin.sym} 380 2420 0 1 {name=l233 sig_type=std_logic lab=vss}
T {same as MGP1} 300 2465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2420 0 0 {name=MGP3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2390 0 1 {name=l234 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 700 2420 0 0 {name=l235 sig_type=std_logic lab=trim6b}
C {devices/lab_pin.sym} 740 2450 0 1 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2420 0 1 {name=l237 sig_type=std_logic lab=vss}
T {pulls an unused cascode gate to vss} 660 2465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2420 0 0 {name=MGP4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2390 0 1 {name=l238 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 1060 2420 0 0 {name=l239 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1100 2450 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2420 0 1 {name=l241 sig_type=std_logic lab=vss}
T {same as MGP3} 1020 2465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2420 0 0 {name=MGN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2390 0 1 {name=l242 sig_type=std_logic lab=cascodena}
C {devices/lab_pin.sym} 1420 2420 0 0 {name=l243 sig_type=std_logic lab=trim6b}
C {devices/lab_pin.sym} 1460 2450 0 1 {name=l244 sig_type=std_logic lab=cascodebias}
C {devices/lab_pin.sym} 1460 2420 0 1 {name=l245 sig_type=std_logic lab=vss}
T {as MGP1} 1380 2465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2420 0 0 {name=MGN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2390 0 1 {name=l246 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 1780 2420 0 0 {name=l247 sig_type=std_logic lab=nonzero}
C {devices/lab_pin.sym} 1820 2450 0 1 {name=l248 sig_type=std_logic lab=cascodena}
C {devices/lab_pin.sym} 1820 2420 0 1 {name=l249 sig_type=std_logic lab=vss}
T {same as MGN1} 1740 2465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=MGN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l250 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l251 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l253 sig_type=std_logic lab=vss}
T {as MGP3} -60 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2640 0 0 {name=MGN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2610 0 1 {name=l254 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 340 2640 0 0 {name=l255 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 380 2670 0 1 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 2640 0 1 {name=l257 sig_type=std_logic lab=vss}
T {same as MGN3} 300 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2860 0 0 {name=CP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l258 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 0 2890 0 1 {name=l259 sig_type=std_logic lab=vss}
T {0.5 pF each holds a cascode gate against the integrating node swing} -60 2905 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2860 0 0 {name=CN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 2830 0 1 {name=l260 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 360 2890 0 1 {name=l261 sig_type=std_logic lab=vss}
T {same as CP} 300 2905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2860 0 0 {name=MKP
W=8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2830 0 1 {name=l262 sig_type=std_logic lab=integp}
C {devices/lab_pin.sym} 700 2860 0 0 {name=l263 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 740 2890 0 1 {name=l264 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 2860 0 1 {name=l265 sig_type=std_logic lab=vss}
T {cascode keeps the unit drains near 0.4 V while the node swings} 660 2905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2860 0 0 {name=MKN
W=8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2830 0 1 {name=l266 sig_type=std_logic lab=integn}
C {devices/lab_pin.sym} 1060 2860 0 0 {name=l267 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 1100 2890 0 1 {name=l268 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1100 2860 0 1 {name=l269 sig_type=std_logic lab=vss}
T {same as MKP} 1020 2905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=MU0
W=0.6
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l270 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l271 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l272 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l273 sig_type=std_logic lab=vss}
T {0.6/0.5 unit fingers, bit 3 as two devices of four (model bin)} -60 3125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3080 0 0 {name=MB0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 3050 0 1 {name=l274 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 340 3080 0 0 {name=l275 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 380 3110 0 1 {name=l276 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 3080 0 1 {name=l277 sig_type=std_logic lab=vss}
T {enables a bit at the unit source, 0.1 um a unit} 300 3125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3080 0 0 {name=MZ0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 3050 0 1 {name=l278 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 700 3080 0 0 {name=l279 sig_type=std_logic lab=trim0b}
C {devices/lab_pin.sym} 740 3110 0 1 {name=l280 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 3080 0 1 {name=l281 sig_type=std_logic lab=vss}
T {ties an unused unit's source to the sum node so it neither floats nor conducts} 660 3125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3080 0 0 {name=MP0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 3110 0 1 {name=l282 sig_type=std_logic lab=trim0b}
C {devices/lab_pin.sym} 1060 3080 0 0 {name=l283 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1100 3050 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3080 0 1 {name=l285 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 3125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3080 0 0 {name=MN0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3050 0 1 {name=l286 sig_type=std_logic lab=trim0b}
C {devices/lab_pin.sym} 1420 3080 0 0 {name=l287 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1460 3110 0 1 {name=l288 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 3080 0 1 {name=l289 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 3125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MU1
W=1.2
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l290 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l291 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l292 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l293 sig_type=std_logic lab=vss}
T {as MU0, for bit 1} -60 3345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3300 0 0 {name=MB1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 3270 0 1 {name=l294 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 340 3300 0 0 {name=l295 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 380 3330 0 1 {name=l296 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 3300 0 1 {name=l297 sig_type=std_logic lab=vss}
T {as MB0, for bit 1} 300 3345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3300 0 0 {name=MZ1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 3270 0 1 {name=l298 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l299 sig_type=std_logic lab=trim1b}
C {devices/lab_pin.sym} 740 3330 0 1 {name=l300 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 3300 0 1 {name=l301 sig_type=std_logic lab=vss}
T {as MZ0, for bit 1} 660 3345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3300 0 0 {name=MP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 3330 0 1 {name=l302 sig_type=std_logic lab=trim1b}
C {devices/lab_pin.sym} 1060 3300 0 0 {name=l303 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1100 3270 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3300 0 1 {name=l305 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 3345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3300 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3270 0 1 {name=l306 sig_type=std_logic lab=trim1b}
C {devices/lab_pin.sym} 1420 3300 0 0 {name=l307 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1460 3330 0 1 {name=l308 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 3300 0 1 {name=l309 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 3345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=MU2
W=2.4
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l310 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l311 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l312 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l313 sig_type=std_logic lab=vss}
T {as MU0, for bit 2} -60 3565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3520 0 0 {name=MB2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 3490 0 1 {name=l314 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 340 3520 0 0 {name=l315 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 380 3550 0 1 {name=l316 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 3520 0 1 {name=l317 sig_type=std_logic lab=vss}
T {as MB0, for bit 2} 300 3565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3520 0 0 {name=MZ2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 3490 0 1 {name=l318 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 700 3520 0 0 {name=l319 sig_type=std_logic lab=trim2b}
C {devices/lab_pin.sym} 740 3550 0 1 {name=l320 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 3520 0 1 {name=l321 sig_type=std_logic lab=vss}
T {as MZ0, for bit 2} 660 3565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3520 0 0 {name=MP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 3550 0 1 {name=l322 sig_type=std_logic lab=trim2b}
C {devices/lab_pin.sym} 1060 3520 0 0 {name=l323 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1100 3490 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3520 0 1 {name=l325 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 3565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3520 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3490 0 1 {name=l326 sig_type=std_logic lab=trim2b}
C {devices/lab_pin.sym} 1420 3520 0 0 {name=l327 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1460 3550 0 1 {name=l328 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 3520 0 1 {name=l329 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 3565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3740 0 0 {name=MU3
W=2.4
L=0.5
nf=4
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3710 0 1 {name=l330 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -20 3740 0 0 {name=l331 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l332 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 20 3740 0 1 {name=l333 sig_type=std_logic lab=vss}
T {as MU0, for bit 3} -60 3785 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3740 0 0 {name=MB3
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 3710 0 1 {name=l334 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 340 3740 0 0 {name=l335 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 380 3770 0 1 {name=l336 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 3740 0 1 {name=l337 sig_type=std_logic lab=vss}
T {as MB0, for bit 3} 300 3785 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3740 0 0 {name=MZ3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 3710 0 1 {name=l338 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 700 3740 0 0 {name=l339 sig_type=std_logic lab=trim3b}
C {devices/lab_pin.sym} 740 3770 0 1 {name=l340 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 3740 0 1 {name=l341 sig_type=std_logic lab=vss}
T {as MZ0, for bit 3} 660 3785 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3740 0 0 {name=MP3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 3770 0 1 {name=l342 sig_type=std_logic lab=trim3b}
C {devices/lab_pin.sym} 1060 3740 0 0 {name=l343 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1100 3710 0 1 {name=l344 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3740 0 1 {name=l345 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 3785 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3740 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3710 0 1 {name=l346 sig_type=std_logic lab=trim3b}
C {devices/lab_pin.sym} 1420 3740 0 0 {name=l347 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1460 3770 0 1 {name=l348 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 3740 0 1 {name=l349 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 3785 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3960 0 0 {name=MU4
W=9.6
L=0.5
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l350 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -20 3960 0 0 {name=l351 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 20 3990 0 1 {name=l352 sig_type=std_logic lab=source4}
C {devices/lab_pin.sym} 20 3960 0 1 {name=l353 sig_type=std_logic lab=vss}
T {as MU0, for bit 4} -60 4005 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3960 0 0 {name=MB4
W=1.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 3930 0 1 {name=l354 sig_type=std_logic lab=source4}
C {devices/lab_pin.sym} 340 3960 0 0 {name=l355 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 380 3990 0 1 {name=l356 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 3960 0 1 {name=l357 sig_type=std_logic lab=vss}
T {as MB0, for bit 4} 300 4005 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3960 0 0 {name=MZ4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 3930 0 1 {name=l358 sig_type=std_logic lab=source4}
C {devices/lab_pin.sym} 700 3960 0 0 {name=l359 sig_type=std_logic lab=trim4b}
C {devices/lab_pin.sym} 740 3990 0 1 {name=l360 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 3960 0 1 {name=l361 sig_type=std_logic lab=vss}
T {as MZ0, for bit 4} 660 4005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3960 0 0 {name=MP4
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 3990 0 1 {name=l362 sig_type=std_logic lab=trim4b}
C {devices/lab_pin.sym} 1060 3960 0 0 {name=l363 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1100 3930 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3960 0 1 {name=l365 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 4005 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3960 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3930 0 1 {name=l366 sig_type=std_logic lab=trim4b}
C {devices/lab_pin.sym} 1420 3960 0 0 {name=l367 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1460 3990 0 1 {name=l368 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 3960 0 1 {name=l369 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 4005 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4180 0 0 {name=MU5
W=19.2
L=0.5
nf=32
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4150 0 1 {name=l370 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -20 4180 0 0 {name=l371 sig_type=std_logic lab=unitbias}
C {devices/lab_pin.sym} 20 4210 0 1 {name=l372 sig_type=std_logic lab=source5}
C {devices/lab_pin.sym} 20 4180 0 1 {name=l373 sig_type=std_logic lab=vss}
T {as MU0, for bit 5} -60 4225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 4180 0 0 {name=MB5
W=3.2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 4150 0 1 {name=l374 sig_type=std_logic lab=source5}
C {devices/lab_pin.sym} 340 4180 0 0 {name=l375 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 380 4210 0 1 {name=l376 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 4180 0 1 {name=l377 sig_type=std_logic lab=vss}
T {as MB0, for bit 5} 300 4225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 4180 0 0 {name=MZ5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 4150 0 1 {name=l378 sig_type=std_logic lab=source5}
C {devices/lab_pin.sym} 700 4180 0 0 {name=l379 sig_type=std_logic lab=trim5b}
C {devices/lab_pin.sym} 740 4210 0 1 {name=l380 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 4180 0 1 {name=l381 sig_type=std_logic lab=vss}
T {as MZ0, for bit 5} 660 4225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 4180 0 0 {name=MP5
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 4210 0 1 {name=l382 sig_type=std_logic lab=trim5b}
C {devices/lab_pin.sym} 1060 4180 0 0 {name=l383 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1100 4150 0 1 {name=l384 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 4180 0 1 {name=l385 sig_type=std_logic lab=vdd}
T {inverter for a static complement, minimum size} 1020 4225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 4180 0 0 {name=MN5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 4150 0 1 {name=l386 sig_type=std_logic lab=trim5b}
C {devices/lab_pin.sym} 1420 4180 0 0 {name=l387 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1460 4210 0 1 {name=l388 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 4180 0 1 {name=l389 sig_type=std_logic lab=vss}
T {pull-down of the inverter beside it} 1380 4225 0 0 0.15 0.15 {}
