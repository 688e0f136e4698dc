v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=PRE_EN}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=WL_EN}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=WE}
C {devices/ipin.sym} -300 105 0 0 {name=p13 lab=ZERO}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=CLAMP_IN}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=PRE_N}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=RD_EN}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=WR_EN}
C {devices/opin.sym} -300 240 0 0 {name=p9 lab=CLAMP}
C {devices/opin.sym} -300 270 0 0 {name=p10 lab=OPEN}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=VPWR}
C {devices/iopin.sym} -300 330 0 0 {name=p12 lab=VGND}
T {brz_clock} -320 -80 0 0 0.4 0.4 {}
T {precharge gate} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPWR}
T {rises at the falling edge, not timed} 70 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MCKN
W=2.5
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
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VGND}
T {starts the precharge-off path, 6 um pfet and 5 um nfet load} 70 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MRBP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=repl_done}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VPWR}
T {balanced, trips near VDD/2 of the far wordline} 70 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MRBN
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=repl_done}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 640 0 0 {name=MPNP1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=PRE_EN}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VPWR}
T {power-down entry, hvt: off in idle} 70 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MPNP2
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VPWR}
T {32 precharge gates and 60 fF, on the read path, hvt: off in idle} 70 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 960 0 0 {name=MPNP3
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=repl_done}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VPWR}
T {never the first to rise, hvt: off in idle} 70 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MPNN1
W=5.0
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
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=PRE_EN}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=pre_s1}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=VGND}
T {PRE_EN on top for a fast wake-up} 70 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MPNN2
W=5.0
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
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 sig_type=std_logic lab=pre_s1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 sig_type=std_logic lab=pre_s2}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=VGND}
T {stack of three into 32 precharge gates} 70 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MPNN3
W=5.0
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
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 sig_type=std_logic lab=pre_s2}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=repl_done}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 sig_type=std_logic lab=VGND}
T {wordline enable} 410 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MENP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l41 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 430 0 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 470 30 0 1 {name=l43 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 470 0 0 1 {name=l44 sig_type=std_logic lab=VPWR}
T {closes the wordlines at the falling edge} 520 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 160 0 0 {name=MENP2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 470 130 0 1 {name=l45 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 430 160 0 0 {name=l46 sig_type=std_logic lab=WL_EN}
C {devices/lab_pin.sym} 470 190 0 1 {name=l47 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 470 160 0 1 {name=l48 sig_type=std_logic lab=VPWR}
T {power-down entry, hvt: off in idle} 520 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 320 0 0 {name=MENP3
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 470 290 0 1 {name=l49 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 430 320 0 0 {name=l50 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 470 350 0 1 {name=l51 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 470 320 0 1 {name=l52 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 450 480 0 0 {name=MENN1
W=2.5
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
C {devices/lab_pin.sym} 470 450 0 1 {name=l53 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 430 480 0 0 {name=l54 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 470 510 0 1 {name=l55 sig_type=std_logic lab=en_s1}
C {devices/lab_pin.sym} 470 480 0 1 {name=l56 sig_type=std_logic lab=VGND}
T {PRE_N arrives last, top of the stack} 520 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 640 0 0 {name=MENN2
W=2.5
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
C {devices/lab_pin.sym} 470 610 0 1 {name=l57 sig_type=std_logic lab=en_s1}
C {devices/lab_pin.sym} 430 640 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 470 670 0 1 {name=l59 sig_type=std_logic lab=en_s2}
C {devices/lab_pin.sym} 470 640 0 1 {name=l60 sig_type=std_logic lab=VGND}
T {stack of three into 24 um of driver gates} 520 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 800 0 0 {name=MENN3
W=2.5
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
C {devices/lab_pin.sym} 470 770 0 1 {name=l61 sig_type=std_logic lab=en_s2}
C {devices/lab_pin.sym} 430 800 0 0 {name=l62 sig_type=std_logic lab=WL_EN}
C {devices/lab_pin.sym} 470 830 0 1 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 470 800 0 1 {name=l64 sig_type=std_logic lab=VGND}
T {read enable driver} 860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=MRDP
W=10.0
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l65 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 0 0 0 {name=l66 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l67 sig_type=std_logic lab=RD_EN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l68 sig_type=std_logic lab=VPWR}
T {32 driver EN inputs, the replica and 60 fF, hvt: off in idle} 970 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MRDN
W=4.0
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
C {devices/lab_pin.sym} 920 130 0 1 {name=l69 sig_type=std_logic lab=RD_EN}
C {devices/lab_pin.sym} 880 160 0 0 {name=l70 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 920 190 0 1 {name=l71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 160 0 1 {name=l72 sig_type=std_logic lab=VGND}
T {falls no later than WR_EN} 970 115 0 0 0.2 0.2 {}
T {write enable} 1310 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MWEP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l73 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l74 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l75 sig_type=std_logic lab=we_n}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l76 sig_type=std_logic lab=VPWR}
T {one kit latch output, one gate load} 1420 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 160 0 0 {name=MWEN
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
C {devices/lab_pin.sym} 1370 130 0 1 {name=l77 sig_type=std_logic lab=we_n}
C {devices/lab_pin.sym} 1330 160 0 0 {name=l78 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1370 190 0 1 {name=l79 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1370 160 0 1 {name=l80 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1350 320 0 0 {name=MWRP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 290 0 1 {name=l81 sig_type=std_logic lab=wr_t}
C {devices/lab_pin.sym} 1330 320 0 0 {name=l82 sig_type=std_logic lab=we_n}
C {devices/lab_pin.sym} 1370 350 0 1 {name=l83 sig_type=std_logic lab=wr_s}
C {devices/lab_pin.sym} 1370 320 0 1 {name=l84 sig_type=std_logic lab=VPWR}
T {16 driver EN inputs and 40 fF, stack of three} 1420 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 480 0 0 {name=MWRP2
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
C {devices/lab_pin.sym} 1370 450 0 1 {name=l85 sig_type=std_logic lab=wr_s}
C {devices/lab_pin.sym} 1330 480 0 0 {name=l86 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1370 510 0 1 {name=l87 sig_type=std_logic lab=WR_EN}
C {devices/lab_pin.sym} 1370 480 0 1 {name=l88 sig_type=std_logic lab=VPWR}
T {write has the whole high phase, hvt: off in idle} 1420 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 640 0 0 {name=MWRN1
W=4.0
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
C {devices/lab_pin.sym} 1370 610 0 1 {name=l89 sig_type=std_logic lab=WR_EN}
C {devices/lab_pin.sym} 1330 640 0 0 {name=l90 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1370 670 0 1 {name=l91 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1370 640 0 1 {name=l92 sig_type=std_logic lab=VGND}
T {WR_EN falls with RD_EN, never after the replica} 1420 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 800 0 0 {name=MWRN2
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
C {devices/lab_pin.sym} 1370 770 0 1 {name=l93 sig_type=std_logic lab=WR_EN}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l94 sig_type=std_logic lab=we_n}
C {devices/lab_pin.sym} 1370 830 0 1 {name=l95 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1370 800 0 1 {name=l96 sig_type=std_logic lab=VGND}
T {WE is stable while RD_EN is high} 1420 755 0 0 0.2 0.2 {}
T {replica wordline driver} 1760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=MRPP1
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l97 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l98 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l99 sig_type=std_logic lab=repl_n}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l100 sig_type=std_logic lab=VPWR}
T {copy of brz_wordline_driver, select inputs tied high, their always-off pfets hvt} 1870 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 160 0 0 {name=MRPP2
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
C {devices/lab_pin.sym} 1820 130 0 1 {name=l101 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l102 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l103 sig_type=std_logic lab=repl_n}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l104 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1800 320 0 0 {name=MRPP3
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
C {devices/lab_pin.sym} 1820 290 0 1 {name=l105 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l106 sig_type=std_logic lab=RD_EN}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l107 sig_type=std_logic lab=repl_n}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l108 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MRPN1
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
C {devices/lab_pin.sym} 1820 450 0 1 {name=l109 sig_type=std_logic lab=repl_n}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l110 sig_type=std_logic lab=RD_EN}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l111 sig_type=std_logic lab=repl_s1}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l112 sig_type=std_logic lab=VGND}
T {EN on top, as in the wordline driver} 1870 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MRPN2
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
C {devices/lab_pin.sym} 1820 610 0 1 {name=l113 sig_type=std_logic lab=repl_s1}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l114 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l115 sig_type=std_logic lab=repl_s2}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l116 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MRPN3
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
C {devices/lab_pin.sym} 1820 770 0 1 {name=l117 sig_type=std_logic lab=repl_s2}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l118 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l119 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l120 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 960 0 0 {name=MRPDP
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
C {devices/lab_pin.sym} 1820 930 0 1 {name=l121 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l122 sig_type=std_logic lab=repl_n}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l123 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l124 sig_type=std_logic lab=VPWR}
T {same driver as a wordline, hvt as it is} 1870 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MRPDN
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
C {devices/lab_pin.sym} 1820 1090 0 1 {name=l125 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l126 sig_type=std_logic lab=repl_n}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l127 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=l128 sig_type=std_logic lab=VGND}
T {latch open} 2210 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MOPP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 -30 0 1 {name=l129 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l130 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2270 30 0 1 {name=l131 sig_type=std_logic lab=open_s}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l132 sig_type=std_logic lab=VPWR}
T {series pair, reopens after REPL has fallen} 2320 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 160 0 0 {name=MOPP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 130 0 1 {name=l133 sig_type=std_logic lab=open_s}
C {devices/lab_pin.sym} 2230 160 0 0 {name=l134 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 2270 190 0 1 {name=l135 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 2270 160 0 1 {name=l136 sig_type=std_logic lab=VPWR}
T {REPL arrives last, next to the output} 2320 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 320 0 0 {name=MOPN1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 290 0 1 {name=l137 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 2230 320 0 0 {name=l138 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2270 350 0 1 {name=l139 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2270 320 0 1 {name=l140 sig_type=std_logic lab=VGND}
T {closes 30 latches at the rising edge, ahead of the core flops} 2320 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 480 0 0 {name=MOPN2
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
C {devices/lab_pin.sym} 2270 450 0 1 {name=l141 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 2230 480 0 0 {name=l142 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 2270 510 0 1 {name=l143 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2270 480 0 1 {name=l144 sig_type=std_logic lab=VGND}
T {REPL rises after CLK, only holds OPEN low} 2320 435 0 0 0.2 0.2 {}
T {clamp buffer} 2660 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 0 0 0 {name=MCLP1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l145 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l146 sig_type=std_logic lab=CLAMP_IN}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l147 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l148 sig_type=std_logic lab=VPWR}
T {one kit flop output, small input, hvt: off in power-down} 2770 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=MCLN1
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
C {devices/lab_pin.sym} 2720 130 0 1 {name=l149 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l150 sig_type=std_logic lab=CLAMP_IN}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l151 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l152 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 320 0 0 {name=MCLP2
W=4.0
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
C {devices/lab_pin.sym} 2720 290 0 1 {name=l153 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l154 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l155 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l156 sig_type=std_logic lab=VPWR}
T {32 clamp gates and 60 fF, hvt: off in idle} 2770 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=MCLN2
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
C {devices/lab_pin.sym} 2720 450 0 1 {name=l157 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l158 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l159 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l160 sig_type=std_logic lab=VGND}
T {dummy row, far end of REPL} 3110 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 0 0 0 {name=MRL1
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
C {devices/lab_pin.sym} 3170 -30 0 1 {name=l161 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l162 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3170 30 0 1 {name=l163 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3170 0 0 1 {name=l164 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3150 160 0 0 {name=MRL2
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
C {devices/lab_pin.sym} 3170 130 0 1 {name=l165 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 160 0 0 {name=l166 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3170 190 0 1 {name=l167 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3170 160 0 1 {name=l168 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3150 320 0 0 {name=MRL3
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
C {devices/lab_pin.sym} 3170 290 0 1 {name=l169 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 320 0 0 {name=l170 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3170 350 0 1 {name=l171 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3170 320 0 1 {name=l172 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3150 480 0 0 {name=MRL4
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
C {devices/lab_pin.sym} 3170 450 0 1 {name=l173 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 480 0 0 {name=l174 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3170 510 0 1 {name=l175 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3170 480 0 1 {name=l176 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3150 640 0 0 {name=MRL5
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
C {devices/lab_pin.sym} 3170 610 0 1 {name=l177 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 640 0 0 {name=l178 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3170 670 0 1 {name=l179 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3170 640 0 1 {name=l180 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3150 800 0 0 {name=MRL6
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
C {devices/lab_pin.sym} 3170 770 0 1 {name=l181 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 800 0 0 {name=l182 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3170 830 0 1 {name=l183 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3170 800 0 1 {name=l184 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3150 960 0 0 {name=MRL7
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
C {devices/lab_pin.sym} 3170 930 0 1 {name=l185 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 960 0 0 {name=l186 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3170 990 0 1 {name=l187 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3170 960 0 1 {name=l188 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3150 1120 0 0 {name=MRL8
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
C {devices/lab_pin.sym} 3170 1090 0 1 {name=l189 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3130 1120 0 0 {name=l190 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3170 1150 0 1 {name=l191 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3170 1120 0 1 {name=l192 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3350 0 0 0 {name=MRL9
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
C {devices/lab_pin.sym} 3370 -30 0 1 {name=l193 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3330 0 0 0 {name=l194 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3370 30 0 1 {name=l195 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3370 0 0 1 {name=l196 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3350 160 0 0 {name=MRL10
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
C {devices/lab_pin.sym} 3370 130 0 1 {name=l197 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3330 160 0 0 {name=l198 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3370 190 0 1 {name=l199 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3370 160 0 1 {name=l200 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3350 320 0 0 {name=MRL11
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
C {devices/lab_pin.sym} 3370 290 0 1 {name=l201 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3330 320 0 0 {name=l202 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3370 350 0 1 {name=l203 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3370 320 0 1 {name=l204 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3350 480 0 0 {name=MRL12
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
C {devices/lab_pin.sym} 3370 450 0 1 {name=l205 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3330 480 0 0 {name=l206 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3370 510 0 1 {name=l207 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3370 480 0 1 {name=l208 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3350 640 0 0 {name=MRL13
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
C {devices/lab_pin.sym} 3370 610 0 1 {name=l209 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3330 640 0 0 {name=l210 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3370 670 0 1 {name=l211 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3370 640 0 1 {name=l212 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3350 800 0 0 {name=MRL14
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
C {devices/lab_pin.sym} 3370 770 0 1 {name=l213 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3330 800 0 0 {name=l214 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3370 830 0 1 {name=l215 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3370 800 0 1 {name=l216 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3350 960 0 0 {name=MRL15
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
C {devices/lab_pin.sym} 3370 930 0 1 {name=l217 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3330 960 0 0 {name=l218 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3370 990 0 1 {name=l219 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3370 960 0 1 {name=l220 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3350 1120 0 0 {name=MRL16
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
C {devices/lab_pin.sym} 3370 1090 0 1 {name=l221 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3330 1120 0 0 {name=l222 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3370 1150 0 1 {name=l223 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3370 1120 0 1 {name=l224 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3550 0 0 0 {name=MRL17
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
C {devices/lab_pin.sym} 3570 -30 0 1 {name=l225 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3530 0 0 0 {name=l226 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3570 30 0 1 {name=l227 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3570 0 0 1 {name=l228 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3550 160 0 0 {name=MRL18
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
C {devices/lab_pin.sym} 3570 130 0 1 {name=l229 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3530 160 0 0 {name=l230 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3570 190 0 1 {name=l231 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3570 160 0 1 {name=l232 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3550 320 0 0 {name=MRL19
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
C {devices/lab_pin.sym} 3570 290 0 1 {name=l233 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3530 320 0 0 {name=l234 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3570 350 0 1 {name=l235 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3570 320 0 1 {name=l236 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3550 480 0 0 {name=MRL20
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
C {devices/lab_pin.sym} 3570 450 0 1 {name=l237 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3530 480 0 0 {name=l238 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3570 510 0 1 {name=l239 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3570 480 0 1 {name=l240 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3550 640 0 0 {name=MRL21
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
C {devices/lab_pin.sym} 3570 610 0 1 {name=l241 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3530 640 0 0 {name=l242 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3570 670 0 1 {name=l243 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3570 640 0 1 {name=l244 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3550 800 0 0 {name=MRL22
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
C {devices/lab_pin.sym} 3570 770 0 1 {name=l245 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3530 800 0 0 {name=l246 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3570 830 0 1 {name=l247 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3570 800 0 1 {name=l248 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3550 960 0 0 {name=MRL23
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
C {devices/lab_pin.sym} 3570 930 0 1 {name=l249 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3530 960 0 0 {name=l250 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3570 990 0 1 {name=l251 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3570 960 0 1 {name=l252 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3550 1120 0 0 {name=MRL24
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
C {devices/lab_pin.sym} 3570 1090 0 1 {name=l253 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3530 1120 0 0 {name=l254 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3570 1150 0 1 {name=l255 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3570 1120 0 1 {name=l256 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3750 0 0 0 {name=MRL25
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
C {devices/lab_pin.sym} 3770 -30 0 1 {name=l257 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3730 0 0 0 {name=l258 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3770 30 0 1 {name=l259 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3770 0 0 1 {name=l260 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3750 160 0 0 {name=MRL26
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
C {devices/lab_pin.sym} 3770 130 0 1 {name=l261 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3730 160 0 0 {name=l262 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3770 190 0 1 {name=l263 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3770 160 0 1 {name=l264 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3750 320 0 0 {name=MRL27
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
C {devices/lab_pin.sym} 3770 290 0 1 {name=l265 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3730 320 0 0 {name=l266 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3770 350 0 1 {name=l267 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3770 320 0 1 {name=l268 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3750 480 0 0 {name=MRL28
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
C {devices/lab_pin.sym} 3770 450 0 1 {name=l269 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3730 480 0 0 {name=l270 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3770 510 0 1 {name=l271 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3770 480 0 1 {name=l272 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3750 640 0 0 {name=MRL29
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
C {devices/lab_pin.sym} 3770 610 0 1 {name=l273 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3730 640 0 0 {name=l274 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3770 670 0 1 {name=l275 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3770 640 0 1 {name=l276 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3750 800 0 0 {name=MRL30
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
C {devices/lab_pin.sym} 3770 770 0 1 {name=l277 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3730 800 0 0 {name=l278 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3770 830 0 1 {name=l279 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3770 800 0 1 {name=l280 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3750 960 0 0 {name=MRL31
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
C {devices/lab_pin.sym} 3770 930 0 1 {name=l281 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3730 960 0 0 {name=l282 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3770 990 0 1 {name=l283 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3770 960 0 1 {name=l284 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 3750 1120 0 0 {name=MRL32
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
C {devices/lab_pin.sym} 3770 1090 0 1 {name=l285 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3730 1120 0 0 {name=l286 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 3770 1150 0 1 {name=l287 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3770 1120 0 1 {name=l288 sig_type=std_logic lab=VGND}
T {write access gates of 16 cells} 3150 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 4050 100 0 0 {name=C1
m=1
value=12f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4050 70 0 1 {name=l289 sig_type=std_logic lab=REPL}
C {devices/lab_pin.sym} 4050 130 0 1 {name=l290 sig_type=std_logic lab=VGND}
T {wire along the dummy row} 4080 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 960 0 0 {name=MWRP3
W=8.0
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
C {devices/lab_pin.sym} 1370 930 0 1 {name=l901 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1330 960 0 0 {name=l902 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 1370 990 0 1 {name=l903 sig_type=std_logic lab=wr_t}
C {devices/lab_pin.sym} 1370 960 0 1 {name=l904 sig_type=std_logic lab=VPWR}
T {wider than the pair, so WE's path loses little when ZERO is low} 1420 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1120 0 0 {name=MWRN3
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
C {devices/lab_pin.sym} 1370 1150 0 1 {name=l905 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1330 1120 0 0 {name=l906 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 1370 1090 0 1 {name=l907 sig_type=std_logic lab=WR_EN}
C {devices/lab_pin.sym} 1370 1120 0 1 {name=l908 sig_type=std_logic lab=VGND}
T {holds WR_EN low through a suppressed zero write} 1420 1075 0 0 0.2 0.2 {}
