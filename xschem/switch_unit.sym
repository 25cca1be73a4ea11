v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -30 100 -30 100 30 -100 30 -100 -30 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=sl dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=vgnd dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=vss dir=inout}
L 7 -120 -10 -100 -10 {}
T {sl} -95 -16 0 0 0.2 0.2 {}
L 7 100 -10 120 -10 {}
T {vgnd} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
T {vss} 95 4 0 1 0.2 0.2 {}
T {@symname} -100 35 0 0 0.3 0.3 {}
T {@name} -100 -55 0 0 0.3 0.3 {}
