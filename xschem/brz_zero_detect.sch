v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=WD_0}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=WD_1}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=WD_2}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=WD_3}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=WD_4}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=WD_5}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=WD_6}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=WD_7}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=WD_8}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=WD_9}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=WD_10}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=WD_11}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=WD_12}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=WD_13}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=WD_14}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=WD_15}
C {devices/ipin.sym} -300 480 0 0 {name=p17 lab=ZWS}
C {devices/opin.sym} -300 510 0 0 {name=p18 lab=ZERO}
C {devices/iopin.sym} -300 540 0 0 {name=p19 lab=VPWR}
C {devices/iopin.sym} -300 570 0 0 {name=p20 lab=VGND}
T {brz_zero_detect} -320 -80 0 0 0.4 0.4 {}
T {NOR2 of each bit pair} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0A
W=1.2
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WD_0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pair0_s}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPWR}
T {1.2 stacked: 1.75 um on each WD, beside its write driver} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP0B
W=1.2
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
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=pair0_s}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=WD_1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=pair0}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VPWR}
T {any off device in the pair cuts its leakage} -60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN0A
W=0.55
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
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=WD_0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=pair0}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VGND}
T {a 1 pulls the pair down alone, first stage of the release} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN0B
W=0.55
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
C {devices/lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=WD_1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=pair0}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VGND}
T {same} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP1A
W=1.2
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
C {devices/lab_pin.sym} 470 -30 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 430 0 0 0 {name=l18 sig_type=std_logic lab=WD_2}
C {devices/lab_pin.sym} 470 30 0 1 {name=l19 sig_type=std_logic lab=pair1_s}
C {devices/lab_pin.sym} 470 0 0 1 {name=l20 sig_type=std_logic lab=VPWR}
T {same} 390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 160 0 0 {name=MP1B
W=1.2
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
C {devices/lab_pin.sym} 470 130 0 1 {name=l21 sig_type=std_logic lab=pair1_s}
C {devices/lab_pin.sym} 430 160 0 0 {name=l22 sig_type=std_logic lab=WD_3}
C {devices/lab_pin.sym} 470 190 0 1 {name=l23 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 470 160 0 1 {name=l24 sig_type=std_logic lab=VPWR}
T {same} 390 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 320 0 0 {name=MN1A
W=0.55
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
C {devices/lab_pin.sym} 470 350 0 1 {name=l25 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 430 320 0 0 {name=l26 sig_type=std_logic lab=WD_2}
C {devices/lab_pin.sym} 470 290 0 1 {name=l27 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 470 320 0 1 {name=l28 sig_type=std_logic lab=VGND}
T {same} 390 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 480 0 0 {name=MN1B
W=0.55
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
C {devices/lab_pin.sym} 470 510 0 1 {name=l29 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 430 480 0 0 {name=l30 sig_type=std_logic lab=WD_3}
C {devices/lab_pin.sym} 470 450 0 1 {name=l31 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 470 480 0 1 {name=l32 sig_type=std_logic lab=VGND}
T {same} 390 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2A
W=1.2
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=WD_4}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=pair2_s}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=VPWR}
T {same} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=MP2B
W=1.2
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
C {devices/lab_pin.sym} 920 130 0 1 {name=l37 sig_type=std_logic lab=pair2_s}
C {devices/lab_pin.sym} 880 160 0 0 {name=l38 sig_type=std_logic lab=WD_5}
C {devices/lab_pin.sym} 920 190 0 1 {name=l39 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 920 160 0 1 {name=l40 sig_type=std_logic lab=VPWR}
T {same} 840 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MN2A
W=0.55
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
C {devices/lab_pin.sym} 920 350 0 1 {name=l41 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 880 320 0 0 {name=l42 sig_type=std_logic lab=WD_4}
C {devices/lab_pin.sym} 920 290 0 1 {name=l43 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 920 320 0 1 {name=l44 sig_type=std_logic lab=VGND}
T {same} 840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN2B
W=0.55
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
C {devices/lab_pin.sym} 920 510 0 1 {name=l45 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 880 480 0 0 {name=l46 sig_type=std_logic lab=WD_5}
C {devices/lab_pin.sym} 920 450 0 1 {name=l47 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 920 480 0 1 {name=l48 sig_type=std_logic lab=VGND}
T {same} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MP3A
W=1.2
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
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l49 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l50 sig_type=std_logic lab=WD_6}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l51 sig_type=std_logic lab=pair3_s}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l52 sig_type=std_logic lab=VPWR}
T {same} 1290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 160 0 0 {name=MP3B
W=1.2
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
C {devices/lab_pin.sym} 1370 130 0 1 {name=l53 sig_type=std_logic lab=pair3_s}
C {devices/lab_pin.sym} 1330 160 0 0 {name=l54 sig_type=std_logic lab=WD_7}
C {devices/lab_pin.sym} 1370 190 0 1 {name=l55 sig_type=std_logic lab=pair3}
C {devices/lab_pin.sym} 1370 160 0 1 {name=l56 sig_type=std_logic lab=VPWR}
T {same} 1290 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 320 0 0 {name=MN3A
W=0.55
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
C {devices/lab_pin.sym} 1370 350 0 1 {name=l57 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1330 320 0 0 {name=l58 sig_type=std_logic lab=WD_6}
C {devices/lab_pin.sym} 1370 290 0 1 {name=l59 sig_type=std_logic lab=pair3}
C {devices/lab_pin.sym} 1370 320 0 1 {name=l60 sig_type=std_logic lab=VGND}
T {same} 1290 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 480 0 0 {name=MN3B
W=0.55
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
C {devices/lab_pin.sym} 1370 510 0 1 {name=l61 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1330 480 0 0 {name=l62 sig_type=std_logic lab=WD_7}
C {devices/lab_pin.sym} 1370 450 0 1 {name=l63 sig_type=std_logic lab=pair3}
C {devices/lab_pin.sym} 1370 480 0 1 {name=l64 sig_type=std_logic lab=VGND}
T {same} 1290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP4A
W=1.2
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l65 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l66 sig_type=std_logic lab=WD_8}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l67 sig_type=std_logic lab=pair4_s}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l68 sig_type=std_logic lab=VPWR}
T {same} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MP4B
W=1.2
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
C {devices/lab_pin.sym} 1820 130 0 1 {name=l69 sig_type=std_logic lab=pair4_s}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l70 sig_type=std_logic lab=WD_9}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l71 sig_type=std_logic lab=pair4}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l72 sig_type=std_logic lab=VPWR}
T {same} 1740 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MN4A
W=0.55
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
C {devices/lab_pin.sym} 1820 350 0 1 {name=l73 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l74 sig_type=std_logic lab=WD_8}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l75 sig_type=std_logic lab=pair4}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l76 sig_type=std_logic lab=VGND}
T {same} 1740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MN4B
W=0.55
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
C {devices/lab_pin.sym} 1820 510 0 1 {name=l77 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l78 sig_type=std_logic lab=WD_9}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l79 sig_type=std_logic lab=pair4}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l80 sig_type=std_logic lab=VGND}
T {same} 1740 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MP5A
W=1.2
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
C {devices/lab_pin.sym} 2270 -30 0 1 {name=l81 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l82 sig_type=std_logic lab=WD_10}
C {devices/lab_pin.sym} 2270 30 0 1 {name=l83 sig_type=std_logic lab=pair5_s}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l84 sig_type=std_logic lab=VPWR}
T {same} 2190 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 160 0 0 {name=MP5B
W=1.2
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
C {devices/lab_pin.sym} 2270 130 0 1 {name=l85 sig_type=std_logic lab=pair5_s}
C {devices/lab_pin.sym} 2230 160 0 0 {name=l86 sig_type=std_logic lab=WD_11}
C {devices/lab_pin.sym} 2270 190 0 1 {name=l87 sig_type=std_logic lab=pair5}
C {devices/lab_pin.sym} 2270 160 0 1 {name=l88 sig_type=std_logic lab=VPWR}
T {same} 2190 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 320 0 0 {name=MN5A
W=0.55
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
C {devices/lab_pin.sym} 2270 350 0 1 {name=l89 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2230 320 0 0 {name=l90 sig_type=std_logic lab=WD_10}
C {devices/lab_pin.sym} 2270 290 0 1 {name=l91 sig_type=std_logic lab=pair5}
C {devices/lab_pin.sym} 2270 320 0 1 {name=l92 sig_type=std_logic lab=VGND}
T {same} 2190 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 480 0 0 {name=MN5B
W=0.55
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
C {devices/lab_pin.sym} 2270 510 0 1 {name=l93 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2230 480 0 0 {name=l94 sig_type=std_logic lab=WD_11}
C {devices/lab_pin.sym} 2270 450 0 1 {name=l95 sig_type=std_logic lab=pair5}
C {devices/lab_pin.sym} 2270 480 0 1 {name=l96 sig_type=std_logic lab=VGND}
T {same} 2190 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MP6A
W=1.2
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l97 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l98 sig_type=std_logic lab=WD_12}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l99 sig_type=std_logic lab=pair6_s}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l100 sig_type=std_logic lab=VPWR}
T {same} 2640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 160 0 0 {name=MP6B
W=1.2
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
C {devices/lab_pin.sym} 2720 130 0 1 {name=l101 sig_type=std_logic lab=pair6_s}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l102 sig_type=std_logic lab=WD_13}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l103 sig_type=std_logic lab=pair6}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l104 sig_type=std_logic lab=VPWR}
T {same} 2640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 320 0 0 {name=MN6A
W=0.55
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
C {devices/lab_pin.sym} 2720 350 0 1 {name=l105 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l106 sig_type=std_logic lab=WD_12}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l107 sig_type=std_logic lab=pair6}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l108 sig_type=std_logic lab=VGND}
T {same} 2640 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=MN6B
W=0.55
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
C {devices/lab_pin.sym} 2720 510 0 1 {name=l109 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l110 sig_type=std_logic lab=WD_13}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l111 sig_type=std_logic lab=pair6}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l112 sig_type=std_logic lab=VGND}
T {same} 2640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 0 0 0 {name=MP7A
W=1.2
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
C {devices/lab_pin.sym} 3170 -30 0 1 {name=l113 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l114 sig_type=std_logic lab=WD_14}
C {devices/lab_pin.sym} 3170 30 0 1 {name=l115 sig_type=std_logic lab=pair7_s}
C {devices/lab_pin.sym} 3170 0 0 1 {name=l116 sig_type=std_logic lab=VPWR}
T {same} 3090 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 160 0 0 {name=MP7B
W=1.2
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
C {devices/lab_pin.sym} 3170 130 0 1 {name=l117 sig_type=std_logic lab=pair7_s}
C {devices/lab_pin.sym} 3130 160 0 0 {name=l118 sig_type=std_logic lab=WD_15}
C {devices/lab_pin.sym} 3170 190 0 1 {name=l119 sig_type=std_logic lab=pair7}
C {devices/lab_pin.sym} 3170 160 0 1 {name=l120 sig_type=std_logic lab=VPWR}
T {same} 3090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 320 0 0 {name=MN7A
W=0.55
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
C {devices/lab_pin.sym} 3170 350 0 1 {name=l121 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 320 0 0 {name=l122 sig_type=std_logic lab=WD_14}
C {devices/lab_pin.sym} 3170 290 0 1 {name=l123 sig_type=std_logic lab=pair7}
C {devices/lab_pin.sym} 3170 320 0 1 {name=l124 sig_type=std_logic lab=VGND}
T {same} 3090 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 480 0 0 {name=MN7B
W=0.55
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
C {devices/lab_pin.sym} 3170 510 0 1 {name=l125 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 480 0 0 {name=l126 sig_type=std_logic lab=WD_15}
C {devices/lab_pin.sym} 3170 450 0 1 {name=l127 sig_type=std_logic lab=pair7}
C {devices/lab_pin.sym} 3170 480 0 1 {name=l128 sig_type=std_logic lab=VGND}
T {same} 3090 530 0 0 0.2 0.2 {}
T {NAND2 of each pair of pairs} -40 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MPN0A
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 sig_type=std_logic lab=pair0}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 sig_type=std_logic lab=nibble0_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 sig_type=std_logic lab=VPWR}
T {hvt 2.0, off for a zero word: the release rises through one} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 960 0 0 {name=MPN0B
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
C {devices/lab_pin.sym} 20 930 0 1 {name=l133 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 960 0 0 {name=l134 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l135 sig_type=std_logic lab=nibble0_n}
C {devices/lab_pin.sym} 20 960 0 1 {name=l136 sig_type=std_logic lab=VPWR}
T {same} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNN0A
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
C {devices/lab_pin.sym} 20 1150 0 1 {name=l137 sig_type=std_logic lab=nibble0_s}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l138 sig_type=std_logic lab=pair0}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l139 sig_type=std_logic lab=nibble0_n}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l140 sig_type=std_logic lab=VGND}
T {1.0 stacked: 4 um of NOR2 input} -60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNN0B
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
C {devices/lab_pin.sym} 20 1310 0 1 {name=l141 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l142 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l143 sig_type=std_logic lab=nibble0_s}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l144 sig_type=std_logic lab=VGND}
T {same stack} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 800 0 0 {name=MPN1A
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
C {devices/lab_pin.sym} 470 770 0 1 {name=l145 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 430 800 0 0 {name=l146 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 470 830 0 1 {name=l147 sig_type=std_logic lab=nibble1_n}
C {devices/lab_pin.sym} 470 800 0 1 {name=l148 sig_type=std_logic lab=VPWR}
T {same} 390 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 960 0 0 {name=MPN1B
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
C {devices/lab_pin.sym} 470 930 0 1 {name=l149 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 430 960 0 0 {name=l150 sig_type=std_logic lab=pair3}
C {devices/lab_pin.sym} 470 990 0 1 {name=l151 sig_type=std_logic lab=nibble1_n}
C {devices/lab_pin.sym} 470 960 0 1 {name=l152 sig_type=std_logic lab=VPWR}
T {same} 390 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1120 0 0 {name=MNN1A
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
C {devices/lab_pin.sym} 470 1150 0 1 {name=l153 sig_type=std_logic lab=nibble1_s}
C {devices/lab_pin.sym} 430 1120 0 0 {name=l154 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 470 1090 0 1 {name=l155 sig_type=std_logic lab=nibble1_n}
C {devices/lab_pin.sym} 470 1120 0 1 {name=l156 sig_type=std_logic lab=VGND}
T {same} 390 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1280 0 0 {name=MNN1B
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
C {devices/lab_pin.sym} 470 1310 0 1 {name=l157 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 430 1280 0 0 {name=l158 sig_type=std_logic lab=pair3}
C {devices/lab_pin.sym} 470 1250 0 1 {name=l159 sig_type=std_logic lab=nibble1_s}
C {devices/lab_pin.sym} 470 1280 0 1 {name=l160 sig_type=std_logic lab=VGND}
T {same stack} 390 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 800 0 0 {name=MPN2A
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
C {devices/lab_pin.sym} 920 770 0 1 {name=l161 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 800 0 0 {name=l162 sig_type=std_logic lab=pair4}
C {devices/lab_pin.sym} 920 830 0 1 {name=l163 sig_type=std_logic lab=nibble2_n}
C {devices/lab_pin.sym} 920 800 0 1 {name=l164 sig_type=std_logic lab=VPWR}
T {same} 840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 960 0 0 {name=MPN2B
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
C {devices/lab_pin.sym} 920 930 0 1 {name=l165 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 960 0 0 {name=l166 sig_type=std_logic lab=pair5}
C {devices/lab_pin.sym} 920 990 0 1 {name=l167 sig_type=std_logic lab=nibble2_n}
C {devices/lab_pin.sym} 920 960 0 1 {name=l168 sig_type=std_logic lab=VPWR}
T {same} 840 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1120 0 0 {name=MNN2A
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
C {devices/lab_pin.sym} 920 1150 0 1 {name=l169 sig_type=std_logic lab=nibble2_s}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l170 sig_type=std_logic lab=pair4}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l171 sig_type=std_logic lab=nibble2_n}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l172 sig_type=std_logic lab=VGND}
T {same} 840 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MNN2B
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
C {devices/lab_pin.sym} 920 1310 0 1 {name=l173 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l174 sig_type=std_logic lab=pair5}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l175 sig_type=std_logic lab=nibble2_s}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l176 sig_type=std_logic lab=VGND}
T {same stack} 840 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 800 0 0 {name=MPN3A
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
C {devices/lab_pin.sym} 1370 770 0 1 {name=l177 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l178 sig_type=std_logic lab=pair6}
C {devices/lab_pin.sym} 1370 830 0 1 {name=l179 sig_type=std_logic lab=nibble3_n}
C {devices/lab_pin.sym} 1370 800 0 1 {name=l180 sig_type=std_logic lab=VPWR}
T {same} 1290 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 960 0 0 {name=MPN3B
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
C {devices/lab_pin.sym} 1370 930 0 1 {name=l181 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1330 960 0 0 {name=l182 sig_type=std_logic lab=pair7}
C {devices/lab_pin.sym} 1370 990 0 1 {name=l183 sig_type=std_logic lab=nibble3_n}
C {devices/lab_pin.sym} 1370 960 0 1 {name=l184 sig_type=std_logic lab=VPWR}
T {same} 1290 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1120 0 0 {name=MNN3A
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
C {devices/lab_pin.sym} 1370 1150 0 1 {name=l185 sig_type=std_logic lab=nibble3_s}
C {devices/lab_pin.sym} 1330 1120 0 0 {name=l186 sig_type=std_logic lab=pair6}
C {devices/lab_pin.sym} 1370 1090 0 1 {name=l187 sig_type=std_logic lab=nibble3_n}
C {devices/lab_pin.sym} 1370 1120 0 1 {name=l188 sig_type=std_logic lab=VGND}
T {same} 1290 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1280 0 0 {name=MNN3B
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
C {devices/lab_pin.sym} 1370 1310 0 1 {name=l189 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1330 1280 0 0 {name=l190 sig_type=std_logic lab=pair7}
C {devices/lab_pin.sym} 1370 1250 0 1 {name=l191 sig_type=std_logic lab=nibble3_s}
C {devices/lab_pin.sym} 1370 1280 0 1 {name=l192 sig_type=std_logic lab=VGND}
T {same stack} 1290 1330 0 0 0.2 0.2 {}
T {NOR2 of each pair of nibbles} -40 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1600 0 0 {name=MPB0A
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
C {devices/lab_pin.sym} 20 1570 0 1 {name=l193 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 sig_type=std_logic lab=nibble0_n}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l195 sig_type=std_logic lab=byte0_s}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l196 sig_type=std_logic lab=VPWR}
T {hvt 3.0 stacked: 6.5 um of NAND3 input} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1760 0 0 {name=MPB0B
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
C {devices/lab_pin.sym} 20 1730 0 1 {name=l197 sig_type=std_logic lab=byte0_s}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l198 sig_type=std_logic lab=nibble1_n}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l199 sig_type=std_logic lab=byte0}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l200 sig_type=std_logic lab=VPWR}
T {same stack} -60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNB0A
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
C {devices/lab_pin.sym} 20 1950 0 1 {name=l201 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l202 sig_type=std_logic lab=nibble0_n}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l203 sig_type=std_logic lab=byte0}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l204 sig_type=std_logic lab=VGND}
T {1.0, releases on the first 1} -60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNB0B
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
C {devices/lab_pin.sym} 20 2110 0 1 {name=l205 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l206 sig_type=std_logic lab=nibble1_n}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l207 sig_type=std_logic lab=byte0}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l208 sig_type=std_logic lab=VGND}
T {same} -60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 1600 0 0 {name=MPB1A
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
C {devices/lab_pin.sym} 470 1570 0 1 {name=l209 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 430 1600 0 0 {name=l210 sig_type=std_logic lab=nibble2_n}
C {devices/lab_pin.sym} 470 1630 0 1 {name=l211 sig_type=std_logic lab=byte1_s}
C {devices/lab_pin.sym} 470 1600 0 1 {name=l212 sig_type=std_logic lab=VPWR}
T {same} 390 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 1760 0 0 {name=MPB1B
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
C {devices/lab_pin.sym} 470 1730 0 1 {name=l213 sig_type=std_logic lab=byte1_s}
C {devices/lab_pin.sym} 430 1760 0 0 {name=l214 sig_type=std_logic lab=nibble3_n}
C {devices/lab_pin.sym} 470 1790 0 1 {name=l215 sig_type=std_logic lab=byte1}
C {devices/lab_pin.sym} 470 1760 0 1 {name=l216 sig_type=std_logic lab=VPWR}
T {same} 390 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1920 0 0 {name=MNB1A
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
C {devices/lab_pin.sym} 470 1950 0 1 {name=l217 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 430 1920 0 0 {name=l218 sig_type=std_logic lab=nibble2_n}
C {devices/lab_pin.sym} 470 1890 0 1 {name=l219 sig_type=std_logic lab=byte1}
C {devices/lab_pin.sym} 470 1920 0 1 {name=l220 sig_type=std_logic lab=VGND}
T {same} 390 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 2080 0 0 {name=MNB1B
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
C {devices/lab_pin.sym} 470 2110 0 1 {name=l221 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 430 2080 0 0 {name=l222 sig_type=std_logic lab=nibble3_n}
C {devices/lab_pin.sym} 470 2050 0 1 {name=l223 sig_type=std_logic lab=byte1}
C {devices/lab_pin.sym} 470 2080 0 1 {name=l224 sig_type=std_logic lab=VGND}
T {same} 390 2130 0 0 0.2 0.2 {}
T {NAND3 of both bytes and ZWS} 860 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1600 0 0 {name=MPW0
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
C {devices/lab_pin.sym} 920 1570 0 1 {name=l225 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l226 sig_type=std_logic lab=byte0}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l227 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l228 sig_type=std_logic lab=VPWR}
T {hvt 3.5, off while a zero write is held off} 840 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1760 0 0 {name=MPW1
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
C {devices/lab_pin.sym} 920 1730 0 1 {name=l229 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 1760 0 0 {name=l230 sig_type=std_logic lab=byte1}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l231 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 920 1760 0 1 {name=l232 sig_type=std_logic lab=VPWR}
T {same} 840 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1920 0 0 {name=MPW2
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
C {devices/lab_pin.sym} 920 1890 0 1 {name=l233 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l234 sig_type=std_logic lab=ZWS}
C {devices/lab_pin.sym} 920 1950 0 1 {name=l235 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 920 1920 0 1 {name=l236 sig_type=std_logic lab=VPWR}
T {same} 840 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=MNW0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l237 sig_type=std_logic lab=zero_s0}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l238 sig_type=std_logic lab=byte0}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l239 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l240 sig_type=std_logic lab=VGND}
T {3.0 stacked: into the 9 um driver} 840 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2240 0 0 {name=MNW1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l241 sig_type=std_logic lab=zero_s1}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l242 sig_type=std_logic lab=byte1}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l243 sig_type=std_logic lab=zero_s0}
C {devices/lab_pin.sym} 920 2240 0 1 {name=l244 sig_type=std_logic lab=VGND}
T {same stack} 840 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MNW2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l245 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l246 sig_type=std_logic lab=ZWS}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l247 sig_type=std_logic lab=zero_s1}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l248 sig_type=std_logic lab=VGND}
T {ZWS is latched with the data, at the bottom} 840 2450 0 0 0.2 0.2 {}
T {ZERO driver} 1310 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 1600 0 0 {name=MPD
W=6.0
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
C {devices/lab_pin.sym} 1370 1570 0 1 {name=l249 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1330 1600 0 0 {name=l250 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 1370 1630 0 1 {name=l251 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 1370 1600 0 1 {name=l252 sig_type=std_logic lab=VPWR}
T {hvt, off in idle with ZWS low: 9 um of WR_EN gate and 10 fF} 1290 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1760 0 0 {name=MND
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 1790 0 1 {name=l253 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1330 1760 0 0 {name=l254 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 1370 1730 0 1 {name=l255 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 1370 1760 0 1 {name=l256 sig_type=std_logic lab=VGND}
T {3.0: releases WR_EN before en_n falls at ss} 1290 1810 0 0 0.2 0.2 {}
