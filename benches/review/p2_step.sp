* censlew p2pull step: leg current and injected charge when phase 2 starts
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/bench_parts.spice

vsupply vdd 0 {vdd}

* bias on at 10 ns, preset until 13 ns, legs on at 13 ns, all off at 60 ns
vbias bias_source 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
vpreset preset_source 0 pwl(0 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0)
vlegs legs_source 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 60n 0 60.1n {vdd})
xbias bias_source bias_on vdd 0 sleep_drive
xpreset preset_source en1 vdd 0 sleep_drive
xlegs legs_source p2en_g vdd 0 sleep_drive
xcode vdd 0 0 0 c3 c2 c1 c0 vdd 0 code_tie

* Sleep_Local held near its plateau level
vsl sl 0 0.8
xdut p2en_g bias_on en1 c3 c2 c1 c0 sl vdd vdd 0 p2pull

.tran 0.01n 70n
.control
set num_threads=1
save v(vdd) v(p2en_g) i(vsl) v(xdut.vb)
run
let half = 0.5 * v(vdd)[0]
meas tran t_on when v(p2en_g)=$&half fall=1
meas tran i_final avg i(vsl) from=45n to=55n
let i90 = 0.9 * i_final
meas tran t90 when i(vsl)=$&i90 rise=last from=13n to=55n
meas tran q_first integ i(vsl) from=13n to=15n
let t90_ns = (t90 - t_on) * 1e9
let i_leg_ua = i_final * 1e6
let q_excess_fc = (q_first - i_final * 2e-9) * 1e15
print t90_ns i_leg_ua q_excess_fc
.endc
.end
