* band_cal cosimulation smoke test

* Supplies and stimulus
vdd vdd 0 1.8
vclk clk_ref 0 pulse(0 1.8 0 100p 100p 15.525n 31.25n)
vrst rst_n 0 pwl(0 0 150n 0 150.1n 1.8)
vstart start 0 pwl(0 0 300n 0 300.1n 1.8 400n 1.8 400.1n 0)

* Analog to digital bridges
* A single threshold keeps the clock from passing through X, which
* Verilog would count as an extra posedge.
abridge_clk [clk_ref rst_n start] [clk_ref_d rst_n_d start_d] bridge_in
abridge_window [0 0 0] [window2 window1 window0] bridge_in
abridge_target [0 0 0 0 vdd 0 0 vdd vdd 0]
+ [target9 target8 target7 target6 target5 target4 target3 target2 target1 target0] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* Band calibration logic in Icarus
aband_cal [clk_ref_d rst_n_d start_d div_clk_d window2 window1 window0
+ target9 target8 target7 target6 target5 target4 target3 target2 target1 target0]
+ [band4_d band3_d band2_d band1_d band0_d done_d busy_d error_d] band_cal_model
.model band_cal_model d_cosim simulation="ivlng" sim_args=["../logic/band_cal_cosim.vvp"] delay=100p

* Digital to analog bridges
* Unknown outputs are driven to mid-rail so they show up in the checks.
abridge_out [band4_d band3_d band2_d band1_d band0_d done_d busy_d error_d]
+ [band4 band3 band2 band1 band0 done busy cal_error] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

* Tank stand-in
* The divided clock follows the code on a straight line between the
* code 0 and code 31 frequencies of a 2 nH tank (2.62 GHz and 2.281 GHz).
bcode code 0 v=(v(band4)*16 + v(band3)*8 + v(band2)*4 + v(band1)*2 + v(band0)) / 1.8
adiv code div_clk_d divider
.model divider d_osc cntl_array=[0 31] freq_array=[163.75e6 142.56e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p

.control
set num_threads=1
tran 50p 4u
meas tran start_at when v(start)=0.9 rise=1
meas tran busy_at when v(busy)=0.9 rise=1
meas tran done_at when v(done)=0.9 rise=1
meas tran reset_outputs find v(code) at=140n
meas tran reset_done find v(done) at=140n
meas tran final_code find v(code) at=3.9u
meas tran final_error find v(cal_error) at=3.9u
meas tran final_busy find v(busy) at=3.9u
let search_time = done_at - start_at
print search_time final_code
let passed = (reset_outputs lt 0.01) and (reset_done lt 0.1) and (final_error lt 0.1) and (final_busy lt 0.1) and (final_code gt 5) and (final_code lt 28)
if passed
  echo "cosim smoke: pass"
else
  echo "cosim smoke: FAIL"
end
.endc

.end
