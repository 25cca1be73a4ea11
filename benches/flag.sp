* censlew flag bench: a full cycle, then the measured wake-up at the reset code
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/switch_array.spice
.include $ROOT/spice/censlew.spice
.include $ROOT/spice/gated_load.spice
.include $ROOT/spice/bench_parts.spice

* supplies and the board ground path
vsupply vdd 0 {vdd}
rboard vss board 1
lboard board 0 0.5n

* sleep_global: wake at 20 ns, sleep at 170 ns, measured wake at 770 ns
vsleep sleep_source 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0 770n 0 770.1n {vdd})
xsleep sleep_source sleep_global vdd vss sleep_drive

* reset code 1000
xcode vdd vss vss vss code3 code2 code1 code0 vdd vss code_tie

xdut vdd vdd vss vgnd sleep_global code3 code2 code1 code0 phase3 censlew
xdomain vdd vss vgnd sleep_global vdd vss vdd gated_domain
.ic v(vgnd)={vdd}

.tran 0.1n 850n
.control
set num_threads=1
save v(vdd) v(sleep_global) v(phase3) v(xdut.sl) v(xdut.xmodulator.p1_g) v(vgnd)
run
let half = 0.5 * v(vdd)[0]
meas tran flag_s trig v(sleep_global) val=$&half rise=2 targ v(phase3) val=$&half rise=2
meas tran p1_off_delay trig v(sleep_global) val=$&half rise=2 targ v(xdut.xmodulator.p1_g) val=$&half rise=2
meas tran p1_off_s when v(xdut.xmodulator.p1_g)=$&half rise=2
meas tran sl_p1_off find v(xdut.sl) at=p1_off_s

* Overshoot is the highest Sleep_Local in the 0.5 ns after P1 turns off, less
* its level when P1 turns off. The phase-2 legs turn on inside that window, so
* their share is counted too. The maximum is taken over time points only, so a
* Sleep_Local that falls after P1 turns off reads as zero.
let overshoot_end = p1_off_s + 0.5e-9
meas tran sl_after_p1 max v(xdut.sl) from=$&p1_off_s to=$&overshoot_end

let t_flag_ns = flag_s * 1e9
let t_p1_off_ns = p1_off_delay * 1e9
let sl_p1_off_mv = sl_p1_off * 1e3
let rise_after_p1 = sl_after_p1 - sl_p1_off
let p1_overshoot_mv = (rise_after_p1 gt 0) * rise_after_p1 * 1e3
print t_flag_ns t_p1_off_ns sl_p1_off_mv p1_overshoot_mv
.endc
.end
