v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=D}
C {devices/opin.sym} -300 40 0 1 {name=p2 lab=WBL}
C {devices/opin.sym} -300 80 0 1 {name=p3 lab=WBLB}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VGND}
T {Write bitline driver} -320 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPWR}
T {0.84 hvt, off in idle when D is high} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=VGND}
T {0.42: light load on the latch} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M3
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 800 0 0 {name=l10 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 830 0 1 {name=l11 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 800 0 1 {name=l12 sig_type=std_logic lab=VGND}
T {0.5: matches the inverter, skew under 10 ps at ss} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l14 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l15 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l16 sig_type=std_logic lab=VPWR}
T {0.5: as the nfet} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M5
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VPWR}
T {2.0 hvt, one of the pair is off in idle} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 1 {name=l21 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 620 330 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 sig_type=std_logic lab=VGND}
T {1.5: 3.5 times the cell access device} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 800 0 0 {name=M7
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 580 800 0 0 {name=l26 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 620 830 0 1 {name=l27 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 620 800 0 1 {name=l28 sig_type=std_logic lab=VPWR}
T {as for WBL} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M8
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l29 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l30 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l32 sig_type=std_logic lab=VGND}
T {as for WBL} 540 1150 0 0 0.2 0.2 {}
