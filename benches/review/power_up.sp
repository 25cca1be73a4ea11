* censlew power-up: supply ramp with sleep_global low
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/switch_array.spice
.include $ROOT/spice/censlew.spice
.include $ROOT/spice/gated_load.spice
.include $ROOT/spice/bench_parts.spice

* supply ramps from 0 over tramp microseconds
vsupply vdd 0 pwl(0 0 {tramp*1u} {vdd})
rboard vss board 1
lboard board 0 0.5n

xsleep vss sleep_global vdd vss sleep_drive
xcode vdd vss vss vss code3 code2 code1 code0 vdd vss code_tie
xdut vdd vdd vss vgnd sleep_global code3 code2 code1 code0 phase3 censlew
xdomain vdd vss vgnd sleep_global vdd vss vdd gated_domain

.tran {tramp*1n} {tramp*1.2u} uic
.control
set num_threads=1
save v(xdut.sl) v(vss) v(vgnd) v(vdd)
run
meas tran sl_peak max v(xdut.sl)
meas tran ground_peak max v(vss)
let sl_peak_mv = sl_peak * 1e3
let ground_peak_ua = ground_peak * 1e6
print sl_peak_mv ground_peak_ua
.endc
.end
