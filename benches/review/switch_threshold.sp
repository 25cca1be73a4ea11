* censlew switch threshold: gate voltage of one switch unit at 100 nA x W/L
.include $ROOT/build/xschem/leaves.spice

vdrain drain 0 {vdd}
vgate gate 0 0.5
xunit gate drain 0 switch_unit

.control
set num_threads=1
dc vgate 0.2 1.0 0.001
let id = -i(vdrain)
meas dc vth_switch when id=6.67e-6
let vth_switch_mv = vth_switch * 1e3
print vth_switch_mv
.endc
.end
