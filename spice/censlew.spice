* censlew: wake-up controller with its footer switch

* The always-on ground is called vss because ngspice treats a node named gnd
* as node 0, which would short the board's ground path in every bench.
.subckt censlew vdd vdd_pu vss vgnd sleep_global code3 code2 code1 code0 phase3
xmodulator vdd vdd_pu vss vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator
xswitch sl vgnd vss switch_array
.ends censlew
