* three wiring capacitors, two of them on signal nets
.subckt core vdd vss a b
Cw0 a vss 10f
Cw1 a b 2.5e-15
Cw2 vdd vss 100f
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
