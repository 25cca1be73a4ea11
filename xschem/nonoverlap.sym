v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -110 100 -110 100 150 -100 150 -100 -110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=sg dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=p1t_b dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=p3t_b dir=in}
B 5 117.5 -92.5 122.5 -87.5 {name=p1_g dir=out}
B 5 117.5 -72.5 122.5 -67.5 {name=p3_g dir=out}
B 5 -122.5 -32.5 -117.5 -27.5 {name=p3b_g dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=p2en_g dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=dis_on dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=en1 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=en3 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=bias_on dir=out}
B 5 117.5 47.5 122.5 52.5 {name=phase3 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=vdd dir=inout}
B 5 117.5 87.5 122.5 92.5 {name=vss dir=inout}
B 5 117.5 107.5 122.5 112.5 {name=p1_done dir=out}
B 5 117.5 127.5 122.5 132.5 {name=p3_det dir=out}
L 7 -120 -90 -100 -90 {}
T {sg} -95 -96 0 0 0.2 0.2 {}
L 7 -120 -70 -100 -70 {}
T {p1t_b} -95 -76 0 0 0.2 0.2 {}
L 7 -120 -50 -100 -50 {}
T {p3t_b} -95 -56 0 0 0.2 0.2 {}
L 7 100 -90 120 -90 {}
T {p1_g} 95 -96 0 1 0.2 0.2 {}
L 7 100 -70 120 -70 {}
T {p3_g} 95 -76 0 1 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
T {p3b_g} -95 -36 0 0 0.2 0.2 {}
L 7 100 -50 120 -50 {}
T {p2en_g} 95 -56 0 1 0.2 0.2 {}
L 7 100 -30 120 -30 {}
T {dis_on} 95 -36 0 1 0.2 0.2 {}
L 7 100 -10 120 -10 {}
T {en1} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
T {en3} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
T {bias_on} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
T {phase3} 95 44 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
T {vdd} 95 64 0 1 0.2 0.2 {}
L 7 100 90 120 90 {}
T {vss} 95 84 0 1 0.2 0.2 {}
L 7 100 110 120 110 {}
T {p1_done} 95 104 0 1 0.2 0.2 {}
L 7 100 130 120 130 {}
T {p3_det} 95 124 0 1 0.2 0.2 {}
T {@symname} -100 155 0 0 0.3 0.3 {}
T {@name} -100 -135 0 0 0.3 0.3 {}
