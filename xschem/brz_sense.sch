v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read sense: precharge, keeper, clamp, skewed inverter, output driver} 0 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -300 -350 0 0 {name=p2 lab=PRE_N}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=CLAMP}
C {devices/opin.sym} -300 -290 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -300 -260 0 0 {name=p5 lab=VPRE}
C {devices/iopin.sym} -300 -230 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} -300 -200 0 0 {name=p7 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -300 0 0 {name=MPRE
W=1.0
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l8 sig_type=std_logic lab=VPRE}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l9 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l10 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l11 sig_type=std_logic lab=VPWR}
T {W 1.0 hvt restores a read bitline
within the low phase, off in power-down} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -300 0 0 {name=MKEEP
W=0.42
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l12 sig_type=std_logic lab=VPRE}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l13 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l14 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l15 sig_type=std_logic lab=VPWR}
T {L 0.5 keeps it weak, so one
stack wins at ss and fs cold, hvt beside MPRE} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MCLAMP
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l16 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l17 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l18 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l19 sig_type=std_logic lab=VGND}
T {minimum, holds RBL low
only in power-down} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -300 0 0 {name=MSENSEP
W=1.0
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l21 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l22 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l23 sig_type=std_logic lab=VPWR}
T {p/n 1.0/0.42, hvt: off in idle} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MSENSEN
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l24 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l25 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l27 sig_type=std_logic lab=VGND}
T {minimum, with MSENSEP} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -300 0 0 {name=MDRIVEP1
W=0.84
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l28 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l29 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l30 sig_type=std_logic lab=DOUT_N}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l31 sig_type=std_logic lab=VPWR}
T {twice the nfet, hvt beside MSENSEP} 960 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MDRIVEN1
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l32 sig_type=std_logic lab=DOUT_N}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l33 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l34 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l35 sig_type=std_logic lab=VGND}
T {small, loads SN lightly} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=MDRIVEP2
W=1.26
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l36 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l37 sig_type=std_logic lab=DOUT_N}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l38 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l39 sig_type=std_logic lab=VPWR}
T {drives the RDATA latch
and 10 fF of wire, hvt: off in idle} 1260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MDRIVEN2
W=0.64
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l40 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l41 sig_type=std_logic lab=DOUT_N}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l42 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l43 sig_type=std_logic lab=VGND}
T {half of MDRIVEP2} 1260 -10 0 0 0.2 0.2 {}
