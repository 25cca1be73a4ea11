.subckt switch_unit sl vgnd vss
XM vgnd sl sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
