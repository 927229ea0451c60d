v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four 1 x 10 um fingers a diode, 88 um of junction edge for about 1 A of HBM current, not simulated} -120 -240 0 0 0.2 0.2 {}
T {101 fF a side at 1.2 V at tt, 57 fF to vss and 44 fF to vdd} -120 -220 0 0 0.2 0.2 {}
T {pad metal of 100 fF a side is added at the lane level, not here} -120 -200 0 0 0.2 0.2 {}
T {p+ in nwell, pad to vdd} 30 -60 0 0 0.2 0.2 {}
T {n+ in pwell, vss to pad} 30 90 0 0 0.2 0.2 {}
T {p+ in nwell, pad to vdd} 330 -60 0 0 0.2 0.2 {}
T {n+ in pwell, vss to pad} 330 90 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -140 0 0 {name=p1 lab=padp}
C {devices/iopin.sym} -200 -110 0 0 {name=p2 lab=padn}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -50 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pd2nw_05v5_esd
area=40
perim=88
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=padp}
C {sky130_fd_pr/diode.sym} 0 150 0 0 {name=D2
model=diode_pw2nd_05v5_esd
area=40
perim=88
spiceprefix=X
}
C {devices/lab_pin.sym} 0 120 0 0 {name=l3 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D3
model=diode_pd2nw_05v5_esd
area=40
perim=88
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=padn}
C {sky130_fd_pr/diode.sym} 300 150 0 0 {name=D4
model=diode_pw2nd_05v5_esd
area=40
perim=88
spiceprefix=X
}
C {devices/lab_pin.sym} 300 120 0 0 {name=l7 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 300 180 0 0 {name=l8 sig_type=std_logic lab=vss}
