v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -50 100 -50 100 50 -100 50 -100 -50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=sl dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=vgnd dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=en3 dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=out dir=out}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
L 7 -120 -30 -100 -30 {}
T {sl} -95 -36 0 0 0.2 0.2 {}
L 7 100 -30 120 -30 {}
T {vgnd} 95 -36 0 1 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
T {en3} -95 -16 0 0 0.2 0.2 {}
L 7 100 -10 120 -10 {}
T {out} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
T {vss} 95 24 0 1 0.2 0.2 {}
T {@symname} -100 55 0 0 0.3 0.3 {}
T {@name} -100 -75 0 0 0.3 0.3 {}
