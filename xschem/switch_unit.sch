v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=sl}
C {iopin.sym} -500 -70 0 0 {name=p2 lab=vgnd}
C {iopin.sym} -500 -40 0 0 {name=p3 lab=vss}
T {nrd and nrs are 0.14/W, the model default, because the kit symbol default of 0.29/W adds diffusion resistance the sizes were not designed for.} -560 -300 0 0 0.3 0.3 {layer=4}
T {Footer unit} 0 -130 0 0 0.4 0.4 {}
T {W = 10 in two fingers, 20 units make the 200 um switch (about 4 ohm at typical)} 0 -100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=M
L=0.15
W=10
nf=2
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
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=sl}
C {lab_pin.sym} 100 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
