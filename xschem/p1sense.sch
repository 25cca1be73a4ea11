v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=sl}
C {ipin.sym} -500 -70 0 0 {name=p2 lab=en1}
C {opin.sym} -500 -40 0 0 {name=p3 lab=out}
C {iopin.sym} -500 -10 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 20 0 0 {name=p5 lab=vss}
T {nrd and nrs are 0.14/W, the model default, because the kit symbol default of 0.29/W adds diffusion resistance the sizes were not designed for.} -560 -300 0 0 0.3 0.3 {layer=4}
T {Load} 0 -130 0 0 0.4 0.4 {}
T {A few uA at the trip. The sensor draws it only while phase 1 is pending.} 0 -100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 0 0 0 {name=LD
L=4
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
C {lab_pin.sym} 100 30 0 1 {name=l1 sig_type=std_logic lab=raw}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Reset} 300 -130 0 0 0.4 0.4 {}
T {Pulls raw high as soon as en1 falls at the end of phase 1. With LD alone raw and x rose over 20 to 40 ns, and the gate charge of SN that this moves went into Sleep_Local as a current of up to 1 uA decaying through phase 2. Minimum width, so its drain adds little to raw; L 0.55 rather than 0.5, because the kit's ss model of pfet_01v8_hvt at W 0.42 and L 0.4 to 0.5 leaks 0.4 to 8 uA with its gate off.} 300 -100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 0 0 0 {name=RS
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
C {lab_pin.sym} 400 30 0 1 {name=l40 sig_type=std_logic lab=raw}
C {lab_pin.sym} 360 0 0 0 {name=l41 sig_type=std_logic lab=en1}
C {lab_pin.sym} 400 -30 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {Sensor} 0 140 0 0 0.4 0.4 {}
T {Short channel, because its threshold follows the switch over the corners far better than at L = 0.5. The trip while Sleep_Local rises is set by how fast SN can pull raw down, so SN is wide and split into eight fingers to keep the drain small. W is 24 rather than 48, because its gate sits on Sleep_Local and its channel is charged again from vdd through LD after every phase 1, and both count in the energy of each cycle.} 0 170 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 270 0 0 {name=SN
L=0.15
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 100 240 0 1 {name=l5 sig_type=std_logic lab=raw}
C {lab_pin.sym} 60 270 0 0 {name=l6 sig_type=std_logic lab=sl}
C {lab_pin.sym} 100 300 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 270 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Stack enable} 0 410 0 0 0.4 0.4 {}
T {Off in sleep and after phase 1, so the output is held high} 0 440 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 80 540 0 0 {name=EN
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
C {lab_pin.sym} 100 510 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 60 540 0 0 {name=l10 sig_type=std_logic lab=en1}
C {lab_pin.sym} 100 570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 540 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Buffer} 0 680 0 0 0.4 0.4 {}
T {B1 is skewed to trip high, so raw has less far to fall. B2_N is wide because it pulls the output's wire to the G1 gate down, which sets most of the loop delay on the drawn core.} 0 710 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 810 0 0 {name=B1_P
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
C {lab_pin.sym} 100 840 0 1 {name=l13 sig_type=std_logic lab=rawb}
C {lab_pin.sym} 60 810 0 0 {name=l14 sig_type=std_logic lab=raw}
C {lab_pin.sym} 100 780 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 810 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 810 0 0 {name=B1_N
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
C {lab_pin.sym} 360 780 0 1 {name=l17 sig_type=std_logic lab=rawb}
C {lab_pin.sym} 320 810 0 0 {name=l18 sig_type=std_logic lab=raw}
C {lab_pin.sym} 360 840 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 810 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 810 0 0 {name=B2_P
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
C {lab_pin.sym} 620 840 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 810 0 0 {name=l22 sig_type=std_logic lab=rawb}
C {lab_pin.sym} 620 780 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 810 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 810 0 0 {name=B2_N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 780 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 810 0 0 {name=l26 sig_type=std_logic lab=rawb}
C {lab_pin.sym} 880 840 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 810 0 1 {name=l28 sig_type=std_logic lab=vss}
