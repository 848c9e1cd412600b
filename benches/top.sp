Whole IP band search at 2.44 GHz

.include $ROOT/ip/vco.spice

* Supplies and references
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vmid mid_source 0 0.9
Rmid mid_source vmid 1k
Vtune tune_source 0 0.9
Rtune tune_source vtune 1k
Rtie vdd tie_high 1k

* Enable and start kick
* The kick is about the thermal-noise charge of the tank, so the start-up
* time is not flattered by a large seed.
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})
Ren en_source en 50
Ikick outp outn pwl(0 0 5n 0 5.05n 1u 5.15n 1u 5.2n 0)

* Whole IP
Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 vco

* Reference clock, reset and start
Vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
Rclk clk_source clk_pad 50
Xclk_buf clk_pad 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
Vrst rst_source 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_source rst_pad 50
Xrst_buf rst_pad 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Vstart start_source 0 pwl(0 0 400n 0 401n {vdd} 500n {vdd} 501n 0)
Rstart start_source start_pad 50
Xstart_buf start_pad 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* Divided clock into the logic
Xdiv_inv div16 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_1

* Analog to digital bridges
* Window 0 and target 38 (2.432 GHz) are tied off.
abridge_clk [clk_ref rst_n start div_clk] [clk_ref_d rst_n_d start_d div_clk_d] bridge_in
abridge_window [0 0 0] [window2 window1 window0] bridge_in
abridge_target [0 0 0 0 tie_high 0 0 tie_high tie_high 0]
+ [target9 target8 target7 target6 target5 target4 target3 target2 target1 target0] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Band calibration logic
* The logic's outputs fall on whole picoseconds. With a whole-picosecond
* delay they can land a rounding error after a 5 ps time point and stall the
* time step, so the delay is set off the picosecond grid.
aband_cal [clk_ref_d rst_n_d start_d div_clk_d window2 window1 window0
+ target9 target8 target7 target6 target5 target4 target3 target2 target1 target0]
+ [band4_d band3_d band2_d band1_d band0_d done_d busy_d error_d] band_cal_model
.model band_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/band_cal_cosim.vvp"] delay=97.3p

* Digital to analog bridges
abridge_out [band4_d band3_d band2_d band1_d band0_d done_d busy_d error_d]
+ [band4_drive band3_drive band2_drive band1_drive band0_drive done busy cal_error] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* Band code into the IP
Rband4 band4_drive band4 100
Rband3 band3_drive band3 100
Rband2 band2_drive band2 100
Rband1 band1_drive band1 100
Rband0 band0_drive band0 100
Xband4_buf band4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xband3_buf band3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xband2_buf band2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xband1_buf band1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xband0_buf band0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save outp outn done cal_error b4 b3 b2 b1 b0

* Run the search and hold the final band
* The 5 ps step cap keeps the zero-crossing error far below 1 MHz.
tran 5p 3.3u 0 5p

* Read the outcome
meas tran done_level find v(done) at=3.2u
meas tran error_level find v(cal_error) at=3.2u
meas tran done_at when v(done)=0.8 rise=1
let done = done_level gt 0.8
let error = error_level gt 0.8
meas tran b4_level find v(b4) at=3.2u
meas tran b3_level find v(b3) at=3.2u
meas tran b2_level find v(b2) at=3.2u
meas tran b1_level find v(b1) at=3.2u
meas tran b0_level find v(b0) at=3.2u
let final_band = 16 * (b4_level gt 0.8) + 8 * (b3_level gt 0.8) + 4 * (b2_level gt 0.8) + 2 * (b1_level gt 0.8) + (b0_level gt 0.8)

* Measure 40 periods of the held band
let vd = v(outp) - v(outn)
meas tran forty_periods trig vd val=0 rise=1 td=3.25u targ vd val=0 rise=41 td=3.25u
let f_final_ghz = 40 / forty_periods / 1e9
let f_target_ghz = 38 * 16 / (8 * 31.25e-9) / 1e9
let freq_error_mhz = abs(f_final_ghz - f_target_ghz) * 1000
let search_us = (done_at - 400e-9) * 1e6

echo "done = $&done"
echo "error = $&error"
echo "final_band = $&final_band"
echo "f_final_ghz = $&f_final_ghz"
echo "search_us = $&search_us"
if (done > 0.5) & (error < 0.5)
  echo "freq_error_mhz = $&freq_error_mhz"
else
  echo "search did not finish cleanly, no frequency error reported"
end
.endc

.end
