* Two band searches on one tank stand-in

* Supplies and stimulus
vclk clk_ref 0 pulse(0 1.8 0 100p 100p 15.525n 31.25n)
vrst rst_n 0 pwl(0 0 150n 0 150.1n 1.8)
vstart start 0 pwl(0 0 300n 0 300.1n 1.8 400n 1.8 400.1n 0)
vhigh high 0 1.8

* Bridges and both searches, window 0
* DRIVE_BITS and WATCH_BITS stand for each target's ten bits, MSB first.
abridge_clk [clk_ref rst_n start] [clk_ref_d rst_n_d start_d] bridge_in
abridge_window [0 0 0] [window2 window1 window0] bridge_in
abridge_drive [DRIVE_BITS] [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] bridge_in
abridge_watch [WATCH_BITS] [w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
aband_cal [clk_ref_d rst_n_d start_d div_clk_d window2 window1 window0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+ [band4_d band3_d band2_d band1_d band0_d done_d busy_d error_d
+ watch4_d watch3_d watch2_d watch1_d watch0_d watch_done_d watch_busy_d watch_error_d] band_cal_model
.model band_cal_model d_cosim simulation="ivlng" sim_args=["band_cal_pair_cosim.vvp"] delay=100p
abridge_out [band4_d band3_d band2_d band1_d band0_d watch4_d watch3_d watch2_d watch1_d watch0_d]
+ [band4 band3 band2 band1 band0 watch4 watch3 watch2 watch1 watch0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

* Tank stand-in on the driving search's code
* Code 16 divides to 152.8 MHz, a count of 38.2 in the 8-cycle window.
bcode code 0 v=(v(band4)*16 + v(band3)*8 + v(band2)*4 + v(band1)*2 + v(band0)) / 1.8
bwatch watch 0 v=(v(watch4)*16 + v(watch3)*8 + v(watch2)*4 + v(watch1)*2 + v(watch0)) / 1.8
adiv code div_clk_d divider
.model divider d_osc cntl_array=[0 31] freq_array=[163.75e6 142.56e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p

* Codes after the first decision
.control
set num_threads=1
tran 50p 1u
meas tran trial_drive find v(code) at=700n
meas tran trial_watch find v(watch) at=700n
meas tran first_drive find v(code) at=980n
meas tran first_watch find v(watch) at=980n
echo "trial_drive = $&trial_drive"
echo "trial_watch = $&trial_watch"
echo "first_drive = $&first_drive"
echo "first_watch = $&first_watch"
.endc

.end
