v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=A1}
C {devices/opin.sym} -300 80 0 1 {name=p3 lab=P0}
C {devices/opin.sym} -300 120 0 1 {name=p4 lab=P1}
C {devices/opin.sym} -300 160 0 1 {name=p5 lab=P2}
C {devices/opin.sym} -300 200 0 1 {name=p6 lab=P3}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VPWR}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VGND}
T {2-to-4 predecoder} -320 -150 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPWR}
T {0.84 hvt, off in idle when A0 is high} -60 50 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=VGND}
T {0.42: light load on the latch} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 800 0 0 {name=l10 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l11 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 20 800 0 1 {name=l12 sig_type=std_logic lab=VPWR}
T {0.84 hvt, off in idle when A1 is high} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M4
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l13 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l14 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l16 sig_type=std_logic lab=VGND}
T {0.42: light load on the latch} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 sig_type=std_logic lab=P0_N}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 sig_type=std_logic lab=VPWR}
T {0.65 hvt, off in idle on the selected output} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=P0_N}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=VPWR}
T {0.65 hvt, as M5} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M7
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
C {devices/lab_pin.sym} 920 270 0 1 {name=l25 sig_type=std_logic lab=P0_N}
C {devices/lab_pin.sym} 880 300 0 0 {name=l26 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 920 330 0 1 {name=l27 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 920 300 0 1 {name=l28 sig_type=std_logic lab=VGND}
T {0.84 stacked: settles in the low phase} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M8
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
C {devices/lab_pin.sym} 920 470 0 1 {name=l29 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 880 500 0 0 {name=l30 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 920 530 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 500 0 1 {name=l32 sig_type=std_logic lab=VGND}
T {0.84 stacked: settles in the low phase} 840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=M9
W=1.68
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=P0_N}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l35 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 sig_type=std_logic lab=VPWR}
T {1.68 hvt, off in idle on three outputs: four NAND3 inputs and 15 fF} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M10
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
C {devices/lab_pin.sym} 1420 270 0 1 {name=l37 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l38 sig_type=std_logic lab=P0_N}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l40 sig_type=std_logic lab=VGND}
T {0.84: four NAND3 inputs and 15 fF} 1340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 0 0 0 {name=M11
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
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l41 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l42 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l43 sig_type=std_logic lab=P1_N}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l44 sig_type=std_logic lab=VPWR}
T {as for P0} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 0 0 0 {name=M12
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
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l45 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l46 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l47 sig_type=std_logic lab=P1_N}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l48 sig_type=std_logic lab=VPWR}
T {as for P0} 2240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M13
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
C {devices/lab_pin.sym} 2320 270 0 1 {name=l49 sig_type=std_logic lab=P1_N}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l50 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l51 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l52 sig_type=std_logic lab=VGND}
T {as for P0} 2240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=M14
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
C {devices/lab_pin.sym} 2320 470 0 1 {name=l53 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l54 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l56 sig_type=std_logic lab=VGND}
T {as for P0} 2240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 0 0 0 {name=M15
W=1.68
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
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l57 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l58 sig_type=std_logic lab=P1_N}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l59 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l60 sig_type=std_logic lab=VPWR}
T {as for P0} 2740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M16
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
C {devices/lab_pin.sym} 2820 270 0 1 {name=l61 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 sig_type=std_logic lab=P1_N}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l64 sig_type=std_logic lab=VGND}
T {as for P0} 2740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 800 0 0 {name=M17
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
C {devices/lab_pin.sym} 520 770 0 1 {name=l65 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 480 800 0 0 {name=l66 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 520 830 0 1 {name=l67 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 520 800 0 1 {name=l68 sig_type=std_logic lab=VPWR}
T {as for P0} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 800 0 0 {name=M18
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
C {devices/lab_pin.sym} 920 770 0 1 {name=l69 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 800 0 0 {name=l70 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 920 830 0 1 {name=l71 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 920 800 0 1 {name=l72 sig_type=std_logic lab=VPWR}
T {as for P0} 840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M19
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
C {devices/lab_pin.sym} 920 1070 0 1 {name=l73 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l74 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l75 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l76 sig_type=std_logic lab=VGND}
T {as for P0} 840 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M20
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
C {devices/lab_pin.sym} 920 1270 0 1 {name=l77 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l78 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l79 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l80 sig_type=std_logic lab=VGND}
T {as for P0} 840 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 800 0 0 {name=M21
W=1.68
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
C {devices/lab_pin.sym} 1420 770 0 1 {name=l81 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l82 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l83 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l84 sig_type=std_logic lab=VPWR}
T {as for P0} 1340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=M22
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
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l85 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l86 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l88 sig_type=std_logic lab=VGND}
T {as for P0} 1340 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 800 0 0 {name=M23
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
C {devices/lab_pin.sym} 1920 770 0 1 {name=l89 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l90 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l91 sig_type=std_logic lab=P3_N}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l92 sig_type=std_logic lab=VPWR}
T {as for P0} 1840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 800 0 0 {name=M24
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
C {devices/lab_pin.sym} 2320 770 0 1 {name=l93 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l94 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l95 sig_type=std_logic lab=P3_N}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l96 sig_type=std_logic lab=VPWR}
T {as for P0} 2240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=M25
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
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l97 sig_type=std_logic lab=P3_N}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l98 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l99 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l100 sig_type=std_logic lab=VGND}
T {as for P0} 2240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=M26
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
C {devices/lab_pin.sym} 2320 1270 0 1 {name=l101 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l102 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 2320 1330 0 1 {name=l103 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2320 1300 0 1 {name=l104 sig_type=std_logic lab=VGND}
T {as for P0} 2240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 800 0 0 {name=M27
W=1.68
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
C {devices/lab_pin.sym} 2820 770 0 1 {name=l105 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l106 sig_type=std_logic lab=P3_N}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l107 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l108 sig_type=std_logic lab=VPWR}
T {as for P0} 2740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=M28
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
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l109 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l110 sig_type=std_logic lab=P3_N}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l111 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l112 sig_type=std_logic lab=VGND}
T {as for P0} 2740 1150 0 0 0.2 0.2 {}
