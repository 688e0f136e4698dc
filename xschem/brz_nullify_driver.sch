v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=DEAD}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=NULLIFY}
C {devices/opin.sym} -300 80 0 1 {name=p3 lab=NL}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VGND}
T {Nullify line driver} -320 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1
W=0.65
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=DEAD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPWR}
T {0.65 hvt, off while DEAD is high} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=M2
W=0.65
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=NULLIFY}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VPWR}
T {0.65 hvt: NULLIFY fans out to 16, off with VDD across while NULLIFY is held high} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 1 {name=l9 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l10 sig_type=std_logic lab=NULLIFY}
C {devices/lab_pin.sym} 420 330 0 1 {name=l11 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 420 300 0 1 {name=l12 sig_type=std_logic lab=VGND}
T {0.84 stacked, NULLIFY on top} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 1 {name=l13 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 380 500 0 0 {name=l14 sig_type=std_logic lab=DEAD}
C {devices/lab_pin.sym} 420 530 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 500 0 1 {name=l16 sig_type=std_logic lab=VGND}
T {0.84 stacked, NULLIFY on top} 340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=M5
W=3.0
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=VPWR}
T {3.0 hvt, off in idle: the edge of least nullify energy} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M6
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
C {devices/lab_pin.sym} 920 270 0 1 {name=l21 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 880 300 0 0 {name=l22 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 920 330 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 300 0 1 {name=l24 sig_type=std_logic lab=VGND}
T {0.5: less crowbar and clear_n load, 0.32 ns at ss} 840 350 0 0 0.2 0.2 {}
