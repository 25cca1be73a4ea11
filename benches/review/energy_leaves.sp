* censlew energy by leaf: the cycle bench with each leaf of the modulator on its own supply
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/switch_array.spice
.include $ROOT/spice/gated_load.spice
.include $ROOT/spice/bench_parts.spice

* supplies: one pair for each leaf, the gated domain apart
vnonoverlap vdd_nonoverlap 0 {vdd}
vp1sense vdd_p1sense 0 {vdd}
vp3sense vdd_p3sense 0 {vdd}
vdriver vdd_driver 0 {vdd}
vdriver_pu vdd_pu_driver 0 {vdd}
vp2pull vdd_p2pull 0 {vdd}
vp2pull_pu vdd_pu_p2pull 0 {vdd}
vbench vdd_ip 0 {vdd}
vdomain vdd 0 {vdd}
rboard vss board 1
lboard board 0 0.5n

* the cycle bench's stimulus
vsleep sleep_source 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0 770n 0 770.1n {vdd} 920n {vdd} 920.1n 0)
xsleep sleep_source sleep_global vdd_ip vss sleep_drive
xcode vdd_ip vss vss vss code3 code2 code1 code0 vdd_ip vss code_tie
vpattern pattern_source 0 pwl(0 {vdd} 850n {vdd} 850.2n 0)
rpattern pattern_source va 100
rpattern_b pattern_b vb 100
xinvert va vss vss vdd vdd pattern_b sky130_fd_sc_hd__inv_1

* the modulator level, leaf by leaf
xnonoverlap sleep_global p1t_b p3t_b p1_g p3_g p3b_g p2en_g dis_on en1 en3 bias_on phase3 vdd_nonoverlap vss p1_done p3_det
+ nonoverlap
xp1sense sl en1 p1t_b vdd_p1sense vss p1sense
xp3sense sl vgnd en3 p3t_b vdd_p3sense vss p3sense
xdriver p1_g p3_g p3b_g dis_on sl vdd_driver vdd_pu_driver vss driver
xp2pull p2en_g bias_on en1 code3 code2 code1 code0 sl vdd_p2pull vdd_pu_p2pull vss p2pull

vgate sl gate 0
xswitch gate vgnd vss switch_array
xdomain vdd vss vgnd sleep_global va vb vdd gated_domain
.ic v(vgnd)={vdd}

.tran 0.1n 1070n
.control
set num_threads=1
save i(vnonoverlap) i(vp1sense) i(vp3sense) i(vdriver) i(vdriver_pu) i(vp2pull) i(vp2pull_pu) i(vgate) v(vdd_ip)
run
let vsupply = v(vdd_ip)[0]
meas tran q_nonoverlap integ i(vnonoverlap) from=765n to=1070n
meas tran q_p1sense integ i(vp1sense) from=765n to=1070n
meas tran q_p3sense integ i(vp3sense) from=765n to=1070n
meas tran q_driver integ i(vdriver) from=765n to=1070n
meas tran q_driver_pu integ i(vdriver_pu) from=765n to=1070n
meas tran q_p2pull integ i(vp2pull) from=765n to=1070n
meas tran q_p2pull_pu integ i(vp2pull_pu) from=765n to=1070n
meas tran q_gate integ i(vgate) from=765n to=920n

* The switch gate's charge passes through the pull-ups and is not the modulator's.
let e_nonoverlap_pj = -q_nonoverlap * vsupply * 1e12
let e_p1sense_pj = -q_p1sense * vsupply * 1e12
let e_p3sense_pj = -q_p3sense * vsupply * 1e12
let e_driver_pj = -(q_driver + q_driver_pu) * vsupply * 1e12
let e_p2pull_pj = -(q_p2pull + q_p2pull_pu) * vsupply * 1e12
let gate_pj = q_gate * vsupply * 1e12
let energy_pj = e_nonoverlap_pj + e_p1sense_pj + e_p3sense_pj + e_driver_pj + e_p2pull_pj - gate_pj
print e_nonoverlap_pj e_p1sense_pj e_p3sense_pj e_driver_pj e_p2pull_pj gate_pj energy_pj
.endc
.end
