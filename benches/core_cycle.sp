* censlew core_cycle bench: the drawn modulator through a wake-up and the deactivation that follows
.include $ROOT/build/xschem/switch_unit.spice
.include $ROOT/spice/switch_array.spice
.include $ROOT/spice/gated_load.spice
.include $ROOT/spice/bench_parts.spice

* supplies: IP, pull-ups and the gated domain apart
vip vdd_ip 0 {vdd}
vpu vdd_pu 0 {vdd}
vdomain vdd 0 {vdd}
rboard vss board 1
lboard board 0 0.5n

* sleep_global: one full cycle, then the measured wake at 770 ns and sleep at 920 ns
vsleep sleep_source 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0 770n 0 770.1n {vdd} 920n {vdd} 920.1n 0)
xsleep sleep_source sleep_global vdd_ip vss sleep_drive

* reset code 1000
xcode vdd_ip vss vss vss code3 code2 code1 code0 vdd_ip vss code_tie

* The modulator comes from the configuration (the extracted core), so the deck
* carries no copy of it.
xmodulator vdd_ip vdd_pu vss vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator
xswitch sl vgnd vss switch_array
xdomain vdd vss vgnd sleep_global vdd vss vdd gated_domain
.ic v(vgnd)={vdd}

.tran 0.1n 1070n
.control
set num_threads=1
save v(vdd_ip) v(xmodulator.dis_on) i(vpu)
run
let half = 0.5 * v(vdd_ip)[0]
let pull_up = -i(vpu) * (v(xmodulator.dis_on) gt half)
meas tran overlap max pull_up from=920n to=1070n
let i_overlap_ua = overlap * 1e6
print i_overlap_ua
.endc
.end
