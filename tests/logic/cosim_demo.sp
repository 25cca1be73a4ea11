trim_sar co-simulation demo with a behavioural flag plant

* cosim_paths.spice is written by tests/logic/cosim_demo.py into the run folder. It
* loads the models and kit cells, includes trim_cosim.spice and sets the
* trim_sar_vvp string parameter.
.include cosim_paths.spice

.param vdd=1.8
.param clock_period=5n

* Plant flag delay, plant_offset - plant_slope * code
.param plant_offset=38.5n
.param plant_slope=1.2n
.param plant_width=10
.param plant_length=10
.param plant_cap={sw_cap_mim_ca*(plant_width+sw_cap_mim_dw*1e6)*(plant_length+sw_cap_mim_dw*1e6)}
.csparam vdd={vdd}
.csparam plant_offset={plant_offset}
.csparam plant_slope={plant_slope}

* Supplies and stimulus
vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 2.5n 100p 100p {clock_period/2-100p} {clock_period})
vreset rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
vstart trim_start 0 0
vwake wake_request 0 pwl(0 0 2.9u 0 2.9001u {vdd} 3.2u {vdd} 3.2001u 0
+ 3.4u 0 3.4001u {vdd} 3.7u {vdd} 3.7001u 0)

* Trim logic
xlogic clk rst_n trim_start wake_request phase3 sleep_global code3 code2 code1 code0
+ trim_done vdd 0 trim_sar_cosim vvp_file=trim_sar_vvp

* Flag plant, test only
* A code-dependent current charges a kit MIM capacitor while sleep_global is
* high, so the ramp crosses mid-supply plant_offset - plant_slope * code after
* the rise. The ramp is emptied quickly while asleep.
xramp ramp 0 sky130_fd_pr__cap_mim_m3_1 w=plant_width l=plant_length
bcharge 0 ramp i={plant_cap*vdd/2}*max(min(v(sleep_global)/{vdd}, 1), 0)
+ / ({plant_offset} - {plant_slope}*(8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd})
bempty ramp 0 i=v(ramp)*max(min(1 - v(sleep_global)/{vdd}, 1), 0)/50
bcompare flag_raw 0 v={vdd}*(0.5 + 0.5*tanh((v(ramp) - {vdd/2})/0.01))
xflag flag_raw 0 0 vdd vdd phase3 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save clk rst_n sleep_global phase3 code3 code2 code1 code0 trim_done
tran 50p 3.8u 0 50p
rusage time

let half = vdd/2

* Expected code from the plant curve
let expected = 0
let candidate = 0
while candidate lt 16
  if plant_offset - plant_slope*candidate gt 25n
    let expected = candidate
  end
  let candidate = candidate + 1
end

* Trials
let trial = 1
while trial lt 5
  meas tran rise_time when v(sleep_global)=$&half rise=$&trial
  meas tran flag_time when v(phase3)=$&half rise=$&trial
  meas tran trial_code3 find v(code3) at=$&rise_time
  meas tran trial_code2 find v(code2) at=$&rise_time
  meas tran trial_code1 find v(code1) at=$&rise_time
  meas tran trial_code0 find v(code0) at=$&rise_time
  let trial_code = 8*(trial_code3 gt half) + 4*(trial_code2 gt half) + 2*(trial_code1 gt half) + (trial_code0 gt half)
  let flag_delay_ns = (flag_time - rise_time)*1e9
  echo trial $&trial code $&trial_code flag after $&flag_delay_ns ns
  let trial = trial + 1
end

* Search result and wake-ups
meas tran last_trial_rise when v(sleep_global)=$&half rise=4
meas tran first_wake_rise when v(sleep_global)=$&half rise=5
meas tran done_level find v(trim_done) at=2.85u
meas tran awake_first find v(sleep_global) at=3.05u
meas tran asleep_first find v(sleep_global) at=3.3u
meas tran awake_second find v(sleep_global) at=3.55u
meas tran asleep_last find v(sleep_global) at=3.78u
meas tran final_code3 find v(code3) at=3.78u
meas tran final_code2 find v(code2) at=3.78u
meas tran final_code1 find v(code1) at=3.78u
meas tran final_code0 find v(code0) at=3.78u
meas tran wake_code3 find v(code3) at=3.55u
meas tran wake_code2 find v(code2) at=3.55u
meas tran wake_code1 find v(code1) at=3.55u
meas tran wake_code0 find v(code0) at=3.55u

let code = 8*(final_code3 gt half) + 4*(final_code2 gt half) + 2*(final_code1 gt half) + (final_code0 gt half)
let wake_code = 8*(wake_code3 gt half) + 4*(wake_code2 gt half) + 2*(wake_code1 gt half) + (wake_code0 gt half)
let search_done = (last_trial_rise lt 2.9u) and (first_wake_rise gt 2.9u) and (done_level gt half)
let wakes_ok = (awake_first gt half) and (asleep_first lt half) and (awake_second gt half) and (asleep_last lt half)
let function_ok = (code eq expected) and (wake_code eq expected) and search_done and wakes_ok

echo expected = $&expected
echo search_done = $&search_done
echo wakes_ok = $&wakes_ok
echo code = $&code
echo function_ok = $&function_ok
if function_ok eq 1
  quit 0
end
quit 1
.endc

.end
