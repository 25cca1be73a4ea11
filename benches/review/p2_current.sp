* censlew phase-2 current: leg current at code 8 into Sleep_Local held at the plateau
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/bench_parts.spice

vsupply vdd 0 {vdd}

vsleep sleep_source 0 pwl(0 0 2n 0 2.1n {vdd})
xsleep sleep_source sleep_global vdd 0 sleep_drive
xcode vdd 0 0 0 code3 code2 code1 code0 vdd 0 code_tie

* Sleep_Local held by the bench, and VGND held high so that phase 3 never starts
vsl sl 0 0.8
vvgnd vgnd 0 {vdd}
xmodulator vdd vdd 0 vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator

.tran 0.02n 30n
.control
set num_threads=1
save v(vdd) v(sleep_global) v(xmodulator.p2en_g) i(vsl)
run
let half = 0.5 * v(vdd)[0]
meas tran t_sg when v(sleep_global)=$&half rise=1
meas tran t_legs when v(xmodulator.p2en_g)=$&half fall=1

* average over 4 ns from 20 ns, well after the legs settle at every corner
meas tran i_p2 avg i(vsl) from=20n to=24n
let i_p2_ua = i_p2 * 1e6
let t_legs_ns = (t_legs - t_sg) * 1e9
print i_p2_ua t_legs_ns
.endc
.end
