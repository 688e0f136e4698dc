v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -300 120 0 1 {name=p4 lab=WL}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VPWR}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VGND}
T {Wordline driver} -320 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPWR}
T {0.65: off the timed path} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VPWR}
T {0.65: off the timed path} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VPWR}
T {0.65: EN fall to WL fall 0.29 ns at ss} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M4
W=1.0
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
C {devices/lab_pin.sym} 820 270 0 1 {name=l13 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 330 0 1 {name=l15 sig_type=std_logic lab=stack_upper}
C {devices/lab_pin.sym} 820 300 0 1 {name=l16 sig_type=std_logic lab=VGND}
T {1.0, top of the stack: EN rise to WL rise 0.23 ns at ss} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M5
W=1.0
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
C {devices/lab_pin.sym} 820 470 0 1 {name=l17 sig_type=std_logic lab=stack_upper}
C {devices/lab_pin.sym} 780 500 0 0 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 530 0 1 {name=l19 sig_type=std_logic lab=stack_lower}
C {devices/lab_pin.sym} 820 500 0 1 {name=l20 sig_type=std_logic lab=VGND}
T {1.0: same as the EN device} 740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M6
W=1.0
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
C {devices/lab_pin.sym} 820 670 0 1 {name=l21 sig_type=std_logic lab=stack_lower}
C {devices/lab_pin.sym} 780 700 0 0 {name=l22 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 820 730 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 700 0 1 {name=l24 sig_type=std_logic lab=VGND}
T {1.0: same as the EN device} 740 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=M7
W=3.5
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l26 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l27 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l28 sig_type=std_logic lab=VPWR}
T {3.5 hvt, off in idle: about 40 fF of row} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l29 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l30 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l32 sig_type=std_logic lab=VGND}
T {2.0: same load, 0.08 ns edge at ss} 1240 350 0 0 0.2 0.2 {}
