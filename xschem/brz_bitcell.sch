v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit cell: latch, write port, two LVT read stacks, discharge gate} 0 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -380 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -300 -350 0 0 {name=p2 lab=WBL}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=WBLB}
C {devices/ipin.sym} -300 -290 0 0 {name=p4 lab=RWL0}
C {devices/ipin.sym} -300 -260 0 0 {name=p5 lab=RWL1}
C {devices/iopin.sym} -300 -230 0 0 {name=p6 lab=RBL0}
C {devices/iopin.sym} -300 -200 0 0 {name=p7 lab=RBL1}
C {devices/ipin.sym} -300 -170 0 0 {name=p8 lab=NL}
C {devices/iopin.sym} -300 -140 0 0 {name=p9 lab=VPWR}
C {devices/iopin.sym} -300 -110 0 0 {name=p10 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPQ
W=0.42
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l12 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l14 sig_type=std_logic lab=VPWR}
T {L 0.5 keeps the pull-up weak, so
a minimum nfet pulls Q down at fs} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPQB
W=0.42
L=0.35
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l15 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l16 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l18 sig_type=std_logic lab=VPWR}
T {L 0.35 lifts QB sooner when NL pulls Q
down, so nullify fights MPQ for less time.
Shorter leaks in a stored 1} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MNQ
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
C {devices/lab_pin.sym} 120 -150 0 1 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l20 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l21 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l22 sig_type=std_logic lab=VGND}
T {minimum pull-down} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MNQB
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
C {devices/lab_pin.sym} 420 -150 0 1 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l24 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l25 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l26 sig_type=std_logic lab=VGND}
T {minimum pull-down} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MAQ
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
C {devices/lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 80 60 0 0 {name=l28 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 120 90 0 1 {name=l29 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 60 0 1 {name=l30 sig_type=std_logic lab=VGND}
T {minimum, writes easily
against the weak pull-up} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MAQB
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l31 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 380 60 0 0 {name=l32 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 420 90 0 1 {name=l33 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 60 0 1 {name=l34 sig_type=std_logic lab=VGND}
T {minimum, writes easily
against the weak pull-up} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MNL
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
C {devices/lab_pin.sym} 720 -150 0 1 {name=l35 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l36 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l37 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l38 sig_type=std_logic lab=VGND}
T {discharge gate, minimum size} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MR0U
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l39 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l40 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l41 sig_type=std_logic lab=STACK0}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l42 sig_type=std_logic lab=VGND}
T {W 0.42 is the least
LVT model width} 960 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=MR0L
W=0.42
L=0.18
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l43 sig_type=std_logic lab=STACK0}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l44 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l45 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l46 sig_type=std_logic lab=VGND}
T {L 0.18 lifts the stack node
of a stored 0, less leakage} 960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 0 {name=MR1U
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l47 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l48 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l49 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l50 sig_type=std_logic lab=VGND}
T {W 0.42 is the least
LVT model width} 1260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -120 0 0 {name=MR1L
W=0.42
L=0.18
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l51 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l52 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l53 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l54 sig_type=std_logic lab=VGND}
T {L 0.18 lifts the stack node
of a stored 0, less leakage} 1260 -70 0 0 0.2 0.2 {}
