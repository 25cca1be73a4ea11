* censlew cycle bench: one full cycle, then the measured wake, adder sum and sleep
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/switch_array.spice
.include $ROOT/spice/gated_load.spice
.include $ROOT/spice/bench_parts.spice

* supplies: IP, pull-ups and the gated domain apart
vip vdd_ip 0 {vdd}
vpu vdd_pu 0 {vdd}
vdomain vdd 0 {vdd}
rboard vss board 1
lboard board 0 0.5n

* sleep_global: wake at 20 ns, sleep at 170 ns, measured cycle from 770 ns to 1070 ns
vsleep sleep_source 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0 770n 0 770.1n {vdd} 920n {vdd} 920.1n 0)
xsleep sleep_source sleep_global vdd_ip vss sleep_drive

* reset code 1000
xcode vdd_ip vss vss vss code3 code2 code1 code0 vdd_ip vss code_tie

* adder pattern changes while awake
vpattern pattern_source 0 pwl(0 {vdd} 850n {vdd} 850.2n 0)
rpattern pattern_source va 100
rpattern_b pattern_b vb 100
xinvert va vss vss vdd vdd pattern_b sky130_fd_sc_hd__inv_1

* modulator and switch, with the gate charge metered between them
xmodulator vdd_ip vdd_pu vss vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator
vgate sl gate 0
xswitch gate vgnd vss switch_array
xdomain vdd vss vgnd sleep_global va vb vdd gated_domain
.ic v(vgnd)={vdd}

.tran 0.1n 1070n
.control
set num_threads=1
save v(vdd_ip) v(xmodulator.dis_on) i(vip) i(vpu) i(vgate)
run
let vsupply = v(vdd_ip)[0]
let half = 0.5 * vsupply
meas tran e_ip integ i(vip) from=765n to=1070n
meas tran e_pu integ i(vpu) from=765n to=1070n
meas tran q_gate integ i(vgate) from=765n to=920n
let energy_pj = -(e_ip + e_pu) * vsupply * 1e12 - q_gate * vsupply * 1e12
let gate_pj = q_gate * vsupply * 1e12
let pull_up = -i(vpu) * (v(xmodulator.dis_on) gt half)
meas tran overlap max pull_up from=920n to=1070n
let i_overlap_ua = overlap * 1e6
print energy_pj gate_pj i_overlap_ua
.endc
.end
