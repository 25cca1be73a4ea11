v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=p2en_g}
C {ipin.sym} -500 -70 0 0 {name=p2 lab=bias_on}
C {ipin.sym} -500 -40 0 0 {name=p3 lab=en1}
C {ipin.sym} -500 -10 0 0 {name=p4 lab=c3}
C {ipin.sym} -500 20 0 0 {name=p5 lab=c2}
C {ipin.sym} -500 50 0 0 {name=p6 lab=c1}
C {ipin.sym} -500 80 0 0 {name=p7 lab=c0}
C {iopin.sym} -500 110 0 0 {name=p8 lab=sl}
C {iopin.sym} -500 140 0 0 {name=p9 lab=vdd}
C {iopin.sym} -500 170 0 0 {name=p10 lab=vdd_pu}
C {iopin.sym} -500 200 0 0 {name=p11 lab=vss}
T {en1 is no longer used here because the bias needs no preset. The port stays so that the symbol and the modulator level are unchanged.} -560 260 0 0 0.3 0.3 {layer=4}
T {nrd and nrs are 0.14/W, the model default, because the kit symbol default of 0.29/W adds diffusion resistance the sizes were not designed for.} -560 -300 0 0 0.3 0.3 {layer=4}
T {Bias enable} 0 -130 0 0 0.4 0.4 {}
T {bias_off parks the bias while sleep_global is low or phase 3 has started} 0 -100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 0 0 0 {name=BI_P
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
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 100 30 0 1 {name=l3 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=BI_N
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
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Difference resistor} 0 140 0 0 0.4 0.4 {}
T {RA (five 24 um segments, about 110k) runs from vb, the replica's gate, to ground, so it carries the replica current plus IB. The replica current is (Vsg(PB) - Vsg(R)) / RA, about 3.5 uA at tt, and no mirror error is multiplied: a threshold error counts only over that 0.4 V difference. SA is a plain switch at the ground end.} 0 170 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 270 0 0 {name=RA0
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 340 240 0 1 {name=l501 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 340 300 0 1 {name=l502 sig_type=std_logic lab=vb}
C {lab_pin.sym} 320 270 0 0 {name=l503 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 270 0 0 {name=RA1
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 240 0 1 {name=l700 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 600 300 0 1 {name=l701 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 580 270 0 0 {name=l702 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 270 0 0 {name=RA2
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 860 240 0 1 {name=l703 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 860 300 0 1 {name=l704 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 840 270 0 0 {name=l705 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 270 0 0 {name=RA3
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 240 0 1 {name=l706 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 1120 300 0 1 {name=l707 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 1100 270 0 0 {name=l708 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 270 0 0 {name=RA4
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 240 0 1 {name=l709 sig_type=std_logic lab=ras}
C {lab_pin.sym} 1380 300 0 1 {name=l710 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 1360 270 0 0 {name=l711 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 270 0 0 {name=SA
L=0.15
W=1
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
C {lab_pin.sym} 1660 240 0 1 {name=l33 sig_type=std_logic lab=ras}
C {lab_pin.sym} 1620 270 0 0 {name=l34 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 1660 300 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 270 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Cancelling branch} 0 410 0 0 0.4 0.4 {}
T {IB = (VDD - Vsg(PB)) / RB, about 1.5 uA at tt, through eight segments. PB and PBM are hvt 0.42/2: the long channel lifts Vsg(PB) above the replica's and puts the pair in strong inversion (gm/Id near 4), and at L 4 the pb node took over 10 ns to settle.} 0 440 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 540 0 0 {name=PB
L=2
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
C {lab_pin.sym} 100 510 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 540 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 100 570 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 100 540 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 540 0 0 {name=SB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 510 0 1 {name=l712 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 540 0 0 {name=l713 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 360 570 0 1 {name=l714 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 360 540 0 1 {name=l715 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 540 0 0 {name=RB0
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 510 0 1 {name=l540 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 600 570 0 1 {name=l541 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 580 540 0 0 {name=l542 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 540 0 0 {name=RB1
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 860 510 0 1 {name=l543 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 860 570 0 1 {name=l544 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 840 540 0 0 {name=l545 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 540 0 0 {name=RB2
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 510 0 1 {name=l546 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1120 570 0 1 {name=l547 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1100 540 0 0 {name=l548 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 540 0 0 {name=RB3
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 510 0 1 {name=l549 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1380 570 0 1 {name=l550 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1360 540 0 0 {name=l551 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 540 0 0 {name=RB4
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 510 0 1 {name=l552 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1640 570 0 1 {name=l553 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1620 540 0 0 {name=l554 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 540 0 0 {name=RB5
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 510 0 1 {name=l555 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1900 570 0 1 {name=l556 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1880 540 0 0 {name=l557 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 540 0 0 {name=RB6
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2160 510 0 1 {name=l558 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2160 570 0 1 {name=l559 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 2140 540 0 0 {name=l560 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3460 540 0 0 {name=RB
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 510 0 1 {name=l573 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 570 0 1 {name=l574 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3440 540 0 0 {name=l575 sig_type=std_logic lab=vss}
T {Replica feed} 0 680 0 0 0.4 0.4 {}
T {PBM returns IB into vb. RA has five 24 um segments and RB eight 29 um segments, so VDD cancels only in part, and the code-8 current still rises about 2.4 times from ss_n40C_1v62 to ff_85C_1v98, mostly with the Vsg difference over process and temperature. The length of RA places the current of a 25 ns flag near the middle of the code range at every corner.} 0 710 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 810 0 0 {name=PBM
L=2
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
C {lab_pin.sym} 360 780 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 810 0 0 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 840 0 1 {name=l55 sig_type=std_logic lab=vb}
C {lab_pin.sym} 360 810 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {Replica} 0 950 0 0 0.4 0.4 {}
T {Six diode-connected units, 0.42/1 like the legs, about 0.6 uA a unit at tt. Six rather than three, so the replica's own area and gm keep its share of the spread and the vb settling in hand. ER, a plain pfet 1/0.15, sits in series between the replica drains and vb, so it only carries the replica current and drops about 0.24 V at tt. Across the diode, from vb to the drains with RA and PBM on the drain side, it conducted weakly with its source near 0.72 V and left vb rising for 30 ns after the bias turned on. In sleep it stops the replica from feeding PARK.} 0 980 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 80 1080 0 0 {name=R0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 1050 0 1 {name=l57 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 60 1080 0 0 {name=l58 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 1110 0 1 {name=l59 sig_type=std_logic lab=dr}
C {lab_pin.sym} 100 1080 0 1 {name=l60 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 340 1080 0 0 {name=R1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1050 0 1 {name=l61 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 320 1080 0 0 {name=l62 sig_type=std_logic lab=vb}
C {lab_pin.sym} 360 1110 0 1 {name=l63 sig_type=std_logic lab=dr}
C {lab_pin.sym} 360 1080 0 1 {name=l64 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 600 1080 0 0 {name=R2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1050 0 1 {name=l65 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 580 1080 0 0 {name=l66 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 1110 0 1 {name=l67 sig_type=std_logic lab=dr}
C {lab_pin.sym} 620 1080 0 1 {name=l68 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 860 1080 0 0 {name=R3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1050 0 1 {name=l716 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 840 1080 0 0 {name=l717 sig_type=std_logic lab=vb}
C {lab_pin.sym} 880 1110 0 1 {name=l718 sig_type=std_logic lab=dr}
C {lab_pin.sym} 880 1080 0 1 {name=l719 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1080 0 0 {name=R4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 1050 0 1 {name=l720 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 1100 1080 0 0 {name=l721 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1140 1110 0 1 {name=l722 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1140 1080 0 1 {name=l723 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1080 0 0 {name=R5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1400 1050 0 1 {name=l724 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 1360 1080 0 0 {name=l725 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 1110 0 1 {name=l726 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1400 1080 0 1 {name=l727 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 2680 1080 0 0 {name=ER
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2700 1050 0 1 {name=l89 sig_type=std_logic lab=dr}
C {lab_pin.sym} 2660 1080 0 0 {name=l90 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 2700 1110 0 1 {name=l91 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2700 1080 0 1 {name=l92 sig_type=std_logic lab=vdd_pu}
T {Park} 0 1220 0 0 0.4 0.4 {}
T {Holds vb at ground while the bias is off, so the replica starts from below and the legs start overdriven. With Sleep_Local held at 0.8 V and code 8 the leg current stays within 10% of its final value from 4.2 ns after the legs turn on at tt, 5.5 ns at ss_n40C_1v62 and 3.4 ns at ff_85C_1v98, and reaches 90% within 0.23 ns (make review-p2-step, 2026-12-25). The units are on in sleep and only the enables stop their leakage.} 0 1250 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 80 1350 0 0 {name=PARK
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
C {lab_pin.sym} 100 1320 0 1 {name=l93 sig_type=std_logic lab=vb}
C {lab_pin.sym} 60 1350 0 0 {name=l94 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 100 1380 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1350 0 1 {name=l96 sig_type=std_logic lab=vss}
T {Base leg} 0 1490 0 0 0.4 0.4 {}
T {Five units. Every unit here and in the replica is 0.42/1, which halves gm/Id against 0.42/0.5 and doubles the area, so the legs and replica match within about 3%. One minimum hvt enable a leg keeps the junction on Sleep_Local small.} 0 1520 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 80 1620 0 0 {name=UB0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 1590 0 1 {name=l97 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 60 1620 0 0 {name=l98 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 1650 0 1 {name=l99 sig_type=std_logic lab=db}
C {lab_pin.sym} 100 1620 0 1 {name=l100 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 340 1620 0 0 {name=UB1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1590 0 1 {name=l101 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 320 1620 0 0 {name=l102 sig_type=std_logic lab=vb}
C {lab_pin.sym} 360 1650 0 1 {name=l103 sig_type=std_logic lab=db}
C {lab_pin.sym} 360 1620 0 1 {name=l104 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 600 1620 0 0 {name=UB2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1590 0 1 {name=l105 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 580 1620 0 0 {name=l106 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 1650 0 1 {name=l107 sig_type=std_logic lab=db}
C {lab_pin.sym} 620 1620 0 1 {name=l108 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 860 1620 0 0 {name=UB3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1590 0 1 {name=l109 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 840 1620 0 0 {name=l110 sig_type=std_logic lab=vb}
C {lab_pin.sym} 880 1650 0 1 {name=l111 sig_type=std_logic lab=db}
C {lab_pin.sym} 880 1620 0 1 {name=l112 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1620 0 0 {name=UB4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 1590 0 1 {name=l113 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 1100 1620 0 0 {name=l114 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1140 1650 0 1 {name=l115 sig_type=std_logic lab=db}
C {lab_pin.sym} 1140 1620 0 1 {name=l116 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 1620 0 0 {name=EB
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
C {lab_pin.sym} 1400 1590 0 1 {name=l121 sig_type=std_logic lab=db}
C {lab_pin.sym} 1360 1620 0 0 {name=l122 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1400 1650 0 1 {name=l123 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1400 1620 0 1 {name=l124 sig_type=std_logic lab=vdd_pu}
T {Leg 1} 0 1760 0 0 0.4 0.4 {}
T {One unit} 0 1790 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 80 1890 0 0 {name=U10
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 1860 0 1 {name=l125 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 60 1890 0 0 {name=l126 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 1920 0 1 {name=l127 sig_type=std_logic lab=d0}
C {lab_pin.sym} 100 1890 0 1 {name=l128 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 1890 0 0 {name=E0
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
C {lab_pin.sym} 360 1860 0 1 {name=l129 sig_type=std_logic lab=d0}
C {lab_pin.sym} 320 1890 0 0 {name=l130 sig_type=std_logic lab=g0}
C {lab_pin.sym} 360 1920 0 1 {name=l131 sig_type=std_logic lab=sl}
C {lab_pin.sym} 360 1890 0 1 {name=l132 sig_type=std_logic lab=vdd_pu}
T {Leg 2} 0 2030 0 0 0.4 0.4 {}
T {Two units} 0 2060 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 80 2160 0 0 {name=U20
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 2130 0 1 {name=l133 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 60 2160 0 0 {name=l134 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 2190 0 1 {name=l135 sig_type=std_logic lab=d1}
C {lab_pin.sym} 100 2160 0 1 {name=l136 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 340 2160 0 0 {name=U21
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 2130 0 1 {name=l137 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 320 2160 0 0 {name=l138 sig_type=std_logic lab=vb}
C {lab_pin.sym} 360 2190 0 1 {name=l139 sig_type=std_logic lab=d1}
C {lab_pin.sym} 360 2160 0 1 {name=l140 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 2160 0 0 {name=E1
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
C {lab_pin.sym} 620 2130 0 1 {name=l141 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 2160 0 0 {name=l142 sig_type=std_logic lab=g1}
C {lab_pin.sym} 620 2190 0 1 {name=l143 sig_type=std_logic lab=sl}
C {lab_pin.sym} 620 2160 0 1 {name=l144 sig_type=std_logic lab=vdd_pu}
T {Leg 4} 0 2300 0 0 0.4 0.4 {}
T {Four units} 0 2330 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 80 2430 0 0 {name=U40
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 2400 0 1 {name=l145 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 60 2430 0 0 {name=l146 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 2460 0 1 {name=l147 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 2430 0 1 {name=l148 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 340 2430 0 0 {name=U41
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 2400 0 1 {name=l149 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 320 2430 0 0 {name=l150 sig_type=std_logic lab=vb}
C {lab_pin.sym} 360 2460 0 1 {name=l151 sig_type=std_logic lab=d2}
C {lab_pin.sym} 360 2430 0 1 {name=l152 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 600 2430 0 0 {name=U42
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2400 0 1 {name=l153 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 580 2430 0 0 {name=l154 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 2460 0 1 {name=l155 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 2430 0 1 {name=l156 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 860 2430 0 0 {name=U43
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 2400 0 1 {name=l157 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 840 2430 0 0 {name=l158 sig_type=std_logic lab=vb}
C {lab_pin.sym} 880 2460 0 1 {name=l159 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 2430 0 1 {name=l160 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 2430 0 0 {name=E2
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
C {lab_pin.sym} 1140 2400 0 1 {name=l161 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1100 2430 0 0 {name=l162 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1140 2460 0 1 {name=l163 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1140 2430 0 1 {name=l164 sig_type=std_logic lab=vdd_pu}
T {Leg 8} 0 2570 0 0 0.4 0.4 {}
T {Eight units} 0 2600 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 80 2700 0 0 {name=U80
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 2670 0 1 {name=l165 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 60 2700 0 0 {name=l166 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 2730 0 1 {name=l167 sig_type=std_logic lab=d3}
C {lab_pin.sym} 100 2700 0 1 {name=l168 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 340 2700 0 0 {name=U81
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 2670 0 1 {name=l169 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 320 2700 0 0 {name=l170 sig_type=std_logic lab=vb}
C {lab_pin.sym} 360 2730 0 1 {name=l171 sig_type=std_logic lab=d3}
C {lab_pin.sym} 360 2700 0 1 {name=l172 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 600 2700 0 0 {name=U82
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2670 0 1 {name=l173 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 580 2700 0 0 {name=l174 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 2730 0 1 {name=l175 sig_type=std_logic lab=d3}
C {lab_pin.sym} 620 2700 0 1 {name=l176 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 860 2700 0 0 {name=U83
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 2670 0 1 {name=l177 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 840 2700 0 0 {name=l178 sig_type=std_logic lab=vb}
C {lab_pin.sym} 880 2730 0 1 {name=l179 sig_type=std_logic lab=d3}
C {lab_pin.sym} 880 2700 0 1 {name=l180 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2700 0 0 {name=U84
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 2670 0 1 {name=l181 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 1100 2700 0 0 {name=l182 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1140 2730 0 1 {name=l183 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1140 2700 0 1 {name=l184 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2700 0 0 {name=U85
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1400 2670 0 1 {name=l185 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 1360 2700 0 0 {name=l186 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 2730 0 1 {name=l187 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1400 2700 0 1 {name=l188 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2700 0 0 {name=U86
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 2670 0 1 {name=l189 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 1620 2700 0 0 {name=l190 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1660 2730 0 1 {name=l191 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1660 2700 0 1 {name=l192 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2700 0 0 {name=U87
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 2670 0 1 {name=l193 sig_type=std_logic lab=vdd_pu}
C {lab_pin.sym} 1880 2700 0 0 {name=l194 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1920 2730 0 1 {name=l195 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1920 2700 0 1 {name=l196 sig_type=std_logic lab=vdd_pu}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 2700 0 0 {name=E3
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
C {lab_pin.sym} 2180 2670 0 1 {name=l197 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2140 2700 0 0 {name=l198 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2180 2730 0 1 {name=l199 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2180 2700 0 1 {name=l200 sig_type=std_logic lab=vdd_pu}
T {Code select} 0 2840 0 0 0.4 0.4 {}
T {Select the legs by code during phase 2} 0 2870 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 2970 0 0 {name=P2ON_P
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
C {lab_pin.sym} 100 2940 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2970 0 0 {name=l202 sig_type=std_logic lab=p2en_g}
C {lab_pin.sym} 100 3000 0 1 {name=l203 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 100 2970 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 2970 0 0 {name=P2ON_N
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
C {lab_pin.sym} 360 2940 0 1 {name=l205 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 320 2970 0 0 {name=l206 sig_type=std_logic lab=p2en_g}
C {lab_pin.sym} 360 3000 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2970 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 2970 0 0 {name=C0_PA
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
C {lab_pin.sym} 620 2940 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2970 0 0 {name=l210 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 620 3000 0 1 {name=l211 sig_type=std_logic lab=g0}
C {lab_pin.sym} 620 2970 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 2970 0 0 {name=C0_PB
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
C {lab_pin.sym} 880 2940 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2970 0 0 {name=l214 sig_type=std_logic lab=c0}
C {lab_pin.sym} 880 3000 0 1 {name=l215 sig_type=std_logic lab=g0}
C {lab_pin.sym} 880 2970 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2970 0 0 {name=C0_NA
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
C {lab_pin.sym} 1140 2940 0 1 {name=l217 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1100 2970 0 0 {name=l218 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 1140 3000 0 1 {name=l219 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 1140 2970 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2970 0 0 {name=C0_NB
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
C {lab_pin.sym} 1400 2940 0 1 {name=l221 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 1360 2970 0 0 {name=l222 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1400 3000 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2970 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1640 2970 0 0 {name=C1_PA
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
C {lab_pin.sym} 1660 2940 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2970 0 0 {name=l226 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 1660 3000 0 1 {name=l227 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1660 2970 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 2970 0 0 {name=C1_PB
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
C {lab_pin.sym} 1920 2940 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 2970 0 0 {name=l230 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1920 3000 0 1 {name=l231 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1920 2970 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 3130 0 0 {name=C1_NA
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
C {lab_pin.sym} 100 3100 0 1 {name=l233 sig_type=std_logic lab=g1}
C {lab_pin.sym} 60 3130 0 0 {name=l234 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 100 3160 0 1 {name=l235 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 100 3130 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 3130 0 0 {name=C1_NB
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
C {lab_pin.sym} 360 3100 0 1 {name=l237 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 320 3130 0 0 {name=l238 sig_type=std_logic lab=c1}
C {lab_pin.sym} 360 3160 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 3130 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 3130 0 0 {name=C2_PA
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
C {lab_pin.sym} 620 3100 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3130 0 0 {name=l242 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 620 3160 0 1 {name=l243 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 3130 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 3130 0 0 {name=C2_PB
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
C {lab_pin.sym} 880 3100 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 3130 0 0 {name=l246 sig_type=std_logic lab=c2}
C {lab_pin.sym} 880 3160 0 1 {name=l247 sig_type=std_logic lab=g2}
C {lab_pin.sym} 880 3130 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3130 0 0 {name=C2_NA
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
C {lab_pin.sym} 1140 3100 0 1 {name=l249 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1100 3130 0 0 {name=l250 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 1140 3160 0 1 {name=l251 sig_type=std_logic lab=c2_m}
C {lab_pin.sym} 1140 3130 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3130 0 0 {name=C2_NB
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
C {lab_pin.sym} 1400 3100 0 1 {name=l253 sig_type=std_logic lab=c2_m}
C {lab_pin.sym} 1360 3130 0 0 {name=l254 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1400 3160 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 3130 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1640 3130 0 0 {name=C3_PA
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
C {lab_pin.sym} 1660 3100 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 3130 0 0 {name=l258 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 1660 3160 0 1 {name=l259 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1660 3130 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 3130 0 0 {name=C3_PB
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
C {lab_pin.sym} 1920 3100 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 3130 0 0 {name=l262 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1920 3160 0 1 {name=l263 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1920 3130 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 3290 0 0 {name=C3_NA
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
C {lab_pin.sym} 100 3260 0 1 {name=l265 sig_type=std_logic lab=g3}
C {lab_pin.sym} 60 3290 0 0 {name=l266 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 100 3320 0 1 {name=l267 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 100 3290 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 3290 0 0 {name=C3_NB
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
C {lab_pin.sym} 360 3260 0 1 {name=l269 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 320 3290 0 0 {name=l270 sig_type=std_logic lab=c3}
C {lab_pin.sym} 360 3320 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 3290 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 3290 0 0 {name=GB_P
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
C {lab_pin.sym} 620 3260 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3290 0 0 {name=l274 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 620 3320 0 1 {name=l275 sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 3290 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 3290 0 0 {name=GB_N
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
C {lab_pin.sym} 880 3260 0 1 {name=l277 sig_type=std_logic lab=gb}
C {lab_pin.sym} 840 3290 0 0 {name=l278 sig_type=std_logic lab=p2on}
C {lab_pin.sym} 880 3320 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 3290 0 1 {name=l280 sig_type=std_logic lab=vss}
