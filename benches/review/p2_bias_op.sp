* censlew phase-2 bias operating point: gm/Id and currents of the bias devices at code 8
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/bench_parts.spice

vsupply vdd 0 {vdd}

vsleep sleep_source 0 pwl(0 0 2n 0 2.1n {vdd})
xsleep sleep_source sleep_global vdd 0 sleep_drive
xcode vdd 0 0 0 code3 code2 code1 code0 vdd 0 code_tie

vsl sl 0 0.8
vvgnd vgnd 0 {vdd}
xmodulator vdd vdd 0 vgnd sleep_global code3 code2 code1 code0 phase3 sl modulator

.tran 0.02n 24n
.control
set num_threads=1
save i(vsl) v(xmodulator.xp2pull.pb) v(xmodulator.xp2pull.dr)
+ @m.xmodulator.xp2pull.xpb.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xmodulator.xp2pull.xpb.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xmodulator.xp2pull.xpbm.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xmodulator.xp2pull.xr0.msky130_fd_pr__pfet_01v8[gm] @m.xmodulator.xp2pull.xr0.msky130_fd_pr__pfet_01v8[id]
+ @m.xmodulator.xp2pull.xub0.msky130_fd_pr__pfet_01v8[gm] @m.xmodulator.xp2pull.xub0.msky130_fd_pr__pfet_01v8[id]
run

* everything read at 22 ns, with the legs settled
meas tran i_p2 avg i(vsl) from=20n to=24n
meas tran pb find v(xmodulator.xp2pull.pb) at=22n
meas tran dr find v(xmodulator.xp2pull.dr) at=22n
meas tran gm_pb find @m.xmodulator.xp2pull.xpb.msky130_fd_pr__pfet_01v8_hvt[gm] at=22n
meas tran id_pb find @m.xmodulator.xp2pull.xpb.msky130_fd_pr__pfet_01v8_hvt[id] at=22n
meas tran id_pbm find @m.xmodulator.xp2pull.xpbm.msky130_fd_pr__pfet_01v8_hvt[id] at=22n
meas tran gm_rep find @m.xmodulator.xp2pull.xr0.msky130_fd_pr__pfet_01v8[gm] at=22n
meas tran id_rep find @m.xmodulator.xp2pull.xr0.msky130_fd_pr__pfet_01v8[id] at=22n
meas tran gm_leg find @m.xmodulator.xp2pull.xub0.msky130_fd_pr__pfet_01v8[gm] at=22n
meas tran id_leg find @m.xmodulator.xp2pull.xub0.msky130_fd_pr__pfet_01v8[id] at=22n
let gm_id_pb = gm_pb / abs(id_pb)
let gm_id_rep = gm_rep / abs(id_rep)
let gm_id_leg = gm_leg / abs(id_leg)

* the replica current is the difference voltage over RA
let dx_mv = (dr - pb) * 1e3
let ib_ua = abs(id_pbm) * 1e6
let i_unit_ua = abs(id_rep) * 1e6
let i_p2_ua = i_p2 * 1e6
print gm_id_pb gm_id_rep gm_id_leg dx_mv ib_ua i_unit_ua i_p2_ua
.endc
.end
