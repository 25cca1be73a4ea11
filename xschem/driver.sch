v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=p1_g}
C {ipin.sym} -500 -70 0 0 {name=p2 lab=p3_g}
C {opin.sym} -500 -40 0 0 {name=p3 lab=p3b_g}
C {ipin.sym} -500 -10 0 0 {name=p4 lab=dis_on}
C {iopin.sym} -500 20 0 0 {name=p5 lab=sl}
C {iopin.sym} -500 50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 80 0 0 {name=p7 lab=vdd_pu}
C {iopin.sym} -500 110 0 0 {name=p8 lab=vss}
T {nrd and nrs are 0.14/W, the model default, because the kit symbol default of 0.29/W adds diffusion resistance the sizes were not designed for.} -560 -300 0 0 0.3 0.3 {layer=4}
T {Phase-1 pull-up} 0 -130 0 0 0.4 0.4 {}
T {P1 is only a switch and RP1 (about 9 kohm) sets the current. The poly resistor spreads far less over the corners than an hvt PMOS, so Sleep_Local rises at a similar rate everywhere and the stop level follows the sensor. L is 9 rather than 8 because the low detector and SN now load Sleep_Local less, and at 8 phase 1 ran faster and stopped 15 mV higher at ss.} 0 -100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 0 0 0 {name=P1
L=0.15
W=2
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
C {lab_pin.sym} 100 30 0 1 {name=l1 sig_type=std_logic lab=p1r}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 0 0 0 {name=RP1
L=9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 340 -30 0 1 {name=l101 sig_type=std_logic lab=p1r}
C {lab_pin.sym} 340 30 0 1 {name=l102 sig_type=std_logic lab=sl}
C {lab_pin.sym} 320 0 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=p1_g}
C {lab_pin.sym} 100 -30 0 1 {name=l3 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd_pu}
T {Soft start} 0 140 0 0 0.4 0.4 {}
T {Small, so Sleep_Local first rises slowly in phase 3} 0 170 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 270 0 0 {name=P3A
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 300 0 1 {name=l5 sig_type=std_logic lab=sl}
C {lab_pin.sym} 60 270 0 0 {name=l6 sig_type=std_logic lab=p3_g}
C {lab_pin.sym} 100 240 0 1 {name=l7 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 100 270 0 1 {name=l8 sig_type=std_logic lab=vdd_pu}
T {Delay chain} 0 410 0 0 0.4 0.4 {}
T {D1 and D2 at L = 0.5 (0.55 for their hvt PMOS, since the kit's ss model of pfet_01v8_hvt at W 0.42 and L 0.4 to 0.5 leaks 0.4 to 8 uA with its gate off) give about 1 ns before the strong pull-up at ss_n40C_1v62 and less at the other corners. At L = 1 P3B came about 4 ns after the flag at ss_n40C_1v62 and held the wake-up there about 1 ns longer.} 0 440 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 540 0 0 {name=D0_P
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
C {lab_pin.sym} 100 570 0 1 {name=l9 sig_type=std_logic lab=p3on}
C {lab_pin.sym} 60 540 0 0 {name=l10 sig_type=std_logic lab=p3_g}
C {lab_pin.sym} 100 510 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 540 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 540 0 0 {name=D0_N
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
C {lab_pin.sym} 360 510 0 1 {name=l13 sig_type=std_logic lab=p3on}
C {lab_pin.sym} 320 540 0 0 {name=l14 sig_type=std_logic lab=p3_g}
C {lab_pin.sym} 360 570 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 540 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 540 0 0 {name=D1_P
L=0.55
W=0.42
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
C {lab_pin.sym} 620 570 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 540 0 0 {name=l18 sig_type=std_logic lab=p3on}
C {lab_pin.sym} 620 510 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 540 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 540 0 0 {name=D1_N
L=0.5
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
C {lab_pin.sym} 880 510 0 1 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 840 540 0 0 {name=l22 sig_type=std_logic lab=p3on}
C {lab_pin.sym} 880 570 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 540 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 540 0 0 {name=D2_P
L=0.55
W=0.42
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
C {lab_pin.sym} 1140 570 0 1 {name=l25 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1100 540 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1140 510 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 540 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 540 0 0 {name=D2_N
L=0.5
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
C {lab_pin.sym} 1400 510 0 1 {name=l29 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1360 540 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1400 570 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 540 0 1 {name=l32 sig_type=std_logic lab=vss}
T {P3B gate NAND} 0 680 0 0 0.4 0.4 {}
T {Turns P3B off at once on sleep} 0 710 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 810 0 0 {name=D3_PA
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
C {lab_pin.sym} 100 840 0 1 {name=l33 sig_type=std_logic lab=p3b_g}
C {lab_pin.sym} 60 810 0 0 {name=l34 sig_type=std_logic lab=p3on}
C {lab_pin.sym} 100 780 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 810 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 810 0 0 {name=D3_PB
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
C {lab_pin.sym} 360 840 0 1 {name=l37 sig_type=std_logic lab=p3b_g}
C {lab_pin.sym} 320 810 0 0 {name=l38 sig_type=std_logic lab=d2}
C {lab_pin.sym} 360 780 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 810 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 810 0 0 {name=D3_NA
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
C {lab_pin.sym} 620 780 0 1 {name=l41 sig_type=std_logic lab=p3b_g}
C {lab_pin.sym} 580 810 0 0 {name=l42 sig_type=std_logic lab=p3on}
C {lab_pin.sym} 620 840 0 1 {name=l43 sig_type=std_logic lab=d3_m}
C {lab_pin.sym} 620 810 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 810 0 0 {name=D3_NB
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
C {lab_pin.sym} 880 780 0 1 {name=l45 sig_type=std_logic lab=d3_m}
C {lab_pin.sym} 840 810 0 0 {name=l46 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 840 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 810 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Strong pull-up} 0 950 0 0 0.4 0.4 {}
T {W = 16 holds Sleep_Local at VDD while awake. Each um more is gate charge on p3b_g in every cycle.} 0 980 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1080 0 0 {name=P3B
L=0.15
W=16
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
C {lab_pin.sym} 100 1110 0 1 {name=l49 sig_type=std_logic lab=sl}
C {lab_pin.sym} 60 1080 0 0 {name=l50 sig_type=std_logic lab=p3b_g}
C {lab_pin.sym} 100 1050 0 1 {name=l51 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 100 1080 0 1 {name=l52 sig_type=std_logic lab=vdd_pu}
T {First discharge} 0 1220 0 0 0.4 0.4 {}
T {Weak (0.42/1), Sleep_Local falls through the switch threshold at about 0.2 V/ns} 0 1250 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 80 1350 0 0 {name=N1
L=1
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
C {lab_pin.sym} 100 1320 0 1 {name=l53 sig_type=std_logic lab=sl}
C {lab_pin.sym} 60 1350 0 0 {name=l54 sig_type=std_logic lab=dis_on}
C {lab_pin.sym} 100 1380 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1350 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Low detector} 0 1490 0 0 0.4 0.4 {}
T {N2 pulls the gate down within 0.2 ns, so it must never take over while the switch still carries current. SK_N (6/0.15) is an nfet_01v8 like the switch, and the pull-up is weak, which keeps the trip below the switch threshold at every corner. SK_P (0.42/4) in series with SK_L, whose gate is tied low, trips within 6 mV of the former single 0.55/8 device with 1.7 um2 of gate on Sleep_Local in place of 4.4 (the 0.42/8 bin fails at ss).} 0 1520 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1620 0 0 {name=SK_P
L=4
W=0.42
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
C {lab_pin.sym} 100 1650 0 1 {name=l57 sig_type=std_logic lab=sllo}
C {lab_pin.sym} 60 1620 0 0 {name=l58 sig_type=std_logic lab=sl}
C {lab_pin.sym} 100 1590 0 1 {name=l59 sig_type=std_logic lab=skm}
C {lab_pin.sym} 100 1620 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1620 0 0 {name=SK_N
L=0.15
W=6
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
C {lab_pin.sym} 360 1590 0 1 {name=l61 sig_type=std_logic lab=sllo}
C {lab_pin.sym} 320 1620 0 0 {name=l62 sig_type=std_logic lab=sl}
C {lab_pin.sym} 360 1650 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1620 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1620 0 0 {name=SK2_P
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
C {lab_pin.sym} 620 1650 0 1 {name=l65 sig_type=std_logic lab=dis_b}
C {lab_pin.sym} 580 1620 0 0 {name=l66 sig_type=std_logic lab=dis_on}
C {lab_pin.sym} 620 1590 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1620 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 1620 0 0 {name=SK2_N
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
C {lab_pin.sym} 880 1590 0 1 {name=l69 sig_type=std_logic lab=dis_b}
C {lab_pin.sym} 840 1620 0 0 {name=l70 sig_type=std_logic lab=dis_on}
C {lab_pin.sym} 880 1650 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1620 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 1620 0 0 {name=SK3_P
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
C {lab_pin.sym} 1140 1650 0 1 {name=l73 sig_type=std_logic lab=slhi}
C {lab_pin.sym} 1100 1620 0 0 {name=l74 sig_type=std_logic lab=sllo}
C {lab_pin.sym} 1140 1590 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1620 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1620 0 0 {name=SK3_N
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
C {lab_pin.sym} 1400 1590 0 1 {name=l77 sig_type=std_logic lab=slhi}
C {lab_pin.sym} 1360 1620 0 0 {name=l78 sig_type=std_logic lab=sllo}
C {lab_pin.sym} 1400 1650 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1620 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1640 1620 0 0 {name=SK_L
L=8
W=0.55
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
C {lab_pin.sym} 1660 1650 0 1 {name=l104 sig_type=std_logic lab=skm}
C {lab_pin.sym} 1620 1620 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1590 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1620 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {Second discharge} 0 1760 0 0 0.4 0.4 {}
T {N2 (W = 4) takes over once Sleep_Local is low and holds it at ground in sleep} 0 1790 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1890 0 0 {name=N2G_PA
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
C {lab_pin.sym} 100 1920 0 1 {name=l81 sig_type=std_logic lab=n2g_m}
C {lab_pin.sym} 60 1890 0 0 {name=l82 sig_type=std_logic lab=dis_b}
C {lab_pin.sym} 100 1860 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1890 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 1890 0 0 {name=N2G_PB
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
C {lab_pin.sym} 360 1920 0 1 {name=l85 sig_type=std_logic lab=n2g}
C {lab_pin.sym} 320 1890 0 0 {name=l86 sig_type=std_logic lab=slhi}
C {lab_pin.sym} 360 1860 0 1 {name=l87 sig_type=std_logic lab=n2g_m}
C {lab_pin.sym} 360 1890 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1890 0 0 {name=N2G_NA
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
C {lab_pin.sym} 620 1860 0 1 {name=l89 sig_type=std_logic lab=n2g}
C {lab_pin.sym} 580 1890 0 0 {name=l90 sig_type=std_logic lab=dis_b}
C {lab_pin.sym} 620 1920 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1890 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1890 0 0 {name=N2G_NB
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
C {lab_pin.sym} 880 1860 0 1 {name=l93 sig_type=std_logic lab=n2g}
C {lab_pin.sym} 840 1890 0 0 {name=l94 sig_type=std_logic lab=slhi}
C {lab_pin.sym} 880 1920 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1890 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1890 0 0 {name=N2
L=0.15
W=4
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
C {lab_pin.sym} 1140 1860 0 1 {name=l97 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1100 1890 0 0 {name=l98 sig_type=std_logic lab=n2g}
C {lab_pin.sym} 1140 1920 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1890 0 1 {name=l100 sig_type=std_logic lab=vss}
