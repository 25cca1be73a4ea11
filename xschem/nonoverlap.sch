v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=sg}
C {ipin.sym} -500 -70 0 0 {name=p2 lab=p1t_b}
C {ipin.sym} -500 -40 0 0 {name=p3 lab=p3t_b}
C {opin.sym} -500 -10 0 0 {name=p4 lab=p1_g}
C {opin.sym} -500 20 0 0 {name=p5 lab=p3_g}
C {ipin.sym} -500 50 0 0 {name=p6 lab=p3b_g}
C {opin.sym} -500 80 0 0 {name=p7 lab=p2en_g}
C {opin.sym} -500 110 0 0 {name=p8 lab=dis_on}
C {opin.sym} -500 140 0 0 {name=p9 lab=en1}
C {opin.sym} -500 170 0 0 {name=p10 lab=en3}
C {opin.sym} -500 200 0 0 {name=p11 lab=bias_on}
C {opin.sym} -500 230 0 0 {name=p12 lab=phase3}
C {iopin.sym} -500 260 0 0 {name=p13 lab=vdd}
C {iopin.sym} -500 290 0 0 {name=p14 lab=vss}
C {opin.sym} -500 320 0 0 {name=p15 lab=p1_done}
C {opin.sym} -500 350 0 0 {name=p16 lab=p3_det}
T {nrd and nrs are 0.14/W, the model default, because the kit symbol default of 0.29/W adds diffusion resistance the sizes were not designed for.} -560 -300 0 0 0.3 0.3 {layer=4}
T {Minimum-size static CMOS. Every PMOS is hvt because the standard PMOS leaks about 57 nA/um at the fast corner and 85 C.} 0 -220 0 0 0.3 0.3 {}
T {Inputs} 0 -130 0 0 0.4 0.4 {}
T {S1_P is 0.84, which leaves p1t_b lighter for the B2_N pull-down that turns P1 off. p1_done still sets before phase 2 needs it.} 0 -100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 0 0 0 {name=I0_P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 30 0 1 {name=l1 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=sg}
C {lab_pin.sym} 100 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=I0_N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=sg}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=S1_P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=p1_set}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=p1t_b}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=S1_N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -30 0 1 {name=l13 sig_type=std_logic lab=p1_set}
C {lab_pin.sym} 840 0 0 0 {name=l14 sig_type=std_logic lab=p1t_b}
C {lab_pin.sym} 880 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {p1_done latch} 0 140 0 0 0.4 0.4 {}
T {Set-only NOR latch, cleared while sleep_global is low. The stacked PMOS are 0.84, because each node toggles once a cycle and none of them turns P1 off.} 0 170 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 270 0 0 {name=L1A_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 300 0 1 {name=l17 sig_type=std_logic lab=l1a_m}
C {lab_pin.sym} 60 270 0 0 {name=l18 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 100 240 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 270 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 270 0 0 {name=L1A_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 360 300 0 1 {name=l21 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 320 270 0 0 {name=l22 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 360 240 0 1 {name=l23 sig_type=std_logic lab=l1a_m}
C {lab_pin.sym} 360 270 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 270 0 0 {name=L1A_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 240 0 1 {name=l25 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 580 270 0 0 {name=l26 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 620 300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 270 0 0 {name=L1A_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 240 0 1 {name=l29 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 840 270 0 0 {name=l30 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 880 300 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 270 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 270 0 0 {name=L1B_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1140 300 0 1 {name=l33 sig_type=std_logic lab=l1b_m}
C {lab_pin.sym} 1100 270 0 0 {name=l34 sig_type=std_logic lab=p1_set}
C {lab_pin.sym} 1140 240 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 270 0 0 {name=L1B_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1400 300 0 1 {name=l37 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 1360 270 0 0 {name=l38 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 1400 240 0 1 {name=l39 sig_type=std_logic lab=l1b_m}
C {lab_pin.sym} 1400 270 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 270 0 0 {name=L1B_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 240 0 1 {name=l41 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 1620 270 0 0 {name=l42 sig_type=std_logic lab=p1_set}
C {lab_pin.sym} 1660 300 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 270 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 270 0 0 {name=L1B_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 240 0 1 {name=l45 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 1880 270 0 0 {name=l46 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 1920 300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 270 0 1 {name=l48 sig_type=std_logic lab=vss}
T {p3_det set} 0 410 0 0 0.4 0.4 {}
T {p3_det can be set only after p1_done. S3_PA and S3_PB are 0.84 to halve the charge on p1_done_b and p3t_b.} 0 440 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 540 0 0 {name=S3_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 570 0 1 {name=l49 sig_type=std_logic lab=s3_m}
C {lab_pin.sym} 60 540 0 0 {name=l50 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 100 510 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 540 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 540 0 0 {name=S3_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 360 570 0 1 {name=l53 sig_type=std_logic lab=p3_set}
C {lab_pin.sym} 320 540 0 0 {name=l54 sig_type=std_logic lab=p3t_b}
C {lab_pin.sym} 360 510 0 1 {name=l55 sig_type=std_logic lab=s3_m}
C {lab_pin.sym} 360 540 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=S3_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 510 0 1 {name=l57 sig_type=std_logic lab=p3_set}
C {lab_pin.sym} 580 540 0 0 {name=l58 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 620 570 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 540 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 540 0 0 {name=S3_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 510 0 1 {name=l61 sig_type=std_logic lab=p3_set}
C {lab_pin.sym} 840 540 0 0 {name=l62 sig_type=std_logic lab=p3t_b}
C {lab_pin.sym} 880 570 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 540 0 1 {name=l64 sig_type=std_logic lab=vss}
T {p3_det latch} 0 680 0 0 0.4 0.4 {}
T {Set-only NOR latch, cleared while sleep_global is low. Stacked PMOS at 0.84, as in the p1_done latch.} 0 710 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 810 0 0 {name=L3A_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 840 0 1 {name=l65 sig_type=std_logic lab=l3a_m}
C {lab_pin.sym} 60 810 0 0 {name=l66 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 100 780 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 810 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 810 0 0 {name=L3A_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 360 840 0 1 {name=l69 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 320 810 0 0 {name=l70 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 360 780 0 1 {name=l71 sig_type=std_logic lab=l3a_m}
C {lab_pin.sym} 360 810 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 810 0 0 {name=L3A_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 780 0 1 {name=l73 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 580 810 0 0 {name=l74 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 620 840 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 810 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 810 0 0 {name=L3A_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 780 0 1 {name=l77 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 840 810 0 0 {name=l78 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 880 840 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 810 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 810 0 0 {name=L3B_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1140 840 0 1 {name=l81 sig_type=std_logic lab=l3b_m}
C {lab_pin.sym} 1100 810 0 0 {name=l82 sig_type=std_logic lab=p3_set}
C {lab_pin.sym} 1140 780 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 810 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 810 0 0 {name=L3B_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1400 840 0 1 {name=l85 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 1360 810 0 0 {name=l86 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 1400 780 0 1 {name=l87 sig_type=std_logic lab=l3b_m}
C {lab_pin.sym} 1400 810 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 810 0 0 {name=L3B_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 780 0 1 {name=l89 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 1620 810 0 0 {name=l90 sig_type=std_logic lab=p3_set}
C {lab_pin.sym} 1660 840 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 810 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 810 0 0 {name=L3B_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 780 0 1 {name=l93 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 1880 810 0 0 {name=l94 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 1920 840 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 810 0 1 {name=l96 sig_type=std_logic lab=vss}
T {Break-before-make} 0 950 0 0 0.4 0.4 {}
T {The discharge turns on only when every pull-up gate is high, and the pull-ups only when the discharge is off. The OK and DR stacks are 0.84, because a slower pu_ok or dis_on only moves the hand-over, never its order.} 0 980 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1080 0 0 {name=PA_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 1110 0 1 {name=l97 sig_type=std_logic lab=pu_any}
C {lab_pin.sym} 60 1080 0 0 {name=l98 sig_type=std_logic lab=p1_g}
C {lab_pin.sym} 100 1050 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1080 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 1080 0 0 {name=PA_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 360 1110 0 1 {name=l101 sig_type=std_logic lab=pu_any}
C {lab_pin.sym} 320 1080 0 0 {name=l102 sig_type=std_logic lab=p3_g}
C {lab_pin.sym} 360 1050 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1080 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1080 0 0 {name=PA_PC
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 1110 0 1 {name=l105 sig_type=std_logic lab=pu_any}
C {lab_pin.sym} 580 1080 0 0 {name=l106 sig_type=std_logic lab=p3b_g}
C {lab_pin.sym} 620 1050 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1080 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 1080 0 0 {name=PA_PD
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 880 1110 0 1 {name=l109 sig_type=std_logic lab=pu_any}
C {lab_pin.sym} 840 1080 0 0 {name=l110 sig_type=std_logic lab=p2en_g}
C {lab_pin.sym} 880 1050 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1080 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1080 0 0 {name=PA_NA
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 1050 0 1 {name=l113 sig_type=std_logic lab=pu_any}
C {lab_pin.sym} 1100 1080 0 0 {name=l114 sig_type=std_logic lab=p1_g}
C {lab_pin.sym} 1140 1110 0 1 {name=l115 sig_type=std_logic lab=pa_m1}
C {lab_pin.sym} 1140 1080 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1080 0 0 {name=PA_NB
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1400 1050 0 1 {name=l117 sig_type=std_logic lab=pa_m1}
C {lab_pin.sym} 1360 1080 0 0 {name=l118 sig_type=std_logic lab=p3_g}
C {lab_pin.sym} 1400 1110 0 1 {name=l119 sig_type=std_logic lab=pa_m2}
C {lab_pin.sym} 1400 1080 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1080 0 0 {name=PA_NC
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 1050 0 1 {name=l121 sig_type=std_logic lab=pa_m2}
C {lab_pin.sym} 1620 1080 0 0 {name=l122 sig_type=std_logic lab=p3b_g}
C {lab_pin.sym} 1660 1110 0 1 {name=l123 sig_type=std_logic lab=pa_m3}
C {lab_pin.sym} 1660 1080 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1080 0 0 {name=PA_ND
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 1050 0 1 {name=l125 sig_type=std_logic lab=pa_m3}
C {lab_pin.sym} 1880 1080 0 0 {name=l126 sig_type=std_logic lab=p2en_g}
C {lab_pin.sym} 1920 1110 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1080 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1240 0 0 {name=DR_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 1270 0 1 {name=l129 sig_type=std_logic lab=dr_m}
C {lab_pin.sym} 60 1240 0 0 {name=l130 sig_type=std_logic lab=sg}
C {lab_pin.sym} 100 1210 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1240 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 1240 0 0 {name=DR_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 360 1270 0 1 {name=l133 sig_type=std_logic lab=dis_on}
C {lab_pin.sym} 320 1240 0 0 {name=l134 sig_type=std_logic lab=pu_any}
C {lab_pin.sym} 360 1210 0 1 {name=l135 sig_type=std_logic lab=dr_m}
C {lab_pin.sym} 360 1240 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1240 0 0 {name=DR_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1210 0 1 {name=l137 sig_type=std_logic lab=dis_on}
C {lab_pin.sym} 580 1240 0 0 {name=l138 sig_type=std_logic lab=sg}
C {lab_pin.sym} 620 1270 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1240 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1240 0 0 {name=DR_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1210 0 1 {name=l141 sig_type=std_logic lab=dis_on}
C {lab_pin.sym} 840 1240 0 0 {name=l142 sig_type=std_logic lab=pu_any}
C {lab_pin.sym} 880 1270 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1240 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 1240 0 0 {name=OK_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1140 1270 0 1 {name=l145 sig_type=std_logic lab=ok_m}
C {lab_pin.sym} 1100 1240 0 0 {name=l146 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 1140 1210 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1240 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 1240 0 0 {name=OK_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1400 1270 0 1 {name=l149 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 1360 1240 0 0 {name=l150 sig_type=std_logic lab=dis_on}
C {lab_pin.sym} 1400 1210 0 1 {name=l151 sig_type=std_logic lab=ok_m}
C {lab_pin.sym} 1400 1240 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1240 0 0 {name=OK_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 1210 0 1 {name=l153 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 1620 1240 0 0 {name=l154 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 1660 1270 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1240 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1240 0 0 {name=OK_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 1210 0 1 {name=l157 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 1880 1240 0 0 {name=l158 sig_type=std_logic lab=dis_on}
C {lab_pin.sym} 1920 1270 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1240 0 1 {name=l160 sig_type=std_logic lab=vss}
T {Gate drives} 0 1380 0 0 0.4 0.4 {}
T {G1, G2 and G3 drive P1, the phase-2 legs and P3. G1_PB is wide because it turns P1 off through the long p1_g wire, and every 0.1 ns of that delay lets Sleep_Local climb about 15 mV past the trip.} 0 1410 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1510 0 0 {name=G1_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 1540 0 1 {name=l161 sig_type=std_logic lab=p1_g}
C {lab_pin.sym} 60 1510 0 0 {name=l162 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 100 1480 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1510 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 1510 0 0 {name=G1_PB
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 360 1540 0 1 {name=l165 sig_type=std_logic lab=p1_g}
C {lab_pin.sym} 320 1510 0 0 {name=l166 sig_type=std_logic lab=p1t_b}
C {lab_pin.sym} 360 1480 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1510 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1510 0 0 {name=G1_PC
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 1540 0 1 {name=l169 sig_type=std_logic lab=p1_g}
C {lab_pin.sym} 580 1510 0 0 {name=l170 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 620 1480 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1510 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 1510 0 0 {name=G1_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1480 0 1 {name=l173 sig_type=std_logic lab=p1_g}
C {lab_pin.sym} 840 1510 0 0 {name=l174 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 880 1540 0 1 {name=l175 sig_type=std_logic lab=g1_m1}
C {lab_pin.sym} 880 1510 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1510 0 0 {name=G1_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 1480 0 1 {name=l177 sig_type=std_logic lab=g1_m1}
C {lab_pin.sym} 1100 1510 0 0 {name=l178 sig_type=std_logic lab=p1t_b}
C {lab_pin.sym} 1140 1540 0 1 {name=l179 sig_type=std_logic lab=g1_m2}
C {lab_pin.sym} 1140 1510 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1510 0 0 {name=G1_NC
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1400 1480 0 1 {name=l181 sig_type=std_logic lab=g1_m2}
C {lab_pin.sym} 1360 1510 0 0 {name=l182 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 1400 1540 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1510 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1640 1510 0 0 {name=G2_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1660 1540 0 1 {name=l185 sig_type=std_logic lab=p2en_g}
C {lab_pin.sym} 1620 1510 0 0 {name=l186 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 1660 1480 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1510 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 1510 0 0 {name=G2_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1920 1540 0 1 {name=l189 sig_type=std_logic lab=p2en_g}
C {lab_pin.sym} 1880 1510 0 0 {name=l190 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 1920 1480 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1510 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1670 0 0 {name=G2_PC
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 1700 0 1 {name=l193 sig_type=std_logic lab=p2en_g}
C {lab_pin.sym} 60 1670 0 0 {name=l194 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 100 1640 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1670 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1670 0 0 {name=G2_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1640 0 1 {name=l197 sig_type=std_logic lab=p2en_g}
C {lab_pin.sym} 320 1670 0 0 {name=l198 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 360 1700 0 1 {name=l199 sig_type=std_logic lab=g2_m1}
C {lab_pin.sym} 360 1670 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1670 0 0 {name=G2_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1640 0 1 {name=l201 sig_type=std_logic lab=g2_m1}
C {lab_pin.sym} 580 1670 0 0 {name=l202 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 620 1700 0 1 {name=l203 sig_type=std_logic lab=g2_m2}
C {lab_pin.sym} 620 1670 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1670 0 0 {name=G2_NC
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1640 0 1 {name=l205 sig_type=std_logic lab=g2_m2}
C {lab_pin.sym} 840 1670 0 0 {name=l206 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 880 1700 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1670 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 1670 0 0 {name=G3_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1140 1700 0 1 {name=l209 sig_type=std_logic lab=p3_g}
C {lab_pin.sym} 1100 1670 0 0 {name=l210 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 1140 1640 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1670 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 1670 0 0 {name=G3_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1400 1700 0 1 {name=l213 sig_type=std_logic lab=p3_g}
C {lab_pin.sym} 1360 1670 0 0 {name=l214 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 1400 1640 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1670 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1670 0 0 {name=G3_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 1640 0 1 {name=l217 sig_type=std_logic lab=p3_g}
C {lab_pin.sym} 1620 1670 0 0 {name=l218 sig_type=std_logic lab=pu_ok}
C {lab_pin.sym} 1660 1700 0 1 {name=l219 sig_type=std_logic lab=g3_m}
C {lab_pin.sym} 1660 1670 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1670 0 0 {name=G3_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 1640 0 1 {name=l221 sig_type=std_logic lab=g3_m}
C {lab_pin.sym} 1880 1670 0 0 {name=l222 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 1920 1700 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1670 0 1 {name=l224 sig_type=std_logic lab=vss}
T {Enables} 0 1810 0 0 0.4 0.4 {}
T {Sensor and bias enables. E1 and E3 are 0.84, because en1 is still fully up before Sleep_Local starts to rise and en3 has all of phase 2. EB is left at 1.68.} 0 1840 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1940 0 0 {name=E1_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 1970 0 1 {name=l225 sig_type=std_logic lab=e1_m}
C {lab_pin.sym} 60 1940 0 0 {name=l226 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 100 1910 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1940 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 1940 0 0 {name=E1_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 360 1970 0 1 {name=l229 sig_type=std_logic lab=en1}
C {lab_pin.sym} 320 1940 0 0 {name=l230 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 360 1910 0 1 {name=l231 sig_type=std_logic lab=e1_m}
C {lab_pin.sym} 360 1940 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1940 0 0 {name=E1_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1910 0 1 {name=l233 sig_type=std_logic lab=en1}
C {lab_pin.sym} 580 1940 0 0 {name=l234 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 620 1970 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1940 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1940 0 0 {name=E1_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1910 0 1 {name=l237 sig_type=std_logic lab=en1}
C {lab_pin.sym} 840 1940 0 0 {name=l238 sig_type=std_logic lab=p1_done}
C {lab_pin.sym} 880 1970 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1940 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 1940 0 0 {name=E3_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1140 1970 0 1 {name=l241 sig_type=std_logic lab=e3_m1}
C {lab_pin.sym} 1100 1940 0 0 {name=l242 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 1140 1910 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1940 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 1940 0 0 {name=E3_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1400 1970 0 1 {name=l245 sig_type=std_logic lab=e3_m2}
C {lab_pin.sym} 1360 1940 0 0 {name=l246 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 1400 1910 0 1 {name=l247 sig_type=std_logic lab=e3_m1}
C {lab_pin.sym} 1400 1940 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1640 1940 0 0 {name=E3_PC
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1660 1970 0 1 {name=l249 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1620 1940 0 0 {name=l250 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 1660 1910 0 1 {name=l251 sig_type=std_logic lab=e3_m2}
C {lab_pin.sym} 1660 1940 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1940 0 0 {name=E3_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 1910 0 1 {name=l253 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1880 1940 0 0 {name=l254 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 1920 1970 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1940 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 2100 0 0 {name=E3_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 2070 0 1 {name=l257 sig_type=std_logic lab=en3}
C {lab_pin.sym} 60 2100 0 0 {name=l258 sig_type=std_logic lab=p1_done_b}
C {lab_pin.sym} 100 2130 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2100 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2100 0 0 {name=E3_NC
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 2070 0 1 {name=l261 sig_type=std_logic lab=en3}
C {lab_pin.sym} 320 2100 0 0 {name=l262 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 360 2130 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2100 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 2100 0 0 {name=EB_PA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 2130 0 1 {name=l265 sig_type=std_logic lab=eb_m}
C {lab_pin.sym} 580 2100 0 0 {name=l266 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 620 2070 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2100 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 2100 0 0 {name=EB_PB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 880 2130 0 1 {name=l269 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 840 2100 0 0 {name=l270 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 880 2070 0 1 {name=l271 sig_type=std_logic lab=eb_m}
C {lab_pin.sym} 880 2100 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2100 0 0 {name=EB_NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 2070 0 1 {name=l273 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 1100 2100 0 0 {name=l274 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 1140 2130 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2100 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2100 0 0 {name=EB_NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1400 2070 0 1 {name=l277 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 1360 2100 0 0 {name=l278 sig_type=std_logic lab=p3_det}
C {lab_pin.sym} 1400 2130 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2100 0 1 {name=l280 sig_type=std_logic lab=vss}
T {Output buffer} 0 2240 0 0 0.4 0.4 {}
T {phase3 output, 0.84/0.42 like the other gates} 0 2270 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 2370 0 0 {name=O1_P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 2400 0 1 {name=l281 sig_type=std_logic lab=phase3}
C {lab_pin.sym} 60 2370 0 0 {name=l282 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 100 2340 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2370 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 2370 0 0 {name=O1_N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 2340 0 1 {name=l285 sig_type=std_logic lab=phase3}
C {lab_pin.sym} 320 2370 0 0 {name=l286 sig_type=std_logic lab=p3_det_b}
C {lab_pin.sym} 360 2400 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2370 0 1 {name=l288 sig_type=std_logic lab=vss}
