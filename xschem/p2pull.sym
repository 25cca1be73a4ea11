v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=p2en_g dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bias_on dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=en1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=c3 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=c2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=c1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=c0 dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=sl dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=vdd dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=vdd_pu dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=vss dir=inout}
L 7 -120 -60 -100 -60 {}
T {p2en_g} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
T {bias_on} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {en1} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {c3} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {c2} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {c1} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
T {c0} -95 54 0 0 0.2 0.2 {}
L 7 100 -60 120 -60 {}
T {sl} 95 -66 0 1 0.2 0.2 {}
L 7 100 -40 120 -40 {}
T {vdd} 95 -46 0 1 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {vdd_pu} 95 -26 0 1 0.2 0.2 {}
L 7 100 0 120 0 {}
T {vss} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 85 0 0 0.3 0.3 {}
T {@name} -100 -105 0 0 0.3 0.3 {}
