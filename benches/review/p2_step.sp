* censlew p2pull step: leg current and injected charge when phase 2 starts
.include $ROOT/build/xschem/leaves.spice
.include $ROOT/spice/bench_parts.spice

vsupply vdd 0 {vdd}

* bias and en1 on at 10 ns, legs on 2.5 ns later (the phase-1 budget), all off at 60 ns
vbias bias_source 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
vphase1 phase1_source 0 pwl(0 0 10n 0 10.1n {vdd} 12.5n {vdd} 12.6n 0)
vlegs legs_source 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 60n 0 60.1n {vdd})
xbias bias_source bias_on vdd 0 sleep_drive
xphase1 phase1_source en1 vdd 0 sleep_drive
xlegs legs_source p2en_g vdd 0 sleep_drive
xcode vdd 0 0 0 c3 c2 c1 c0 vdd 0 code_tie

* Sleep_Local held near its plateau level
vsl sl 0 0.8
xdut p2en_g bias_on en1 c3 c2 c1 c0 sl vdd vdd 0 p2pull

.tran 0.01n 70n
.control
set num_threads=1
save v(vdd) v(p2en_g) i(vsl)
run
let half = 0.5 * v(vdd)[0]
meas tran t_on when v(p2en_g)=$&half fall=1
meas tran i_final avg i(vsl) from=45n to=55n

* last rise through 90 %, and the last instant outside +-10 %
let i90 = 0.9 * i_final
meas tran t90 when i(vsl)=$&i90 rise=last from=10n to=55n
let outside = abs(i(vsl) - i_final) gt 0.1 * i_final
let late = time * outside * (time lt 55e-9)
let t90_ns = (t90 - t_on) * 1e9
let t_band_ns = (vecmax(late) - t_on) * 1e9

* charge beyond the settled current in the first 2 ns
let t_end = t_on + 2e-9
meas tran q_first integ i(vsl) from=$&t_on to=$&t_end
let q_excess_fc = (q_first - i_final * 2e-9) * 1e15

let i_leg_ua = i_final * 1e6
print t90_ns t_band_ns i_leg_ua q_excess_fc
.endc
.end
