.subckt switch_unit sl vgnd vss
XM vgnd sl vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends

