v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=p1_g dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=p3_g dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=p3b_g dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=dis_on dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=sl dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vdd_pu dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 7 -120 -40 -100 -40 {}
T {p1_g} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {p3_g} -95 -26 0 0 0.2 0.2 {}
L 7 100 -40 120 -40 {}
T {p3b_g} 95 -46 0 1 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {dis_on} -95 -6 0 0 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {sl} 95 -26 0 1 0.2 0.2 {}
L 7 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {vdd_pu} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -100 65 0 0 0.3 0.3 {}
T {@name} -100 -85 0 0 0.3 0.3 {}
