* censlew standby bench: microseconds of sleep, current from the transient
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/switch_array.spice
.include $ROOT/spice/gated_load.spice
.include $ROOT/spice/bench_parts.spice

* supplies: IP and pull-ups apart from the gated domain
vip vdd_ip 0 {vdd}
vpu vdd_pu 0 {vdd}
vdomain vdd 0 {vdd}
rboard vss board 1
lboard board 0 0.5n

* asleep throughout
xsleep vss sleep_global vdd_ip vss sleep_drive
xcode vdd_ip vss vss vss code3 code2 code1 code0 vdd_ip vss code_tie

xmodulator vdd_ip vdd_pu vss vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator
xswitch sl vgnd vss switch_array
xdomain vdd vss vgnd sleep_global vdd vss vdd gated_domain
.ic v(vgnd)={vdd} v(sl)=0

* The first microsecond settles every latch and the return, so the average
* is taken over the next three.
.tran 1n 4u
.control
set num_threads=1
save i(vip) i(vpu) i(vdomain)
run
meas tran i_ip avg i(vip) from=1u to=4u
meas tran i_pu avg i(vpu) from=1u to=4u
meas tran i_domain avg i(vdomain) from=1u to=4u
let i_standby_na = -(i_ip + i_pu) * 1e9
let i_domain_na = -i_domain * 1e9
print i_standby_na i_domain_na
.endc
.end
