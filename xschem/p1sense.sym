v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -40 100 -40 100 40 -100 40 -100 -40 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=sl dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=en1 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 7 -120 -20 -100 -20 {}
T {sl} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {en1} -95 -6 0 0 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {out} 95 -26 0 1 0.2 0.2 {}
L 7 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
T {@symname} -100 45 0 0 0.3 0.3 {}
T {@name} -100 -65 0 0 0.3 0.3 {}
