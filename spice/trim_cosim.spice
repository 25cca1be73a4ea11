* trim_sar logic as an Icarus d_cosim model with SKY130 buffered outputs
*
* The deck must define .param vdd, include the sky130_fd_sc_hd kit cells and
* pass vvp_file as the absolute path of the compiled trim_sar model.

.subckt trim_sar_cosim clk rst_n trim_start wake_request phase3
+ sleep_global code3 code2 code1 code0 trim_done vdd vss
+ vvp_file="trim_sar.vvp"

* Input threshold at mid-supply
* in_low equals in_high, so the logic never sees an unknown level.
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(trim_start vss) %vd(wake_request vss)
+ %vd(phase3 vss)]
+ [clk_d rst_n_d trim_start_d wake_request_d phase3_d] trim_sar_adc
.model trim_sar_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12

* Logic model
* Port order follows the module declaration, vectors MSB first.
acosim [clk_d rst_n_d trim_start_d wake_request_d phase3_d]
+ [sleep_global_d code3_d code2_d code1_d code0_d trim_done_d] trim_sar_vvp
.model trim_sar_vvp d_cosim simulation="ivlng" sim_args=[vvp_file] delay=50p

* Output levels
abridge_out [sleep_global_d code3_d code2_d code1_d code0_d trim_done_d]
+ [%vd(sleep_global_a vss) %vd(code3_a vss) %vd(code2_a vss) %vd(code1_a vss)
+ %vd(code0_a vss) %vd(trim_done_a vss)] trim_sar_dac
.model trim_sar_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p

* Output drivers
xbuf_sleep_global sleep_global_a vss vss vdd vdd sleep_global sky130_fd_sc_hd__buf_2
xbuf_code3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_trim_done trim_done_a vss vss vdd vdd trim_done sky130_fd_sc_hd__buf_2

.ends trim_sar_cosim
