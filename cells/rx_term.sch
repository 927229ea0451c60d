v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 x 200 ohm in parallel for 50 ohm a side,} 30 -10 0 0 0.2 0.2 {}
T {of which the poly heads are 15 ohm} 30 10 0 0 0.2 0.2 {}
T {3 x 22 kohm units for an exact 2/3 vdd,} 480 -10 0 0 0.2 0.2 {}
T {27 uA at tt and 31 uA at ff 125 C} 480 10 0 0 0.2 0.2 {}
T {5 pF returns the centre tap} 930 -10 0 0 0.2 0.2 {}
T {for common mode above about 2 MHz} 930 10 0 0 0.2 0.2 {}
T {10 ohm on, half the nmos switch, so the 2/3 ratio holds} 1440 -310 0 0 0.2 0.2 {}
T {hvt because a 0.15 um pfet_01v8 this wide leaks about 4 uA at ff 125 C} 1440 -290 0 0 0.2 0.2 {}
T {3 x 510 ohm units, 1 mA at tt,} 1450 -110 0 0 0.2 0.2 {}
T {380 ohm source with the pass switch} 1450 -90 0 0 0.2 0.2 {}
T {19 ohm on, wide so the 2/3 ratio stays within 3 mV at ss and ff} 1440 490 0 0 0.2 0.2 {}
T {lvt pass, 46 ohm at vsg 1.14 V at ss -40 C} 1940 -10 0 0 0.2 0.2 {}
T {The pass switches open before the divider switches, because a divider} 1880 -110 0 0 0.2 0.2 {}
T {that opens one side first kicks the pads by 20 mV.} 1880 -90 0 0 0.2 0.2 {}
T {carries the charge while the pads are low} 1940 190 0 0 0.2 0.2 {}
T {and the pmos pass saturates} 1940 210 0 0 0.2 0.2 {}
T {weak pull-up, charge_b rises in about 90 ns} 2540 -310 0 0 0.2 0.2 {}
T {so the pass gate kicks vcm by under 1 mV} 2540 -290 0 0 0.2 0.2 {}
T {high threshold and slow fall, so the nmos switch} 2540 240 0 0 0.2 0.2 {}
T {opens after the pass switches are off} 2540 260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=charge}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=5.73
L=2.24
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2
W=5.73
L=2.24
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=R3
W=0.69
L=45.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 30 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 430 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 200 0 0 {name=R4
W=0.69
L=45.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 170 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 450 230 0 0 {name=l11 sig_type=std_logic lab=divider_mid}
C {devices/lab_pin.sym} 430 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 400 0 0 {name=R5
W=0.69
L=45.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 370 0 0 {name=l13 sig_type=std_logic lab=divider_mid}
C {devices/lab_pin.sym} 450 430 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 400 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1
model=cap_mim_m3_1
W=25
L=25
MF=4
spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 900 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -300 0 0 {name=M1
W=400
L=0.15
nf=40
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l19 sig_type=std_logic lab=charge_top}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l20 sig_type=std_logic lab=charge_b}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1420 -100 0 0 {name=R6
W=5.73
L=8.57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l22 sig_type=std_logic lab=charge_top}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l23 sig_type=std_logic lab=charge_tap}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 100 0 0 {name=R7
W=5.73
L=8.57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l25 sig_type=std_logic lab=charge_tap}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l26 sig_type=std_logic lab=charge_mid}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 300 0 0 {name=R8
W=5.73
L=8.57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l28 sig_type=std_logic lab=charge_mid}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l29 sig_type=std_logic lab=charge_bottom}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M2
W=40
L=0.15
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l31 sig_type=std_logic lab=charge_bottom}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l33 sig_type=std_logic lab=charge_late}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M5
W=200
L=0.35
nf=20
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l35 sig_type=std_logic lab=charge_tap}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l37 sig_type=std_logic lab=charge_b}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M8
W=20
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l39 sig_type=std_logic lab=charge_tap}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l40 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l41 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=M3
W=0.5
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l44 sig_type=std_logic lab=charge_b}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l45 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -150 0 0 {name=M4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -180 0 0 {name=l47 sig_type=std_logic lab=charge_b}
C {devices/lab_pin.sym} 2520 -120 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l49 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=M6
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 70 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l52 sig_type=std_logic lab=charge_late}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l53 sig_type=std_logic lab=charge_b}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=M7
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 220 0 0 {name=l55 sig_type=std_logic lab=charge_late}
C {devices/lab_pin.sym} 2520 280 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l57 sig_type=std_logic lab=charge_b}
C {devices/lab_pin.sym} 2520 250 0 0 {name=l58 sig_type=std_logic lab=vss}
