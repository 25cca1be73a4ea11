.subckt p1sense sl en1 out vdd vss
XLD raw vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=4 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XRS raw en1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN raw sl x vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XEN x en1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1_P rawb raw vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1_N rawb raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_P out rawb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_N out rawb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
